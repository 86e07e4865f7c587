# Tail drains during a fast supply ramp

On the first power-up run the supplies and the 100 uA reference rose in 2 ns, and one diode-connected unit made vbn for the buffer and every load block on the bench, about 200 tail units of gate. vbn then settled with a 5 ns time constant, long after vdd was up. With no tail current there is no drop across the follower resistors, so the follower tail drains rose with the emitters to 1.61 V at typical, past the 1.32 V limit of sg13_lv.

The ramp is now 20 ns and the load blocks have their own reference on the bench, ten units wide, so the buffer's vbn follows the supply and the drains peak at 1.17 V (fast-hot) during power-up. The hazard itself stays: whenever vdd is up and vbn is not, every follower tail drain in the lane floats to its emitter, about 1.9 V at fast-hot. vbn must come up with vdd, or no later than it.
