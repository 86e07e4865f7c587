# Divider

The divider halves its clock with two CML latches in a ring and brings out both latches. The master is transparent while clkp is high and takes the inverted slave output. The slave is transparent while clkn is high and copies the master. So ip/in (the master) changes just after each rising clkp edge and qp/qn (the slave) just after each falling one, half an input period later, which is a quarter of the output period. There is no reset. Whether ip rises or falls at a given rising input edge is decided at power-up, and either way the outputs only shift by one input period.

One cell serves both dividers, and its tail currents are subcircuit parameters in units of 0.1 mA: `latch` in each latch, `follower_i` in each follower of ip/in and `follower_q` in each follower of qp/qn. The first divider takes the clock buffer's 5 GHz clock and drives the two 2.5 GHz demux2 and the second divider, at the defaults of 8, 5 and 5 (3.7 mA). The second takes the first one's ip/in and runs at 3, 2 and 4 (1.87 mA at tt). Its q outputs drive all four 1.25 GHz demux2 and the retimer, 22 clock bases a side, so the q followers get twice the current of the i followers. The cell also brings out the master's collectors (masterp, mastern) at load level, and the clk1g25 converter takes the second divider's there, because behind the clock-level followers its input pair sat at up to 1.75 V of Vce (failure note on the clock converter's pair). The second divider's i outputs now drive only their wire estimate. The slice instantiates it as

```
xdiv2 c2ip c2in c1ip c1in c1qp c1qn c1mp c1mn vbn vdd vddl vss divider latch=3 follower_i=2 follower_q=4
```

The latch loads are rppd lengths computed from the latch current so that the swing stays at 253 mV at any current (about 316 ohm at 0.8 mA, 843 ohm at 0.3 mA). The data pair of each latch is driven straight from the other latch's collectors and the regeneration pair from its own, so both see the whole swing as forward Vbc. That is why the swing is 250 mV and not 300 mV. The clock enters at clock level on the clock pairs. Four Nx=1 emitter followers take the master and slave collectors down to clock level, each over an rppd resistor sized for 0.67 V at its current and its tail units, as in the clock buffer.

Each latch also has an rppd resistor from each of its two emitter nodes (data pair and hold pair) to its tail, 60 kohm divided by `latch` (20 kohm in the second divider, 7.5 kohm in the first). With about 0.7 V across it, it keeps about 12 % of the tail flowing in the pair that the clock has turned off. Without it the idle pair's current decays and its emitters follow the rising base up by 0.2 to 0.3 V, and at the next clock edge the pair turns on with too little Vce (see the failure note on the divider's Vce dip). The resistor current comes out of the tail, so the supply current does not change.

## Budget

The budget is 4 mA for the first divider and 2 mA for the second. The first draws 3.7 mA and the second 1.87 mA at tt and 1.94 mA at most over the corners, so neither takes anything from the reserve. Before this change the second divider was the 3.7 mA cell, 1.7 mA over its budget.

The lower current costs delay. With the slice's loads on the bench at tt, the earlier 3.7 mA second divider switched its q outputs 24.5 ps after its clock (47.1 ps after the bench clock). The 1.87 mA one switched them 39.4 ps after it before the keep-alive resistors and 34.2 ps after it with them (54.6 ps after the bench clock), so against the bench clock the 1.25 GHz demux2 and the retimer sample about 8 ps later than with the 3.7 mA cell. The keep-alive resistors also moved the clk1g25 converter's clock (i) about 3 ps earlier at tt.

## Timing

Every delay runs from the input clock crossing that launches the output edge to the output's own differential crossing. The bench-clock columns add up the chain from the crossing of the bench clock at the clock buffer's pins: ip of the first divider is launched by a rising bench edge and qp by the falling edge after it. The second divider's ip follows the first divider's rising ip, and its qp the first divider's falling ip. Rising and falling output edges agree within 0.1 ps, so the rising figure is given. The second divider's q lags its i by half an input period and 13 to 23 ps more, because the q followers carry the heavier load.

| Corner | First: clkp to i / q | Second: clock to i / q | Bench to first i / q | Bench to second i / q | I to Q, first / second |
| --- | --- | --- | --- | --- | --- |
| tt | 13.0 / 11.8 ps | 19.1 / 34.2 ps | 20.4 / 19.2 ps | 39.5 / 54.6 ps | 98.8 / 215.1 ps |
| slow | 17.6 / 16.1 ps | 25.9 / 46.0 ps | 27.5 / 26.0 ps | 53.4 / 73.5 ps | 98.5 / 220.1 ps |
| fast | 9.7 / 8.8 ps | 14.3 / 25.2 ps | 15.3 / 14.4 ps | 29.7 / 40.6 ps | 99.1 / 210.9 ps |
| slow-cold | 14.2 / 12.8 ps | 20.3 / 37.1 ps | 22.4 / 21.1 ps | 42.8 / 59.6 ps | 98.6 / 216.8 ps |
| fast-hot | 12.1 / 11.1 ps | 18.3 / 31.8 ps | 19.2 / 18.2 ps | 37.4 / 51.0 ps | 99.0 / 213.5 ps |

## Swing, edges and current

Swing is the smallest single-ended peak to peak of the four outputs of a divider, ringing and clock feedthrough included. Edges are 20 to 80 % of the differential output, taken from its extremes, on the second divider only. Current is one divider's from vdd.

| Corner | First swing | Second swing | Second q edges, rise / fall | Second i edges, rise / fall | Output common mode, first / second | First current | Second current |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 284 mV | 272 mV | 59 / 59 ps | 31 / 31 ps | 1.52 / 1.56 V | 3.69 mA | 1.87 mA |
| slow | 290 mV | 287 mV | 75 / 75 ps | 39 / 39 ps | 1.47 / 1.50 V | 3.60 mA | 1.84 mA |
| fast | 273 mV | 255 mV | 47 / 47 ps | 25 / 121 ps | 1.61 / 1.64 V | 3.81 mA | 1.92 mA |
| slow-cold | 291 mV | 280 mV | 65 / 65 ps | 34 / 34 ps | 1.34 / 1.36 V | 3.49 mA | 1.77 mA |
| fast-hot | 263 mV | 256 mV | 55 / 55 ps | 28 / 28 ps | 1.75 / 1.79 V | 3.84 mA | 1.94 mA |

The second divider's outputs keep 255 mV or more of single-ended swing at every corner (265 mV before the keep-alive resistors). Its q outputs, which carry all the 1.25 GHz loads, switch in 75 ps or less (20 to 80 %), under 10 % of the 800 ps period. Every output runs at exactly half its input frequency with a duty cycle within 0.1 % of 50 % at every corner. Each clock pair on them sees twice that swing as differential input, several times what it needs to switch fully. That is the margin we claim for the loads. Whether the 1.25 GHz stages still sample in the middle of their windows is a lane figure (see Runs).

Each output's differential level is not flat over its phase. While its latch holds, the idle data pair's keep-alive current follows the other latch, which by then disagrees, and pulls the wrong collector. The differential output then steps down from its peak to about 64 % of it for the second half of each phase (a light deck of the second divider alone at fast: 0.236 V peak, 0.151 V while holding), and the edges start from that lower level. At fast that step falls below the 80 % level of the edge measurement, so the bench's fall figure for the second divider's i (121 ps) runs from the start of the step and not from the edge, whose crossing is as fast as the rise. The lower level still switches every 1.25 GHz clock pair fully. A weaker keep-alive on the data pairs alone (40 kohm there, 15 kohm on the hold pairs in the second divider) kept the step to 6 to 17 % with an edge Vce of 0.40 V at slow in the same light deck, but it has not been through the bench.

## Stack

Worst values over both dividers, with the slice's loads:

| Limit | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| highest Vce | 1.12 V | 1.06 V | 1.16 V | 1.19 V | 1.01 V |
| lowest Vce, conducting, settled | 0.57 V | 0.48 V | 0.64 V | 0.63 V | 0.49 V |
| lowest Vce, conducting, at clock edges | 0.53 V | 0.41 V | 0.61 V | 0.60 V | 0.43 V |
| forward Vbc | 0.26 V | 0.28 V | 0.25 V | 0.27 V | 0.25 V |
| reverse Vbe | none | none | none | none | none |
| lv tail, lowest | 0.68 V | 0.61 V | 0.72 V | 0.42 V | 0.98 V |
| lv tail, highest | 0.99 V | 0.89 V | 1.11 V | 0.77 V | 1.25 V |
| power-up: highest Vce | 1.13 V | 1.06 V | 1.17 V | 1.20 V | 1.01 V |
| power-up: forward Vbc | 0.27 V | 0.28 V | 0.25 V | 0.27 V | 0.25 V |
| power-up: reverse Vbe | 0.07 V | 0.05 V | 0.08 V | 0.11 V | 0.03 V |
| power-up: lv tail, highest | 0.99 V | 0.90 V | 1.11 V | 0.77 V | 1.25 V |

A device counts for the lowest Vce only while its pair carries the tail. The settled figure waits until the clock has switched by 0.1 V, and the edge figure counts from the clock crossing on. At a clock edge the pair that was off turns on, and its on device passes through a lower Vce for a few ps while the tail pulls the emitters down to their level with current. Without the keep-alive resistors the idle pair's emitters drifted up by 0.2 to 0.3 V, and that dip reached 0.31 V at slow and 0.32 V at fast-hot in the second divider (0.37 V and 0.39 V in the first). With them the drift is about 70 mV, and the lowest Vce at the edges is 0.41 V at slow and 0.43 V at fast-hot, against 0.48 V and 0.49 V settled. The keep-alive current also lowers the forward Vbc of the latch pairs by a few mV, because the output swing falls by 4 to 8 %, and the latches switch 2 to 6 ps sooner. During the ramp the resistors let an idle pair's emitters sit up to 0.11 V above its lower base, which is the reverse Vbe in the power-up rows.

Node ranges in steady state of the first divider, from the same bench:

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| latch collectors | 2.09 to 2.39 V | 2.36 to 2.63 V |
| data and hold emitters | 1.38 to 1.53 V | 1.78 to 1.94 V |
| latch tails (lv drain) | 0.42 to 0.53 V | 1.00 to 1.09 V |
| outputs | 1.18 to 1.48 V | 1.61 to 1.88 V |
| follower tails (lv drain) | 0.51 to 0.74 V | 0.98 to 1.21 V |

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients, the larger of the two dividers (the 5 GHz one):

| Devices | Rise | dtemp |
| --- | --- | --- |
| followers xqfip, xqfin, xqfqp, xqfqn | 5.1 K | 5 K |
| clock pairs xqmcp, xqmcn, xqscp, xqscn | 4.9 K | 5 K |
| data and hold pairs | 3.0 K | 3 K |

With the clock held, the latches rest at their balanced point, where each side of a pair carries half its tail. The 1.25 GHz divider rises 0.6 to 4.2 K and carries the same dtemp.

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| followers (xqfip to xqfqn) | 1.22 V | 1.17 V | 1.22 V (fast) |
| clock pairs (xqmcp to xqscn) | 1.08 V | 1.05 V | 1.07 V (fast) |
| data pairs (xqmdp to xqsdn) | 0.98 V | 0.96 V | 0.98 V (fast) |
| hold pairs (xqmlp to xqsln) | 0.94 V | 0.93 V | 0.94 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Power-up

The bench ramps vdd, vddl, the reference currents and the bench clock together over 20 ns. Both dividers start on their own and divide at every corner, with periods of 400 ps and 800 ps over the last 10 ns. The worst values over the ramp are in the stack table. vbn must come up with vdd: with vdd up and no tail current, the follower tail drains rise to the output level, about 1.9 V at fast-hot.

## Runs

The figures come from `benches/blocks/divider.sp` on the schematic, hand run at each corner with the corner's model sections, supplies and temperature. The deck chains the bench clock, the clock buffer with its real loads and both dividers with theirs as in the slice (the first divider's i with the even 2.5 GHz demux2 and the second divider, its q with the odd one; the second divider's q with four demux2 and the retimer, its master collectors with the clk1g25 converter and 20 fF for the capture stage's clock input), ramps up from zero and measures steady state over the last 10 ns. The comparison with the earlier 3.7 mA second divider is the same deck at tt with `latch=8 follower_i=5 follower_q=5`. The bench prints the first divider's node ranges since this round, so the tt, slow and fast-hot figures come from runs before that, and the fast-hot node ranges from a second fast-hot run whose other figures agree with the first. The lane ran once at tt with this round's changes to the summer, the dividers and the converters (`signoff sim signoff/kakrx.toml lane --corner tt -j 1`, schematic): 0 data errors in 144 bits, 0 of 17 retimed error bits wrong, tap code 6 and 15.15 pJ/bit (14.84 analog, 0.30 capture), against 15.09 pJ/bit in the last sign-off. Its 1.25 GHz stages kept at least 74 ps of setup and hold (the retimer's hold), and clk1g25 rose in 44 ps to 1.22 V. No stack or edge figure here has a test of its own.

The tables above predate the move of the clk1g25 converter from the second divider's i outputs to its master collectors. After the move the bench at tt (through `python -m kakrx.crossed --crossing tt --bench divider`) gave swings of 285 and 273 mV, the second divider's i to q delay 214 ps, its i output 40.2 ps after the bench clock and 1.87 mA for the second divider, within 1 mV, 1.1 ps and 0.01 mA of the tt rows, and passed every limit of that harness. The other corners were not rerun.
