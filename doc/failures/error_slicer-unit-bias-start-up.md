# Error slicer DAC currents missing in the lane

With the emitter DACs, every current of the error slicer's input stage comes from the long DAC units on `vunit`. That node was a diode of 23 units fed by 33 uA, and it carries the gates of some 1100 units of w=2u l=2u. The block bench starts from an operating point, where nothing shows. The lane ramps its supplies from zero, and there `vunit` rose by only a few mV a ns. In a start-up run of the error slicer with the bias block at typical (supplies ramped in 0.5 ns, no operating point) it was 0.09 V at 3 ns, 0.13 V at 10 ns and 0.21 V at 40 ns against 0.30 V at the operating point.

So the input stage had almost no current through the whole lane run. Its loads sat at vdd, and the stage output was within 10 mV of zero for ±250 mV at its input. The latch then decided on that residue and on its own last state, which no threshold explains (the highest even sample decided 0 was +223 mV and the lowest decided 1 was -228 mV at typical, -28 dB). The retimed error bits matched the expected ones at no placement, and the lane stopped with four offsets tied at 6 mismatches.

The mirror then fed 330 uA into a diode of 230 units, and a follower from vddl charged `vunit` at power-up until 50 units outdrew a 66 uA copy of the mirror current. That was still too slow at slow. In hand runs of the error slicer and the bias block from a supply ramp (schematic, 5 ps steps) `vunit` was 17.5 mV low 5 ns after the ramp and 2.8 mV low at 12 ns, and the line's AC impedance gave a time constant of 7.6 ns at slow (5.6 ns at typical, 4.6 ns at fast). The line carries about 30 pF of gate capacitance, and the diode's gm sets how fast it settles once the follower is off. At slow the follower itself was late, because its gate (`vstart`) and the mirror's own gate (`pbias`) came up slowly from a single tail unit. In the lane at slow with -28 dB crosstalk the error slicer's decisions on even samples overlapped by 35 mV (highest sample decided 0 at 189.6 mV, lowest decided 1 at 155.0 mV, DC threshold 184.3 mV), and 1 of 17 retimed error bits differed.

Every unit and the diode are now 1 um by 1 um at the same W/L, a quarter of the gate area for the same gm, and the diode is 920 units fed 1.32 mA. Four tail units feed the pmos diode, and the follower (40 um) stops where 200 units outdraw a 264 uA copy. The line's time constant is now 0.86 ns at slow, 0.64 ns at typical and 0.52 ns at fast (AC impedance of `vunit`). vddl carries 1.4 mA more (1.86 mA against 0.47 mA at typical), about 0.17 pJ/bit. The smaller units double the DAC's mismatch, which the block note's offset budget covers.

| Corner | vunit, operating point | at 3 ns | at 4 ns | at 5 ns | at 12 ns | peak after 2 ns |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 325.5 mV | +1.30 mV | -0.11 mV | -0.30 mV | -0.02 mV | +7.7 mV |
| slow | 312.0 mV | +1.24 mV | +0.18 mV | -0.37 mV | -0.05 mV | +2.6 mV |
| fast | 314.0 mV | +0.49 mV | -0.22 mV | -0.18 mV | -0.01 mV | +6.1 mV |
| slow-cold | 405.6 mV | -2.44 mV | -0.64 mV | -0.46 mV | -0.03 mV | none |
| fast-hot | 227.0 mV | +3.20 mV | +0.46 mV | -0.05 mV | -0.01 mV | +12.2 mV |

The variants on the way, each a hand run of the same deck (vunit error 4 ns after the ramp):

| Variant | slow | fast-hot |
| --- | --- | --- |
| 1 um units, diode of 920 at 1.32 mA, one tail unit into the pmos diode, 10 um follower, 200 units against 264 uA | -32.3 mV | -18.2 mV |
| the same with four tail units into the pmos diode | -2.6 mV | -0.4 mV |
| and a 40 um follower (kept) | +0.2 mV | +0.5 mV, 12 mV overshoot at 2.5 ns |
| diode of 1840 at 2.64 mA instead | -1.7 mV | -1.1 mV |
| diode of 1840, 400 units against 528 uA, eight tail units | -0.9 mV | -0.4 mV, 7 mV overshoot |

With one tail unit the pmos diode's gate (`pbias`) took about 6 ns to come down at slow, which held the follower's gate and the mirror back. A larger diode adds its own gate capacitance, so beyond 920 units it buys little.

These are hand runs of `benches/blocks/error_slicer_power_up.sp` (bias block and error slicer, supplies ramped in 0.5 ns from zero, reference current on from the start, trim 32, level 37), schematic, errors against the operating point. The line is within 1 mV of its operating point by 4 ns at all five corners. The follower still overshoots, by up to 12 mV at fast-hot near 2.5 ns, and is back within 0.5 mV by 4 ns. What is left after 4 ns at slow comes mostly from `vbn`, which is still about 1 mV low at 4 ns (the bias block's kick node discharging), and moves `vunit` by roughly half as much.

In the lane at slow with -28 dB crosstalk (sign-off run of bench `lane`, schematic, level code 40, trim 32), the error slicer's own decisions on the even samples now fit one threshold from the first judged bit at 5.1 ns on: the highest sample decided 0 was 196.5 mV and the lowest decided 1 was 197.9 mV. The DC threshold of the lane's front-end deck is 186.6 mV, about 10 mV lower, so 2 of 17 retimed error bits still differ (0 of 136 data bits). Those two are samples between the DC threshold and the threshold at speed, the open item of the failure note on the error slicer's threshold at speed. A clocked bisection at level 40 in the block bench at slow gives 187.6 mV against 187.3 mV at DC, so the gap needs the lane's own signal and is not the unit bias. At -22 dB the decisions overlap by 20 mV (193.3 mV decided 0, 173.3 mV decided 1, DC threshold 167.8 mV, 2 of 14 error bits differ), and the near-threshold decisions scatter through the whole run rather than at its start.

At typical with -28 dB (sign-off run of bench `lane`, level code 39, trim 33) the decisions fit one threshold between 197.7 and 198.0 mV against 196.6 mV at DC, and all 17 retimed error bits match (0 of 144 data bits wrong). With -22 dB (level 35) they fit between 175.9 and 177.3 mV against 176.5 mV at DC, again with all 17 matching. The lane's energy is 15.23 pJ/bit at typical.
