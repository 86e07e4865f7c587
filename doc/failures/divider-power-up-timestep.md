# Power-up run stops with "timestep too small"

At the slow and fast-hot corners the 40 ns power-up run stopped at 16 to 18 ns with "timestep too small" on the internal collector node of an npn13G2, first in a divider regeneration device and later in a flop, both times at a corner of the bench clock pulse. The circuit was dividing normally at that point. Gear integration alone did not help.

Both block benches now run with `.option method=gear reltol=1e-4 trtol=1`, which completed every corner we ran. The error slicer met the same stop in the lane and turned the kit's self-heating off (selft=0) instead. The clock cells keep self-heating on.

Once the real demux2, retimer, error slicer and converter were on the bench, the operating point no longer converged (gmin and source stepping both failed, with the self-heating limiter receiving NaN), and starting from initial conditions failed at the first step. Both benches now start from zero, ramp the supplies over 20 ns and measure steady state at the end of the same run.
