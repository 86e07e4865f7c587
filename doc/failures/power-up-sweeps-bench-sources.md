# DC sweep with the bench clock at its full common mode

A first DC sweep of vdd held the bench clock's common mode and the transmitter's level at their values for 2.5 V, because ngspice's sweep moves one source. The clock buffer's input tail then saw 1.69 V from vdd = 1.35 V up, with its bases at 2.1 V and its collectors near vdd. On a real chip the clock source shares vdd.

The bench's transmitter level and clock common mode are now voltage sources controlled by vdd, which gives the ramp exactly what the old ramps gave and lets both follow vdd in the sweeps.
