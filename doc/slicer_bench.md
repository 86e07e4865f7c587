# Slicer calibration bench

The slicer bench (bench `slicer`, deck `benches/slicer.sp`) measures the offset of every slicer of the slice with the kit's mismatch models. It holds the CTLE, both summers, both data latches with their flops, the error slicer and the odd phase's dummy error slicer, fed from a 100 ohm pad source and a 5 GHz bench clock behind 50 ohm. Each run is one mismatch sample at one corner. It runs the trim search that the logic runs, through cal_zero, and then finds the flip points of each slicer at the code the search found and at mid-scale.

The deck is split in four files so that the lane can run the search alone:

| File | Contents |
| --- | --- |
| `benches/slicer_circuit.sp` | sources and instances |
| `benches/slicer_gains.sp` | DC gains with cal_zero released, then a reset |
| `benches/slicer_search.sp` | the trim search in one transient, prints `code` three times |
| `benches/slicer_flips.sp` | the flip points in a second transient |

The lane's calibration includes the circuit and the search file with its own header and netlist, without mismatch, and takes the three codes. The search file also keeps the summer and error stage outputs of its first point for the flips; the lane does not use them.

Note that a change to a cell changes which mismatch draws a sample number gives. The kit draws a device's mismatch in netlist order, so a device added to the summer moves the draws of every device after it (the odd summer, the latches and the error slicer). Figures of one sample number are therefore comparable only between runs of the same cells.

## Search

With cal_zero high the summer inputs sit at vdd and every slicer sees zero input. The even and odd searches run together, MSB first, and the error search follows on the trimmed even summer, as in the logic. A bit is cleared when the slicer reads high at the trial code. The codes change inside one paused transient. A latch at a fixed input repeats its first decision, so one decision a step gives what a majority of many would.

Each step of the even and odd searches (`data_step`, 600 ps) reads its decision 520 ps after the code change, the odd steps 100 ps behind the even ones. That time is set by the summer's trim DAC, which now settles without overshoot (see the failure note on the summer's switched-off trim units) but with a time constant of 100 ps at typical and 140 ps at slow, from its cascode drain behind the 4 kohm that keeps it off the summer output. A 16-unit step, the largest in the search, is still 2.5 mV off at slow 320 ps after the change and 0.3 mV off after 520 ps, so the steps cannot be cut to 200 ps or 400 ps with this cell.

The error search has its own step, `error_step`, which stays at 600 ps. The error slicer's trim DAC needs far longer. At the even summer output, the error after a code change of today's error slicer is as follows (error stage output divided by a stage gain of 0.6, transient of the summer and its even-phase loads without mismatch, schematic):

| Change | Corner | 520 ps | 1.0 ns | 1.5 ns | 1.9 ns |
| --- | --- | --- | --- | --- | --- |
| 31 to 32 | tt | +12.2 mV | +0.56 mV | +0.02 mV | 0.00 mV |
| 16 to 48 | tt | +11.7 mV | +0.71 mV | +0.08 mV | +0.01 mV |
| 31 to 32 | slow | +28.6 mV | +3.70 mV | +0.39 mV | +0.03 mV |
| 16 to 48 | slow | +22.5 mV | +3.26 mV | +0.41 mV | +0.03 mV |
| 32 to 16 | fast | +1.0 mV | -0.42 mV | -0.13 mV | -0.01 mV |
| 16 to 48 | fast | +4.2 mV | +0.21 mV | +0.06 mV | +0.01 mV |

These figures are of the error slicer before its trim DAC was steered. With that cell a step of 2 ns would have been needed. The error slicer now steers its trim units between its emitter lines, and its note gives about 0.3 mV left 520 ps after a 16-code step at slow (trim-step bench), so the 600 ps step stands for it too.

## Flip points

The flips run in a transient of their own, from a fresh operating point with cal_zero released and the CTLE boost off. The boost changes no DC current, but at the top boost a step at the pads is still 6 % off when the latches sample it 100 ps later. With the boost off it is within 0.01 mV. The pad source holds a DC level, changed 80 ps after one clock edge of the slicer being measured and held to its next edge, 200 ps later.

Every decision is read with the decision before it (the latch's held state), so each one is a trial from one side:

- a decision that follows a low decision belongs to the flip approached from below,
- a decision that follows a high decision belongs to the flip approached from above.

Each side keeps a bracket, narrowed by every decision of that slicer. The next level is the middle of the bracket of the side the slicer is on. A side with no bracket yet moves out from its start in steps that double (1 mV first) until the bracket closes. A residual side starts at zero input, where the search left the slicer, or, once the other side is done, twice the hysteresis of the last finished slicer past that side's flip (0.5 mV before any slicer has finished). When a side is done the slicer is sent to the other side by a level 1 mV past the finished bracket. A side is done when its bracket is 0.25 mV wide or less at the latch input. The offset is the midpoint of the two flips and the hysteresis is half their difference, so a slicer with no hysteresis shows two equal flips. The even and error slicers decide at the same edge and are measured in one phase (each decision narrows both), the odd slicer in a second phase.

Offsets are referred to the latch input. We read the differential CTLE output 20 ps before the clock edge, where the latches sample it, and multiply it by the summer's gain from the gain operating points of the same run. The error slicer sees the even summer output, so its offset is referred to that same plane through the even summer's gain, and its LSB there is 1 mV as for the data slicers. Its untrimmed offset is taken with every code at mid-scale, the even code included.

The untrimmed flips follow 800 ps after the codes go to mid-scale, with a first step of 0.5 mV (2 mV for the error slicer, whose flips move with the even latch's decision), and start from the residual ones moved by the code change. That move is estimated from two operating points: the flips' own (found codes, cal_zero released) and the search's first point (code 32, zero input), with the error slicer's stage output referred through its stage gain and the even trim's move added. An estimate more than 30 % plus 2 mV away from 1 mV a code is replaced by 1 mV a code. The same bisection then finishes them, so a poor estimate costs time but not accuracy. When the error code changes, the error slicer's decisions count only from 2 ns after the change, because of its trim DAC (see Search). A flip that is not found within 120 mV or 40 decisions of one slicer voids the run with a failed measure named after the figure.

| Figure | Printed | Meaning |
| --- | --- | --- |
| `residual_mv` | even, odd, error | offset at the found code, mV at the latch input |
| `code` | even, odd, error | code found by the search |
| `untrimmed_mv` | even, odd, error | offset at code 32 |
| `hysteresis_mv` | even, odd, error | half the difference of the two flips at the found code |
| `summer_gain`, `error_stage_gain`, `ctle_gain` | once each | DC gains used to refer the offsets |

`slicer_hysteresis` is a project row beside the locked slicer rows (max 2 mV, 20 samples at every corner).

## Start-up

The bench solves four fresh operating points a sample: the two gain points, the start of the search and the start of the flips, the last two after a reset each. Sources change only inside paused transients. The first even decision of each transient follows the state the operating point left in the latch, so it only sets the state.

At fast, the flips' operating point of sample 13 failed under every homotopy (see the note on the slicer bench's operating point at fast). When the flips' transient has no time points after its operating point, the bench alters the two bench clock sources to start in the other phase and solves it again. The clock edges from 100 ps on are the same. A sample whose first operating point converges runs as before.

Two faster start-ups were tried and are not used. Releasing cal_zero inside the search's transient saves the flips' operating point and converges in sample 13, but it leaves the even slicer's flips drifting for nanoseconds (the even residual of sample 10001 at typical read +0.02 mV 0.6 ns after the release and +0.59 mV 1 ns after it, against +1.09 mV from a fresh operating point). Measuring the odd slicer between the even edges, with the level changed every 100 ps, moved flips by up to 0.76 mV against the same bisection run one phase at a time (sample 10001 at typical), most likely because each level change reaches the other phase's latch while it decides.

## Results

Every figure here comes from the schematic.

### Against the earlier deck

Hand runs of this deck and of the earlier one, both on the cells before the summer's trim DAC change, so that a sample number gives the same mismatch draws in both. The headers are those of the sign-off runs (`.option seed`, the corner's libraries, temperature and supplies), and the runs give the same figures as `signoff sim` for the same sample. The earlier deck started a second flip side 4 mV past the first side's flip, started the untrimmed flips at 1 mV a code 1.2 ns after the code change, counted every error slicer decision and had no retry of a failed operating point. The codes are equal in every sample, and the largest difference of any residual, untrimmed offset or hysteresis is given with the even, odd and error figures of this deck.

| Corner | Sample | Codes | Residual, mV | Untrimmed, mV | Hysteresis, mV | Largest difference | Flip transient, earlier / this deck |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10001 | 18, 24, 32 | +1.09, +0.10, +2.06 | -14.92, -7.95, -14.53 | -0.05, +0.03, +0.17 | 0.05 mV | 13.0 / 11.6 ns |
| tt | 10002 | 31, 32, 21 | -0.61, +0.54, +2.34 | -2.33, +0.63, -11.41 | +0.14, +0.17, +0.18 | 0.10 mV | 15.4 / 14.0 ns |
| slow | 10001 | 9, 19, 35 | +1.83, +0.92, +2.63 | -20.65, -10.87, -16.44 | +0.57, +0.34, +0.33 | 0.09 mV | 15.2 / 15.2 ns |
| slow | 10002 | 28, 34, 15 | +0.92, +1.18, +5.46 | -3.15, +3.07, -14.70 | +0.79, +0.75, +0.45 | 0.14 mV | 16.6 / 15.8 ns |
| fast | 10001 | 21, 26, 30 | +2.37, +0.40, +2.96 | -11.61, -5.98, -12.57 | +0.05, +0.05, +0.04 | 0.08 mV | 15.4 / 14.6 ns |
| fast | 10002 | 31, 29, 24 | -0.01, +1.32, +2.10 | -1.95, -0.27, -9.31 | +0.09, +0.00, -0.05 | 0.10 mV | 16.4 / 13.8 ns |
| fast | 13 | 23, 30, 36 | +2.01, +0.20, +3.03 | -8.23, -0.56, -3.81 | +0.10, +0.13, +0.01 | earlier deck failed | failed / 15.2 ns |

The residuals and hysteresis of a sample come out the same where the bisection happens to visit the same levels, and the untrimmed offsets differ by up to 0.14 mV, inside the 0.25 mV brackets. Sample 13 at fast gave no figures with the earlier deck.

A run of this deck at typical, sample 10001, with a 2.5 ps maximum step (2.5 ps also as print step) found the same codes and every figure within 0.24 mV of the 5 ps run: residuals +1.33, +0.14 and +2.10 mV, untrimmed offsets -14.72, -7.90 and -14.47 mV, hysteresis +0.11, +0.07 and +0.18 mV. The even slicer moved most. The step therefore stays at 5 ps. A 7 ps maximum step took 17 % fewer time points in the search but moved the even residual of the same sample to -0.07 mV and its untrimmed offset to -15.24 mV, and a 10 ps step under gear integration took more Newton iterations than 5 ps.

### Sign-off runs

Sign-off runs of this deck with the changed summer, `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 2 --seed 1` (mismatch samples 10001 and 10002) at typical, slow and fast, and at fast with `--samples 13 --seed 0` (samples 1 to 13), of which sample 13 is shown. Each cell gives the even, odd and error figures, offsets and hysteresis in mV at the latch input. The summer change moved the mismatch draws, so these samples are not those of the table above.

| Corner | Sample | Codes | Residual, mV | Untrimmed, mV | Hysteresis, mV |
| --- | --- | --- | --- | --- | --- |
| tt | 10001 | 27, 36, 23 | -0.24, +1.16, +3.02 | -5.86, +5.72, -12.82 | +0.13, +0.10, -0.15 |
| tt | 10002 | 40, 39, 23 | -0.61, -0.14, +2.27 | +8.22, +6.76, +0.31 | +0.06, +0.07, -0.20 |
| slow | 10001 | 28, 38, 15 | +1.62, +0.69, +3.75 | -2.82, +6.58, -16.36 | +0.59, +0.47, +0.38 |
| slow | 10002 | 46, 42, 15 | -0.15, +0.31, +5.26 | +12.51, +9.20, +1.69 | +0.16, +0.37, +0.06 |
| fast | 10001 | 26, 35, 30 | +1.83, -0.13, +0.16 | -6.61, +4.70, -10.53 | -0.01, +0.08, -0.04 |
| fast | 10002 | 36, 37, 28 | +1.32, -0.57, +0.20 | +4.82, +6.26, -0.56 | -0.01, +0.02, -0.12 |
| fast | 13 | 24, 27, 30 | +1.87, -0.14, +0.26 | -7.87, -4.87, -11.62 | +0.01, -0.03, -0.11 |

Every sample gave all its figures, and every residual, code and hysteresis is inside its row. The hysteresis is at most 0.59 mV. In the 13 fast samples of the second fast run no operating point failed, the residuals lie between -1.10 and +2.97 mV, the codes between 20 and 40 and the hysteresis between -0.51 and +0.65 mV. The error slicer's residual is positive in all seven samples (+0.16 to +5.26 mV) and its code is 15 in both slow samples, which belongs to the error slicer's trim DAC (see Search). Only these 19 samples were run with the changed summer (2 at typical, 2 at slow, 15 at fast), and no 20-sample row was run.

## CPU

CPU seconds are user plus system time of one ngspice process (`/usr/bin/time`), single thread. The machine carried a load of 9 to 11 on its 8 cores while most of these ran, which takes a Newton iteration from about 2.6 ms (typical, lightly loaded) to 5 or 6 ms, so decks are compared by runs made side by side and by ngspice's own counts (`rusage`).

| Run | Search transient | Flip transient | CPU s |
| --- | --- | --- | --- |
| earlier deck, tt 10001, hand, lightly loaded | 2017 points, 7157 iterations, 19.0 s | 3498 points, 12462 iterations, 32.2 s | 79.5 |
| this deck, tt 10001, hand, earlier summer | 2017 points, 7157 iterations | 3124 points, 11113 iterations | 104.3 (loaded) |
| earlier deck, fast 10002, hand, side by side | 2032 points, 8820 iterations, 50.4 s | 4417 points, 18155 iterations, 71.4 s | 148.7 |
| this deck, fast 10002, hand, side by side | 2032 points, 8820 iterations | 3730 points, 15604 iterations, 57.5 s | 129.1 |

| Sign-off run, this deck and summer, samples 10001 and 10002 unless noted, loaded | CPU s for all its samples (user + system) | a sample |
| --- | --- | --- |
| tt | 308.9 | 154 |
| slow | 306.9 | 153 |
| fast | 328.2 | 164 |
| fast, samples 1 to 13, `-j 2` | 1878 for 13 samples | 144 |

In the lightly loaded run of the earlier deck, 19 s of the 79 s went to the search's 7.3 ns of transient, 32 s to the flips' 13 ns, and the rest to four operating points, two resets and reloads of the circuit, and the control loop's pauses (0.1 to 0.2 s each, one for every decision). This deck's flip transients are 0 to 16 % shorter (table of Results), its flips took 11 % and 14 % fewer Newton iterations in the two runs counted, and its search is unchanged, so a sample still costs well over 70 CPU s. The search is fixed by the trim DACs: 3.6 ns for the data slicers, which the summer's settling does not let shorten, and 3.6 ns for the error slicer. The flips take 45 to 70 decisions of 200 ps each, and the two ways found to overlap them, measuring the odd slicer between the even edges and releasing cal_zero inside the search's transient, both moved the flips by more than the 0.25 mV allowed (see Start-up).

## Tests

`tests/test_slicer_bench.py` runs the gains, search and flip files unchanged on the behavioural slicers of `tests/cases/slicer_behavioural.sp`: clocked comparators whose threshold is a known offset less (code - 32) mV, with a known hysteresis on the side of the last decision. Every residual, untrimmed offset and hysteresis must come back within 0.25 mV, for offsets of +3.3, -5.4 and +6.6 mV with 1, 0 and 2 mV of hysteresis, and for -4.6, +2.7 and -9.2 mV with 0, 1.5 and 0.5 mV. An error slicer 1 V off never flips, and the run must print the failed measure and no residual. The lane's calibration is tested for three whole codes and for its failure on a missing or end code. The behavioural summers do not move with the code, so there the untrimmed flips start from the 1 mV a code estimate. The operating point never fails on the behavioural slicers, so the clock-phase retry has no test of its own.

## Open items

- A sample costs more than the 70 CPU s allowed (see CPU). With the search fixed by the trim DACs and the flips by their decision count, the target needs either a cheaper circuit per time point or fewer figures measured by bisection, and neither was done here.
- The error search decides 520 ps after each code change, where today's error slicer trim DAC is still 1 to 29 mV off, so the error codes are those of an unsettled search. With that DAC, `error_step` would have to be 2 ns.
- The even slicer's flips depend on the state the circuit starts from: an operating point solved with the latch inputs 30 mV low instead of at the first level moved the even residual of sample 10001 at typical by 0.33 mV, and a release of cal_zero in the running transient by up to 1.07 mV. With a fresh operating point at the first level, reruns with other bisection paths and the half step agree within 0.24 mV.
- Only the samples above have been run with this deck, 7 on the earlier summer and those of the sign-off runs on the new one.
