# Error slicer: clock replica too fast

The first replica copied the input stage's devices and degeneration but ran from clock level into 180 ohm loads. Its gain of 0.39 left the latch clock pairs only +-120 mV, and it delayed the clock by 8 ps while the data needed about 25 ps through the input stage, so the error latch sampled 18 ps before the data latch.

The replica now has lighter degeneration (300 ohm between split tails), smaller tails (0.2 mA a side) and 790 ohm loads from a diode-connected npn13G2, which give the latch clock pairs about +-300 mV and the delay its RC needs. On the block bench at typical the error latch samples 2 ps ahead of the data latch. The slow and fast corners have not been run.
