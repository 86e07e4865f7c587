# Slicer bench: search decisions before the trim DAC settled

A search in one transient first read each trim step 320 ps after the code change. On a code change that turns on 32 units (31 to 32), the summer trim current overshoots by about 40 units at 100 ps and is still 10 units high at 320 ps, 4 units at 590 ps and 0.1 unit at 1 ns (seed 10002 at typical, voltage across the trim resistor). The overshoot most likely comes from the switched units, whose drains rest at ground while they are off. The 320 ps search ended at codes 31, 33 and 15 where the 600 ps search gives 30, 33 and 23.

The search now takes each decision 520 ps after its code change (600 ps steps), and the untrimmed flips start 1.2 ns after the codes go to mid-scale. The overshoot itself belongs to the summer and error slicer trim DACs, where the logic's settle count has to cover it.
