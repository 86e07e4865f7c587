# Capture power replay spent its time on breakpoints

The lane's capture power run replayed the converter outputs into the capture cell as PWL voltage sources, thinned onto a 5 ps grid. ngspice puts a breakpoint on every PWL corner and cuts its next step to a tenth of the gap to the following one, and the corners of the ten sources fell every 5 to 10 ps. The 6.4 ns replay took 2062 time points, 322 a nanosecond against 84 in the capture testbench, and 195 CPU s at tt on the waveforms of a lane run (168 to 204 s in each lane run of the last CI sign-off).

The replayed waveforms are now B sources of time (`pwl(time, ...)`), which set no breakpoints. On the same waveforms and the same 6.4 ns this alone took the run to 57 CPU s, and the power moved from 3.009 to 3.010 mW.

The rest came from the settings. The replay now starts two clock cycles before the cycles it averages and stops 50 ps after the last one, where it used to run a fixed 6.4 ns ending 0.6 ns after a clock edge, so it simulates 4.85 ns for one word. It skips the direct Newton attempt at the operating point, which always failed into gmin stepping (noopiter), and runs on KLU with reltol=3e-3 and a 40 ps maximum step. The Runs section of the capture note has the figures and the runs at half the step and at the default tolerance that judge them.
