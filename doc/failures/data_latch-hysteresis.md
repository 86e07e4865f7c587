# Data latch: the last decision comes back as hysteresis

The slicer calibration bench found 2.3 to 3.0 mV of hysteresis on the data slicers at typical and up to 4.2 mV at slow, against a 2 mV row. We traced it with a hand-run staircase on the slicer bench's circuit at typical, without mismatch: the pad level steps by 0.5 mV (about 0.2 mV at the latch input) once each clock period, up through the flip and back down, exactly as the bench changes its levels. The summer output was read 20 ps before each closing edge next to the CTLE output.

With the first cell the summer output carried 2.6 mV at that instant with the sign of the latch's last decision, decaying with a time constant of about 30 ps. When tracking starts, the latch output falls from full swing toward the middle, and that step reaches the 300 ohm summer node through the base-collector capacitance of the data pair. The same capacitance, multiplied by the pair's gain of about 5, slows the summer node, so the kick was still there when the latch closed. The fix is neutralization: each data device has a tied-emitter Nx=1 copy with its collector on the other output, so a differential output step now moves both inputs alike. The Miller load on the summer node drops as well.

The staircase then isolated the remaining terms by removing one load at a time. The hysteresis at the latch input (typical, nominal, about 0.1 mV of resolution) was:

| Circuit | Hysteresis |
| --- | --- |
| first cell, full slicer circuit | 2.5 mV |
| neutralized cell, full slicer circuit | 0.9 mV |
| neutralized cell, no error slicer | 0.55 mV |
| neutralized cell, other latch's h1 path cut | 1.5 mV |
| neutralized cell, error slicer and h1 path removed | 1.3 mV |
| the above without the flops | under 0.1 mV |
| neutralized cell and a neutralized flop, full slicer circuit | 0.1 mV |

The same staircase at slow gave more than 1.9 mV with the neutralized cell (no flip inside its range of about 1.9 mV either side) and 0.5 mV with the neutralized flop as well.

The latch alone keeps no memory of its decision. What is left comes from its loads. The flop opens as the latch closes, with its collectors still at the last bit, so its data pair's base-collector capacitance kicks the latch output toward the old decision just as regeneration starts (1.3 mV). The same tied-emitter copies in the flop remove it. The error slicer on the even summer adds a few tenths of a mV, and the other latch's swing through the h1 pair moves the summer node by about 2 mV with the other phase's decision, which here happens to work against the flop's term.

The flop kick cannot be cancelled inside the data latch, because no node of the latch holds the old decision when it closes, and a higher tracking gain is not available at the swing set by the Vbc limit.

The tied-emitter copies left the fast corner's operating point without a solution in two of four mismatch samples, at the junction between each output and the opposite input. Kit capacitors (cap_cmim) took their place in the latch and in the flop. The first size (10.6 fF and 5.1 fF) overcompensated to about -1 mV at every corner; 7 fF and 3.5 fF gave -0.05 to +0.79 mV over six samples at tt, slow and fast, with every sample converged.
