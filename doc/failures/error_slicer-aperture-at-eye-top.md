# Error slicer: threshold at speed above its DC threshold

The lane at fast (-28 dB, level code 35) found the error slicer deciding 0 on even samples up to 12 mV above its DC threshold of 183.4 mV, and 4 of 74 decisions disagreed with it. The samples lay near the top of the eye, mostly on a 1 bit just before a 0.

The error slicer does not take its input at one instant. Its input stage and its latch's tracking response (150 ohm against the load of the four-instance data, neutralization and regeneration pairs, about 11 ps of delay at fast) spread its sampling over some 10 to 15 ps. The data latch samples where the data crosses zero and is nearly straight, so such a spread only delays it. The error slicer samples near the top of a 1 bit, where the waveform is curved and begins to fall towards the next 0, so the average over the spread lies below the sample at the instant, and the slicer favours 0. The same spread makes the instant that the lane's steps give differ from the one that best fits PRBS decisions, by 4 to 10 ps on the speed bench. On that bench at fast the error latch output was still 35 mV short of its input's value at the clock edge after a 0 bit, about 9 ps behind it.

A second fault made the stage depend on the pattern. Each 60 um hv cascode put about 40 fF of drain junction capacitance on its emitter. Against the 700 ohm degeneration this gave the stage a zero, but a nonlinear one: on the speed bench at fast the stage output crossed zero 5 ps ahead of its input on rises out of a 0 bit (the p side nearly cut off) and 3 ps behind it on falls from a 1.

Fix, in the cell:

- The cascodes have four fingers (ng=4) sharing their drains, which takes about 40 % of the junction area off each emitter. Eight fingers stopped the block bench's sampling run with 'timestep too small' at typical.
- A 3 by 3 um MIM capacitor across the degeneration gives a linear zero (about 10 ps with the 700 ohm) that cancels the latch's tracking pole. From the slicer input to the error latch output at fast the response is now flat to 8 GHz and its group delay 9.3 to 11.2 ps, against 11.9 to 15.2 ps before.
- The clock replica has a 4 by 4 um MIM capacitor across its 300 ohm degeneration, the same zero at its lower resistance, so the faster data path does not leave the error latch sampling 5 ps after the data latch.

Two regeneration devices a side with 110 ohm latch loads were also tried. They speed up the latch alone but gave more disagreeing decisions at fast and slow with this zero, and they add to the offset budget, so they are not in the cell.

What is left: the zero does not follow the latch's pole over temperature, so the response still falls by 6 % at 8 GHz at typical and 16 % at slow. The speed bench resolves the threshold at speed to about 1 mV and puts it 1.5 to 2.5 mV above the DC one at every corner with both cells, so it confirms neither the fault's size nor the fix.

The lane at fast with the changed cell still has 2 of 74 decisions against the DC threshold (4 before), with a sample 10 mV above it decided 0 at the lane's error instant. Read 6 ps later, its decisions all agree with the DC threshold outside the 2 mV band. The instant that the lane script takes from steady steps across the threshold is therefore early for samples on the top of the eye. With -22 dB of crosstalk 2 decisions still disagree at the lane's instant, and at every instant from -6 to +10 ps, so the slicer's remaining aperture still lets the eye top's faster wiggles through. Both parts are open. The block note (Threshold at speed) has the figures.
