# Lane judged while its supply current still rose

The first lane deck held iref at the bias block's settled voltage through a bench switch until 3 ns and then let the block's 100 uA take over. The slice did not settle with it. In a typical run with that switch, the vdd current rose from 55.8 mA at 5 to 7 ns to 58.6 mA at 19 to 20 ns, so every compared bit, the eye and the energy came from a slice still on its way to its operating point.

The bias block now has a start-up that brings vbn up with the supplies (its note, section Power-up), and the lane deck has no switch. The vdd current then sits between 62.5 and 63.0 mA from 1 ns on, and the analog energy at typical reads 15.8 pJ a bit where the switched deck gave 14.5 pJ.
