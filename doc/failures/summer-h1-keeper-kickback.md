# Summer: a standing current in the h1 pair turns kickback into h1

To keep the operating point away from nodes that rest on leakage, the first fix put one DAC unit (3.3 uA) permanently on every DAC node, the tap DAC included. With tap code 0 that unit kept the h1 pair barely on, with an emitter resistance near 8 kohm against tens of fF. Every swing of the other latch's output then charged that emitter slowly through the pair, and the calibration bench saw 6 to 7 mV at each summer output at the sampling instant, with the sign of the other phase's decision. The two searches pulled each other, and the flip points landed outside the measuring window.

The tap DAC now has no standing unit, so at code 0 the h1 pair carries no current and its emitter follows the higher base. The trim and level DACs keep their standing unit, each matched by one unit on the other side, because their nodes do not see the latch outputs.
