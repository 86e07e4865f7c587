# Follower alone too late for a 0.5 ns ramp

The follower's base is charged by the reference current, which ramps with the supply in the power-up run. With only a 37 fF capacitor from vdd to that base, vbn started to rise about 0.3 ns into a 0.5 ns ramp and was 0.27 V at its end at typical. The summer tail drain reached 1.76 V at 0.53 ns in the power-up run of the slice. A larger capacitor on the base only made vbn overshoot (see the note on the start-up kick).

A 5.4 pF capacitor from vdd now pushes charge into vbn itself through an HBT diode while vdd rises, so vbn follows the ramp from its start. A resistor discharges the kick node afterwards, which leaves the diode reverse biased by vbn.
