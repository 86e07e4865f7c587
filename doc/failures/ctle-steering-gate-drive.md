# CTLE steering switches starved at vddl gate drive

The first stage 2 put hv NMOS cascodes between the tail and the main and dummy pairs, with cal_zero and its inverse (0 or vddl) on their gates. At typical the stage carried about 1.3 mA of its 4 mA, and the lv tail sat at 0.07 V in triode. The hv NMOS threshold is near 0.75 V, so with 1.2 V on the gate and the tail needing 0.3 V below the source, a 100 um device passes only about 0.3 mA.

The switches now take their gates from a level shifter and two hv inverters on vdd. The on switch is in deep triode with about 0.15 V across it, and the idle pair's switch is off with its gate at 0 V. The switches stay hv, because the idle pair's emitters sit at vdd.
