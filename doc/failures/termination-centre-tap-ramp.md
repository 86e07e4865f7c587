# Centre tap lagging a fast supply ramp

The centre tap was first decoupled by 2.6 pF to vss behind the 2.9 kohm divider, a 7.5 ns time constant. On a 1 ns supply ramp the CTLE input pair's bases stayed near 0 V while its collectors rose with vdd, and its Vce reached 2.38 V at slow-cold and 2.63 V at fast-hot, past the 2.0 V limit.

The decoupling is now split between vdd (1.27 pF) and vss (0.73 pF) in the divider's ratio, so the tap follows the supply at once. The input pair's Vce during power-up is now at most 1.33 V.
