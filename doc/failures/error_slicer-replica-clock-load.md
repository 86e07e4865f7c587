# Error slicer: four-instance latch clock pairs slow the replica

With every latch pair built from four Nx=1 instances, the replica's 790 ohm loads drove about twice the clock-pair capacitance, and the error latch sampled 19 ps after the even data latch at typical. Lower loads with more current pulled it back (500 ohm and 0.3 mA a side: 13 ps; 300 ohm and 0.5 mA: 5 ps; 200 ohm and 0.7 mA: 1 ps), but at 200 ohm the replica input pair reached 0.33 V of forward Vbc at slow-cold, because the larger current deepens the diode drop.

The loads are now 170 ohm at 0.7 mA a side. The replica input pair then stays at 0.29 V at slow-cold. The replica costs 1.4 mA instead of 0.4 mA.
