# CTLE level shifter stuck after power-up

With vdd up before vddl, both pull-downs of the cal_zero level shifter are off, and the latch can come up in the calibration state. When vddl arrived, the weak cross-coupled pull-ups had to charge the 100 um switch gates directly, and after 6 ns at slow-cold the stage 2 outputs still sat at vdd with the tail at 0 V. The operating point had hidden this, because it solves straight to the right state.

Two hv inverters on vdd now drive the switch gates, so the latch only loads their small gates. It flips in about 0.6 ns at slow-cold from the wrong state, and the stack bench checks the settled output and tail voltages after both supply orders.
