# Error slicer DAC currents missing in the lane

With the emitter DACs, every current of the error slicer's input stage comes from the long DAC units on `vunit`. That node was a diode of 23 units fed by 33 uA, and it carries the gates of some 1100 units of w=2u l=2u. The block bench starts from an operating point, where nothing shows. The lane ramps its supplies from zero, and there `vunit` rose by only a few mV a ns. In a start-up run of the error slicer with the bias block at typical (supplies ramped in 0.5 ns, no operating point) it was 0.09 V at 3 ns, 0.13 V at 10 ns and 0.21 V at 40 ns against 0.30 V at the operating point.

So the input stage had almost no current through the whole lane run. Its loads sat at vdd, and the stage output was within 10 mV of zero for ±250 mV at its input. The latch then decided on that residue and on its own last state, which no threshold explains (the highest even sample decided 0 was +223 mV and the lowest decided 1 was -228 mV at typical, -28 dB). The retimed error bits matched the expected ones at no placement, and the lane stopped with four offsets tied at 6 mismatches.

The mirror now feeds 330 uA into a diode of 230 units, which shortens the time constant of `vunit` about fivefold. A follower from vddl charges `vunit` at power-up until 50 units outdraw a 66 uA copy of the mirror current, about 3 mV short of the final value, and then turns off. The operating point is unchanged to 0.1 mV at five corners, and vddl carries another 0.33 mA.

| Corner | vunit, operating point | at 5 ns | at 10 ns | at 12 ns |
| --- | --- | --- | --- | --- |
| typical | 299.4 mV | 299.7 mV | 299.4 mV | 299.3 mV |
| slow | 279.5 mV | 262.0 mV | 276.1 mV | 276.7 mV |
| fast-hot | 208.9 mV | 230.0 mV | 218.4 mV | 216.0 mV |

These are hand runs of the error slicer and the bias block from a supply ramp (schematic, 5 ps steps). The typical corner settles within 0.5 mV by 5 ns. At slow `vunit` is still 3 mV low at 12 ns, and at fast-hot the follower overshoots by 7 mV at 12 ns, which changes the DAC currents by about 6 % and 16 %. A faster settling needs a smaller gate load on `vunit` or a regulated gate line, and it is still open. A chip powers up for far longer than a lane run before calibration, so this matters for the bench, where the lane's first judged bit comes 5 ns after the supply ramp.

In the lane at typical with the new bias (-28 dB), the error slicer's own decisions on all 74 even samples fit one threshold to within 3.2 mV (highest sample decided 0 at 202.1 mV, lowest decided 1 at 198.9 mV, DC threshold 198.3 mV), and the retimed error bits matched on 17 of 17 words.

At slow the settling is still too slow for the lane. In the run at -22 dB the error slicer decided 1 on even samples of 163 and 122 mV at 5.1 and 5.5 ns against a DC threshold of 181 mV, while `vunit` was still about 15 mV low. Its later decisions scatter by about 10 mV around that threshold, and 2 of 17 retimed error bits differed. At -28 dB two placements of the error stream tied at 2 mismatches, so the run stopped there.
