# Slicer calibration bench

The slicer bench (bench `slicer`, deck `benches/slicer.sp`) measures the offset of every slicer of the slice with the kit's mismatch models. It holds the CTLE, both summers, both data latches with their flops, the error slicer and the odd phase's dummy error slicer, fed from a 100 ohm pad source and a 5 GHz bench clock behind 50 ohm. Each run is one mismatch sample at one corner. It runs the trim search that the logic runs, through cal_zero, then finds the flip points of each slicer at the code the search found, and derives each slicer's untrimmed offset from its flips and the DC move of its trim in the same sample.

The deck is split in four files so that the lane can run the search alone:

| File | Contents |
| --- | --- |
| `benches/slicer_circuit.sp` | sources and instances |
| `benches/slicer_gains.sp` | DC gains, and the summer and error stage outputs at code 32, with cal_zero released, from one sweep of the pad level (from 27 C by a temperature sweep below 27 C, or when the sweep fails), then a reset |
| `benches/slicer_search.sp` | the trim search in one transient, prints `code` three times |
| `benches/slicer_flips.sp` | the flip points in a second transient, and the untrimmed offsets |

The top deck, `benches/slicer.sp`, includes the four and prints the run's CPU seconds last. The lane's calibration includes the circuit and the search file with its own header and netlist, without mismatch, and takes the three codes.

Note that a change to a cell changes which mismatch draws a sample number gives. The kit draws a device's mismatch in netlist order, so a device added to the summer moves the draws of every device after it (the odd summer, the latches and the error slicer). Figures of one sample number are therefore comparable only between runs of the same cells.

## Search

With cal_zero high the summer inputs sit at vdd and every slicer sees zero input. The even and odd searches run together, MSB first, and the error search follows on the trimmed even summer, as in the logic. A bit is cleared when the slicer reads high at the trial code. The codes change inside one paused transient. A latch at a fixed input repeats its first decision, so one decision a step gives what a majority of many would.

Each step of the even and odd searches (`data_step`, 600 ps) reads its decision 520 ps after the code change, the odd steps 100 ps behind the even ones. That time is set by the summer's trim DAC, which settles without overshoot (see the failure note on the summer's switched-off trim units) but with a time constant of 100 ps at typical and 140 ps at slow, from its cascode drain behind the 2 kohm that keeps it off the summer output. A 16-unit step, the largest in the search, is still 2.5 mV off at slow 320 ps after the change and 0.3 mV off after 520 ps. The error search has its own step, `error_step`, also 600 ps, where the error slicer's steered trim DAC is within 0.13 mV of a 16-code step at slow (its note, trim-step bench). The first even decision follows the state that the operating point left in the latch, so the search reads the second one (the 400 ps edge), as the flips do. The search takes 7.075 ns of transient.

The small code changes of the last bits do not settle faster, most likely because a change of one or two units switches several binary units on and off, so their steps stay at 600 ps (see Faster forms that are not used).

## Flip points

The flips run in a transient of their own, from a fresh operating point with cal_zero released and the CTLE boost off. The boost changes no DC current, but at the top boost a step at the pads is still 6 % off when the latches sample it 100 ps later. With the boost off it is within 0.01 mV. The pad source holds a DC level, changed 80 ps after one clock edge of the slicer being measured and held to its next edge, 200 ps later.

Every decision is read with the decision before it (the latch's held state), so each one is a trial from one side:

- a decision that follows a low decision belongs to the flip approached from below,
- a decision that follows a high decision belongs to the flip approached from above.

Each side keeps a bracket, narrowed by every decision of that slicer. The next level is the middle of the bracket of the side the slicer is on. A side with no bracket yet moves out from its start in steps that double (1 mV first) until the bracket closes. A residual side starts at zero input, where the search left the slicer, or, once the other side is done, twice the hysteresis of the last finished slicer past that side's flip (1 mV before any slicer has finished). When a side is done the slicer is sent to the other side by a level 1 mV past the finished bracket. A side is done when its bracket is 0.25 mV wide or less at the latch input. The offset is the midpoint of the two flips and the hysteresis is half their difference, so a slicer with no hysteresis shows two equal flips. The even and error slicers decide at the same edge and are measured in one phase (each decision narrows both), the odd slicer in a second phase.

Offsets are referred to the latch input. We read the differential CTLE output 20 ps before the clock edge, where the latches sample it, and multiply it by the summer's gain from the gain points of the same run. The error slicer sees the even summer output, so its offset is referred to that same plane through the even summer's gain, and its LSB there is 1 mV as for the data slicers.

A flip that is not found within 120 mV or 40 decisions of one slicer voids the run with a failed measure named after the figure.

## Untrimmed offsets

The untrimmed offset of a slicer is its offset with every trim code at mid-scale (32), the even code included for the error slicer. It is the residual plus the move of the offset from the found code to code 32, and that move is measured at DC in the same sample, with cal_zero released at both ends:

- the gain points are solved with every code at 32,
- the flips' own operating point is solved with the found codes.

A data slicer's move is the change of its summer's output at zero CTLE output (summer output less summer gain times CTLE output) from code 32 to the found code. The error slicer's trim sits in its input stage, so its move is the change of the stage output at zero summer output, divided by the stage gain, plus the even summer's move. Every move is in mV at the latch input, and `untrimmed_mv` is `residual_mv` plus the move. A move more than 30 % plus 2 mV away from 1 mV a code (the error slicer's including the even code) points at a wrong operating point. It voids the untrimmed offsets with a failed `untrimmed_mv` measure, and the residuals and hysteresis are still printed. When the flips' operating point is solved with the clock in the other phase (see Start-up), the move comes from that point.

The earlier deck measured the untrimmed offsets with a second bisection at code 32, 800 ps after the codes changed, in the same transient. The derived figure differs from that measurement by up to 1.24 mV in the nine samples below, with either sign. A hand run of the flips at code 32 from a fresh operating point (typical sample 1) gave the second pass's figures within 0.07 mV, so the second pass had settled, and the DC move is not the cause alone. Most likely the difference comes from the other phase's latch, which each summer sees through its h1 pair at tap code 0. In a hand run of typical sample 1 the odd summer's output, sampled 20 ps before each even edge during the even phase, took one of two values about 0.6 mV apart. At mid-scale the slicers' flips lie several millivolts apart, so while one slicer is measured the other latch keeps one decision. The residual flips lie within about 2 mV of each other, and the other latch changes its decision while they are measured.

| Figure | Printed | Meaning |
| --- | --- | --- |
| `residual_mv` | even, odd, error | offset at the found code, mV at the latch input |
| `code` | even, odd, error | code found by the search |
| `untrimmed_mv` | even, odd, error | offset with every code at 32, derived as above |
| `hysteresis_mv` | even, odd, error | half the difference of the two flips at the found code |
| `summer_gain` | even, odd | DC gain used to refer the offsets, at code 32 |
| `error_stage_gain`, `ctle_gain` | once each | DC gains, at code 32 |
| `cpu_s` | once | CPU seconds of the run, user and system |

`slicer_hysteresis` is a project row beside the locked slicer rows (max 2 mV, 20 samples at every corner).

## Start-up

The bench solves three fresh operating points a sample: the first gain point, the start of the search and the start of the flips, the last two after a reset each. The gain points are one DC sweep of the pad level (-10 and +10 mV with cal_zero released and every code at 32), so the second continues from the first. At code 32 the sweep took 1028 Newton iterations in typical sample 2, against 2019 at code 0. Sources change only inside paused transients. The first even decision of each transient follows the state the operating point left in the latch, so it only sets the state.

At -40 C a fresh operating point can fail in some samples (see the note on the CTLE's cold junction limit). Below 27 C each gain point is therefore solved at 27 C and carried to the corner's temperature in ten steps of a temperature sweep, each starting from the one before, and no fresh point is tried, since a failed attempt would leave its errors in the log of a run that succeeds. Above 27 C the fresh sweep comes first, and the circuit is reloaded for the temperature path only when it fails. A gain that is still not solved voids the run with a failed `summer_gain` and `residual_mv`, because every level of the flips is aimed through the gains (see the note on the slicer bench's gain point at fast). When the flips' transient has no time points after its operating point, the bench alters the two bench clock sources to start in the other phase and solves it again (see the note on the slicer bench's operating point at fast). The clock edges from 100 ps on are the same. A sample whose first operating point converges runs as before.

## Faster forms that are not used

Each of these was run on the same cells and samples as the deck it would replace, and dropped because it moved a code or a figure by more than the bisection's 0.25 mV, or saved nothing. Note that a residual or hysteresis figure can move by a millivolt when the sequence of levels changes at all, even through gains 1e-4 apart (see the note on flips started from the search's bracket).

| Form | Saving | Effect on the figures | Runs |
| --- | --- | --- | --- |
| release of cal_zero inside the search's transient, no flips' operating point | one operating point | even residual +0.02 mV 0.6 ns after the release and +0.59 mV 1 ns after it, +1.09 mV from a fresh operating point | tt 10001, earlier cells |
| odd slicer measured between the even edges, level changed every 100 ps | up to half the flips | flips moved by up to 0.76 mV, most likely because each level change reaches the other phase's latch while it decides | tt 10001, earlier cells |
| bits 1 and 0 of each search, and the first error decision, read 320 ps after their code change | 1.0 ns of search | even code of slow sample 2 from 26 to 27 and error code from 35 to 33, with either clock; 600 ps steps give 26 and 35 with either | tt 1 to 3, slow 1 to 3 |
| even and error codes to mid-scale as soon as their residual flips are found, so that they settle while the odd slicer is measured | the 800 ps wait | odd residual moved by 0.69 mV (tt sample 1) and 0.49 mV (fast sample 16), both runs with the expression clock below | tt 1, fast 16 |
| second flip side started twice the slicer's own hysteresis past the first, with a 0.25 mV first step | none in tt sample 1 (64 decisions either way) | up to 0.07 mV | tt 1 |
| bench clock written as an expression of time (no breakpoints at its corners) | 14 to 24 % less CPU time than the earlier deck at typical and slow, side by side (with the gain sweep, and the short search steps in five of the six), none at fast | up to 0.28 mV at slow (odd residual, sample 3) and 0.73 mV at fast (error untrimmed offset, sample 3) | tt, slow and fast 1 to 3, fast 16 |
| 7 ps maximum step, clock as an expression | 15 % fewer time points in the search, but 5.8 Newton iterations a point instead of 3.7 | error residual moved by 0.50 mV | tt 1 |
| 10 ps maximum step | 1712 time points in the search instead of 2007, but 6.2 iterations a point and 46 % more in all | not finished | tt 1 |
| the search's last decisions as the first guess of each flip's bracket, every finished bracket with a decision at each end | none: 71 flip decisions against 64 (tt 2) and 66 against 56 (fast 1), 50 against 67 (slow 2) | even residual -0.80 mV and hysteresis -0.89 mV (slow 2), error residual -0.56 mV (tt 2), see the note on flips started from the search's bracket | tt 2, slow 2, fast 1 |
| gain points at cold corners carried in five temperature steps instead of ten | 5,650 Newton iterations for the gain points on average against 7,000 (gain points alone, fast samples 1 to 10, 12 and 16) | gains within 3e-4 of their value, but fast sample 2's error hysteresis -0.63 mV instead of +0.68 mV | fast 1 to 3 |
| both gain points in one DC sweep of the pad level nested in the temperature sweep | none: 10,770 Newton iterations against 9,046 with ten steps, 6,818 against 6,154 with five | gains within 1e-4 | fast 1 |
| untrimmed move from the summer outputs sampled 20 ps before each edge in the flips' transient | the whole second pass | even move +1.24 mV against +2.83 mV by the second pass and +2.17 mV at DC | tt 1 |
| only the nodes that the bench reads kept (`save`) | none: 51.5 against 46.8 CPU s side by side | none, the solution is the same | tt 2 |

Breakpoints make the pulse clock costly. A pulse source sets one at each of its four corners a period, and ngspice takes a tenth of its last step after each one, so the search takes 55 time points a clock period where the 5 ps limit alone would give 40. The expression clock took 44. Those short steps fall on the clock edges, where the latches regenerate, and without them the decisions near a flip are integrated more coarsely, which is most likely why the figures moved at slow and fast. At fast the expression clock also took as long as the pulse sources or longer (141.6 and 159.4 CPU s for samples 2 and 1 with pulses, 135.3 and 166.1 with the expression, 111.5 against 143.4 for sample 3).

## Results

Every figure here comes from the schematic.

### Against the deck with the second pass

Sign-off runs of this deck and of the one before it (untrimmed offsets from a second bisection at code 32, gain points at code 0), made afresh on the same cells, so that a sample number gives the same mismatch draws in both: `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 3 --seed 0` at typical, slow and fast, each deck from its own tree. Each cell gives the even, odd and error figures in mV at the latch input, and the gains in the order they are printed.

| Corner | Sample | Deck | Codes | Residual, mV | Untrimmed, mV | Hysteresis, mV | Gains (summers, error stage, CTLE) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | second pass | 34, 26, 35 | +0.11, +0.94, +0.94 | +2.94, -5.45, +7.09 | +0.01, -0.04, -0.26 | 1.4219, 1.3756, 0.6030, 0.3337 |
| tt | 1 | this deck | 34, 26, 35 | +0.12, +0.94, +0.94 | +2.30, -4.65, +6.54 | +0.01, -0.04, -0.26 | 1.4220, 1.3724, 0.6059, 0.3337 |
| tt | 2 | second pass | 27, 21, 33 | +0.50, +1.75, +1.36 | -4.81, -9.45, -2.87 | -0.05, +0.04, -0.39 | 1.4152, 1.4126, 0.6095, 0.3379 |
| tt | 2 | this deck | 27, 21, 33 | +0.50, +1.75, +1.36 | -5.53, -8.51, -3.53 | -0.05, +0.04, -0.39 | 1.4153, 1.4103, 0.6117, 0.3379 |
| tt | 3 | second pass | 29, 29, 30 | +0.89, +0.27, +1.31 | -2.53, -3.07, -5.04 | +0.06, -0.08, -0.04 | 1.4071, 1.4149, 0.6056, 0.3394 |
| tt | 3 | this deck | 29, 29, 30 | +0.89, +0.27, +1.31 | -2.43, -3.08, -4.24 | +0.06, -0.08, -0.04 | 1.4071, 1.4127, 0.6076, 0.3394 |
| slow | 1 | second pass | 33, 25, 40 | +0.77, +0.72, +0.18 | +1.84, -5.27, +9.11 | +0.64, +0.63, +0.35 | 1.3401, 1.2691, 0.5694, 0.3476 |
| slow | 1 | this deck | 33, 25, 40 | +0.78, +0.72, +0.18 | +1.76, -5.18, +8.93 | +0.58, +0.63, +0.35 | 1.3393, 1.2651, 0.5727, 0.3476 |
| slow | 2 | second pass | 26, 20, 35 | +2.29, +1.00, +1.41 | -4.51, -9.29, -2.06 | +0.93, +0.39, +0.54 | 1.3335, 1.3021, 0.5752, 0.3522 |
| slow | 2 | this deck | 26, 20, 35 | +2.29, +1.01, +1.41 | -4.01, -9.23, -1.89 | +0.93, +0.39, +0.54 | 1.3335, 1.2995, 0.5777, 0.3522 |
| slow | 3 | second pass | 30, 30, 27 | -0.18, +0.60, -0.32 | -2.20, -1.60, -7.32 | +0.52, +0.51, +0.39 | 1.3276, 1.3037, 0.5719, 0.3539 |
| slow | 3 | this deck | 30, 30, 27 | -0.18, +0.61, -0.32 | -2.11, -1.48, -7.35 | +0.53, +0.51, +0.39 | 1.3275, 1.3014, 0.5742, 0.3539 |
| fast | 1 | second pass | 34, 27, 34 | +0.92, -0.45, +0.35 | +3.23, -5.24, +5.53 | +0.04, +0.09, +0.74 | 1.4782, 1.4430, 0.6241, 0.3047 |
| fast | 1 | this deck | 34, 27, 34 | +0.92, -0.45, +0.35 | +3.26, -5.15, +4.96 | +0.04, +0.09, +0.74 | 1.4784, 1.4411, 0.6266, 0.3047 |
| fast | 2 | second pass | 27, 22, 33 | +0.66, +2.10, +1.15 | -4.75, -8.71, -3.43 | -0.05, -0.01, +0.68 | 1.4711, 1.4816, 0.6308, 0.3087 |
| fast | 2 | this deck | 27, 22, 33 | +0.66, +2.13, +1.15 | -5.83, -7.47, -4.14 | -0.05, +0.02, +0.68 | 1.4712, 1.4802, 0.6327, 0.3087 |
| fast | 3 | second pass | 29, 30, 32 | +1.32, -0.97, +0.89 | -2.83, -3.70, -3.33 | -0.07, -0.09, -0.03 | 1.4614, 1.4842, 0.6263, 0.3098 |
| fast | 3 | this deck | 29, 30, 32 | +1.33, -1.00, +0.89 | -2.25, -3.73, -2.69 | -0.00, -0.06, +0.00 | 1.4615, 1.4829, 0.6281, 0.3098 |

The codes are equal in every sample. Every residual is within 0.03 mV of the earlier deck and every hysteresis within 0.07 mV, because the flips follow the same sequence of levels, moved only through the gains. The gains are now taken at code 32: the error stage gain is up to 0.57 % higher, the odd summer's up to 0.31 % lower, the even summer's and the CTLE's within 0.06 %. The untrimmed offsets differ by up to 1.24 mV (fast sample 2, odd slicer), as described under Untrimmed offsets.

### Earlier checks

Fast sample 16 gave no figures with the deck before the gain sweep (see the note on the slicer bench's gain point at fast). The deck with the gain sweep and the second pass gave all of them: codes 35, 29 and 21, residuals +0.68, +2.05 and +0.87 mV, untrimmed offsets +5.08, -2.66 and -7.93 mV, hysteresis -0.06, +0.04 and -0.07 mV (even, odd, error). Its gain sweep failed and the temperature sweeps gave the gains. That sample has not been run with this deck.

A run of the deck before the gain sweep at typical, sample 1, with a 2.5 ps maximum step (2.5 ps also as print step) found the same codes and every figure within 0.094 mV of the 5 ps run (even residual +0.20 against +0.12 mV, untrimmed offset +3.04 against +2.95 mV, hysteresis +0.11 against +0.01 mV, the odd and error figures within 0.03 mV). This deck keeps the same step and clock, so that check stands for its residuals and hysteresis.

### Sign-off runs before the gain sweep

Sign-off runs of the deck before the gain sweep, `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 2 --seed 1` (mismatch samples 10001 and 10002) at typical, slow and fast, and at fast with `--samples 13 --seed 0` (samples 1 to 13), of which sample 13 is shown. Each cell gives the even, odd and error figures, offsets and hysteresis in mV at the latch input. The cells have changed since (error slicer, summer, divider and converter), so these draws are not those of the table above.

| Corner | Sample | Codes | Residual, mV | Untrimmed, mV | Hysteresis, mV |
| --- | --- | --- | --- | --- | --- |
| tt | 10001 | 27, 36, 23 | -0.24, +1.16, +3.02 | -5.86, +5.72, -12.82 | +0.13, +0.10, -0.15 |
| tt | 10002 | 40, 39, 23 | -0.61, -0.14, +2.27 | +8.22, +6.76, +0.31 | +0.06, +0.07, -0.20 |
| slow | 10001 | 28, 38, 15 | +1.62, +0.69, +3.75 | -2.82, +6.58, -16.36 | +0.59, +0.47, +0.38 |
| slow | 10002 | 46, 42, 15 | -0.15, +0.31, +5.26 | +12.51, +9.20, +1.69 | +0.16, +0.37, +0.06 |
| fast | 10001 | 26, 35, 30 | +1.83, -0.13, +0.16 | -6.61, +4.70, -10.53 | -0.01, +0.08, -0.04 |
| fast | 10002 | 36, 37, 28 | +1.32, -0.57, +0.20 | +4.82, +6.26, -0.56 | -0.01, +0.02, -0.12 |
| fast | 13 | 24, 27, 30 | +1.87, -0.14, +0.26 | -7.87, -4.87, -11.62 | +0.01, -0.03, -0.11 |

Every sample gave all its figures, and every residual, code and hysteresis was inside its row. No 20-sample row has been run.

## CPU

Each sample prints its CPU seconds as `cpu_s`, the user and system time of its ngspice process (single thread) when the deck ends. ngspice's `rusage` command reports elapsed time in this OpenMP build, so the deck reads the process's own counts from /proc, the same ones that getrusage returns. The machine carried other benches while these ran (a load of 5 to 7 on its 8 cores), which inflates a sample's CPU time by up to about a fifth, so decks are compared by runs made side by side and by ngspice's Newton iteration counts.

Hand runs of both decks on the sign-off runs' headers and cells, two at a time, the earlier deck beside this one (user and system time from `/usr/bin/time`, which agrees with `cpu_s` within 0.3 s):

| Corner, sample | Earlier deck, CPU s | This deck, CPU s |
| --- | --- | --- |
| tt 1 | 83.1 | 59.5 |
| tt 2 | 89.0 | 52.6 |
| slow 1 | 71.3 | 52.1 |
| slow 2 | 92.8 | 68.8 |
| fast 1 | 91.0 | 70.9 |
| fast 2 | 86.3 | 57.1 |
| fast 3 | 77.7 | 52.8 |

The sign-off runs of the results table, three at a time beside other benches, printed `cpu_s` of 44.0 to 58.1 at typical, 53.3 to 67.1 at slow and 74.9 to 96.3 at fast.

Where the time of a sample goes, counted by `rusage` in instrumented copies of both decks (the counts do not change the figures):

| Part | tt 2, earlier deck | tt 2, this deck | fast 1, earlier deck | fast 1, this deck |
| --- | --- | --- | --- | --- |
| gain points | 2019 | 1028 | 8262 (temperature sweeps) | 9046 (temperature sweeps) |
| search's operating point | 1115 | 1115 | 2234 | 2234 |
| search's transient, 7.075 ns | 6812 | 6812 | 7826 | 7826 |
| flips' operating point | 655 | 655 | 2164 | 2164 |
| flips' transient | 13202 (13.98 ns, 64 decisions) | 6210 (6.58 ns, 32 decisions) | 13665 (12.38 ns, 56 decisions) | 7097 (6.38 ns, 31 decisions) |
| whole sample | 23803, 74.1 CPU s | 15820, 40.7 CPU s | 34151, 94.4 CPU s | 28367, 76.6 CPU s |

The fast pair ran side by side, the typical pair at different times. The saving is the second bisection pass and its 800 ps wait, about half of the flips' transient, and at typical half of the gain points' iterations, which converged faster with every code at 32. The search is unchanged. At fast the gain points are carried from 27 C in two temperature sweeps of ten steps, and with the search they make up two thirds of a sample.

## Tests

`tests/test_slicer_bench.py` runs the gains, search and flip files unchanged on the behavioural slicers of `tests/cases/slicer_behavioural.sp`: clocked comparators whose threshold is a known offset, with a known hysteresis on the side of the last decision. Each trim code moves its summer's output, or the error slicer's stage output, by 1 mV a code referred to the summer output, so that the DC points see the trim as in the transistor bench, and the error slicer sees the trimmed even summer. Every residual, untrimmed offset and hysteresis must come back within 0.25 mV:

| Case | Offsets, mV (even, odd, error) | Hysteresis, mV |
| --- | --- | --- |
| known offsets | +3.3, -5.4, +6.6 | 1, 0, 2 |
| other signs and order | -4.6, +2.7, -9.2 | 0, 1.5, 0.5 |
| offsets that cal_zero moves | +3.3, -5.4, +6.6, moved by +3, 0 and -3 mV while it is released | 1, 0, 2 |

In the last case the search must find the codes of the unmoved offsets, and the flips must come back at the moved ones (+6.3, -5.4 and +3.6 mV). The untrimmed offsets of every case have a known answer only if the DC move is added with the right sign and size, and a run with the sign reversed fails three of the tests. An error slicer 1 V off never flips, and the run must print the failed measure and no residual. A trim step of 3 mV a code must void the untrimmed offsets with a failed `untrimmed_mv` measure and still print the residuals and hysteresis. A case with no DC solution while cal_zero is released, at 27 C and at -40 C (where the temperature sweep is tried and fails as well), must print the failed `summer_gain` and `residual_mv` measures and no gain or residual. The lane's calibration is tested for three whole codes and for its failure on a missing or end code. No test has a gain point that fails fresh and converges in the temperature sweep, or a flips' operating point that fails in one clock phase only, so the successful paths of both are shown by transistor samples alone (fast sample 16 for the first, fast sample 13 on earlier cells for the second).

## Open items

- The untrimmed offsets differ from the earlier deck's second bisection pass by up to 1.24 mV, most likely through the other phase's latch, which the DC move does not see. `slicer_untrimmed` is a printed stretch row.
- A residual or hysteresis figure can move by about a millivolt when the bisection visits other levels, mostly the error slicer's (its flips move with the even latch's decision at the same edge) and the even slicer's (it sees the odd latch through the h1 pair at tap code 0). Gains 1e-4 apart were enough to move fast sample 2's error hysteresis from +0.68 to -0.63 mV. The figures of this deck keep the earlier deck's levels and agree with it, but neither is closer to the slicer's offset than that.
- The even slicer's flips depend on the state the circuit starts from: an operating point solved with the latch inputs 30 mV low instead of at the first level moved the even residual of sample 10001 at typical (earlier cells) by 0.33 mV, and a release of cal_zero in the running transient by up to 1.07 mV.
- At fast the gain points, carried from 27 C in ten temperature steps, take a third of a sample's Newton iterations (9,046 of 28,367 in sample 1).
- A fresh operating point that fails costs about 100 CPU s before its transient fallback gives up, which a failed gain point at fast adds to its sample.
- The 2.5 ps step check was run at typical sample 1 only, and only the samples above have been run with this deck. No 20-sample row has been run since the cells changed.
