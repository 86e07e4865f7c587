# Data latch

The data latch samples the summer output at 5 GHz, half rate, and closes the 1-UI DFE loop: its output drives the flop of its own phase and the h1 pair of the other phase's summer. It is an npn13G2 CML latch on vdd with a 3 mA tail of 30 units. The data pair sits on the upper level at load level, and each side is four separately instanced npn13G2 (Nx=1), so the kit's per-instance area spread averages as it would over a larger device. The regeneration pair (Nx=4) shares the 90 ohm rppd loads with the data pair, and the clock pair (Nx=4) one Vbe lower steers the tail between them. The latch is transparent while clkp is above clkn and holds while it is below.

The loads are sized for about 265 mV at the 3 mA tail. We did not go to 300 mV because the regeneration pair has the whole output swing as forward Vbc, and rppd runs 10 % high at slow, so 300 mV at tt would put it over 0.3 V there. The swing is 250 to 277 mV over the corners.

The regeneration pair was first Nx=2, and at the slow corner its emitter resistance ate so much of the loop gain that the regeneration time constant reached 14 ps (see the failure note on the regeneration pair).

## Timing

Clock to Q is taken with the data settled 50 ps before the clock opens, from the clock crossing to the output crossing. Data to Q is taken with the latch already transparent. The decision time is from the closing clock crossing to half swing for a 10 mV bit, and the regeneration time constant is fitted on the same bit between 40 and 160 mV of output.

The smallest resolved input is the hardest case we could set up on the bench: a small positive bit right after two full-swing negative bits, with 25 ps data edges, so the latch has about 37 ps to track away from the old decision before it closes. The bit counts as resolved when the output has passed 80 % of full swing by the end of the 100 ps hold phase. What limits it is this tracking memory, not regeneration: at tt a 2 mV bit that starts from a balanced output is at full swing within 40 ps of hold.

| Corner | Clock to Q | Data to Q | Decision at 10 mV | Regeneration tau | Smallest input resolved |
| --- | --- | --- | --- | --- | --- |
| tt | 8.2 ps | 6.8 ps | 14.0 ps | 5.0 ps | 3 mV |
| slow | 10.5 ps | 8.5 ps | 32.5 ps | 11.2 ps | 10 mV |
| fast | 6.4 ps | 5.5 ps | 8.7 ps | 3.2 ps | 3 mV |
| slow at -40 C | 8.8 ps | 7.6 ps | 15.9 ps | 5.5 ps | 5 mV |
| fast at 125 C | 7.5 ps | 6.1 ps | 14.9 ps | 5.8 ps | 3 mV |

The inputs tried are 150, 20, 10, 5, 4, 3, 2 and 1 mV. The slow corner is the worst, and it is the hbt_wcs parameters more than the temperature that make it so (slow at -40 C and fast at 125 C are close to tt).

The DFE loop must fit the latch's clock to Q, the settling of the other summer's h1 pair and the aperture of the other latch into 100 ps, with 20 ps to spare at slow. The latch's share at slow is 10.5 ps for a settled input, or 32.5 ps for a marginal 10 mV input, which leaves 47 ps for the tap settling and the aperture in the worse case.

Every full-swing bit of the 40-bit pattern and of the small-input section was decided correctly at every corner.

## Loads

The output drives the flop (the real cell, clocked on the other phase, with a second flop as its own load) and the h1 pair of the other phase's summer. The h1 pair on the bench is four npn13G2 (Nx=1) a side on 300 ohm loads at the full 0.4 mA tap current. The summer cell has a single Nx=1 a side at present, so the bench load is the heavier of the two, and the h1 load alone costs about 30 % of the regeneration time constant at slow. The cell carries 10 fF a side for the wiring to the flop and to the other summer, and 2 to 3 fF on its internal nodes, all estimates.

## Stack

Steady state is taken 10 ps before each clock edge, on the pairs that carry the tail in the phase just ending. An idle pair's emitter floats up to within a small-current Vbe of its base, so its Vce can fall to about 0.3 V at slow while it carries no current. Peaks are the extremes at any instant after the first 400 ps. Power-up is both supplies ramping together from 0 in 10 ns.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| data inputs | vdd - 0.3 V to vdd | vdd - 0.3 V to vdd |
| clock inputs (bench, one Vbe under vdd) | 1.14 to 1.44 V | 1.53 to 1.83 V |
| tail (lv drain) | 0.37 to 0.54 V | 0.92 to 1.09 V |
| outputs | vdd - 0.27 V to vdd | vdd - 0.25 V to vdd |

| Limit | Slow-cold | Fast-hot |
| --- | --- | --- |
| Vce of a conducting device, steady state | 0.65 V | 0.51 V |
| Vce, highest at any instant | 1.25 V | 1.14 V |
| Vce, power-up | 1.37 V | 1.24 V |
| forward Vbc, steady state | 0.28 V | 0.27 V |
| forward Vbc, peak | 0.35 V | 0.33 V |
| reverse Vbe, any instant | none (-0.46 V) | none (-0.24 V) |
| reverse Vbe, power-up | 0.30 V | 0.34 V |
| lv tail, steady state | 0.37 V | 1.09 V |

The steady-state Vce of a conducting device is 0.51 V or more at every corner, the lowest being at slow (0.51 V) and fast-hot. Forward Vbc settles at the swing, 0.28 V at most, and peaks at 0.35 V for about 10 ps after each clock edge, while the regeneration pair overshoots. No device passes 1.4 V of Vce at any time. The 0.30 V of reverse Vbe at power-up is the bench data source, which sits 0.3 V below vdd while vdd is still at 0.

With vdd up and the bias off (vbn at 0), the tail drain floats up to one small-current Vbe under the high clock. With the bench clock levels that is 1.09 V at tt and 1.33 V at fast-hot, just over the 1.32 V that the lv tail may see. The lane should bring vbn up with vdd, which the bias block does when vddl rises with vdd.

## Supply current

| Corner | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| vdd current | 3.03 mA | 2.97 mA | 3.11 mA | 2.84 mA | 3.18 mA |

The budget is 3 mA. The tail units run a little above 100 uA at tt because their drains sit at 0.61 to 0.79 V against the 0.68 V of the reference diode.

## Runs

Every figure comes from `benches/blocks/data_latch.sp` on the schematic, hand run with the corner's model sections, supplies and temperature (tt, slow, fast, and slow and fast at the crossed temperatures).
