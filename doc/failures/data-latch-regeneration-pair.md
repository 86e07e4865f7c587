# Data latch regenerates slowly at the slow corner

The first data latch had an Nx=2 regeneration pair. At tt it regenerated with a 5.6 ps time constant, but at the slow corner the time constant was 13.8 ps and a 10 mV bit took 40 ps from the closing clock edge to half swing, which is half of the 80 ps that the DFE loop may use at slow.

The cause is the pair's emitter resistance. An Nx=2 npn13G2 has about 14 ohm of emitter resistance at tt and 18 ohm with the hbt_wcs spread, against 1/gm of 17 to 23 ohm at half the 3 mA tail. With the 90 to 100 ohm loads, the regeneration loop gain fell to about 2.4 at slow, so the loop had little gain left above one.

We changed the pair to Nx=4, which halves the emitter resistance at a cost of a few fF more junction capacitance. The slow-corner time constant went to 11.2 ps and the 10 mV decision time to 32.5 ps, and tt went from 5.6 to 5.0 ps. The h1 pair of the other phase's summer is the next largest term (about 30 % of the time constant at slow), so the summer should keep its h1 devices small.
