# Summer main pair in forward Vbc at high tap codes

The tap current leaves the summer through one load at a time, so it lowers the outputs' common mode by half its differential step. Above tap code 48 at tt, fast and fast-hot, one output then carried the main pair's larger share, the trim branch and the whole tap current at once. At tap code 63 at fast-hot the conducting main pair device reached 0.33 V of forward Vbc and 0.38 V of Vce.

The summer now feeds part of the tap current back into both loads from above. A quarter-scale copy of the tap DAC, switched by the same tap bits, sets an lv PMOS mirror on vdd that puts about a quarter of the tap current into each output. At tap code 63 the low output rises by about 40 mV, and the main pair keeps 0.29 V of forward Vbc or less and 0.41 V of Vce or more at every corner.

The mirror can't give a pure common-mode current, because the output that the tap current does not pull sits only 0.1 to 0.2 V under vdd, where the PMOS leaves saturation and passes less than its twin. That difference took about 5 % off the tap range at code 63, so the tap units were made 5 % wider, which brings the range back within 2.5 % of the earlier cell and makes the step at low codes 5 % larger. The PMOS drains slow the h1 step by about 2.5 ps to 90 %, and their mismatch, which calibration at tap code 0 does not see, adds 0.2 mV sigma at tap code 8 and 0.6 mV at code 63.
