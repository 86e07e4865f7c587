# npn13G2V in the CTLE's first stage costs the return loss

The first attempt at the CTLE's Vce put stage 1 on npn13G2V (four Nx=1 a side at its default 2.5 um emitter) and gave stage 1 less drop, so stage 2 could stay npn13G2. The stage 1 pair sits on the pads, and its larger junctions brought the return loss at slow from 11.29 to 10.09 dB, against 10 dB. Peaking and the gain at 5 GHz barely moved.

Stage 1 went back to npn13G2 with a larger load drop, and stage 2 took npn13G2V instead (note on the CTLE stages' Vce).
