# Slicer bench: the flips' operating point fails at fast in one sample

At the fast corner (ff, 2.625 V, -40 C), mismatch sample 13 gave no figures. The flips' operating point (cal_zero released, boost off, codes 23, 30 and 36 from the search, the pad level that puts the CTLE output at zero) failed under dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, which stopped with 'timestep too small' at the even data latch's input device xlate.xqdp2. The gain points and the search's operating point of the same sample converged, and the search gave its codes. All figures here come from the schematic.

## What it is

The operating point is the one the note on the CTLE's cold junction limit describes: with cal_zero released at -40 C, ngspice's junction limiting on the kit's VBIC model leaves Newton iterations that run away, and which start-up path survives depends on small details. In this sample the released point is solvable, but only just.

| Form of the same operating point, fast, sample 13 | Result |
| --- | --- |
| transient operating point, as in the bench | fails (every homotopy) |
| the same as a plain `op` | converges by source stepping |
| transient, pad level -60 mV, fresh deck | converges (dynamic gmin) |
| transient, pad level +60 mV, fresh deck | fails, naming the even summer's h1 device |
| transient after the search, pad level -41 mV (latch inputs about 30 mV low) | fails, naming xlate.xqdp1 |
| transient, codes 0 and pad level -10 mV (as at the gain points) | converges (dynamic gmin) |
| transient, bench clock starting in the other phase (even latches tracking, odd latches holding) | converges (dynamic gmin) |

At t = 0 the bench clock has the even latches holding and the odd latches tracking. A holding latch's data pair carries no current, so its emitter node rests on femtoamps at -40 C, and the pad level puts every tracking latch at the top of its gain. With the clock in the other phase the same circuit, codes and level solve at once.

A release of cal_zero inside the running transient avoids the released operating point altogether, but it is not a fix. It leaves the even slicer's flips drifting for nanoseconds: in a hand run at typical (sample 10001, old summer) the even residual read +0.02 mV 0.6 ns after the release and +0.59 mV 1 ns after it, against +1.09 mV from a fresh operating point.

## Fix

The flips keep their fresh operating point. When the transient's operating point fails, the flips set the bench clock to start in the other phase (high where it was low) and solve it again. From 100 ps on the clock edges are the same, and the first even decision of a transient only sets the state in either case. A sample whose first operating point converges runs as before. In sample 13 (before the summer's trim DAC change, which moves the later devices' mismatch draws) the second operating point converges with dynamic gmin stepping and every figure is printed: codes 23, 30 and 36, residuals +2.01, +0.20 and +3.03 mV, untrimmed offsets -8.23, -0.56 and -3.81 mV, hysteresis 0.10, 0.13 and 0.01 mV (even, odd, error). The failed first attempt costs about 13 CPU s.

As a check of the other samples, the flips' operating point (codes 32, zero CTLE output) was solved at fast in both clock phases for samples 1 to 13: all converged in both phases. Dynamic gmin stepping failed, and a later homotopy succeeded, in six samples in the bench's phase and in one sample in the other.

## Runs

| Figure | Run |
| --- | --- |
| failure, xlate.xqdp2 | the bench by hand at fast, `.option seed=13`, old summer cell |
| forms of the operating point | short decks of the slicer circuit by hand at fast, seed 13, with the codes and levels above |
| release inside the transient | the bench by hand at typical, seed 10001, release 0.6 ns and 1 ns before the flips |
| samples 1 to 13 | a short deck of the gain points and the flips' operating point at fast, seeds 1 to 13, each clock phase |

## Sample 16 of the merged cells

In the CI sign-off run after the error slicer, summer, divider and converter changes, fast sample 16 (`.option seed=16`) gave no figures either, with a stop on the CTLE input device xctle.xq1a in the flips' transient. Its cause was a failed gain point, whose zero gains the flips used to aim their levels, and not the flips' operating point (see the note on the slicer bench's gain point at fast).
