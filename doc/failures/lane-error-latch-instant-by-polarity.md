# Error latch instant split by the sign of the change

The lane script finds each latch's sampling instant from a data change that slides 2 ps a clock period across the clkp fall, alternately rising and falling. At slow the error latch took rising changes only up to about 11 ps before the fall and falling changes up to about 2 ps before it, so its captures along the sweep alternated five times and the instant could not be read. The data latch in the same deck showed no such split.

A latch with an offset at speed takes a change towards its favoured side later and one away from it earlier, by the same time when both edges are alike. The script now reads an instant for the rising and for the falling changes apart, and the latch's instant is their mean. Each polarity must still give a clean instant, so a latch that wanders on either polarity still stops the run. The difference (the skew) is printed, and times the data slope at the crossing it gives twice the offset at speed.

| Run (lane script's latch deck, schematic) | Latch | Instant | Skew, rising minus falling |
| --- | --- | --- | --- |
| tt, -28 dB | data latch | -4.7 ps | +2.0 ps |
| tt, -28 dB | error latch (level 0) | -2.7 ps | -2.0 ps |
| slow, -28 dB | data latch | -4.9 ps | +1.8 ps |
| slow, -28 dB | error latch (level 0) | -6.9 ps | -9.9 ps |

The data slope at the crossing was 4.7 mV/ps at typical and 3.7 mV/ps at slow, so the error slicer at level 0 favours 0 by about 5 mV at typical and 18 mV at slow at speed, against a clocked DC offset under 1 mV in its block bench. The lane still computes the expected error bits from the DC threshold of the transparent stage, which is not the slicer's threshold at speed. At typical, -22 dB, the slicer's own decisions put it between 180.1 and 183.4 mV against 178.1 mV at DC, and one of 17 retimed error bits differed.

A threshold read from a clocked error slicer on PRBS7 at the bit rate with a slow ramp under it (a PWL through 300 ohm, not through the summer) was tried in the same deck at typical. It left 7.5 mV of overlap between the lowest sample decided 1 and the highest decided 0, so it resolved the threshold no better than the DC sweep and tripled the deck's CPU time (211 s). It is not in the script. A threshold at speed that stands for the lane needs the lane's own signal at the error slicer, and it remains open.
