# Clock buffer input pair Vce at the fast corner

The first clock buffer took the bench clock at 2.0 V common mode and 800 mVppd. At the fast corner (2.625 V, -40 C) the input pair reached 1.50 V Vce. Between clock edges the shared emitter follows the higher base, so the device that is off sees its collector at vdd and its emitter only one cold Vbe below the 2.2 V peak of the input.

We moved the bench clock to 2.1 V common mode and 600 mVppd, which still switches the pair fully, and kept the 0.45 V tail resistor between the emitters and the tail unit. The highest Vce is now 1.40 V at fast and the largest forward Vbc 0.23 V at slow-cold, where the input peak meets the low collector.
