# cml2cmos comparator output stuck mid-rail

With the folded input, each lv diode carries about 80 or 120 uA, so a copy of one diode fighting a copy of the other moved the comparator node only between 0.2 and 0.75 V, and the first inverter (threshold near 0.75 V) barely switched. The common part of the two currents was the cause.

A fixed sink of 80 uA from vbn now takes most of the common current off each diode, so the two sides differ by a ratio of about 6 at tt and the comparator node reaches 0.1 and 1.1 V. The first inverter was also resized for a threshold near mid-rail.
