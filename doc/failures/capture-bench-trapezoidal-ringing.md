# Capture bench rang under the trapezoidal rule

With the trapezoidal rule at reltol 3e-3 and a 40 ps maximum step, the outputs of the chain's flops in the first 10 ns of the capture bench at tt alternated from one time point to the next by up to 97 mV after their falling edges (stage4_d0 at 8.79 ns fell to -76 mV, then rose to 58 mV, and so on for about ten points). This is the ringing that the trapezoidal rule leaves on a stiff node when one step jumps over most of a fast edge. The same deck at a 20 ps step showed no alternation above 3 mV, and the 40 ps Gear deck none above 4 mV. An alternation is counted here as three successive steps of opposite sign, sized by the smallest of them.

How far a node rings depends on where the time points fall on its edge. At reltol 1e-2 no time point is rejected, every step sits at the 40 ps maximum, and the same edge, met 23 ps later in its step, undershoots by 5 mV. Over the whole runs of the present deck the alternation reaches 23 mV at tt, 41 mV at slow and 49 mV at fast, against 4, 2 and 34 mV at a 20 ps step and no more than 3.3 mV under Gear, and it dies out within about six steps. It lies next to the rail and never comes near vddl/2, where the word check and every timing figure are read, and the half-step check in the capture note shows no change in words or errors. Blending in backward Euler with xmu=0.4 left it at 26 mV and cost 5 % more iterations, so xmu stays at its default. The runs are the tt deck of the capture bench on the schematic, cut at 10 ns and started from its operating point, and the whole runs of the present deck and of its half-step check at tt, slow and fast.
