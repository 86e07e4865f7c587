# PWL and PULSE breakpoints set most of the lane's time steps

ngspice puts a breakpoint on every corner of a PWL or PULSE source, drops to first order there and cuts the next step to a tenth of the gap to the next breakpoint. The three lines' edges and the 5 GHz clock put a breakpoint every 25 ps or so, so a larger maximum step hardly helped. Over the same 3.5 ns, 2 ps gave 2050 time points, 5 ps gave 1118 and 10 ps gave 941.

The lane's far-end sources and bench clock are now B sources of time (a `pwl()` table and a trapezoid built with `floor()`), which set no breakpoints. The step control follows the edges through the node capacitances instead. At 5 ps the same window took 819 time points.

A 10 ps maximum step is no use even without breakpoints, because Newton then fails at most steps (9034 iterations for 705 points against 4167 for 1103 at 5 ps).
