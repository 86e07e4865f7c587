# Converter tail under 0.3 V with a clock-level input

The converter's hv cascode had its gate at vddl. At slow-cold the hv Vgs at 100 uA is 0.93 V, so with a clock-level input, where the pair's emitters sit at 0.61 V, the lv tail unit kept only 0.21 V, and 0.26 V at slow. Its current fell by about 14 %.

The cascode gate now comes from a small bias in the cell: an hv diode at the cascode's current density on an rppd divider from vdd, which puts the gate one hv Vgs above about 0.33 V. The tail keeps 0.32 V at slow-cold and up to 0.48 V at fast-hot, where a load-level input still leaves the cascode well in saturation. The bias draws about 20 uA from vdd in each converter. The replica branch's cascode shares the gate, so both units sit at the same level.
