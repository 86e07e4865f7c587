# Lane pulse

The lane bench takes the victim's single-bit pulse at the even data latch input from one AC run of the front end, in place of a transient run of the whole lane. The AC deck holds the termination, the CTLE at its top setting, both summers at tap code 0 and mid-scale trim, both data latches, the error slicer on the even summer and its replica on the odd one, and the bias block, at the corner's models and supplies. A differential source behind 50 ohm a side drives the pads at the centre tap's common mode, as the channel's far end does in the lane deck. Both latches track (clkp high at the pins), because the even latch and the error slicer's first stage track up to the even sample, and a latch holding at zero input has no stable operating point to linearise about.

The pulse is the inverse FFT of the channel's far-end spectrum of one victim bit times the front end's transfer (`kakrx.pulse`). The far-end spectrum comes from the same solution of the channel's cascaded sections that gives the lane deck its Thevenin source, with the victim's column alone, so the aggressors' columns give their own pulses at the latch in the same way. The AC grid runs from 0 Hz to 40 GHz in 100 MHz steps (a 10 ns record), and the pulse function refuses a grid whose top still carries more than 1e-3 of the pulse's largest spectral component. A grid of 50 MHz steps to 50 GHz gave the same cursors within 0.01 mV at tt, slow and fast.

The same deck sweeps the source at DC from 0.5 V down to -1.0 V. Its point at zero input gives the summer output's common mode, and the curve gives the main cursor again after a run of zeros, with the linear response followed by the front end's static curve. The level code comes from that main cursor, because the error slicer decides at the eye top, where the summer output is compressed (see the design failure on the level code from the linear pulse). The tap code comes from h1 of the linear pulse, because the data latch decides near zero, where the front end is linear.

Three more small decks complete the preparation:

| Deck | Gives |
| --- | --- |
| clock edge: clock buffer with both data latches, both flops, the error slicer and the first divider on its outputs (the divider's own outputs at the clock buffer note's 90 fF a side), 1 ns from its operating point at the lane's 5 ps step | the ck5p-ck5n fall at the latch pins, modulo 200 ps, for the bench clock at phase 0; the last two falls must agree within 0.2 ps |
| tap step: two summers at tap codes 0 and 63, their h inputs driven by a data latch that tracks a 300 mV input | the tap DAC step and the latch output levels, at the operating point |
| sampling instants | as before, with the data change sliding from 38 ps before the clkp fall after 2 periods (it slid from 70 ps after 5) |

## Against the transient pulse

The transient pulse is the one that the lane script ran before, with both aggressors switching: at tt from a lane bench run of the script before the change, at slow and fast from the same script's pulse and tap step decks run by hand with the sign-off's corner headers. The AC figures come from the lane bench runs listed below. All are from the schematic, at -28 dB of crosstalk.

| Figure | tt transient | tt AC | slow transient | slow AC | fast transient | fast AC |
| --- | --- | --- | --- | --- | --- | --- |
| h-2 (mV) | 1.79 | 0.01 | 1.79 | 0.02 | 1.81 | 0.01 |
| h-1 (mV) | 9.72 | 20.02 | 17.79 | 23.40 | 6.47 | 16.42 |
| h0, main cursor (mV) | 194.21 | 237.67 | 195.74 | 235.65 | 176.17 | 215.97 |
| h0 through the DC curve (mV) | | 196.61 | | 199.78 | | 178.37 |
| h1 (mV) | 10.00 | 19.30 | 17.50 | 19.88 | 8.76 | 22.75 |
| h2 (mV) | 4.27 | 9.12 | 0.03 | 0.69 | 6.83 | 15.08 |
| h3 (mV) | 6.88 | 13.42 | 11.64 | 9.83 | 5.68 | 14.94 |
| h4 (mV) | -1.45 | 10.95 | -4.54 | 9.16 | 0.73 | 11.51 |
| h5 (mV) | 1.49 | 8.46 | 4.76 | 7.31 | 1.39 | 8.74 |
| peak, after the bit is sent (ps) | 1122.8 | 1116.6 | 1133.2 | 1127.1 | 1114.3 | 1108.9 |
| even clock edge (ps) | 120.97 | 120.95 | 123.46 | 123.44 | 118.82 | 118.81 |
| summer output common mode (V) | 2.3459 | 2.3143 | 2.2147 | 2.1830 | 2.4779 | 2.4456 |
| latch high level (V) | 2.4970 | 2.4929 | 2.3727 | 2.3684 | 2.6214 | 2.6172 |
| latch low level (V) | 2.2247 | 2.2212 | 2.0907 | 2.0909 | 2.3584 | 2.3532 |
| tap step (mV) | 2.028 | 2.028 | 1.818 | 1.817 | 2.159 | 2.159 |
| tap code | 5 | 10 | 10 | 11 | 4 | 11 |
| level code | 39 | 39 | 39 | 40 | 35 | 36 |

Two effects separate the pulses, and both leave the transient cursors lower than the AC ones.

The transient pulse starts from the level of a run of zeros, -283.5, -276.2 and -276.1 mV at tt, slow and fast, where the linear front end would sit at -365, -348 and -351 mV. The DC curve gives -284.2, -278.0 and -276.6 mV there, so the summer output is compressed at that level. The transient main cursor is therefore 17 to 18 % below the linear one, and the small cursors, which ride on the compressed level, come out at about half. Through the DC curve from the same level, the AC main cursor is within 2.4 mV (tt), 4.0 mV (slow) and 2.2 mV (fast) of the transient one.

The transient run also had both aggressors switching, and the AC pulse is the victim alone. Each aggressor's own pulse at the latch, from the same AC run, peaks at 21.4, 20.6 and 19.9 mV for one symbol at tt, slow and fast, and is -5.8, -1.8 and +7.3 mV at the victim's h-1, h0 and h1 instants at tt. Whatever the aggressors sent around the victim's bit is added, halved, to each transient cursor. That shows as the negative h4 at tt and slow, the tails that do not decay, and the 1.8 mV of h-2 at every corner where the victim alone gives 0.01 mV. The linear h1 is therefore two to three times the transient one at tt and fast, and the tap code goes from 5 to 10 and from 4 to 11. At slow the crosstalk happened to add to h1, and the codes differ by one.

The AC peak comes 5.4 to 6.2 ps before the transient one at every corner. A static curve cannot move a peak, so this comes from the aggressors' crosstalk or from the large signal's own dynamics, which these runs do not separate. The bench clock phase moves with it.

The common mode from the operating point at zero input lies 32 mV below the transient's, which was read at the level of a run of zeros. It only sets the level at which the DC deck finds the error slicer's threshold, and at tt, where the level code stayed at 39, that threshold moved from 197.47 to 197.43 mV. The clock edges agree within 0.03 ps, the tap steps within 0.001 mV and the latch levels within 5.2 mV.

## What the lane gives

Lane bench runs `signoff sim signoff/kakrx.toml lane --corner C --at fext_db=-28 -j 1`, schematic. The runs before the change are of the script at its previous commit on the same machine.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| tap code, level code | 5, 39 | 10, 39 | 10, 39 | 11, 40 | 4, 35 | 11, 36 |
| trim codes | 31, 32, 33 | 31, 32, 33 | 31, 31, 32 | 31, 31, 32 | 32, 31, 31 | 32, 31, 31 |
| clock phase (ps) | 5.5 | 199.4 | 15.9 | 9.8 | 0.1 | 194.6 |
| errors (data, retimed error bits) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) |
| bits compared | 144 | 144 | 136 | 144 | 144 | 136 |
| error_threshold_mv | 2.97 | 0.00 | 4.99 | 4.48 | 1.95 | 1.39 |
| eye_schematic_mv | 301.02 | 324.68 | 308.74 | 337.24 | 259.50 | 276.54 |
| energy_pj | 15.381 | 15.398 | | | | |

A phase of 199.4 ps is -0.6 ps, so the bench clock moved 6.1 ps earlier at tt and slow and 5.5 ps earlier at fast, with the pulse peak. With the larger tap codes the eye at the data latch's instant opened by 17 to 29 mV, and every run kept 0 errors. At tt with -22 dB the lane took tap code 13 and level code 37 and gave 0 errors in 144 bits, an eye of 288.98 mV and an error_threshold_mv of 0.00 (the same command with `--at fext_db=-22`, schematic).

## Cost

The preparation decks of the script before and after the change, at tt, were run one after the other on the same machine in one thread, from the decks that the two tt runs above wrote:

| Deck | CPU s | Newton iterations | Time points |
| --- | --- | --- | --- |
| pulse run of the whole lane (before) | 46.3 | 5452 | 1403 |
| front end, DC sweep and AC (after) | 6.2 | 2285 | |
| clock edge (after) | 3.5 | 3525 | 272 |
| tap step, before and after | 0.5, 0.9 | 167, 198 | |
| error threshold, DC, before and after | 3.0, 3.1 | 2811, 2695 | |
| sampling instants, before and after | 23.6, 18.4 | 14429, 10629 | 4489, 2645 |

The search is unchanged. The capture stage's power replay (17 to 28 CPU s in these runs) now runs only at tt with -28 dB. The clock edge deck's operating point takes 2601 of its iterations, and the sampling-instant deck's 2612.

Whole lane bench runs, CPU s, on the same machine while other simulations shared it (the search, the same deck in every run, took 15 to 29 s across them):

| Run | Decks before the lane deck, capture replay included | Lane deck | Total |
| --- | --- | --- | --- |
| tt, -28 dB, before / after | 153.1 / 83.8 | 199.1 / 178.2 | 353.3 / 263.0 |
| slow, -28 dB, before / after | 117.4 / 64.7 | 163.3 / 168.6 | 281.8 / 234.0 |
| fast, -28 dB, before / after | 154.8 / 65.2 | 230.5 / 225.9 | 386.4 / 291.9 |
| tt, -22 dB, after | 56.0 | 183.6 | 240.3 |

These settings were tried and left out, because they saved nothing measurable: a `.save` of the twelve vectors that the search reads (22.4 against 21.9 CPU s at tt), skipping the direct Newton attempt in the threshold, sampling-instant, clock edge and tap step decks, and a nodeset on the sampling-instant deck's latches, which cut its operating point from 2612 to 1432 iterations but not its CPU time in one run. A DC sweep of the AC deck from its bottom (-1.0 V) needed true gmin stepping and took twice as long as one from its top.

The budget of about 480 CPU s a lane bench run on average refers to the sign-off's runs in CI, which took 541 to 724 s with the script before the change and have not been repeated with it.

## Runs

Every figure here comes from the schematic. The lane figures are `signoff sim signoff/kakrx.toml lane --corner C --at fext_db=-28 -j 1` at tt, slow and fast and one run at tt with `--at fext_db=-22`, with the script as committed beside this note. The runs before the change are the same commands on the script at its previous commit, on the same machine. The transient pulses at slow and fast, the grid and DC sweep checks, the aggressor pulses and the sampling-instant sweep check (both sweeps at the lane's level codes and mid-scale trims, same instants within 0.01 ps) come from the lane script's own deck functions run by hand with the sign-off's headers of those corners, and the cost table from the decks of the tt runs run again by hand. The slow and fast lane runs at -22 dB were not made.
