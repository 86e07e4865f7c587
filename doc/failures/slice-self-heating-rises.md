# Self-heating left out of every transient, with rises up to 14.5 K

When the cells switched to `selft=0`, each one said that no device warmed by more than a few kelvin, and the summer said under 2 K, without a run behind it. An operating point of the whole slice at slow with `selft=1` gives 11.0 K on the clock buffer's followers, 8.8 K on its input pair, 3 to 7.7 K in the CTLE, data latches, flops and the 5 GHz divider, 2.9 K on the summer's h1 pair at tap code 63 and 14.5 K on the CTLE's dummy pair while cal_zero is asserted. So every transient ran those junctions up to 14.5 K cold, which makes an HBT's Vbe about 0.9 mV per kelvin too high.

The transients still run with `selft=0`, because the thermal node stops ngspice. Each device that rises more than 2 K now carries its rise as `dtemp`, rounded to 0.5 K, and `make junction` finds the rises again after a change (Block interfaces, section Self-heating). With those values the slice's operating point lies within 4.8 mV of the self-heated one at every node compared, against 13.0 mV without them.

The operating point with `selft=1` converged in every state we ran, after true gmin stepping where dynamic gmin stepping failed. A fresh `selft=0` operating point of the slice, on the other hand, let the even data latch and both dividers settle on their balanced point, so the comparison with `selft=0` starts from the self-heated solution and lets the slice settle for 2 ns instead.
