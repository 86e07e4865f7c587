# Reference mirror late or overdriven in a fast ramp

The first mirror had 40 um by 1 um hv PMOS devices. In the power-up bench at typical the 0.5 ns ramp dragged their gates up with vdd, the 50 uA sink took about 4 ns to pull the gates back to one Vsg below vdd, and vbn sagged to 0.60 V meanwhile and was not within 1 % of its value at 8 ns. With 0.5 pF from the gates to ground, the gates stayed low, the mirror started fully on, and the follower drove vbn to 1.22 V, from where only the pull-down units bring it back.

The devices are now 10 um by 0.45 um, and vbn settles at 1.83 ns at typical, 3.33 ns at slow and 2.16 ns at fast, against 1.83, 3.03 and 1.96 ns with the ideal source. 50 fF more on the gates still put vbn 18 % high at slow, so the fast ramps of the benches assume the block's own 20 fF on iref. A real supply ramp of a microsecond or more is not affected.
