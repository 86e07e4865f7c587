# A cascode on the CTLE's second stage leaves no room for forward Vbc

To keep npn13G2 everywhere we tried a larger stage 1 drop (shared 150 ohm) with an npn13G2 cascode on stage 2, its base at vdd. The response and return loss stayed within 0.1 dB, but the cascode puts the stage 2 collectors one Vbe under vdd, and the stage 1 outputs must then sit at least that far down, less the swing. With the whole transmitter swing at DC the stage 1 pair reached 0.38 V of forward Vbc at slow and 0.32 V at slow-cold, the stage 2 pair 0.24 V at fast and the cascode 0.27 V. Moving the stage 1 drop trades one against the other, and the sum at slow-cold is 0.53 V, so no drop keeps all three under 0.3 V.

Stage 2 uses npn13G2V without a cascode instead, whose collectors stay at load level (note on the CTLE stages' Vce).
