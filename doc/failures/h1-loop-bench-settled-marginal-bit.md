# h1 loop bench: a settled marginal bit is not marginal for the loop

The first stimulus held the marginal level at the even summer input from just after the previous even instant, so the latch input had settled at 10 mV long before the latch closed. The even latch then tracked the small positive input through its whole transparent phase, its output crossed zero 55 ps before the clock edge, and the h1 pair of the odd summer had moved halfway before the latch decided. At slow, on the 300 ohm summer, that case left about 5 mV at the odd latch's instant, while a bit that arrives at the bit boundary left 11.5 mV.

The marginal bit now starts 45 ps before the even latch's clock edge, right after an opposite bit, and its level is set from a trial bit so that the latch input passes 10 mV at the latch's sampling instant (the bench note describes the calibration). That is the case the eye's edge presents to the latch, and the even latch's output crosses zero within a few ps of the edge.
