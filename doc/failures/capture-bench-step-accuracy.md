# Capture bench edges move with the maximum step

The capture bench's sign-off setting (Gear, reltol 3e-3, 40 ps maximum step) was taken on the words it finds, which match at half the step. Its edges do not. In the first 10 ns of the tt deck, compared over 6.1 to 9.9 ns with the same deck at a 10 ps step, the 40 ps run moves the edges of clk1g25 by up to 18.7 ps and those of the q outputs by up to 45.8 ps, and the 20 ps run still differs by 2.0 ps on clk1g25 and 13.8 ps on q28. Over whole runs at slow the 40 and 20 ps decks differ by up to 46.9 ps and the 20 and 10 ps decks by up to 14.1 ps, with the same words in all three. This is the solution itself, not the interpolation of the crossings. At 8.009 ns, a point of the 40 ps run on a rising clk1g25 edge, that run has 0.57 V where the 10 ps run has 0.76 V.

The tanh edges of the sources and the converter outputs last 15 to 80 ps, and at a 40 ps step nearly every step sits at the maximum, so Gear integrates straight through each edge and delays it. Truncation-error control does not help at a useful cost. trtol=1 at 40 ps took twice the iterations of the sign-off setting and was still 16.2 ps off. A looser reltol or a larger step makes the edges worse (48.9 ps at reltol 1e-2, 92.8 ps at an 80 ps step).

There is no fix at a cost the sign-off can carry. The step and the tolerances stay as they were, the words are judged at the sign-off setting, and the timing tables of the capture note come from runs at 20 ps, with the error of that step stated beside them.
