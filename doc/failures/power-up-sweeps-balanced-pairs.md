# DC sweep stopped by balanced pairs at 125 C

Once the cells carried dtemp and the CTLE and converter were mended, the sweep with the reference at 125 C stopped again at vdd = 1.70 V at typical and 1.725 V at slow, on the default solver, with 'timestep too small' named on the bias block's reference HBT. The bias block alone sweeps through that point smoothly. In the slice, the quiet transmitter leaves every pair of the data path balanced, the dividers rest at their balanced points with the clock held, and the converters sit at their trip points, where a step of vdd flips them. The sweep stopped at the same point with 5 mV steps, from 1.01 V, under KLU, with pivrel of 0.01 or 0.1, with the bench clock held the other way, and run down from an operating point at 2.5 V. An operating point from scratch at 1.7 V failed as well. Most stops cost 220 to 370 CPU s. The block before the mirror, with a source from vdd, went through, by luck rather than by design.

The deck now gives the bench transmitter 70 ohm on padn against 50 ohm on padp for the sweeps. That puts a fraction of a millivolt on the pads, enough to give the data path a sign, and the twelve sweeps go through at every corner.
