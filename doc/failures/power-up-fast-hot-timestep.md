# Power-up ramp at fast-hot stopped at 0.52 ns

A hand run of the power-up bench at fast-hot (ff, bcs, 2.625 V, 125 C) stopped at 0.52 ns with 'timestep too small' on the bias block's reference HBT. The block before the reference mirror, with its old source, stopped at the same point, and so did the default solver, a 0.5 um mirror and an ideal sink. The sign-off corners run through.

That run has reltol=1e-4 trtol=1 on the gear option line, as the 20 ns ramp needed, and goes through in 137 CPU s with the sweeps.
