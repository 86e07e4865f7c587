# Summer h1 pair in forward Vbc at high tap codes

The h1 pair took its bases straight from the other phase's data latch output, whose high level is vdd. Its collectors are the summer outputs, which fall by the load drop of the main pair, the trim or fixed branch and the tap current together. At tap code 63, with the data pulling the same output down, that drop reached 0.43 V at fast-hot, so the conducting h1 device had 0.43 V of forward Vbc and 0.33 V of Vce.

Each h1 base now hangs on an rppd divider from its latch output to ground, which puts it 8 % of the latch level (about 0.2 V) lower, with a 96 fF MIM capacitor across the upper resistor so the latch edge arrives at once. The h1 pair now keeps 0.21 V of forward Vbc or less and 0.54 V of Vce or more at every tap code at both crossed corners. The h1 step at the summer output reaches half its size as fast as before and 90 % of it within 2 ps of the earlier time.

The main pair shares the same outputs and still passes 0.3 V of forward Vbc above about tap code 50 at fast-hot, because with sinks alone the common-mode drop can't be less than half the differential drop. That is written down in the summer's note.
