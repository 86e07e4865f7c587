# cml2cmos bench stopped at 10.4 ns

The converter bench stopped with "timestep too small" at 10.39 ns, on a data edge, first on the flop supply source and at slow on an HBT collector. The later measures still printed, because ngspice measures over whatever data exists, so the first current and level figures looked valid.

The bench now runs with gear integration, reltol=1e-4 and chgtol=1e-16, and it reads the output at 38.3 ns before any other measure. If the run ends early that measure fails, and the error voids the run.
