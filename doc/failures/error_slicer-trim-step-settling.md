# Error slicer: trim code steps moved the threshold the wrong way

The trim DAC added its units to `linep` and let them go when a bit was cleared. A unit whose switch is off pulls its own drain to ground, so every bit that turned on had to charge the drains of its units (64 or 32 long units) from `linep` first. That charge came through the hv cascode from `eip`, and for a few hundred ps the stage saw more current on the side the code change was taking current from. In a hand run of the block's trim-step bench at slow (no mismatch), a step from code 16 to 32 left the threshold 68 mV away from its new value 200 ps after the change and still 21 mV away after 600 ps. The slicer bench's search reads each decision 520 ps after its code change.

This is what ended the error search of slow mismatch sample 4 at code 15. We probed the slicer bench's search deck (seed 4, slow, schematic): the search set code 16 at 4.275 ns, the stage's emitter current difference swung to the equivalent of -20 mV of threshold at 4.6 ns against a settled +13 mV, and at the 4.8 ns edge the stage output had only just crossed zero (-2.3 mV). The latch, which had decided high on the code 32 before, decided high again, bit 4 was cleared and the search finished at 15 against an untrimmed offset of -1.2 mV. The other two samples (13 and 14) end on the same kind of wrong bit. The unit bias line itself moved by under 1.3 mV during the whole search, which changes the threshold at level 0 by under 0.5 mV, so the kick into `vunit` that we suspected first was not the cause.

The trim DAC now steers its units between `linep` and `linen`, one unit a code, like the level DAC, so no unit drain leaves the line voltage. The fixed branch went from 379 to 316 units to keep level 0 and trim 32 balanced, and the stage current is 1.0 mA at every trim and level code. The switches carry at most 8 units a um, so a unit node recovers from the switching overlap quickly.

| Step at slow, 200 ps after the change | 2 um units, trim added to linep | trim steered, 1 um units |
| --- | --- | --- |
| code 31 to 32 | 73 mV | -0.18 mV |
| code 32 to 16 | 40 mV | 3.8 mV |
| code 16 to 32 | 68 mV | -4.1 mV |
| code 15 to 47 | 59 mV | -8.4 mV |

Both columns are hand runs of the trim-step part of the error slicer's block benches at slow on the schematic. What is left is the settling of the DAC lines: moving current from one line to the other shifts each line by the change in its cascode's Vgs, and the lines carry the drains of about 350 units each, so they settle with about 110 ps. A 16-code step is within 0.72 mV after 400 ps and within 0.14 mV after 600 ps. The aim of 0.25 mV 200 ps after a 16-code step is not met.

We tried two further steps, neither kept. A cascode over each unit group took the unit drains off the lines and brought the 16-code step to 0.4 to 0.8 mV at 200 ps, but the lines then need about 0.72 V at slow-cold with level 63, where the cascode gate (a resistor from vdd) gives 0.50 V, and raising that gate takes the lines to 1.27 V at fast-hot. Drivers that turn a switch on before the other turns off (a NAND of the bit and its copy two inverters later) took 250 ps to finish a step at slow, which was worse. A cascode gate made from a replica of the unit, cascode and switch stack, instead of from vdd, would let the cascoded version fit.

Sign-off runs of the slicer bench with the steered DAC (schematic, `--samples 14` at slow and `--samples 2` at typical, samples 1 to 14 and 1 to 2): every residual lies between -1.0 and +2.4 mV at slow and between -0.7 and +2.1 mV at typical, and every hysteresis between -0.3 and +1.5 mV. Samples 4, 13 and 14 give error residuals of +0.42, +1.75 and +0.90 mV. The error slicer's device list changed, so its mismatch draws for a given sample are not those of the earlier runs (sample 4's untrimmed error offset is now +2.3 mV instead of -1.2 mV). At slow, sample 8 ended the error search at code 63, the end of the range, with a residual of +2.4 mV: its untrimmed offset is +19.5 mV with the even code at 32, and the even search moved the even summer by 14 codes the same way. The error slicer's untrimmed offset against the even slicer's spreads with about 12 mV sigma over these 14 samples, twice the block budget, as it did in the earlier slicer bench runs, so the +-30 mV trim range can run out.
