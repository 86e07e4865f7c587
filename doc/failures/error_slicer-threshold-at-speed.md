# Error slicer decides below its DC threshold in the lane

The lane compares every retimed error bit with the even latch input at the error latch's own sampling instant against the error slicer's threshold. That threshold comes from a DC sweep of a copy of the error slicer at the lane's trim and level codes and at the summer output's common mode. At typical, 3 of 17 retimed error bits differed, in both the -28 dB and the -22 dB runs.

Every mismatch is an even bit whose sample lies between the error slicer's threshold at speed and its DC threshold. Reading the slicer's own output before the retimer on all 74 even bits of a run shows one clean threshold, lower than the DC one:

| Run | Level code | DC threshold | Highest sample decided 0 | Lowest sample decided 1 |
| --- | --- | --- | --- | --- |
| tt, -28 dB | 36 | 182.5 mV | 141.4 mV | 161.0 mV |
| tt, -22 dB | 33 | 167.7 mV | 124.9 mV | 132.3 mV |

So the slicer decides 20 to 45 mV below its DC threshold, while the retimer and the converter pass its decisions on unchanged. The sampling instants do not explain it, since the error latch and the data latch both take a change up to 3.6 ps before the clock crossing in the lane script's own latch deck. The cause lies in the error slicer itself, most likely a higher gain of its degenerated input stage at the bit rate than at DC, and it remains open.
