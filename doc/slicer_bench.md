# Slicer calibration bench

The slicer bench (bench `slicer`, deck `benches/slicer.sp`) measures the offset of every slicer of the slice with the kit's mismatch models. It holds the CTLE, both summers, both data latches with their flops, the error slicer and the odd phase's dummy error slicer, fed from a 100 ohm pad source and a 5 GHz bench clock behind 50 ohm. Each run is one mismatch sample at one corner. It runs the trim search that the logic runs, through cal_zero, and then finds the flip point of each slicer at the code the search found and at mid-scale.

The deck is split in four files so that the lane can run the search alone:

| File | Contents |
| --- | --- |
| `benches/slicer_circuit.sp` | sources and instances |
| `benches/slicer_gains.sp` | DC gains with cal_zero released, then a reset |
| `benches/slicer_search.sp` | the trim search in one transient, prints `code` three times |
| `benches/slicer_flips.sp` | the flip points in a second transient |

The lane's calibration includes the circuit and the search file with its own header and netlist, without mismatch, and takes the three codes.

## Search

With cal_zero high the summer inputs sit at vdd and every slicer sees zero input. The even and odd searches run together, MSB first, and the error search follows on the trimmed even summer, as in the logic. A bit is cleared when the slicer reads high at the trial code. The codes change inside one paused transient, and each step reads its decision 520 ps after the code change (600 ps steps, the odd steps 100 ps behind the even ones). The trim DAC needs that long: a code change that turns on 32 units overshoots by about 40 units and is still 4 units high 590 ps later. A latch at a fixed input repeats its first decision, so one decision a step gives what a majority of many would.

## Flip points

The flips run in a transient of their own, from a fresh operating point with cal_zero released and the CTLE boost off. The boost changes no DC current, but at the top boost a step at the pads is still 6 % off when the latches sample it 100 ps later. With the boost off it is within 0.01 mV. The pad source holds a DC level, changed 80 ps after one clock edge of the slicer being measured and held to its next edge, 200 ps later.

Every decision is read with the decision before it (the latch's held state), so each one is a trial from one side:

- a decision that follows a low decision belongs to the flip approached from below,
- a decision that follows a high decision belongs to the flip approached from above.

Each side keeps a bracket, narrowed by every decision of that slicer. The next level is the middle of the bracket of the side the slicer is on. A side with no bracket yet moves out from its start in steps that double (1 mV first) until the bracket closes. When a side is done the slicer is sent to the other side by a level 1 mV past the finished bracket. A side is done when its bracket is 0.25 mV wide or less at the latch input. The offset is the midpoint of the two flips and the hysteresis is half their difference, so a slicer with no hysteresis shows two equal flips. The even and error slicers decide at the same edge and are measured in one phase (each decision narrows both), the odd slicer in a second phase.

Offsets are referred to the latch input. We read the differential CTLE output 20 ps before the clock edge, where the latches sample it, and multiply it by the summer's gain from the gain operating points of the same run. The error slicer sees the even summer output, so its offset is referred to that same plane through the even summer's gain, and its LSB there is 1 mV as for the data slicers. Its untrimmed offset is taken with every code at mid-scale, the even code included.

The untrimmed flips start from the residual ones moved by code - 32 LSB and the same bisection finishes them, so a poor estimate costs time but not accuracy. A flip that is not found within 120 mV or 40 decisions of one slicer voids the run with a failed measure named after the figure.

| Figure | Printed | Meaning |
| --- | --- | --- |
| `residual_mv` | even, odd, error | offset at the found code, mV at the latch input |
| `code` | even, odd, error | code found by the search |
| `untrimmed_mv` | even, odd, error | offset at code 32 |
| `hysteresis_mv` | even, odd, error | half the difference of the two flips at the found code |
| `summer_gain`, `error_stage_gain`, `ctle_gain` | once each | DC gains used to refer the offsets |

`slicer_hysteresis` is a project row beside the locked slicer rows (max 2 mV, 20 samples at every corner).

## Start-up

The first bench solved an operating point before every search step and before every ramp, each from the last point of the transient before it, and 7 of 60 samples stopped there. A fresh operating point of the same sample converged at once. The bench now solves three fresh operating points a sample (the gains, the start of the search, the start of the flips, after a reset each) and changes sources only inside paused transients. The first even decision of each transient follows the state the operating point left in the latch, so it only sets the state.

The cal_zero release is done before the flip transient's operating point rather than inside a transient. Released in a running transient, it leaves the CTLE offset drifting for nanoseconds (0.24 mV over 2 ns in a hand run of sample 10002 at typical). We take this to be the idle pair's emitters charging through their weak pull-up, which has not been checked node by node.

## cal_zero check

Hand run on the schematic at typical, mismatch sample 10002, codes 30, 33 and 23 from the search, ten decisions of each slicer from a fresh operating point. The flips in the last column come from the same sample's sign-off run below. With cal_zero high the input read 0.003 mV, and with cal_zero low and the pad level that brings the CTLE output to zero it read 0.057 mV.

| Slicer | cal_zero high | cal_zero low, zero input | Flips at that code (below, above) |
| --- | --- | --- | --- |
| even | low | high | +0.79 mV, -3.93 mV |
| odd | low | low | +6.78 mV, +1.85 mV |
| error | low | low | +12.28 mV, +3.63 mV |

The odd and error slicers decide alike. The even slicer does not, because zero input lies inside its hysteresis band, so it keeps the state that its operating point left. The decision at zero input is not a property of the slicer when the hysteresis is as large as the residual.

## Results

Sign-off runs of this deck on the schematic, `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 2 --seed 1` (mismatch samples 10001 and 10002) at typical, slow and fast, and with `--seed 3` (samples 30001 to 30004 at typical, 30001 and 30002 at slow and fast). Each cell gives residual / code / untrimmed / hysteresis, offsets and hysteresis in mV at the latch input. Only these 14 of the 60 samples were run.

| Corner | Sample | Even | Odd | Error |
| --- | --- | --- | --- | --- |
| tt | 10001 | +0.91 / 35 / +4.26 / 2.40 | +3.42 / 35 / +6.38 / 2.54 | +9.48 / 32 / +12.57 / 4.07 |
| tt | 10002 | -1.57 / 30 / -3.68 / 2.36 | +4.31 / 33 / +5.39 / 2.46 | +7.95 / 23 / -14.77 / 4.33 |
| tt | 30001 | +2.65 / 23 / -7.26 / 2.50 | +1.95 / 32 / +2.50 / 3.04 | +12.40 / 35 / +7.04 / 3.72 |
| tt | 30002 | +4.67 / 32 / +4.76 / 2.51 | +0.19 / 27 / -4.40 / 2.55 | +14.16 / 32 / +12.85 / 4.44 |
| tt | 30003 | +1.69 / 39 / +9.51 / 2.68 | +2.73 / 32 / +1.20 / 2.30 | +9.17 / 23 / -4.80 / 4.91 |
| tt | 30004 | +0.65 / 28 / -1.09 / 2.25 | +4.36 / 23 / -6.50 / 2.51 | +9.77 / 35 / +9.91 / 3.48 |
| slow | 10001 | +4.28 / 33 / +5.01 / 3.90 | +3.65 / 35 / +6.34 / 4.05 | +18.34 / 35 / +19.56 / 3.84 |
| slow | 10002 | -3.34 / 31 / -4.46 / 3.86 | +4.44 / 32 / +4.52 / 3.83 | +6.80 / 15 / -18.51 / 7.76 |
| slow | 30001 | -0.75 / 24 / -8.00 / 3.86 | +3.47 / 32 / +3.75 / 4.17 | +5.38 / 35 / +1.72 / 9.84 |
| slow | 30002 | +3.27 / 39 / +10.19 / 4.05 | +1.45 / 24 / -5.93 / 4.00 | +7.88 / 32 / +15.71 / 8.02 |
| fast | 10001 | +0.81 / 35 / +3.26 / 1.88 | +1.13 / 36 / +6.22 / 2.14 | +14.32 / 24 / -4.25 / 2.30 |
| fast | 10002 | -1.34 / 30 / -3.38 / 1.46 | +4.34 / 33 / +5.44 / 1.54 | -9.76 / 31 / -12.51 / 2.37 |
| fast | 30001 | +2.26 / 25 / -6.39 / 1.52 | +0.15 / 32 / +1.91 / 1.63 | +12.30 / 35 / +8.23 / 2.42 |
| fast | 30002 | +2.37 / 32 / +2.37 / 1.67 | +1.25 / 28 / -3.47 / 2.27 | +4.63 / 32 / +5.24 / 8.79 |

Every sample gave all its figures, at the fast corner too. The data slicers show 2.3 to 3.0 mV of hysteresis at typical, 3.8 to 4.2 mV at slow and 1.5 to 2.3 mV at fast, and the error slicer 2.3 to 9.8 mV, so `slicer_hysteresis` fails in every sample. The bench reads hysteresis to 0.25 mV on the behavioural slicers, so these are the circuit's own. The odd residual is positive in all 14 samples (+0.2 to +4.4 mV), and the error slicer's in 13 of 14 (about +10 mV at typical), which mismatch alone would not give. The error slicer's residual reaches 18 mV. Its untrimmed flips land 7 to 11 mV below the residual ones moved by the code change whenever the even latch decides the other way at them (typical and slow, sample 10002), and within 0.1 mV (typical) and 2.8 mV (slow) of them when it does not (sample 10001), so its threshold seems to follow the even latch's decision on the input they share.

## CPU

CPU seconds of one sample, from the user time of the sign-off runs above (two samples each, one ngspice at a time):

| Corner | CPU s a sample |
| --- | --- |
| tt | 113 (samples 10001, 10002), 130 (30001 to 30004) |
| slow | 115 (10001, 10002), 145 (30001, 30002) |
| fast | 134 (10001, 10002), 139 (30001, 30002) |

A hand run of sample 10002 at typical splits it as follows: 4 s for the gain points, 28 s for the search (its operating point and 7.2 ns of transient), and about 80 s for the flips (an operating point and about 18 ns of transient, some 90 decisions). The cost is set by transient time, about 3 CPU s a nanosecond at a 5 ps maximum step. A 10 ps maximum step took more CPU time, not less (183 s for sample 10002 at typical), and its search ended at codes 31, 32 and 0, so the step stays at 5 ps. A hand run of sample 10002 at typical with a 2.5 ps maximum step (178 CPU s) found the same codes and every figure within 0.17 mV of the 5 ps run, inside the 0.25 mV brackets. The target of 70 s a sample is not met (see below).

## Tests

`tests/test_slicer_bench.py` runs the gains, search and flip files unchanged on the behavioural slicers of `tests/cases/slicer_behavioural.sp`: clocked comparators whose threshold is a known offset less (code - 32) mV, with a known hysteresis on the side of the last decision. Every residual, untrimmed offset and hysteresis must come back within 0.25 mV, for offsets of +3.3, -5.4 and +6.6 mV with 1, 0 and 2 mV of hysteresis, and for -4.6, +2.7 and -9.2 mV with 0, 1.5 and 0.5 mV. An error slicer 1 V off never flips, and the run must print the failed measure and no residual. The lane's calibration is tested for three whole codes and for its failure on a missing or end code.

## Open items

- The CPU time is 113 to 145 s a sample against 70 s, so 60 samples cost about 7,800 s where the budget allows 4,200. The search needs its 600 ps steps until the trim DAC's overshoot is mended in the summer and the error slicer, which would bring it to about 12 s. The flips spend nearly half their decisions on the error slicer, whose untrimmed flips cannot be predicted from its residual ones.
- Only 14 of the 60 samples have been run with this deck.
- `slicer_hysteresis` fails at every corner, and the error slicer's residual exceeds 8 mV in 9 of 14 samples. These belong to the data latch and the error slicer.
- The one-signed residuals of the odd and error slicers are not explained yet. For the error slicer the dependence on the even latch's decision would do it, since the search sees the even latch in whatever state zero input leaves it. The cal_zero check shows no difference for the odd slicer at zero input, but its down flip there lies 1.85 mV above zero.
