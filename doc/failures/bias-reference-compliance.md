# Reference current from a supply below its pin

The follower block took its 100 uA at the top of its reference stack, one Vbe above a tail unit, where the pin sat at 1.31 to 1.55 V. Every deck drove it from an ideal source on vddl, 1.14 to 1.26 V, which no circuit on vddl could do. Nothing showed what the tails see while vdd is up and the reference is not.

The reference is now a 50 uA sink through an sg13_hv output, and the block mirrors it from vdd into the stack, twice over. The pin sits one hv PMOS Vsg below vdd, so the sink keeps 0.42 V or more from vdd = 1.5 V up. Every deck draws the sink through a model that gives nothing at 0 V on the pin. DC sweeps of the slice without the reference put the first sg13_lv device above 1.32 V at vdd = 1.675 V, so the interface asks for vddl and the reference at value before vdd passes 1.5 V.
