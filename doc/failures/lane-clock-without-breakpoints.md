# Bench clock without breakpoints costs more than it saves

At typical, 2396 of the lane deck's 5406 time points are shorter than the 5 ps maximum step, and all of them fall within a few picoseconds after a corner of the PULSE clock. We tried to take them out with clock sources that set no breakpoints, on the lane deck's first 3 ns at tt:

| Bench clock | Time points (rejected) | Newton iterations | Result |
| --- | --- | --- | --- |
| PULSE, 25 ps edges (the bench) | 843 (26) | 3232 | runs |
| sum of SIN sources, harmonics 1 to 9 of the same trapezoid | 744 (56) | 4421 | runs |
| B source, 0.3 V tanh(3.55 sin(2 pi f t)), 20 ps 10-90 % | 421 by 1.73 ns | 3432 by 1.73 ns | 'timestep too small' at 1.73 ns |

Without the breakpoints the steps cross the clock edges at full length, and Newton then needs far more iterations at each of them, so the SIN clock cost 37 % more iterations for 12 % fewer points. The B source stopped at the bias block's reference transistor after singular-matrix warnings in the converters, as the trapezoid B source did before (see the note on PWL breakpoints). The clock stays a PULSE source.
