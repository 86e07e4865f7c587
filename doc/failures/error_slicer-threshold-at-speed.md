# Error slicer decides below its DC threshold in the lane

The lane compares every retimed error bit with the even latch input at the error latch's own sampling instant against the error slicer's threshold. That threshold comes from a DC sweep of a copy of the error slicer at the lane's trim and level codes and at the summer output's common mode. At typical, 3 or 4 of 17 retimed error bits differed, and 1 of 18 at slow.

Every mismatch is an even bit whose sample lies between the error slicer's threshold at speed and its DC threshold. Reading the slicer's own output before the retimer on all 74 even bits of a run shows one clean threshold, lower than the DC one:

| Run | Level code | DC threshold | Highest sample decided 0 | Lowest sample decided 1 |
| --- | --- | --- | --- | --- |
| tt, -28 dB | 36 | 182.5 mV | 141.4 mV | 161.0 mV |
| tt, -22 dB | 33 | 167.7 mV | 124.9 mV | 132.3 mV |
| tt, -28 dB, bias start-up, no bench switch | 39 | 197.9 mV | 135.3 mV | 147.3 mV |
| slow, -28 dB | 36 | 173.4 mV | 148.3 mV | 161.6 mV |
| slow, -22 dB | 32 | 155.3 mV | 126.0 mV | 136.9 mV |

So the slicer decides 12 to 60 mV below its DC threshold, while the retimer and the converter pass its decisions on unchanged. The sampling instants do not explain it. In the lane script's own latch deck the data latch takes a change up to 3.6 ps before its clock crossing at typical and 5.8 ps at slow, and the error latch up to 1.6 to 3.6 ps at typical and 0.1 ps at slow, so at slow the error latch samples 5.7 ps after the data latch, outside the 2 ps that the architecture allows. The cause lies in the error slicer itself, most likely a higher gain of its degenerated input stage at the bit rate than at DC, and it remains open.

A third attempt found the error latch's tracking too slow for the eye top after a 0 bit, so that the h1 step and the next bit reached its decision. Faster latch loads with a smaller stage zero took the slow corner from 7 to 3 decisions against the DC threshold at -28 dB, but left 2 at typical, where a rise out of a 0 bit is now decided 1 about 3 mV below the threshold (see the failure note on latch tracking lag, which has every attempt with its figures).
