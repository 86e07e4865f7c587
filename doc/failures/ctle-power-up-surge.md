# CTLE stage 2 at 1.75 V during power-up

In the power-up bench (0.5 ns ramps, the transmitter's common mode ramping with vdd) the stage 1 outputs fell 1.0 V under vdd at the end of the ramp at fast, while stage 2 had no current yet because its steering switch's gate was still rising. Stage 2's emitters followed the stage 1 outputs down and its collectors sat at vdd, so it reached 1.64 V, and the idle dummy pair, whose emitters lagged behind their weak pull-up, 1.75 V (1.84 V in a CTLE-only deck). Stage 1 then carried about 3.7 mA a side against 2 mA: the boost caps charging from its emitters as the inputs ramped, and its tails above their current behind the bias block's kick (vbn peaks at 0.648 V against 0.611 V).

Two things mend it. The boost caps of each code bit now meet at one switch between the two emitters, with 3 kohm to ground on each plate, so the common-mode ramp no longer charges them through stage 1 and the signal still sees a virtual ground at the switch. Stage 2 and the dummy are npn13G2V (note on the CTLE stages' Vce). A slower start of the stage 1 tails was tried too (an RC on their gates): it removed the dip, but stage 1 then sat at 1.75 V while its current was low, so it was dropped. Stage 1 now peaks at 2.7 mA a side, and since its shared load grew to 120 ohm its outputs still dip about 1 V, which npn13G2V takes. In the power-up bench at fast the worst npn13G2 of the CTLE is now 1.39 V, and stage 2 (npn13G2V) 1.86 V.
