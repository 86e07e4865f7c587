# Slicer calibration bench

The slicer bench (bench `slicer`, deck `benches/slicer.sp`) measures the offset of every slicer of the slice with the kit's mismatch models. It holds the CTLE, both summers, both data latches with their flops, the error slicer and the odd phase's dummy error slicer, fed from a 100 ohm pad source and a 5 GHz bench clock behind 50 ohm. Each run is one mismatch sample at one corner. It runs the trim search that the logic runs, through cal_zero, and then finds the flip points of each slicer at the code the search found and at mid-scale.

The deck is split in four files so that the lane can run the search alone:

| File | Contents |
| --- | --- |
| `benches/slicer_circuit.sp` | sources and instances |
| `benches/slicer_gains.sp` | DC gains with cal_zero released, from one sweep of the pad level (from 27 C by a temperature sweep below 27 C, or when the sweep fails), then a reset |
| `benches/slicer_search.sp` | the trim search in one transient, prints `code` three times |
| `benches/slicer_flips.sp` | the flip points in a second transient |

The lane's calibration includes the circuit and the search file with its own header and netlist, without mismatch, and takes the three codes. The search file also keeps the summer and error stage outputs of its first point for the flips; the lane does not use them.

Note that a change to a cell changes which mismatch draws a sample number gives. The kit draws a device's mismatch in netlist order, so a device added to the summer moves the draws of every device after it (the odd summer, the latches and the error slicer). Figures of one sample number are therefore comparable only between runs of the same cells.

## Search

With cal_zero high the summer inputs sit at vdd and every slicer sees zero input. The even and odd searches run together, MSB first, and the error search follows on the trimmed even summer, as in the logic. A bit is cleared when the slicer reads high at the trial code. The codes change inside one paused transient. A latch at a fixed input repeats its first decision, so one decision a step gives what a majority of many would.

Each step of the even and odd searches (`data_step`, 600 ps) reads its decision 520 ps after the code change, the odd steps 100 ps behind the even ones. That time is set by the summer's trim DAC, which settles without overshoot (see the failure note on the summer's switched-off trim units) but with a time constant of 100 ps at typical and 140 ps at slow, from its cascode drain behind the 4 kohm that keeps it off the summer output. A 16-unit step, the largest in the search, is still 2.5 mV off at slow 320 ps after the change and 0.3 mV off after 520 ps. The error search has its own step, `error_step`, also 600 ps, where the error slicer's steered trim DAC is within 0.13 mV of a 16-code step at slow (its note, trim-step bench). The first even decision follows the state that the operating point left in the latch, so the search reads the second one (the 400 ps edge), as the flips do. The search takes 7.075 ns of transient.

The small code changes of the last bits do not settle faster, most likely because a change of one or two units switches several binary units on and off, so their steps stay at 600 ps (see Faster forms that are not used).

## Flip points

The flips run in a transient of their own, from a fresh operating point with cal_zero released and the CTLE boost off. The boost changes no DC current, but at the top boost a step at the pads is still 6 % off when the latches sample it 100 ps later. With the boost off it is within 0.01 mV. The pad source holds a DC level, changed 80 ps after one clock edge of the slicer being measured and held to its next edge, 200 ps later.

Every decision is read with the decision before it (the latch's held state), so each one is a trial from one side:

- a decision that follows a low decision belongs to the flip approached from below,
- a decision that follows a high decision belongs to the flip approached from above.

Each side keeps a bracket, narrowed by every decision of that slicer. The next level is the middle of the bracket of the side the slicer is on. A side with no bracket yet moves out from its start in steps that double (1 mV first) until the bracket closes. A residual side starts at zero input, where the search left the slicer, or, once the other side is done, twice the hysteresis of the last finished slicer past that side's flip (1 mV before any slicer has finished). When a side is done the slicer is sent to the other side by a level 1 mV past the finished bracket. A side is done when its bracket is 0.25 mV wide or less at the latch input. The offset is the midpoint of the two flips and the hysteresis is half their difference, so a slicer with no hysteresis shows two equal flips. The even and error slicers decide at the same edge and are measured in one phase (each decision narrows both), the odd slicer in a second phase.

Offsets are referred to the latch input. We read the differential CTLE output 20 ps before the clock edge, where the latches sample it, and multiply it by the summer's gain from the gain points of the same run. The error slicer sees the even summer output, so its offset is referred to that same plane through the even summer's gain, and its LSB there is 1 mV as for the data slicers. Its untrimmed offset is taken with every code at mid-scale, the even code included.

The untrimmed flips follow 800 ps after the codes go to mid-scale, where the summer's trim DAC is within 0.05 mV of a 16-unit step and the error slicer's within 0.3 mV of a 32-code step at slow. Their first step is 0.5 mV (2 mV for the error slicer, whose flips move with the even latch's decision), and they start from the residual ones moved by the code change. That move is estimated from two operating points: the flips' own (found codes, cal_zero released) and the search's first point (code 32, zero input), with the error slicer's stage output referred through its stage gain and the even trim's move added. An estimate more than 30 % plus 2 mV away from 1 mV a code is replaced by 1 mV a code. The same bisection then finishes them, so a poor estimate costs time but not accuracy. A flip that is not found within 120 mV or 40 decisions of one slicer voids the run with a failed measure named after the figure.

| Figure | Printed | Meaning |
| --- | --- | --- |
| `residual_mv` | even, odd, error | offset at the found code, mV at the latch input |
| `code` | even, odd, error | code found by the search |
| `untrimmed_mv` | even, odd, error | offset at code 32 |
| `hysteresis_mv` | even, odd, error | half the difference of the two flips at the found code |
| `summer_gain`, `error_stage_gain`, `ctle_gain` | once each | DC gains used to refer the offsets |

`slicer_hysteresis` is a project row beside the locked slicer rows (max 2 mV, 20 samples at every corner).

## Start-up

The bench solves three fresh operating points a sample: the first gain point, the start of the search and the start of the flips, the last two after a reset each. The gain points are one DC sweep of the pad level (-10 and +10 mV with cal_zero released), so the second continues from the first. Sources change only inside paused transients. The first even decision of each transient follows the state the operating point left in the latch, so it only sets the state.

At -40 C a fresh operating point can fail in some samples (see the note on the CTLE's cold junction limit). Below 27 C each gain point is therefore solved at 27 C and carried to the corner's temperature in ten steps of a temperature sweep, each starting from the one before, and no fresh point is tried, since a failed attempt would leave its errors in the log of a run that succeeds. Above 27 C the fresh sweep comes first, and the circuit is reloaded for the temperature path only when it fails. A gain that is still not solved voids the run with a failed `summer_gain` and `residual_mv`, because every level of the flips is aimed through the gains (see the note on the slicer bench's gain point at fast). When the flips' transient has no time points after its operating point, the bench alters the two bench clock sources to start in the other phase and solves it again (see the note on the slicer bench's operating point at fast). The clock edges from 100 ps on are the same. A sample whose first operating point converges runs as before.

## Faster forms that are not used

Each of these was run on the same cells and samples as the deck it would replace, and dropped because it moved a code or a figure by more than the bisection's 0.25 mV, or saved nothing.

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

Breakpoints make the pulse clock costly. A pulse source sets one at each of its four corners a period, and ngspice takes a tenth of its last step after each one, so the search takes 55 time points a clock period where the 5 ps limit alone would give 40. The expression clock took 44. Those short steps fall on the clock edges, where the latches regenerate, and without them the decisions near a flip are integrated more coarsely, which is most likely why the figures moved at slow and fast. At fast the expression clock also took as long as the pulse sources or longer (141.6 and 159.4 CPU s for samples 2 and 1 with pulses, 135.3 and 166.1 with the expression, 111.5 against 143.4 for sample 3).

## Results

Every figure here comes from the schematic.

### Against the earlier deck

Hand runs of this deck and of the earlier one (before the gain sweep) on the same cells, so that a sample number gives the same mismatch draws in both. Each run has the header of a sign-off run: `.option seed` set to the sample number, the corner's mismatch libraries, temperature and supplies. Both decks give the same figures by hand as `signoff sim signoff/kakrx.toml slicer --corner fast -j 1 --samples 2 --seed 0` for fast samples 1 and 2. Each cell gives the even, odd and error figures of this deck, in mV at the latch input, and the largest difference of any residual, untrimmed offset or hysteresis from the earlier deck.

| Corner | Sample | Codes | Residual, mV | Untrimmed, mV | Hysteresis, mV | Largest difference |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 34, 26, 35 | +0.12, +0.89, +0.92 | +2.95, -5.45, +6.98 | +0.01, +0.02, -0.09 | under 0.01 mV |
| tt | 2 | 27, 21, 33 | +0.46, +1.70, +0.93 | -4.82, -9.38, -3.15 | -0.09, -0.04, +0.14 | under 0.01 mV |
| tt | 3 | 29, 29, 31 | +0.89, +0.27, -0.05 | -2.54, -3.07, -4.50 | +0.06, -0.08, +0.11 | 0.06 mV (untrimmed offset error) |
| slow | 1 | 33, 25, 39 | +0.81, +0.65, +0.64 | +1.74, -5.29, +9.00 | +0.61, +0.61, +0.96 | 0.03 mV (untrimmed offset odd) |
| slow | 2 | 26, 20, 35 | +1.87, +1.04, +0.92 | -4.58, -9.31, -2.14 | +0.51, +0.32, +1.00 | under 0.01 mV |
| slow | 3 | 30, 30, 28 | -0.18, +0.50, -0.30 | -2.20, -1.64, -6.45 | +0.52, +0.60, +0.64 | 0.03 mV (untrimmed offset error) |
| fast | 1 | 34, 27, 34 | +0.90, -0.45, +0.84 | +3.33, -5.21, +5.45 | +0.02, +0.09, +0.08 | 0.06 mV (untrimmed offset error) |
| fast | 2 | 27, 22, 33 | +0.66, +2.10, +1.18 | -4.75, -8.71, -3.53 | -0.05, -0.01, +0.66 | under 0.01 mV |
| fast | 3 | 29, 30, 32 | +1.27, -1.00, +1.08 | -2.90, -3.76, -2.43 | +0.07, -0.06, +0.00 | under 0.01 mV |

The codes are equal in every sample. The two decks differ only in their gain points, whose second point now continues from the first (the gains agree within 2e-5 of their value), in the search's first read and in when the error slicer's untrimmed decisions begin to count, so the figures agree to 0.03 mV. The error slicer's untrimmed offset moved by 0.06 mV in typical sample 3 and fast sample 1, where its decisions in the first 2 ns after the code change now count and the bisection took another path.

Fast sample 16 gave no figures with the earlier deck (see the note on the slicer bench's gain point at fast). This deck gives all of them: codes 35, 29 and 21, residuals +0.68, +2.05 and +0.87 mV, untrimmed offsets +5.08, -2.66 and -7.93 mV, hysteresis -0.06, +0.04 and -0.07 mV (even, odd, error). Its gain sweep failed and the temperature sweeps gave the gains.

A run of the earlier deck at typical, sample 1, with a 2.5 ps maximum step (2.5 ps also as print step) found the same codes and every figure within 0.094 mV of the 5 ps run (even residual +0.20 against +0.12 mV, untrimmed offset +3.04 against +2.95 mV, hysteresis +0.11 against +0.01 mV, the odd and error figures within 0.03 mV). This deck keeps the same step and clock, so that check stands for it.

### Sign-off runs of the earlier deck

Sign-off runs before the gain sweep, `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 2 --seed 1` (mismatch samples 10001 and 10002) at typical, slow and fast, and at fast with `--samples 13 --seed 0` (samples 1 to 13), of which sample 13 is shown. Each cell gives the even, odd and error figures, offsets and hysteresis in mV at the latch input. The cells have changed since (error slicer, summer, divider and converter), so these draws are not those of the table above.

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

CPU seconds are user plus system time of one ngspice process (`/usr/bin/time`), single thread. The machine carried a load of 7 to 8 on its 8 cores while these ran, so decks are compared by runs made side by side and by ngspice's own counts (`rusage`).

Where the time of a sample goes, typical sample 1, counted by `rusage` in instrumented copies of both decks (the counts do not change the figures):

| Part | Earlier deck | This deck |
| --- | --- | --- |
| gain points | two operating points, 2408 iterations, 11.9 s | one operating point and one continued point, 1000 iterations, 4.3 s |
| search's operating point | 707 iterations | 707 iterations |
| search's transient | 7.275 ns, 2007 time points (276 a ns), 7114 iterations | 7.075 ns, 1955 time points, 6933 iterations |
| flips' operating point | 2011 iterations | 2011 iterations |
| flips' transient | 13.98 ns, 64 decisions, 3772 time points (270 a ns), 13221 iterations | the same |
| whole sample | 25461 iterations, 167 s of analysis, 175.1 CPU s | 23872 iterations, 140 s of analysis, 151.5 CPU s |

Both runs used the same cells, an hour apart, so their counts compare better than their CPU seconds. Nine tenths of the flips' transient time is spent loading the device models (67 of 74 s), so the linear solver is not where the time goes. Every transient runs at about 3.5 Newton iterations a time point and about 55 time points a 200 ps clock period: 40 from the 5 ps maximum step and the rest from the restarts after the clock's breakpoints (see Faster forms that are not used). The search's length is set by the trim DACs and the flips' by their decisions, 45 to 70 of one clock period each, so a sample costs about 24,000 Newton iterations at typical and more at fast.

| CPU s, earlier deck / this deck | Side by side | Apart |
| --- | --- | --- |
| tt, sample 1 | 117.9 / 115.0 | 158.5 / 151.5 |
| tt, samples 2 and 3 | | 143.1 / 154.9, 139.5 / 144.8 |
| slow, samples 1 to 3 | | 134.0 / 171.9, 137.0 / 165.7, 125.4 / 136.2 |
| fast, sample 2 | 149.8 / 148.5 | 141.6 / 195.2 |
| fast, samples 1 and 3 | | 159.4 / 153.9, 111.5 / 163.3 |
| `signoff sim ... slicer --corner fast -j 1 --samples 2 --seed 0`, two samples | | 357.0 / 280.0 |

The runs apart were made up to an hour apart, the later ones while the lane bench ran beside them, and they show how far the machine's load moves a sample's CPU time: fast sample 2 took 148.5 and 195.2 CPU s in two runs of this deck. Side by side the deck saves 1 to 3 % of a sample's CPU time, less than the 6 % of its Newton iterations.

Fast sample 16 cost 365.4 CPU s with this deck, over twice a normal fast sample, mostly in its failed fresh gain point, whose transient fallback runs for about 100 s before it gives up, and in the two temperature sweeps.

## Tests

`tests/test_slicer_bench.py` runs the gains, search and flip files unchanged on the behavioural slicers of `tests/cases/slicer_behavioural.sp`: clocked comparators whose threshold is a known offset less (code - 32) mV, with a known hysteresis on the side of the last decision. Every residual, untrimmed offset and hysteresis must come back within 0.25 mV, for offsets of +3.3, -5.4 and +6.6 mV with 1, 0 and 2 mV of hysteresis, and for -4.6, +2.7 and -9.2 mV with 0, 1.5 and 0.5 mV. An error slicer 1 V off never flips, and the run must print the failed measure and no residual. A case with no DC solution while cal_zero is released, at 27 C and at -40 C (where the temperature sweep is tried and fails as well), must print the failed `summer_gain` and `residual_mv` measures and no gain or residual. The lane's calibration is tested for three whole codes and for its failure on a missing or end code. The behavioural summers do not move with the code, so there the untrimmed flips start from the 1 mV a code estimate. No test has a gain point that fails fresh and converges in the temperature sweep, or a flips' operating point that fails in one clock phase only, so the successful paths of both are shown by transistor samples alone (fast sample 16 for the first, fast sample 13 on earlier cells for the second).

## Open items

- A sample costs about 24,000 Newton iterations at typical, 6 % fewer than before the gain sweep, and 115 to 195 CPU s on this machine under the other benches' load, against the 80 CPU s asked for. The target is not met. The flips are two thirds of a sample and their decisions are set by the 0.25 mV resolution, the operating points about a sixth (each one fails its direct Newton iteration and finishes by gmin stepping), and the search is set by the trim DACs. The one form found that saves a fifth at typical and slow, the clock without breakpoints, moved figures by up to 0.73 mV at fast and saved nothing there.
- The error slicer's flips move with the even latch's decision at the same edge, so its residual and hysteresis depend on the order in which the bisection visits levels. With the expression clock, which changes the path, they moved by up to 0.16 mV at typical, against at most 0.11 mV for any even or odd figure.
- The even slicer's flips depend on the state the circuit starts from: an operating point solved with the latch inputs 30 mV low instead of at the first level moved the even residual of sample 10001 at typical (earlier cells) by 0.33 mV, and a release of cal_zero in the running transient by up to 1.07 mV.
- A fresh operating point that fails costs about 100 CPU s before its transient fallback gives up, which a failed gain point at fast adds to its sample.
- The 2.5 ps step check was run at typical sample 1 only, and only the samples above have been run with this deck. No 20-sample row has been run since the cells changed.
