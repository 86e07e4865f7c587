# h1 loop bench: the marginal level found a second operating point

The bench sets the marginal bit's level at the operating point with a behavioural servo, which drives the even summer input until the latch input sits at 10 mV. The first servo had no limit. At slow its operating point came out with -2.24 V across the summer input and the latch input at exactly 10 mV, one summer input far above vdd, where the summer output passes the level again. The transient then stopped at its first point with 'timestep too small' on the main pair.

The servo is now clamped to +-50 mV, inside the range where the summer output rises with its input, so the operating point has one solution. It acts only at time 0 and then follows the capacitor that holds the level, so the transient sees a fixed source.
