# Summer and error slicer: DAC cascode capacitance on the fast nodes

The first cut hung the hv cascodes of the trim, fixed and level DACs straight on the summer outputs and on the error slicer's stage outputs. The hv devices need widths of 20 to 60 um to carry their current at a gate bias near vddl, and their drains loaded those nodes with tens of fF. The error slicer's input stage then delayed its signal by 25 ps instead of 10 to 15 ps, and the summer lost bandwidth.

Each cascode now hangs behind an rppd resistor (4 kohm for the summer trim and fixed branches, 6 kohm for the error slicer's trim and fixed branches, 1.2 kohm for its level branch and the matching dummy, 1 kohm for the tap branch). The drop stays under 0.9 V at the top code, so every cascode stays in saturation. The resistors leave a small slow doublet in each load, about 7 % of the summer's load at high frequency.
