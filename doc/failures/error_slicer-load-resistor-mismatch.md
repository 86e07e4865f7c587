# Error slicer: narrow load resistors dominate the offset

The first mismatch runs of the new stage (eight fixed seeds of the block bench's offset part at typical) gave an untrimmed offset sigma of 5.9 mV, against about 4 mV from the pairs alone. A run of 20 pairs of each resistor with the kit's mismatch section put the 250 ohm rppd loads (w=2u l=1.66u) at 1.1 % pair sigma, which is 2.6 mV at the slicer input, and the 150 ohm latch loads (w=2u l=0.89u) at 2.0 %, about 0.9 mV.

The stage loads are now w=6u l=5.56u (0.29 % in the same run) and the latch loads w=6u l=3.22u. They add a few fF of substrate capacitance to `sp`, `sn`, `ap` and `an`.
