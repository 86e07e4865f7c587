# Slice power-up run stopped on a 20 ns ramp

The power-up run of the slice with a 20 ns ramp stopped at 15.6 ns at fast-hot and at slow-cold with "timestep too small" on the collector of a converter input HBT (cml2cmos, xq2). ngspice still wrote the raw file up to that point, and the measurement then reported that vbn had not settled, which was a true failure for the wrong reason. Adding the converter bench's options (gear, reltol=1e-4, chgtol=1e-16) moved the stop to 4.4 ns, on the bias follower.

The bench now runs with gear, reltol=1e-4 and trtol=1, as the divider bench does, and the fast-hot run completes. The measurement also reads the stop time from the .tran line of the listing and fails when the raw file ends before it.
