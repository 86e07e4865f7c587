# Slicer bench: a failed gain point drove the pads to volts at fast

At the fast corner (ff, 2.625 V, -40 C), mismatch sample 16 (`.option seed=16`) gave no figures. Its flips' transient stopped at 4.8875 ns with 'timestep too small' on the CTLE input device xctle.xq1a, and the run ended with a failed `untrimmed_mv`. All figures here come from the schematic.

## Cause

The stop on xq1a was a consequence, not the fault. The second gain point (cal_zero released, codes 0, +10 mV at the source) failed under dynamic gmin, true gmin and source stepping, and its transient operating point stopped with 'timestep too small' on the bias block's reference HBT xbias.xqref, every node at NaN. This is the junction limit of the note on the CTLE's cold junction limit. The first gain point (-10 mV) of the same sample converged.

The bench did not notice. A failed operating point leaves a plot without node vectors, so every gain expression failed and the gains kept their initial 0, which were printed as `summer_gain = 0` and `ctle_gain = 0`. The search needs no gain and gave its codes (35, 29 and 21). In the flips, every level is the target divided by the gains, so each division failed as well and `alter vlevel` took the unscaled target, a number of millivolts, as volts. The pads were driven with several volts and the CTLE output sat at its limits (about 0.3 V differential). The stop at 4.8875 ns came 7.5 ps after such a level change (at 4.880 ns, 80 ps after the even edge at 4.8 ns), the only thing switching there apart from the clock. The input pair's bases sit on the pads, so their junctions moved by volts in one step, which Newton does not follow at -40 C under the junction limit above. The clock-phase retry of the flips did not apply, because the flips' own operating point had converged.

| Run, fast, `.option seed=16`, hand, schematic | Result |
| --- | --- |
| old deck | gains 0, codes 35, 29 and 21, stop at 4.8875 ns on xctle.xq1a, failed `untrimmed_mv`, 291 CPU s |
| second gain point alone, bench clock phase | fails, all homotopies |
| second gain point alone, other clock phase | fails, all homotopies |
| both gain points as one `dc vlevel` sweep | first point fails |
| each gain point as `dc temp 27 -40 -6.7` | converges, the -10 mV point's CTLE output within 0.1 uV of its fresh operating point |

## Fix

The gain points are now one `dc vlevel -0.01 0.01 0.02` sweep, so the second point continues from the first and only one fresh operating point is solved. When that sweep fails at a corner away from 27 C, the circuit is reloaded (without it the temperature sweep failed at 27 C as well, most likely from the failed analysis's NaN iterate) and each point is solved at 27 C, where the junction limit does not act, and carried to the corner's temperature in ten steps of a `dc temp` sweep. A gain that is still not solved voids the run with a failed `summer_gain` measure and a failed `residual_mv`, and the flips aim no level.

With the fix, sample 16 gives every figure: codes 35, 29 and 21, residuals +0.68, +2.05 and +0.87 mV, untrimmed offsets +5.08, -2.66 and -7.93 mV, hysteresis -0.06, +0.04 and -0.07 mV (even, odd, error), with gains of 1.495 and 1.475 (summers), 0.629 (error stage) and 0.305 (CTLE). The gain sweep's first point failed under every homotopy, its transient fallback stopped on xbias.xqref as before, and both temperature sweeps converged. The run cost 365 CPU s on a loaded machine, against 112 to 159 CPU s for fast samples 1 to 3, most of the difference in the failed fresh point and its transient fallback.

Note that the first form of the failure measure, `find v(cp) at=-1`, succeeded inside the temperature sweep (which passes -1 C) and printed a value named `summer_gain`. The measure now asks for a point at 1e9, which no sweep of the bench reaches.

## Second fix

In the next CI sign-off run fast sample 12 took the same fallback and printed every figure, but the sign-off voided the run, because the failed fresh sweep had left its ngspice errors ('Transient op failed, timestep too small') in the log. A run that succeeds must not leave a failed analysis behind. Below 27 C the bench now goes straight to the points solved at 27 C and carried to the corner's temperature, and tries no fresh point there. Above 27 C the fresh sweep still comes first, because it never failed at 125 C.

Hand runs of the gains alone on the 20 fast samples of that run (the sign-off decks with the search and flips left out, schematic) all converged with no error in the log, and the gains agree with the fresh points of the 19 samples that had converged within 1e-4 of their value (sample 1: even summer 1.47819 against 1.4781, CTLE 0.304726 against 0.304708).
