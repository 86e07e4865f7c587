# capture word register loaded a clock late at slow

The first version of the capture stage clocked every flop at 1.25 GHz and loaded the word register through the scan input of sg13g2_sdfrbpq_1, with SCE driven from a decode of the divider (nor2b_1 and a buf_16 onto 36 SCE pins). At slow the path from the divider flop through the decode and the buffer, plus the SCE setup time, took longer than the 800 ps clock period. The capture bench still read 0 errors, because the word register then loaded one clock later and took a consistent set of groups, but the outputs changed only 958 ps before clk312 instead of about 1.6 ns, and at some corner in between the load would have met its setup at some flops and not at others.

The word register is now plain sg13g2_dfrbpq_1 flops clocked by the divider output itself, which rises on the 1.25 GHz edge opposite to the one the shift chain uses. The chain's outputs are therefore stable for about 400 ps on either side of the load, at every corner, and there is no enable path left to time. clk312 comes from the divider flop's other output, so it rises 1.6 ns after every load. The change also takes 36 flops off the 1.25 GHz clock, and the stage's power at slow fell from 3.89 to 2.63 mW.
