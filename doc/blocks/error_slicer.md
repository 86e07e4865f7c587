# Error slicer

The error slicer compares the even summer output with the level dLev and feeds the retimer. It has three parts: a degenerated input stage that carries the level and the offset trim as currents in its emitters, a CML latch on a clock that passes through a replica of that stage's delay, and a second latch on the other clock phase, so the output holds a whole clock period for the retimer.

## Input stage

The input pair is four separately instanced npn13G2 a side with split emitters and 700 ohm between them. It has no tail of its own. Its emitter current comes from the DAC units, each of which sinks either from `eip` (the `dp` side) or from `ein` (the `dn` side) through an hv cascode. The outputs balance when the collector currents are equal, which happens where half the difference of the two emitter currents flows through the 700 ohm. The threshold is therefore that difference times 350 ohm, whatever the devices' re or the temperature, and the units come from the tail bias, which tracks the resistors.

| Branch | Into | Units (1.43 uA at typical) | Threshold step |
| --- | --- | --- | --- |
| level DAC, code c | ein for set bits, eip for clear bits | 5 a step, 315 in all | +5 mV a code |
| trim DAC, code k | eip for set bits, ein for clear bits | 1 a step, 63 in all | -1 mV a code |
| fixed branch | ein | 316 | balances level 0 and trim 32 |
| keepers | eip and ein | 2 each | none |

Both DACs steer their units instead of adding them, so the stage current is 1.0 mA at every level and trim code. The worst load drop is that current in one 250 ohm load, 0.25 V, with the level at its top code and the input 300 mV the other way. That sets the gain. At 0.6 the drop keeps the input pair under 0.3 V of forward Vbc, while a level current sunk from a load, as in the first design, held the gain near 0.4 (see the failure note on level-current headroom). The loads are 6 um wide, because at 2 um their mismatch alone gave 2.6 mV of offset sigma (see the failure note on load resistor mismatch). The units were rescaled for the new stage: a unit is now 1.43 uA (1/70 of a tail unit), a level step moves 7.1 uA from one emitter to the other, and a trim step moves 1.4 uA. Every unit is an `sg13_lv_nmos w=1u l=1u`. The trim DAC used to add 2 units a step to `eip` and let them go when a bit was cleared, and each code change then pulled the drain charge of the units it turned on out of `linep`, which moved the threshold the wrong way for several hundred ps (see the failure note on trim step settling). The two hv cascodes are 60 um, with their gate 0.1 V above the summer's, so the lv DAC under the `ein` line keeps 0.35 V at slow-cold when that line carries 1 mA.

The units share one gate line, `vunit`, which carries the gates of about 900 units besides its diode. It is set by a mirror of 1.32 mA into a diode of 920 units, fed from four tail units, and a start-up follower charges it after power-up until 200 units outdraw a 264 uA copy of the mirror current, then turns off. The line's time constant is its gate capacitance over the diode's gm. With 2 um by 2 um units and a 330 uA diode of 230 units it was 7.6 ns at slow (AC impedance of the line), and the lane started judging while the DAC currents were still 30 % low (see the failure note on the unit bias start-up). The 1 um units have a quarter of the gate area at the same W/L, and with the larger diode share the line's time constant is 0.86 ns at slow, 0.64 ns at typical and 0.52 ns at fast.

Trim and level are stated at the slicer input (the even data latch input), where the eye and dLev are measured. Code 32 of the trim is balanced and higher codes lower the threshold, as in the summer.

## Latches

The error latch has 115 ohm loads, 6 um wide for matching, and a 1.6 mA tail (184 mV swing). Its data, regeneration and clock pairs are each four separately instanced Nx=1 npn13G2 a side. The second latch is a plain 0.4 mA CML latch on the other clock phase with 660 ohm loads (264 mV). The error latch used to have 150 ohm at 1.2 mA and the second latch 0.6 mA. On an eye top after a 0 bit that latch was still coming out of its last decision when its clock switched, so the h1 step and the next bit reached its decision (see the failure note on latch tracking lag).

Two sets of tied-emitter npn13G2 copies cancel kickback. Four a side copy the error latch data pair's base-collector junctions across to the other output, so the latch's swing reaches `sp` and `sn` alike. One a side does the same for the second latch's data pair, which turns on just as the error latch starts to regenerate, with its collectors still at the previous decision. Without them the slicer had 4.6 mV of hysteresis at typical and 2.9 mV at slow (see the failure note on latch kickback).

## Clock replica

The data reaches the latch through the input stage, so the latch clock is delayed by a copy of that stage. The clock sits one Vbe lower than the data, so the replica uses split tails with 300 ohm between the emitters (no DC drop) and hangs its 170 ohm loads from a diode-connected npn13G2 that drops them to clock level. The loads and the 0.7 mA a side were tuned on the sampling-instant test of the block bench, where the clock edge is held and the data edge moves 1 ps a cycle. The four-instance latch clock pairs are a large part of the replica's load, so the replica now takes 1.4 mA.

## Ports

| Port | Level | Use |
| --- | --- | --- |
| dp, dn | load level | even summer output |
| clkp, clkn | clock level | 5 GHz clock, sampled at the falling edge of clkp |
| qp, qn | load level | retimer input; qp high when dp - dn is above the level |
| trim5..trim0 | control | offset trim, code 32 balanced |
| level5..level0 | control | dLev, about 5 mV a code |
| vbn | bias | tail unit gate |

## Odd-phase load

The odd summer carries a dummy load so that both phases see the same capacitance. That dummy used to be a whole error slicer, 3.5 mA for a capacitance. It is now `error_replica`, a leaf cell with the same four input devices a side, base and emitter tied so they carry no current, and a 2.2 by 2.2 um MIM capacitor a side for the Miller share of Cbc and the part of Cbe that the running stage does not bootstrap. It draws no current. An AC run at 5 GHz at typical, both inputs driven differentially at vdd - 0.19 V, gives 14.7 fF a side for the error slicer (14.9 fF with the latch holding) and 14.9 fF for the replica. A 2 um capacitor gave 13.6 fF and set the final size. The dummy no longer loads the clock, and `ck5p` and `ck5n` still see the same load from the error slicer's replica.

## Results

Hand runs of `benches/blocks/error_slicer.sp` at each corner with the steered trim DAC and the 1 um units, on the schematic. Offset and hysteresis come from a bisection of a DC input level to 0.25 mV with the clock running, approached once with the slicer deciding low and once deciding high (trim 32, level 0). The offset is the midpoint of the two flip points and the hysteresis half their difference, so both carry about 0.13 mV of resolution. Stage figures are DC sweeps with the latch transparent. The sampling instant is the latest data edge before the clock edge that each latch still captures, for the even data latch and the error latch on the same summer output.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| stage gain, level 0 | 0.606 | 0.568 | 0.630 |
| stage gain, level 63 | 0.605 | 0.565 | 0.630 |
| trim LSB | 1.07 mV | 0.97 mV | 1.11 mV |
| trim range, code 0 to 63 | 66.1 mV | 60.5 mV | 68.0 mV |
| level LSB, code 0 to 1 | 5.29 mV | 4.83 mV | 5.44 mV |
| level range, code 0 to 63 | 320 mV | 295 mV | 328 mV |
| offset, no mismatch | -0.13 mV | 0 mV | -0.13 mV |
| hysteresis, no mismatch | 0 mV | 0.38 mV | 0 mV |
| sampling instant, data latch | -19.5 ps | -24.5 ps | -16.5 ps |
| sampling instant, error latch | -19.5 ps | -26.5 ps | -15.5 ps |
| sampling difference, error minus data | 0 ps | -2 ps | +1 ps |
| vdd current, level 0 | 4.38 mA | 4.15 mA | 4.61 mA |
| vdd current, level 63 | 4.37 mA | 4.12 mA | 4.60 mA |

The sampling test resolves 1 ps. The trim and level steps follow the tail bias, which moves them by about 11 % from slow to fast. The level range is 60.4 LSB at typical, 61.2 at slow and 60.3 at fast, against 63 for a linear DAC, and the gain changes by under 0.6 % from level 0 to level 63. The stage current is now the same at every trim code, 1.0 mA against 1.09 mA at trim 32 before, which lowers the gain by about 1 % and the vdd current by 0.09 mA.

## Power-up and trim steps

`benches/blocks/error_slicer_power_up.sp` ramps both supplies from zero in 0.5 ns with the bias block and the reference sink at value from the start, and reads `vunit` against its operating point. `benches/blocks/error_slicer_trim_step.sp` changes the trim code at 1.78 ns with 20 ps edges while the clock runs and the input sits 50 mV above every threshold of the steps, and compares the stage output at each sampling instant (20 ps before a clkp fall) with a second run at the new code throughout. The difference over the stage gain is the threshold disturbance. Hand runs on the schematic.

| vunit error | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| at 3 ns | +1.63 mV | +1.42 mV | +0.67 mV | -2.59 mV | +6.22 mV |
| at 4 ns | -0.14 mV | +0.16 mV | -0.19 mV | -0.79 mV | +1.32 mV |
| at 5 ns | -0.32 mV | -0.44 mV | -0.17 mV | -0.54 mV | +0.23 mV |
| highest after 2 ns | +8.6 mV | +2.6 mV | +7.6 mV | none above | +18.7 mV |
| operating point | 325.6 mV | 311.9 mV | 314.5 mV | 405.1 mV | 228.2 mV |

The figures are with the bias block's reference mirror and the 50 uA reference sink (Block interfaces, section Bias). The line is within 1 mV of its operating point 4 ns after the ramp at every corner but fast-hot, where it is 1.32 mV off then and 0.23 mV at 5 ns. Before the mirror, fast-hot gave +3.20, +0.46 and -0.05 mV at 3, 4 and 5 ns, and the other corners within 0.35 mV of the figures above at 3 to 5 ns. The threshold at level 37 scales with the unit current, so each mV on the line moves it by roughly 3 to 4 mV (gm/I of the units times 185 mV), and 5 ns after the ramp, where the lane starts judging, it is within about 2.2 mV of its settled value at every corner.

| Trim step, disturbance at 200 / 400 / 600 ps | tt | slow | fast |
| --- | --- | --- | --- |
| code 31 to 32 | -1.29 / -0.05 / -0.01 mV | -0.18 / +0.01 / 0.00 mV | -0.84 / -0.02 / 0.00 mV |
| code 32 to 31 | -1.94 / -0.07 / -0.01 mV | -0.68 / -0.07 / -0.01 mV | -1.16 / -0.03 / 0.00 mV |
| code 32 to 16 | -0.54 / -0.02 / -0.01 mV | +3.81 / +0.72 / +0.13 mV | -1.19 / -0.02 / 0.00 mV |
| code 16 to 32 | -1.86 / -0.09 / -0.01 mV | -4.07 / -0.72 / -0.13 mV | -0.41 / -0.02 / 0.00 mV |
| code 15 to 47 | -2.30 / -0.11 / -0.01 mV | -8.41 / -1.50 / -0.27 mV | +0.20 / -0.01 / 0.00 mV |
| code 47 to 15 | +0.49 / +0.05 / 0.00 mV | +7.71 / +1.44 / +0.27 mV | -1.34 / -0.01 / 0.00 mV |

With the trim DAC that added its units to `linep`, the same bench at slow gave 73, 75, 40, 68, 59 and 9 mV at 200 ps and still 21, 18, 11, 21, 21 and 1 mV at 600 ps. The aim of 0.25 mV 200 ps after a 16-code step is not met at slow: the steered current shifts both DAC lines, which carry the drains of about 350 units each, and they settle through their cascodes with about 110 ps (see the failure note on trim step settling). The slicer bench's search reads 520 ps after each code change, where a 16-code step is within about 0.3 mV at slow.

## Mismatch

Eight fixed seeds (1 to 8) of the offset and hysteresis part of the block bench with the kit's mismatch sections for every device type, at trim 32 and level 0, with the 2 um units and the trim DAC that added its units. They cover the error slicer alone and were not rerun with the 1 um units. A cut-down deck with that part alone lost its transient operating point at two trial levels (seed 1, typical) with the old cell as well, so these runs need the whole bench. Two whole-bench runs with the 1 um units at slow, seeds 1 and 2, gave offsets of -5.0 and +2.4 mV with 0.38 and 0.50 mV of hysteresis. The draws differ from those of the table, since the cell's device list changed. The slicer bench at slow (samples 1 to 14, in the failure note on trim step settling) and the budget below stand for the rest. The even data latch's offset, which reaches it through the summer, is added from the budget below.

| Corner | Offsets, seeds 1 to 8 | Sigma about the mean | Hysteresis |
| --- | --- | --- | --- |
| tt | -5.1, -0.8, 3.5, -2.4, -6.0, 2.5, -5.5, 5.9 mV | 4.5 mV | -0.38 to 0.50 mV |
| slow | -6.4, -1.0, 4.9, -3.5, -9.0, 3.4, -6.9, 7.1 mV | 6.0 mV | -0.38 to 0.75 mV |

With the even data latch's share, the untrimmed sigma is about 4.9 mV at typical and 6.5 mV at slow, 6.5 and 4.5 sigma against the trim range (+-32 mV at typical, +-30 mV at slow). Eight samples give a sigma to about +-25 %. The slow figure misses the aim of about 6 mV at 125 C by about 0.5 mV. The largest term is the error latch data pair divided by the stage gain, so the next step would be a larger data pair or more gain, and the gain is held by the headroom above. A negative hysteresis means the neutralizing copies over-cancel in that sample, so the slicer leans slightly away from its last decision. Every sample stayed within 0.75 mV of hysteresis.

## Current

The block draws 4.59 mA at typical and 4.90 mA at fast-hot from vdd, inside its 5 mA budget, against 3.54 mA before the emitter DACs. The faster error latch (Threshold at speed) added 0.12 mA at typical and 0.21 mA at fast-hot. The extra goes to the replica (1.4 mA instead of 0.4 mA, for the four-instance clock pairs) and to the stage current that the emitter DACs need. The lane also loses the 3.5 mA of the old dummy. From vddl the block draws 1.86 mA at typical, of which 1.32 mA is the unit diode, 0.40 mA the pmos diode and 0.26 mA the start-up copy. That is 1.4 mA more than the first unit bias, about 0.17 pJ/bit.

## Stack

Operating points with trim codes 1 and 62, level codes 0 and 63, +-300 mV differential input around vdd - 0.19 V and both clock phases held static (32 points a corner). A device conducts when its collector current is above 10 uA, because a latch pair whose clock device is off keeps a floating emitter with a Vbe near 0.6 V and no current (see the failure note on the stack check).

| Corner | Min Vce | Max forward Vbc | lv drains |
| --- | --- | --- | --- |
| slow-cold (ss, 2.375 V, -40 C) | 0.61 V (replica input pair) | 0.29 V (replica input pair) | 0.35 to 0.64 V |
| fast-hot (ff, 2.625 V, 125 C) | 0.49 V (input pair) | 0.26 V (second latch regeneration pair) | 0.70 to 1.15 V |
| slow (ss, 2.375 V, 125 C) | 0.50 V (second latch regeneration pair) | 0.29 V (second latch regeneration pair) | 0.35 to 0.85 V |
| typical | 0.59 V (second latch regeneration pair) | 0.27 V (second latch regeneration pair) | 0.52 to 0.86 V |

Every conducting device keeps 0.4 V of Vce or more and forward Vbc under 0.3 V at both crossed corners, and the lv drains stay between 0.3 V and 1.32 V. The lowest lv drain is the DAC line under the `ein` cascode at level 63, and the highest is the error latch tail at fast-hot. No Vce passes 1.4 V. These are the stack parts of the same hand runs as the results, with the steered trim DAC and the 1 um units. Power-up was simulated for the unit bias line only (above). The DAC lines sit under hv cascodes, but the lv tails of the latches and the replica still sit on emitter nodes and see the drop that the design review (Review of the first lane) found on every tail before the bias is up.

### Fast-hot at low supply

At fast-hot with 2.375 V (ff, bcs, 125 C, the crossed corners' fast_hot_low) the block bench's sampling run stops with 'timestep too small' on the data input at 1.2 ns at the default reltol. The same deck at reltol 1e-4 completes (hand run, schematic, 650 CPU s, cell with the 115 ohm error latch): offset -0.13 mV, no hysteresis, data and error instants -17.5 and -16.5 ps (sampling difference 1 ps), 4.67 mA, lowest Vce 0.49 V and highest forward Vbc 0.25 V (second latch regeneration pair), lv drains 0.54 to 0.95 V. The trim range is 63.7 mV, but the level range is 308.7 mV, short of 315 mV, as at slow-cold (290 mV), whose cause has not been traced. The crossed corners table keeps the default-tolerance run.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients:

| Devices | Rise | dtemp |
| --- | --- | --- |
| latch clock pairs xqacp1 to xqacp4, xqacn1 to xqacn4, xqbcp, xqbcn | 3.3 to 3.5 K | 3.5 K |
| replica diode xqrd | 3.4 K | 3.5 K |
| first latch data and hold pairs xqap, xqan, xqalp, xqaln (1 to 4) | 2.7 K | 2.5 K |
| second latch data and hold pairs xqbp, xqbn, xqblp, xqbln | 2.1 K | 2 K |
| clock replica pair xqrp1 to xqrp4, xqrn1 to xqrn4 | 2.1 K | 2 K |
| input stage xqip1 to xqip4, xqin1 to xqin4 | 1.4 K | none |

The data and hold pairs conduct on one side only in a static operating point, so both sides of each pair carry the hotter side's figure. The replica on the odd summer carries no current and no dtemp.

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| input stage (xqip1 to xqin4) | 1.09 V | 1.09 V | 1.01 V (fast) |
| latch clock pairs (xqacp1 to xqbcn) | 1.16 V | 1.12 V | 1.16 V (fast) |
| clock replica (xqrp1 to xqrn4, xqrd) | 1.16 V | 1.12 V | 1.16 V (fast) |
| latch data pairs (xqap1 to xqbn) | 1.02 V | 1.02 V | 1.04 V (fast) |
| regeneration pairs (xqalp1 to xqbln) | 0.91 V | 0.90 V | 0.91 V (fast) |
| neutralizing devices (xqnp1 to xqbnn) | 0.30 V | 0.26 V | 0.20 V (slow) |
| odd summer's input replica (error_replica) | 0.36 V | 0.33 V | 0.24 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

The clock replica's load resistors xrrp and xrrn (rppd from vr, one diode drop under vdd, to rp and rn) draw the kit resistor model's 'V(i1,c) voltage is greater than specified by vmax' line in decks that solve an operating point by gmin stepping: about 20 times each in the lane's clock deck at tt. The kit's res_rppd sets no vmax, so the r3_cmc default of 9.9e9 V applies, and no breakdown or junction to the substrate, so the lines come from Newton's trial voltages, not from a solution. The CTLE note (Resistor bodies) has the detail. In the slice these bodies sit 1.4 to 1.75 V above the substrate (power-up bench, settled, tt to fast), and the model sets no limit there to hold them to.

## Offset budget

At the slicer input, with the kit's 3.7 mV (27 C) and 4.9 mV (125 C) sigma for a pair of single instances, so 1.85 mV and 2.45 mV for four a side. A pair at the latch input counts divided by the stage gain (0.61 at typical, 0.57 at slow). The kit draws one threshold shift for each DAC instance, 3.9 mV over the square root of its gate area in um^2, so a 1 um by 1 um unit varies by 11.6 % at 27 C and 8.7 % at 125 C in weak inversion (gm/I of 1/(1.3 kT/q)), twice the figure of the 2 um by 2 um units before.

| Source | 27 C | 125 C |
| --- | --- | --- |
| input pair, four a side | 1.85 mV | 2.45 mV |
| error latch data pair, four a side, over the stage gain | 3.0 mV | 4.2 mV |
| error latch regeneration pair, four a side, over the stage gain and the latch's tracking gain of about 3.5 | 0.9 mV | 1.2 mV |
| error latch clock pair, four a side | none, it moves the sampling instant | none |
| second latch | none, its input is the full latch swing | none |
| DAC units, 698 units of w=1u l=1u in weak inversion, over 350 ohm | 1.5 mV | 1.2 mV |
| stage loads, 0.29 % pair mismatch | 0.7 mV | 0.7 mV |
| latch loads | 0.2 mV | 0.2 mV |
| error slicer alone | 4.0 mV | 5.2 mV |
| even data latch offset left on the even summer output after its own trim | 1.85 mV | 2.45 mV |
| total | 4.4 mV | 5.7 mV |

The smaller units add 0.2 mV at 27 C and 0.1 mV at 125 C to the error slicer's sigma. They matter more for the trim DAC's steps than for the offset. The worst step is the one from code 31 to 32, where 32 units go to `eip` and 31 go to `ein`, and its error has a sigma of 2 x 1.43 uA x 11.6 % x sqrt(63) times 350 ohm, 0.92 mV at 27 C and 0.69 mV at 125 C, or 0.9 and 0.7 LSB. A binary search on a DAC with that DNL ends within about 1 LSB plus the DNL of its found code, so three sigma leave about 3.8 mV of residual at 27 C, inside the +-8 mV limit with room for the hysteresis. The level DAC's worst step (code 31 to 32, 160 units against 155) has a sigma of 2.1 mV at 27 C, 0.4 of its 5 mV step. The earlier mismatch runs of this block read about 18 % above the budget for the error slicer alone (4.5 mV against 3.8 mV, 6.0 mV against 5.1 mV), inside the spread of eight samples.

## Threshold at speed

The error slicer has to decide against its DC threshold on the lane's own signal, not only on a held input, because SS-LMS adapts on its decisions. The lane judges every decision whose sample, at the error latch's instant, lies more than 2 mV from the DC threshold. The speed bench (`benches/blocks/error_slicer_speed.sp`, run by `python -m kakrx.error_speed CORNER`) drives the even summer, loaded as in the lane by the data latch, its flop and the error slicer at the lane's fast codes (trim 29, level 35), from 50 ohm with the bench clock of the lane script's latch deck. A DC sweep with the latches transparent first gives the DC threshold at the summer output and the summer input that reaches it. Until 9.4 ns the input then steps +-0.1 V around that input, sliding 2 ps a clock period across the clkp fall, and the error latch's instant comes from those steps exactly as the lane script finds it (rising and falling changes apart, their mean). From 10 ns two periods of PRBS7 follow, 100 ps bits through a 25 ps RC, with their amplitude ramped from 0.9 to 1.15 times the threshold's input so that every pattern's 1 bits cross the threshold somewhere. The summer output then swings about +-190 mV like the lane's. The script reads the slicer's own decision from its second latch 160 ps after each clkp fall and the summer output at the instant, and gives the highest sample decided 0, the lowest decided 1, and the decisions outside the 2 mV band that disagree with the DC threshold. It also searches the instant (-30 to +10 ps) at which one threshold explains every decision.

We changed three things in the cell, all in the input stage and the replica:

| Device | Before | Now | Why |
| --- | --- | --- | --- |
| xcdeg, across the 700 ohm degeneration | none | cap_cmim 3 by 3 um | its zero cancels the error latch's tracking pole |
| xmcp, xmcn, the emitter cascodes | 60 um, one finger | 60 um, ng=4 | less nonlinear drain capacitance on the emitters |
| xcrd, across the replica's 300 ohm degeneration | none | cap_cmim 4 by 4 um | the replica keeps the stage's delay |

From the slicer input to the error latch output, latch tracking, at the lane's fast codes and the threshold (AC, 300 ohm source):

| Corner | Gain at DC | Gain at 8 GHz, before / now | Group delay 1 to 8 GHz, before / now |
| --- | --- | --- | --- |
| fast | 2.17 | 2.13 / 2.16 | 11.9 to 15.2 ps / 9.3 to 11.2 ps |
| tt | 1.75 | 1.58 / 1.64 | 16.2 to 17.7 ps / 13.7 to 14.1 ps |
| slow | 1.36 | 1.05 / 1.14 | 23.2 to 19.9 ps / 20.3 to 17.3 ps |

The response is flat at fast and still falls by 6 % at typical and 16 % at slow, because the latch's tracking pole moves with temperature and the capacitor's zero does not. The input capacitance at 5 GHz is 14.71 fF a side against 14.74 fF before, so the odd-phase replica still matches.

Speed bench, schematic, fixed pattern (no seed), samples at the error latch's instant from the steps:

| Corner | Cell | Instant | DC threshold | Highest decided 0 | Lowest decided 1 | Disagreeing, of 127 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | before | -3.9 ps | 180.2 mV | 182.2 mV | 182.7 mV | 0 |
| tt | now | -5.6 ps | 180.9 mV | 183.3 mV | 183.0 mV | 1 |
| fast | before | -2.7 ps | 183.4 mV | 183.1 mV | 186.2 mV | 0 |
| fast | now | -2.6 ps | 183.7 mV | 183.3 mV | 186.4 mV | 0 |
| slow | before | -8.0 ps | 167.9 mV | 170.1 mV | 166.4 mV | 1 |
| slow | now | -7.8 ps | 168.9 mV | 171.0 mV | 167.4 mV | 1 |
| slow-cold | now | -7.2 ps | 167.4 mV | 168.8 mV | 167.5 mV | 0 |
| fast-hot | now | -3.6 ps | 188.7 mV | 191.3 mV | 189.1 mV | 1 |

Every disagreeing decision is the same sample (20.8 ns, the third of three 1 bits before a 0), decided 0 at 2.1 to 2.5 mV above the DC threshold. So on this bench the threshold at speed lies 1.5 to 2.5 mV above the DC one at every corner, before and now, and the bench does not tell the two cells apart. Only 13 to 22 samples fall within 10 mV of the threshold, which resolves it to about 1 mV. The bench does not reproduce the 7 to 12 mV that the lane found at fast: its RC-filtered pattern has gentler tops than the channel's pulse after the CTLE. An earlier form of the bench, with the amplitude ramped over a fixed 0.12 to 0.152 V, gave 2 disagreeing decisions at fast with the cell before the change (the sample decided 0 at 187.0 mV against 183.4 mV) and none with the capacitor and eight-finger cascodes (183.9 and 184.1 mV, the boundary within 0.3 mV of the DC threshold). Eight fingers stopped the block bench's sampling run at typical with 'timestep too small', so the cell has four, which was not run on that form of the bench.

So the goal of a threshold at speed within 2 mV of the DC one is met on this bench at fast and slow-cold and missed by up to 0.5 mV at typical, slow and fast-hot.

The lane at fast (-28 dB) with the changed cell, from the sign-off command on the schematic, calibrated the error trim to 32 and the level to code 36, a DC threshold of 185.7 mV. At the error latch's instant from its steps (-3.7 ps) 2 of 74 decisions disagree with it (4 before), the highest sample decided 0 is 195.7 mV and the lowest decided 1 is 189.2 mV (before, at level 35: 195.8 and 190.5 mV against 183.4 mV). The same lane data read at later instants show where the rest comes from:

| Instant read | Highest decided 0 | Lowest decided 1 | Disagreeing |
| --- | --- | --- | --- |
| -3.7 ps (the lane's) | 195.7 mV | 189.2 mV | 2 |
| 0 ps | 190.4 mV | 188.6 mV | 1 |
| +2 ps | 187.4 mV | 183.9 mV | 0 |
| +4 ps | 183.8 mV | 179.2 mV | 1 |

At +2 ps every decision outside the 2 mV band agrees with the DC threshold, and no single threshold fits closer than 3.5 mV at any instant. So the slicer now decides close to its DC threshold, but about 6 ps later on the lane's eye top than the steps of the lane script's latch deck say. Those steps cross the threshold at mid-swing with a steep edge, while the samples near the threshold sit at the top of a 1 bit, and a latch with a finite aperture takes the two at different instants. The clock at the lane's latch pins has the bench clock's swing and edge (+-0.305 V, 0.031 V/ps), so the clock is not the cause.

With -22 dB of crosstalk (same run, level code 32, DC threshold 165.0 mV) 2 of 74 decisions disagree at the lane's instant (-3.6 ps), with samples up to 181.1 mV decided 0 and down to 173.6 mV decided 1 (before: 181.6 mV decided 0 against 167.5 mV). Here no instant from -6 to +10 ps leaves fewer than 2 decisions against the DC threshold (at +2 ps, 169.7 mV decided 0 and 157.1 mV decided 1), so the crosstalk's faster wiggles on the eye top still reach the slicer's decisions through its remaining aperture. The change does not meet the goal in the lane: error_decision_errors is 2 at fast with either crosstalk level, against 4 before at -28 dB.

A speed-bench run takes 96 to 138 CPU seconds.

The lane sign-off on the schematic at commit e8b7b91 still had 1 (tt) and 7 (slow) of 74 decisions more than 2 mV on the wrong side of the DC threshold, all decided 0, and at slow they fit one threshold 11 mV above it. The speed bench does not show this, because its h1 inputs are held and its pattern has gentler tops. The cause, found in a probed copy of the lane deck, was the error latch's tracking: on an eye top after a 0 bit the latch was still coming out of its last decision when its clock switched, and it kept tracking for about 15 ps after the clkp fall, by which time the odd latch had moved h1 and the next bit had begun (see the failure note on latch tracking lag). We changed these devices:

| Device | Before | Now | Why |
| --- | --- | --- | --- |
| xrap, xran, error latch loads | 150 ohm (l=3.22u) | 115 ohm (l=2.39u) | faster tracking |
| xmta, error latch tail | 12 units, 1.2 mA | 16 units, 1.6 mA | keeps 184 mV of swing |
| xrbp, xrbn and xmtb, second latch | 440 ohm, 0.6 mA | 660 ohm, 0.4 mA | pays for half the extra current, less load on `ap` and `an` |
| xcdeg, across the degeneration | 3 by 3 um | 2.8 by 2.8 um | the faster latch needs less of the zero |

Lane after the change, from the sign-off command on the schematic (`signoff sim signoff/kakrx.toml lane --corner CORNER -j 1`):

| Corner | Crosstalk | Level, error trim | DC threshold | Error latch instant (data latch) | Highest decided 0 | Lowest decided 1 | Against the threshold, before / now | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -28 dB | 39, 33 | 197.5 mV | -4.3 ps (-3.7 ps) | 199.7 mV | 194.5 mV | 1 / 2 | 530 |
| slow | -28 dB | 39, 32 | 183.4 mV | -6.3 ps (-6.2 ps) | 188.3 mV | 187.0 mV | 7 / 3 | 493 |
| fast | -28 dB | 35, 31 | 183.8 mV | -3.0 ps (-4.6 ps) | 182.9 mV | 181.9 mV | 0 / 0 | 697 |
| tt | -22 dB | 35, 33 | 177.3 mV | -4.2 ps (-3.7 ps) | 177.0 mV | 177.1 mV | 1 / 0 | 437 |
| slow | -22 dB | 35, 32 | 164.7 mV | -6.2 ps (-6.2 ps) | 173.2 mV | 173.5 mV | 1 / 1 | 401 |
| fast | -22 dB | 32, 31 | 167.7 mV | -3.0 ps (-4.6 ps) | 168.0 mV | 171.8 mV | 0 / 0 | 727 |

No data bit and no retimed error bit is wrong in any of the six runs. The change takes the decisions against the DC threshold from 10 to 6 over the six runs and from 7 to 3 at slow with -28 dB, but it does not reach the goal of none. At slow every one left is a falling eye top (a 1 before a 0, 2 to 2.7 mV/ps at the instant) decided 0 up to 8.5 mV above the threshold, and read 2 to 3 ps later they agree with it. The lane script's steps give the same instant at 0.5 ps as at 2 ps a period (-6.2 ps at slow, a local run of its deck), so this is the aperture that is left, not the steps' resolution. At typical with -28 dB one is a falling eye top decided 0 at 199.7 mV and the other a rise out of a 0 bit decided 1 at 194.5 mV, 3 mV below the threshold, because the stage's zero does not follow the latch's pole over temperature (failure note on latch tracking lag).

Block bench after the tracking change (benches/blocks/error_slicer.sp, hand runs, schematic):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| stage gain, level 0 / 63 | 0.605 / 0.605 | 0.565 / 0.563 | 0.630 / 0.629 |
| trim LSB | 1.08 mV | 0.98 mV | 1.11 mV |
| trim range | 66.5 mV | 61.0 mV | 68.1 mV |
| level LSB | 5.32 mV | 4.87 mV | 5.45 mV |
| level range | 321 mV | 297 mV | 329 mV |
| offset, no mismatch | -0.13 mV | 0 mV | -0.13 mV |
| hysteresis, no mismatch | 0 mV | -0.13 mV | 0 mV |
| sampling instant, data / error latch | -20.5 / -20.5 ps | -25.5 / -26.5 ps | -16.5 / -15.5 ps |
| sampling difference | 0 ps | -1 ps | +1 ps |
| vdd current, level 0 / 63 | 4.59 / 4.58 mA | 4.35 / 4.33 mA | 4.82 / 4.82 mA |
| stack min Vce, max forward Vbc | 0.57 V, 0.27 V | 0.47 V, 0.29 V | 0.62 V, 0.26 V |
| lv drains | 0.54 to 0.88 V | 0.37 to 0.84 V | 0.70 to 1.05 V |
| CPU seconds | 506 | 793 | 676 |

The DAC steps and ranges stay within 0.05 mV and 3 mV of the table before the change, the offset and hysteresis within 0.13 mV of zero, and the gain within 2 %. The sampling difference is now 0 to 1 ps either way, inside the 2 ps that the architecture allows. The block draws 0.12 mA more at every corner. At slow the lowest Vce and the highest forward Vbc are now on the second latch's data pair (0.47 V and 0.29 V), where its regeneration pair had 0.50 V and 0.29 V before, inside the 0.4 V and 0.3 V limits. At fast-hot the block draws 4.90 mA (4.89 mA at level 63), 0.1 mA inside its 5 mA budget, with 0.48 V minimum Vce, 0.26 V forward Vbc and lv drains from 0.71 to 1.14 V. Its sampling run stops there with 'timestep too small' at 1.4 ns (node inp), as it did with the cell before, so the sampling instant at fast-hot is not measured (666 CPU seconds). The input capacitance with the 2.8 um capacitor was not measured again, so the odd-phase replica was not checked against it, and the mismatch runs, the speed bench and the crossed corners other than fast-hot were not rerun.

Block bench after the change (benches/blocks/error_slicer.sp, hand runs, schematic):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| stage gain, level 0 | 0.612 | 0.576 | 0.634 |
| stage gain, level 63 | 0.612 | 0.574 | 0.634 |
| trim LSB | 1.08 mV | 0.99 mV | 1.10 mV |
| trim range | 63.7 mV | 59.5 mV | 64.5 mV |
| level LSB | 5.31 mV | 4.91 mV | 5.39 mV |
| level range | 322 mV | 302 mV | 327 mV |
| offset, no mismatch | -0.75 mV | -0.63 mV | -0.88 mV |
| hysteresis, no mismatch | -0.13 mV | 0 mV | 0 mV |
| sampling instant, data / error latch | -19.5 / -20.5 ps | -25.5 / -27.5 ps | -16.5 / -16.5 ps |
| sampling difference | -1 ps | -2 ps | 0 ps |
| vdd current, level 0 / 63 | 4.47 / 4.46 mA | 4.23 / 4.21 mA | 4.70 / 4.70 mA |
| stack min Vce, max forward Vbc | 0.57 V, 0.27 V | 0.50 V, 0.29 V | 0.62 V, 0.26 V |
| lv drains | 0.54 to 0.87 V | 0.36 to 0.85 V | 0.70 to 1.04 V |
| CPU seconds | 429 | 412 | 409 |

The gains, offsets and currents equal those of the Results table, the DAC steps lie within 0.04 mV and the ranges within 2 mV of it (that table predates the 330 uA unit mirror), and the hysteresis stays within 0.26 mV of zero. The error latch now samples 0 to 2 ps ahead of the data latch, against 1 ps behind before (Results), and slow sits on the 2 ps limit. The offset budget is unchanged, because no matched device changed. The mismatch runs were not rerun.

The same bench at the crossed corners gives a stack of 0.61 V minimum Vce and 0.29 V forward Vbc (replica input pair) with lv drains from 0.37 to 0.65 V at slow-cold, and 0.46 V and 0.27 V (input pair) with lv drains from 0.71 to 1.15 V at fast-hot, as before the change. At slow-cold the error latch samples 2 ps ahead of the data latch (-23.5 and -25.5 ps), on the limit. At fast-hot the sampling run stops with 'timestep too small' at 0.6 ns (node inp, the summer input), with the cell before the change as well, so the sampling instant there is not measured (421 and 548 CPU seconds).

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, offset, hysteresis, sampling instant, current, stack | benches/blocks/error_slicer.sp, hand run | tt, slow, fast | schematic |
| stack | benches/blocks/error_slicer.sp, hand run | slow-cold, fast-hot | schematic |
| unit bias power-up | benches/blocks/error_slicer_power_up.sp, hand run | tt, slow, fast, slow-cold, fast-hot | schematic |
| trim steps | benches/blocks/error_slicer_trim_step.sp, hand run | tt, slow, fast | schematic |
| unit bias time constant | AC impedance of `vunit` in the power-up deck's operating point | tt, slow, fast | schematic |
| offset sigma | offset and hysteresis part of benches/blocks/error_slicer.sp with the kit's mismatch sections, seeds 1 to 8 | tt, slow | schematic, 2 um units |
| offset, 1 um units | benches/blocks/error_slicer.sp with the kit's mismatch sections, seeds 1 and 2, hand run | slow | schematic |
| input capacitance | AC at 5 GHz, slicer and replica driven differentially at vdd - 0.19 V | tt | schematic |
| threshold at speed | benches/blocks/error_slicer_speed.sp through `python -m kakrx.error_speed`, trim 29, level 35 | tt, slow, fast (both cells), slow-cold, fast-hot (changed cell) | schematic |
| block figures after the change | benches/blocks/error_slicer.sp, hand run | tt, slow, fast, slow-cold, fast-hot | schematic |
| block figures after the tracking change | benches/blocks/error_slicer.sp, hand run (505, 793, 676 and 666 CPU seconds) | tt, slow, fast, fast-hot | schematic |
| lane decisions after the tracking change | `signoff sim signoff/kakrx.toml lane --corner CORNER -j 1`, both crosstalk levels | tt, slow, fast | schematic |
| cause and candidates | probed copies of the slow lane deck, and the error slicer alone driven by a lane run's recorded summer output and clocks (failure note on latch tracking lag) | tt, slow, fast | schematic |
| response to 8 GHz, input capacitance after the change | AC, latch tracking, at the threshold of level 35 / at 5 GHz as above | fast, tt, slow / tt | schematic |
| lane decisions | `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (757 CPU seconds at -28 dB, 1577 for both crosstalk levels) | fast, -28 dB and -22 dB | schematic |

The CPU time of the whole block bench runs was not recorded. A power-up run took 17 to 21 CPU seconds and a trim-step run 66 to 82. The slicer calibration bench and the lane with this cell are in the failure notes on trim step settling and on the unit bias start-up. Not run: the block mismatch runs with the 1 um units beyond seeds 1 and 2 at slow, and the stack with mismatch.
