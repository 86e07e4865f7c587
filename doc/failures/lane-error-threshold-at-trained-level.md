# Error slicer contradicts its DC threshold at the logic's level code

The lane was moved onto the codes that the logic trains on the model. Every lane row held (0 errors, eye, energy, model agreement within 4.7 %) except error_threshold, the largest distance from the error slicer's DC threshold of a decision that contradicts it, which must stay within one level step (5 mV).

The cause is where the level now sits. Sign-sign LMS puts dLev at the median of the data-1 samples, so half of the eye-top samples lie within a few millivolts of the threshold. The stand-in level code, from the main cursor after a run of zeros through the front end's DC curve, sits 20 mV lower at tt (code 39 against 43), where few samples fall. Near the median the eye-top samples move about 2 mV a picosecond, up after a 0 bit and down after a 1 bit, because the DFE cancels h1's value but not its slope. Reading the lane's samples at the error latch's instant plus 3 to 4 ps makes every decision agree with the DC threshold within 0 to 2.6 mV at each corner. The error slicer therefore decides on a later instant than its sampling-instant deck gives, by about that much, and at this level the difference shows.

Three attempts, each a lane run at tt, slow and fast with -28 dB of crosstalk (`signoff sim signoff/kakrx.toml lane --corner C --at fext_db=-28`, schematic):

| Attempt | tt | slow | fast |
| --- | --- | --- | --- |
| instants as in the lane bench (20 ps data change, ideal clock at the pins) | 5.84 mV | 12.97 mV | 7.06 mV |
| error latch's data change ramped over 100 ps, about the eye top's slope | 7.28 mV | 8.07 mV | 3.35 mV |
| instant deck clocked through the clock buffer with the slice's clock loads | 10.05 mV | 12.34 mV | 7.15 mV |

None of them moved the deck's instant onto the one that the lane's decisions show, so the cause is in the error slicer's behaviour at the eye top (see also the failure notes on its threshold at speed and on its latch tracking lag), not in the way the instant is read.

Fix: the summer's output time constant. After the h1 loop's mend halved the summer's loads and doubled its currents (summer note), on the logic's codes the lane then met error_threshold at 1.09, 2.77 and 3.57 mV at tt, slow and fast, with every other lane row met (`signoff sim signoff/kakrx.toml lane --corner C`, schematic, cells with the safe-operating-area mends, the reference sink and the junction rises as dtemp). Which part of the mend brought the decisions onto the threshold was not isolated; the slope of the eye top at the instant was not measured again. The lane now runs on the logic's codes, and its stand-ins are gone.
