# Slice power-up run stopped on a 20 ns ramp

The power-up run of the slice with a 20 ns ramp stopped at 15.6 ns at fast-hot and at slow-cold with "timestep too small" on the collector of a converter input HBT (cml2cmos, xq2). ngspice still wrote the raw file up to that point, and the measurement then reported that vbn had not settled, which was a true failure for the wrong reason.

The bench now runs with gear integration, reltol=1e-4, trtol=1 and chgtol=1e-16, as the divider and converter benches do. The measurement also reads the stop time from the .tran line of the listing and fails when the raw file ends before it.
