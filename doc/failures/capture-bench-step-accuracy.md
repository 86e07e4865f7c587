# Capture bench edges move with the maximum step

The capture bench's sign-off setting (Gear, reltol 3e-3, 40 ps maximum step) was taken on the words it finds, which match at half the step. Its edges do not. In the first 10 ns of the tt deck, compared over 6.1 to 9.9 ns with the same deck at a 10 ps step, the 40 ps run moves the edges of clk1g25 by up to 18.7 ps and those of the q outputs by up to 45.8 ps, and the 20 ps run still differs by 2.0 ps on clk1g25 and 13.8 ps on q28. Over whole runs at slow the 40 and 20 ps decks differ by up to 46.9 ps and the 20 and 10 ps decks by up to 14.1 ps, with the same words in all three. This is the solution itself, not the interpolation of the crossings. At 8.009 ns, a point of the 40 ps run on a rising clk1g25 edge, that run has 0.57 V where the 10 ps run has 0.76 V.

The tanh edges of the sources and the converter outputs last 15 to 80 ps, and at a 40 ps step nearly every step sits at the maximum, so Gear integrates straight through each edge and delays it. Truncation-error control does not help at a useful cost. trtol=1 at 40 ps took twice the iterations of the sign-off setting and was still 16.2 ps off. A looser reltol or a larger step makes the edges worse (48.9 ps at reltol 1e-2, 92.8 ps at an 80 ps step).

There is no fix at a cost the sign-off can carry. The step and the tolerances stay as they were, the words are judged at the sign-off setting, and the timing tables of the capture note come from runs at 20 ps, with the error of that step stated beside them.

The first 10 ns of the tt deck, started without an operating point (uic) and compared over 6.1 to 9.9 ns with the same deck at a 10 ps step, gave:

| Maximum step, settings | Iterations in 10 ns | Worst edge shift | clk1g25 shift |
| --- | --- | --- | --- |
| 10 ps, Gear, reltol 3e-3 | 3598 | reference | reference |
| 20 ps, Gear, reltol 3e-3 | 2165 | 13.8 ps (q28) | 2.0 ps |
| 40 ps, Gear, reltol 3e-3 (sign-off) | 1562 | 45.8 ps (q28) | 18.7 ps |
| 40 ps, trapezoidal, reltol 3e-3 | 1439 | 31.3 ps | 15.9 ps |
| 40 ps, Gear, reltol 1e-2 | 1317 | 48.9 ps | 15.2 ps |
| 40 ps, Gear, reltol 3e-3, trtol 1 | 3182 | 16.2 ps | 9.0 ps |
| 80 ps, Gear, reltol 3e-3 | 1523 | 92.8 ps | 54.3 ps |
| 80 ps, Gear, reltol 1e-2 | 1123 | 76.8 ps | 54.8 ps |

The bench now integrates with the trapezoidal rule, which at a 20 ps step stays within 2.1 ps of the Gear deck at 10 ps over the same window when both start from the operating point. At its 40 ps sign-off step, with reltol 1e-2, vntol 1 mV and abstol 10 nA, it takes 26 % fewer transient iterations than the old setting over the first 10 ns and moves the edges of clk1g25 by 5 ps or less against its own half step. The capture note's Simulation cost section has the runs and the half-step check.
