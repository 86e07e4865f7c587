# Trimmed kick too small for the summer tails

To stop the overshoot, the kick was first only trimmed, to 4.5 pF with a 300 ohm discharge resistor, which kept vbn under its final value at every corner in the block bench. In the power-up run of the slice with a 0.5 ns ramp, vbn was then too low at the end of the ramp, and the summer tails reached 1.34 V at typical and 1.43 V at fast-hot at 0.505 ns, past the 1.32 V limit.

The kick is now 9.6 pF with HBT diodes of Nx=8, and the clamp on the kick node limits where vbn lands instead of the kick's size. vbn is about 0.5 V at 0.4 ns into the ramp at every corner.
