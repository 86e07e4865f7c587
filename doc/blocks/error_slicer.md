# Error slicer

The error slicer compares the even summer output with the level dLev and feeds the retimer. It has three parts: a degenerated input stage whose resistive loads take the trim, fixed and level currents, a CML latch on a clock that passes through a replica of that stage's delay, and a second latch on the other clock phase, so the output holds a whole clock period for the retimer.

The input stage is four separately instanced npn13G2 a side with 400 ohm of emitter degeneration each and a 1 mA tail, on 180 ohm loads. It stays linear past the top level of 320 mV, at a gain of about 0.39. The level current sinks from `sp`, so `qp` goes high only when `dp - dn` is above the level. The trim works as in the summer: units sink from `sn`, a fixed 32 units sink from `sp`, and code 32 is balanced.

Trim and level are stated at the slicer input (the even data latch input), where the eye and dLev are measured. One unit is 2.2 uA, which is 1 mV there because the input stage's emitter path (re plus degeneration) is about 460 ohm. A level step is five units.

## Ports

| Port | Level | Use |
| --- | --- | --- |
| dp, dn | load level | even summer output |
| clkp, clkn | clock level | 5 GHz clock, sampled at the falling edge of clkp |
| qp, qn | load level | retimer input; qp high when dp - dn is above the level |
| trim5..trim0 | control | offset trim, code 32 balanced |
| level5..level0 | control | dLev, about 5 mV a code |
| vbn | bias | tail unit gate |

## Clock replica

The data reaches the latch through the input stage, about 20 ps later than it reaches the even data latch, so the latch clock is delayed by a copy of that stage. The clock sits one Vbe lower than the data, so the replica uses split tails with 300 ohm between the emitters (no DC drop) and hangs its 790 ohm loads from a diode-connected npn13G2 that drops them to clock level. The load value sets the delay. It was tuned at typical on the sampling-instant test of the block bench, where the clock edge is held and the data edge moves 1 ps a cycle: the data latch captures the new bit up to 19.5 ps before the clock edge, the error latch up to 21.5 ps before it, so the error slicer samples 2 ps early. The test resolves about 1 ps, and the error latch's own hysteresis (below) blurs its edge by a few ps.

## Results at typical

Hand run of `benches/blocks/error_slicer.sp` at tt. The data latch and flop in that run are copies with `selft=0` on every npn13G2 (see the failure note on self-heating); the error slicer and summer are the cells as committed.

| Figure | Value |
| --- | --- |
| input stage gain | 0.386 |
| trim LSB at the input | 1.10 mV |
| trim range (code 0 to 63) | 64.4 mV, about +-32 mV |
| level LSB | 5.34 mV |
| level range (code 0 to 63) | 316 mV |
| sampling instant, error minus data latch | -2 ps (error earlier) |
| vdd current, level 0 | 3.54 mA |
| vdd current, level 63 | 4.21 mA |

vddl carries another 0.13 mA for the unit bias, so the block stays inside its 5 mA budget at every level code.

## Stack

Operating points at the crossed corners with trim codes 1 and 62, level codes 0 and 63, +-300 mV differential input around vdd - 0.19 V and both clock phases. Figures are for conducting devices (Vbe above 0.55 V). These runs had 700 ohm replica loads, before the final tuning to 790 ohm, which lowers the latch clock level by about 20 mV.

| Corner | Min Vce | Max Vce | Max forward Vbc | Min Vbe | Max lv terminal difference |
| --- | --- | --- | --- | --- | --- |
| slow-cold (ss, 2.375 V, -40 C) | 0.34 V (latch regeneration pairs) | 1.16 V | 0.31 V (replica input pair) | 0.33 V | 1.14 V |
| fast-hot (ff, 2.625 V, 125 C) | 0.46 V | 0.96 V | 0.27 V | 0.21 V | 1.26 V |

The input stage keeps forward Vbc under 0.3 V at codes 1 and 62 with the top level. Two rules are missed at slow-cold and are open: the regeneration pairs of both latches fall to 0.34 V of Vce, because their swing grows with the wcs resistors, and the replica input pair reaches 0.31 V of forward Vbc. No Vce passes 1.4 V and no reverse Vbe appears in steady state. Power-up was not simulated.

## Offset budget

At the slicer input, with the kit's 3.7 mV (27 C) and 4.9 mV (125 C) sigma for a pair of single instances:

| Source | 27 C | 125 C |
| --- | --- | --- |
| input stage, four a side | 1.85 mV | 2.45 mV |
| error latch data pair, four a side, 1.85 mV (2.45 mV) divided by the stage gain of 0.39 | 4.7 mV | 6.3 mV |
| even latch offset left on the even summer output after its own trim | 1.85 mV | 2.45 mV |
| loads and units (estimate) | about 1.3 mV | about 1.3 mV |
| total | about 5.6 mV | about 7.3 mV |

Against the +-32 mV range that is 5.7 sigma at 27 C and 4.4 sigma at 125 C.

## Calibration

Hand runs of `benches/slicer.sp` at tt, every cell with selft=0 (the CTLE, data latch and flop as copies). Residuals are read on a ramp of 2.7 mV steps at the latch input, so they carry about +-1.3 mV of quantization.

| Run | Even residual | Odd residual | Error residual | Codes (even, odd, error) |
| --- | --- | --- | --- | --- |
| no mismatch | 4.6 mV | 0.7 mV | 12.7 mV | 31, 32, 30 |
| 20 mismatch seeds, 16 clean | 16 of 16 within 8 mV, worst 7.3 mV | 16 of 16, worst 5.8 mV | 4 of 16, worst 15.4 mV | 22 to 39, 24 to 43, 8 to 40 |

Every code stayed inside 1 to 62. Four of the 20 seeds stopped on an operating point or a 'timestep too small', so they gave no figures. The untrimmed offsets had a sigma of 5.3 mV (even), 7.1 mV (odd) and 15.3 mV (error), read on 8 mV ramp steps. One sample took 66 to 390 CPU seconds, 129 s at the median.

## Hysteresis

A slow ramp up and down across the threshold, with the latches running and no mismatch, shows where the error slicer's residual comes from. Through the even summer, the data latch flips at +-1 mV of summer input in the two directions, while the error slicer flips at +-6 mV, about +-8.5 mV at its own input. The search starts every step from a fresh operating point and so sees no history, while the ramp comes from a held state, which puts half the hysteresis into each error-slicer residual. A slicer alone on a 300 ohm source shows about half of that, so part of it is charge that the latch kicks back into the stage loads and that the DAC branches release slowly. This is the open item of this block and fails the residual row for the error slicer.

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, sampling instant, current | benches/blocks/error_slicer.sp, hand run, data latch and flop with selft=0 | tt | schematic |
| stack | operating points of the slicer alone | slow-cold, fast-hot | schematic |
| hysteresis | slicer alone on a slow up and down ramp | tt | schematic |
| calibration | benches/slicer.sp, hand run with selft=0 in every cell, no mismatch and seeds 1 to 20 | tt | schematic |
| hysteresis through the summer | summer, data latch, flop and error slicer on a slow up and down ramp | tt | schematic |
