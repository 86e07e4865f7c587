# The clock converter's pair at 1.5 V of Vce

The clk1g25 converter took the second divider's i outputs, which are at clock level behind emitter followers. Its input pair's emitters then sit two Vbe under vdd while the folded collectors stay near vdd - 0.18 V, so the pair carried its whole tail at 1.46 to 1.52 V of Vce at fast, 1.60 V at tt in the lane, and 1.75 V at fast during power-up, past the kit's vce_max of 1.6 V.

The divider now brings out its master collectors (masterp, mastern), and the clock converter takes the second divider's at load level, as the data converters take the demux outputs. Its pair stays under 0.9 V at every corner, in the lane and during power-up. The i followers of the second divider now drive nothing but their wire estimate.
