# CTLE stages over npn13G2's Vce limit

The pads sit at 0.636 vdd, because the bench transmitter holds them there through about 48 ohm, so the stage 1 pair's emitters are one Vbe under that and the two stages share a fixed drop from the emitters to the load-level outputs. At fast (2.625 V, -40 C) with the whole transmitter swing held at DC, stage 1 reached 1.555 V of Vce on its low side and stage 2 1.449 V, and at slow-cold stage 2 reached 1.52 V. In the lane at fast the check read 1.57 V on stage 1 after the supply ramp. Raising the termination's centre tap does not help, since the transmitter overrides it.

Stage 1 keeps npn13G2, because its input capacitance sets the return loss, and takes more of the drop in its shared load (120 ohm for 75 ohm), which leaves it 1.38 V at most at fast and 0.26 V of forward Vbc at slow. Stage 2 and the cal_zero dummy pair then see 1.1 to 1.7 V and are npn13G2V (2.2 V), and 15 ohm more of stage 1 degeneration takes back the gain that npn13G2V's smaller emitter resistance added. The idle pair's emitters are held at the stage 1 common node rather than at vdd, so its reverse Vbe stays under 0.4 V with the larger stage 1 drop.
