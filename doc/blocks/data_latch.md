# Data latch

The data latch samples the summer output at 5 GHz, half rate, and closes the 1-UI DFE loop: its output drives the flop of its own phase and the h1 pair of the other phase's summer. It is an npn13G2 CML latch on vdd with a 3 mA tail of 30 units. The data pair sits on the upper level at load level, and each side is four separately instanced npn13G2 (Nx=1), so the kit's per-instance area spread averages as it would over a larger device. The regeneration pair (Nx=4) shares the 90 ohm rppd loads with the data pair, and the clock pair (Nx=4) one Vbe lower steers the tail between them. The latch is transparent while clkp is above clkn and holds while it is below.

The data pair is neutralized. A kit capacitor (cap_cmim, 2.15 um square, about 7 fF) runs from each output to the data input of the other side, so each input sees about the same capacitance to both outputs and a differential step at the output leaves the summer node alone. Without it, the fall of the output from the last decision at the start of tracking kicked the 300 ohm summer node toward that decision, and the kick was still 2.6 mV when the latch closed (see the failure note on the data latch's hysteresis). The flop behind the latch carries the same neutralization (about 3.5 fF a side).

The neutralization was first built from tied-emitter Nx=1 copies of the data devices. Those left the fast corner's operating point without a solution in two of four mismatch samples, so the copies were replaced by the capacitors, sized by the slicer bench: 10.6 fF overcompensated (about -1 mV of hysteresis at every corner), 7 fF brought it to within 0.8 mV. The timing and stack tables below were taken with the copies and were not rerun with the capacitors.

The loads are sized for about 265 mV at the 3 mA tail. We did not go to 300 mV because the regeneration pair has the whole output swing as forward Vbc, and rppd runs 10 % high at slow, so 300 mV at tt would put it over 0.3 V there. The swing is 250 to 277 mV over the corners.

The regeneration pair was first Nx=2, and at the slow corner its emitter resistance ate so much of the loop gain that the regeneration time constant reached 14 ps (see the failure note on the regeneration pair).

## Timing

Clock to Q is taken with the data settled 50 ps before the clock opens, from the clock crossing to the output crossing. Data to Q is taken with the latch already transparent. The decision time is from the closing clock crossing to half swing for a 10 mV bit, and the regeneration time constant is fitted on the same bit between 40 and 160 mV of output.

The smallest resolved input is the hardest case we could set up on the bench: a small positive bit right after two full-swing negative bits, with 25 ps data edges, so the latch has about 37 ps to track away from the old decision before it closes. The bit counts as resolved when the output has passed 80 % of full swing by the end of the 100 ps hold phase. What limits it is this tracking memory, not regeneration: at tt a 2 mV bit that starts from a balanced output is at full swing within 40 ps of hold.

| Corner | Clock to Q | Data to Q | Decision at 10 mV | Regeneration tau | Smallest input resolved |
| --- | --- | --- | --- | --- | --- |
| tt | 8.3 ps | 6.9 ps | 15.4 ps | 5.9 ps | 4 mV |
| slow | 10.8 ps | 8.5 ps | 31.9 ps | 11.8 ps | 10 mV |
| fast | 6.4 ps | 5.6 ps | 9.0 ps | 3.5 ps | 2 mV |
| slow at -40 C | 9.1 ps | 7.7 ps | 16.6 ps | 6.2 ps | 5 mV |
| fast at 125 C | 7.6 ps | 6.2 ps | 16.8 ps | 7.2 ps | 3 mV |

The inputs tried are 150, 20, 10, 5, 4, 3, 2 and 1 mV. The neutralizing copies load the outputs, so tt now resolves 4 mV where the first cell resolved 3 mV, and the regeneration time constant grows by 0.3 to 1.4 ps over the corners. The slow corner is the worst, and it is the hbt_wcs parameters more than the temperature that make it so (slow at -40 C and fast at 125 C are close to tt).

The DFE loop must fit the latch's clock to Q, the settling of the other summer's h1 pair and the aperture of the other latch into 100 ps, with 20 ps to spare at slow. The latch's share at slow is 10.8 ps for a settled input, or 31.9 ps for a marginal 10 mV input, which leaves 48 ps for the tap settling and the aperture in the worse case.

Every full-swing bit of the 40-bit pattern and of the small-input section was decided correctly at every corner.

The sampling instant did not move with the neutralization. In a hand run on the block bench's circuit we bisected the arrival of a full-swing data edge (25 ps) against the closing clock edge until the decision flipped.

| Corner | First cell | Neutralized |
| --- | --- | --- |
| tt | 2.13 ps before the clock crossing | 2.13 ps |
| slow | 2.64 ps | 2.68 ps |
| fast | 1.62 ps | 1.66 ps |

The bisection resolves 0.04 ps. The data source is 50 ohm here, so the summer node's own settling, which the neutralization makes faster, is not part of these figures.

## Hysteresis

The slicer calibration bench finds each slicer's flip point from below and from above, and its hysteresis is half the difference, at the latch input. The project holds it to 2 mV, and we aim at 1 mV so that the row has room. The table gives the data slicers' figures from `signoff sim signoff/kakrx.toml slicer --corner C -j 1 --samples 2 --seed S` on the schematic, before and after the neutralization. The earlier figures are those of the slicer bench note. Adding the copies shifts the kit's mismatch draws of every device netlisted after the latch, so the flops and error slicers of a sample number are not the same draws in the two columns.

| Corner | Sample | First cell (even, odd) | Neutralized by copies (even, odd) |
| --- | --- | --- | --- |
| tt | 10001 | 2.40, 2.54 mV | 1.40, 1.42 mV |
| tt | 10002 | 2.36, 2.46 mV | 1.31, 1.35 mV |
| slow | 10001 | 3.90, 4.05 mV | 2.05, 2.13 mV |
| slow | 10002 | 3.86, 3.83 mV | 1.77, 1.77 mV |
| fast | 10001 | 1.88, 2.14 mV | 0.99, 0.97 mV |
| fast | 10002 | 1.46, 1.54 mV | no figure (operating point) |
| fast | 30001 | 1.52, 1.63 mV | no figure (operating point) |
| fast | 30002 | 1.67, 2.27 mV | 0.89, 1.26 mV |

With the capacitors in both the latch and the flop, the slicer bench gave these hysteresis figures (`signoff sim signoff/kakrx.toml slicer --corner C --samples 2 --seed 1`, schematic, samples 10001 and 10002, even and odd in mV). Every sample converged at every corner.

| Corner | 10001 (even, odd) | 10002 (even, odd) |
| --- | --- | --- |
| tt | -0.05, 0.03 | 0.14, 0.17 |
| slow | 0.61, 0.34 | 0.79, 0.75 |
| fast | 0.08, 0.05 | 0.09, 0.00 |

Before the capacitors the odd residual came out positive in every sample, because the search decides from one side and so trims half the hysteresis in. With them the residuals of the data slicers lie from -0.6 to +2.3 mV in these six samples.

## Loads

The output drives the flop (the real cell, clocked on the other phase, with a second flop as its own load) and the h1 pair of the other phase's summer. The h1 pair on the bench is four npn13G2 (Nx=1) a side on 300 ohm loads at the full 0.4 mA tap current. The summer cell has a single Nx=1 a side at present, so the bench load is the heavier of the two, and the h1 load alone costs about 30 % of the regeneration time constant at slow. The cell carries 10 fF a side for the wiring to the flop and to the other summer, and 2 to 3 fF on its internal nodes, all estimates.

## Stack

Steady state is taken 10 ps before each clock edge, on the pairs that carry the tail in the phase just ending. An idle pair's emitter floats up to within a small-current Vbe of its base, so its Vce can fall to about 0.3 V at slow while it carries no current. Peaks are the extremes at any instant after the first 400 ps. Power-up is both supplies ramping together from 0 in 10 ns.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| data inputs | vdd - 0.3 V to vdd | vdd - 0.3 V to vdd |
| clock inputs (bench, one Vbe under vdd) | 1.14 to 1.44 V | 1.53 to 1.83 V |
| tail (lv drain) | 0.37 to 0.54 V | 0.92 to 1.08 V |
| outputs | vdd - 0.27 V to vdd | vdd - 0.25 V to vdd |

| Limit | Slow-cold | Fast-hot |
| --- | --- | --- |
| Vce of a conducting device, steady state | 0.65 V | 0.51 V |
| Vce, highest at any instant | 1.25 V | 1.14 V |
| Vce, power-up | 1.36 V | 1.24 V |
| forward Vbc, steady state | 0.28 V | 0.27 V |
| forward Vbc, peak | 0.35 V | 0.33 V |
| reverse Vbe, any instant | none (-0.46 V) | none (-0.24 V) |
| reverse Vbe, power-up | 0.30 V | 0.34 V |
| lv tail, steady state | 0.37 V | 1.08 V |

The steady-state Vce of a conducting device is 0.51 V or more at every corner, the lowest being at slow (0.51 V) and fast-hot. Forward Vbc settles at the swing, 0.28 V at most, and peaks at 0.35 V for about 10 ps after each clock edge, while the regeneration pair overshoots. No device passes 1.4 V of Vce at any time. The 0.30 V of reverse Vbe at power-up is the bench data source, which sits 0.3 V below vdd while vdd is still at 0.

With vdd up and the bias off (vbn at 0), the tail drain floats up to one small-current Vbe under the high clock. With the bench clock levels that is 1.09 V at tt and 1.33 V at fast-hot, just over the 1.32 V that the lv tail may see. The lane should bring vbn up with vdd, which the bias block does when vddl rises with vdd.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients, the larger of the two latches:

| Devices | Rise | dtemp |
| --- | --- | --- |
| clock pair xqcp, xqcn | 6.2 to 6.3 K, 7.7 K | 7.5 K |
| data pair xqdp1 to xqdp4, xqdn1 to xqdn4 | 5.4 K | 5.5 K |
| regeneration pair xqlp, xqln | 5.0 K | 5 K |

xqcn runs hotter because it carries the tail under the regeneration pair, whose emitters sit higher than the data pair's. Both sides of a pair carry the hotter side's figure.

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| clock pair (xqcp, xqcn) | 1.21 V | 1.18 V | 1.15 V (fast) |
| data pair (xqdp1 to xqdn4) | 1.09 V | 1.08 V | 1.09 V (fast) |
| regeneration pair (xqlp, xqln) | 0.95 V | 0.93 V | 0.95 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Supply current

| Corner | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| vdd current | 3.03 mA | 2.97 mA | 3.11 mA | 2.84 mA | 3.18 mA |

The budget is 3 mA. The tail units run a little above 100 uA at tt because their drains sit at 0.61 to 0.79 V against the 0.68 V of the reference diode.

## Runs

Every figure of the timing, stack and supply tables comes from `benches/blocks/data_latch.sp` on the schematic with the neutralized cell, hand run with the corner's model sections, supplies and temperature (tt, slow, fast, and slow and fast at the crossed temperatures). The hysteresis figures come from the slicer bench runs named in its section. The staircase runs are hand runs of the slicer bench's circuit, nominal models at tt.
