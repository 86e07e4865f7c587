# Divider latch pairs in forward Vbc

The first divider latches ran at 0.8 mA on 380 ohm loads, a 300 mV swing. The data pair of each latch is driven straight from the other latch's collectors and the regeneration pair from its own, so both see the whole swing as forward Vbc. At tt the peak was 0.33 V, over the 0.3 V limit.

The loads are now about 320 ohm (rppd w=1u l=0.96u), a 250 mV internal swing. Forward Vbc peaks at 0.29 V at the slow corner, where the wcs resistors raise the swing by 10 %. The outputs carry the same swing one Vbe lower, 250 to 290 mV peak to peak over the corners.
