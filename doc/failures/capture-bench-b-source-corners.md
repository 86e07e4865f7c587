# Capture bench stopped at 58.15 ns with straight-ramp B sources

With the clock and the data lines as B sources of time over the same trapezoids as the old PULSE and PWL sources (`pwl(time, ...)`, 25 ps ramps), the capture bench at tt stopped with "timestep too small" between 58.13 and 58.17 ns, each time at the HBT of the d3 converter's input pair (VBIC instance `xconverterd3.xq2`). It did so on KLU and on the default solver, at reltol 3e-3 and 1e-2, and with 40 and 60 ps maximum steps, after 57 ns without trouble. Four data lines (d0, d2, d4 and d6) ramp there, from 58.1375 to 58.1625 ns. Without breakpoints the solver steps across the ramps' corners, and the lane met the same failure with a trapezoid clock (see the note on PWL breakpoints in the lane).

Every edge is now a tanh step with the 20-80 % time of the 25 ps ramp (15 ps), centred where the ramp was, so the sources have no corners. The bench runs to the end at tt, slow and fast with them, and the first 10 ns took 1656 Newton iterations against 1765 with the ramps at the same settings.
