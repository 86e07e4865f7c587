# Bias copy mirror short of headroom at slow

The first bias block copied the reference twice through an lv PMOS mirror on vddl into a two-unit output diode, to halve the source impedance of vbn. At slow, vbn is 0.78 V and vddl 1.14 V, so the output PMOS had only 0.36 V across it while its diode had 0.55 V. The tail units came out 6 % low at slow (91 uA at 0.6 V), on top of their own output conductance.

The reference now goes straight into one diode-connected unit, and the decoupling capacitance keeps vbn quiet instead of a low-impedance driver. The unit current at 0.6 V is within 3 % of 100 uA at every corner.
