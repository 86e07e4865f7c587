# cml2cmos too slow through hv PMOS mirrors

The first converters crossed from vdd to the lv side through hv PMOS devices driven as voltage amplifiers or as diode-connected mirror loads. An hv PMOS needs about 20 um of width at 100 uA to keep its Vsg near 1 V, so each of these nodes carried 90 to 175 fF. With a tailed hv PMOS pair the 0.2 V input never switched the pair fully, and with a diode-connected load the side turning back on had to slew its gates from cut-off. Either way the output came 450 to 550 ps after the input at tt, with 100 ps of pattern-dependent spread on data and a 44 % clock duty cycle.

The input pair now folds its collector currents into hv PMOS common-gate devices whose gate is held by a replica. The collectors stay near vdd - 0.2 V, the PMOS devices never turn off, and the current difference reaches the lv diodes in about 80 ps.
