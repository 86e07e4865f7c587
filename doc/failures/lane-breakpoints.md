# PWL breakpoints set most of the lane's time steps

ngspice puts a breakpoint on every corner of a PWL or PULSE source, drops to first order there and cuts the next step to a tenth of the gap to the next breakpoint. The three lines' transmitter edges put a breakpoint every 30 ps or so, so a larger maximum step hardly helped. Over the same 3.5 ns of the lane deck, 2 ps gave 2050 time points, 5 ps gave 1118 and 10 ps gave 941. With the transmitter and the clock as B sources of time, which set no breakpoints, 5 ps took 819 points.

The clock went back to PULSE sources. As a B source, the trapezoid's corners made Newton fail again and again with steps under a femtosecond, always about 2.5 ps before the end of a clock edge, and the -22 dB lane run at typical stopped at 19.2 ns with 'timestep too small'. A deck of the clock buffer, both data latches and the first divider took 7.2 Newton iterations a point with the B source and 3.4 with PULSE, for the same number of points. The far-end sources stay B sources (see the note on the channel step), and their table is smooth.

A 10 ps maximum step is no use even without breakpoints, because Newton then fails at most steps (9034 iterations for 705 points, against 4167 for 1103 at 5 ps).
