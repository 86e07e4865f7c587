# Slow supply ramp stalled by the second divider

Before the DC sweeps, a 1 s transient ramp of the supplies with the bench clock stopped was tried as a quasi-static sweep. Without the reference it took 4 CPU s. With the reference it stalled near vdd = 1.85 V: the second divider, biased and with a static clock, oscillated with about 90 mV on its collectors, and the transient had to follow every period of a 1 s run.

A DC sweep finds the equilibrium instead and costs a few seconds, so the bench uses DC sweeps. The oscillation itself is the divider's self-oscillation with no clock, which the lane never meets.
