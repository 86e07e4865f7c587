# Capture bench cost four times its aim

The capture bench took 578, 648 and 818 s of ngspice time at slow, tt and fast in the last CI sign-off, against 150 s aimed at. A `signoff sim` run at tt on the old deck printed where it went: 5010 accepted and 366 rejected time points over 59.6 ns, 21,609 Newton iterations (4.0 a point), and 539 of the 636 s of analysis in device loads. Every iteration loads the stage's 2388 PSP transistors and the converters, about 25 ms, and a transistor costs about 7 µs a load even in a deck of four flops. The cost is therefore time points times iterations a point, and nothing in the circuit can be left out.

Two things set the time points. The PULSE clock and the PWL data lines put eight breakpoints in every 800 ps clock cycle (the clock's four corners and the corners of the ramps at the two skews), and ngspice restarts at first order with a tenth of the gap after each one, so 548 steps were 1 to 2 ps long. Between them, 1551 steps sat at the 20 ps maximum that `tran 20p` implies.

The sources are now B sources of time with tanh edges (see the note on the straight-ramp B sources), which set no breakpoints. Without them nearly every step sat at the maximum step, so the maximum step and reltol, which also ends Newton sooner, became the settings that count. The first 10 ns at tt, with straight ramps unless stated:

| Deck | Time points (rejected) | Newton iterations |
| --- | --- | --- |
| old deck: PULSE and PWL, gear, default tolerances, 20 ps | 831 (58) | 3497 |
| B sources, otherwise the same | 550 (81) | 2773 |
| and KLU, reltol 3e-3 | 509 (2) | 2203 |
| and a 40 ps maximum step | 281 (51) | 1765 |
| the same with tanh edges (the bench now) | 276 (36) | 1656 |
| tanh edges, reltol 1e-2 | 259 (0) | 1398 |
| tanh edges, trapezoidal integration, 60 ps | 189 (21) | 1406 |
| straight ramps, reltol 1e-3, 100 ps | 423 (199) | 2921 |

Larger steps cost more iterations a point, and above 40 ps the saving flattens out. vntol 1e-4 and abstol 1e-9 changed the iterations by 5 % and nothing. KLU cut the factor time from 4.6 to about 1 ms an iteration.

The bench now runs on KLU with reltol 3e-3 and a 40 ps maximum step, and a whole run at tt takes 10,536 iterations where it took 21,842. That is still 299 CPU s at tt, 305 s at slow and 510 s at fast on a loaded machine, two to three times the aim. Fast gains least, because its sharper edges cost 8 Newton iterations a point at the larger step. The last two rows would save another 15 %, with looser timing figures and, for the trapezoid, the risk of ringing on the flops' stiff nodes, and were not taken.

The bench now runs under the trapezoidal rule with reltol 1e-2, vntol 1 mV and abstol 10 nA at the same 40 ps step, and stops at 56.4 ns, which cuts the iterations by 19 to 36 % at the three corners. The capture note's Simulation cost section has the figures.
