# Divider

The divider halves its clock with two CML latches in a ring and brings out both latches. The master is transparent while clkp is high and takes the inverted slave output. The slave is transparent while clkn is high and copies the master. So ip/in (the master) changes just after each rising clkp edge and qp/qn (the slave) just after each falling one, half an input period later, which is a quarter of the output period. There is no reset. Whether ip rises or falls at a given rising input edge is decided at power-up, and either way the outputs only shift by one input period.

One cell serves both dividers, and its tail currents are subcircuit parameters in units of 0.1 mA: `latch` in each latch, `follower_i` in each follower of ip/in and `follower_q` in each follower of qp/qn. The first divider takes the clock buffer's 5 GHz clock and drives the two 2.5 GHz demux2 and the second divider, at the defaults of 8, 5 and 5 (3.7 mA). The second takes the first one's ip/in and runs at 3, 2 and 4 (1.87 mA at tt). Its q outputs drive all four 1.25 GHz demux2 and the retimer, 22 clock bases a side, and its i outputs only the clk1g25 converter, so the q followers get twice the current of the i followers. The slice instantiates it as

```
xdiv2 c2ip c2in c1ip c1in c1qp c1qn vbn vdd vddl vss divider latch=3 follower_i=2 follower_q=4
```

The latch loads are rppd lengths computed from the latch current so that the swing stays at 253 mV at any current (about 316 ohm at 0.8 mA, 843 ohm at 0.3 mA). The data pair of each latch is driven straight from the other latch's collectors and the regeneration pair from its own, so both see the whole swing as forward Vbc. That is why the swing is 250 mV and not 300 mV. The clock enters at clock level on the clock pairs. Four Nx=1 emitter followers take the master and slave collectors down to clock level, each over an rppd resistor sized for 0.67 V at its current and its tail units, as in the clock buffer.

## Budget

The budget is 4 mA for the first divider and 2 mA for the second. The first draws 3.7 mA and the second 1.87 mA at tt and 1.94 mA at most over the corners, so neither takes anything from the reserve. Before this change the second divider was the 3.7 mA cell, 1.7 mA over its budget.

The lower current costs delay. With the slice's loads on the bench at tt, the earlier 3.7 mA second divider switched its q outputs 24.5 ps after its clock (47.1 ps after the bench clock) and the new one 39.4 ps after it (61.6 ps after the bench clock), so the 1.25 GHz demux2 and the retimer now sample about 15 ps later. The clk1g25 converter's clock (i) moved by 11 ps. The lane's 1.25 GHz stages had at least 90 ps of setup and hold at tt, and the lane has not been rerun with the new divider.

## Timing

Every delay runs from the input clock crossing that launches the output edge to the output's own differential crossing. The bench-clock columns add up the chain from the crossing of the bench clock at the clock buffer's pins: ip of the first divider is launched by a rising bench edge and qp by the falling edge after it. The second divider's ip follows the first divider's rising ip, and its qp the first divider's falling ip. Rising and falling output edges agree within 0.1 ps, so the rising figure is given. The second divider's q lags its i by half an input period and 13 to 23 ps more, because the q followers carry the heavier load.

| Corner | First: clkp to i / q | Second: clock to i / q | Bench to first i / q | Bench to second i / q | I to Q, first / second |
| --- | --- | --- | --- | --- | --- |
| tt | 14.7 / 13.4 ps | 22.3 / 39.4 ps | 22.2 / 20.9 ps | 44.5 / 61.6 ps | 98.7 / 217.1 ps |
| slow | 19.6 / 17.9 ps | 29.4 / 52.2 ps | 29.5 / 27.8 ps | 59.0 / 81.7 ps | 98.3 / 222.8 ps |
| fast | 11.3 / 10.3 ps | 17.2 / 29.7 ps | 16.9 / 15.9 ps | 34.1 / 46.6 ps | 99.0 / 212.6 ps |
| slow-cold | 16.1 / 14.6 ps | 23.8 / 42.5 ps | 24.4 / 22.8 ps | 48.1 / 66.9 ps | 98.5 / 218.8 ps |
| fast-hot | 13.9 / 12.7 ps | 21.4 / 37.5 ps | 21.0 / 19.8 ps | 42.4 / 58.5 ps | 98.8 / 216.1 ps |

## Swing, edges and current

Swing is the smallest single-ended peak to peak of the four outputs of a divider, ringing and clock feedthrough included. Edges are 20 to 80 % of the differential output, taken from its extremes, on the second divider only. Current is one divider's from vdd.

| Corner | First swing | Second swing | Second q edges, rise / fall | Second i edges, rise / fall | Output common mode, first / second | First current | Second current |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 305 mV | 285 mV | 57 / 57 ps | 28 / 28 ps | 1.53 / 1.56 V | 3.68 mA | 1.87 mA |
| slow | 312 mV | 302 mV | 74 / 74 ps | 35 / 35 ps | 1.47 / 1.51 V | 3.59 mA | 1.84 mA |
| fast | 296 mV | 265 mV | 44 / 44 ps | 22 / 22 ps | 1.61 / 1.64 V | 3.80 mA | 1.92 mA |
| slow-cold | 316 mV | 293 mV | 63 / 63 ps | 31 / 31 ps | 1.34 / 1.36 V | 3.48 mA | 1.77 mA |
| fast-hot | 283 mV | 270 mV | 52 / 53 ps | 25 / 25 ps | 1.75 / 1.79 V | 3.84 mA | 1.94 mA |

The second divider's outputs keep 265 mV or more of single-ended swing at every corner. Its q outputs, which carry all the 1.25 GHz loads, switch in 74 ps or less (20 to 80 %), under 10 % of the 800 ps period. Every output runs at exactly half its input frequency with a duty cycle within 0.1 % of 50 % at every corner. Each clock pair on them sees twice that swing as differential input, several times what it needs to switch fully. That is the margin we claim for the loads. Whether the 1.25 GHz stages still sample in the middle of their windows is a lane figure, and the lane has not been rerun.

## Stack

Worst values over both dividers, with the slice's loads:

| Limit | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| highest Vce | 1.17 V | 1.13 V | 1.19 V | 1.22 V | 1.08 V |
| lowest Vce, conducting, settled | 0.56 V | 0.46 V | 0.63 V | 0.62 V | 0.48 V |
| lowest Vce, conducting, at clock edges | 0.44 V | 0.31 V | 0.53 V | 0.52 V | 0.32 V |
| forward Vbc | 0.27 V | 0.29 V | 0.26 V | 0.28 V | 0.26 V |
| reverse Vbe | none | none | none | none | none |
| lv tail, lowest | 0.66 V | 0.60 V | 0.70 V | 0.40 V | 0.98 V |
| lv tail, highest | 1.00 V | 0.90 V | 1.12 V | 0.78 V | 1.26 V |
| power-up: highest Vce | 1.17 V | 1.13 V | 1.19 V | 1.23 V | 1.08 V |
| power-up: forward Vbc | 0.27 V | 0.29 V | 0.27 V | 0.28 V | 0.26 V |
| power-up: reverse Vbe | none | none | 0.01 V | 0.04 V | none |
| power-up: lv tail, highest | 1.00 V | 0.90 V | 1.12 V | 0.78 V | 1.26 V |

A device counts for the lowest Vce only while its pair carries the tail. The settled figure waits until the clock has switched by 0.1 V. At a clock edge the pair that was off turns on with its emitters still high, because they drift up by 0.2 to 0.3 V while the pair is off, and its on device passes through a lower Vce for a few ps. That dip now reaches 0.31 V at slow and 0.32 V at fast-hot, against 0.37 V and 0.39 V with the earlier cell (the fast-hot figure then with estimated loads). The first divider is unchanged, so the second divider's slower latches make the difference, because their emitters discharge at 0.3 mA instead of 0.8 mA. The dip lasts a few ps at each edge, the settled values are 0.46 V and 0.48 V, and it is open.

Node ranges in steady state of the first divider, from an earlier version of the bench with estimated loads (the first divider's circuit is unchanged):

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| latch collectors | 2.07 to 2.40 V | 2.35 to 2.64 V |
| data and hold emitters | 1.36 to 1.65 V | 1.77 to 2.09 V |
| latch tails (lv drain) | 0.42 to 0.53 V | 0.99 to 1.09 V |
| outputs | 1.20 to 1.48 V | 1.62 to 1.88 V |
| follower tails (lv drain) | 0.51 to 0.75 V | 0.99 to 1.22 V |

## Power-up

The bench ramps vdd, vddl, the reference currents and the bench clock together over 20 ns. Both dividers start on their own and divide at every corner, with periods of 400 ps and 800 ps over the last 10 ns. The worst values over the ramp are in the stack table. vbn must come up with vdd: with vdd up and no tail current, the follower tail drains rise to the output level, about 1.9 V at fast-hot.

## Runs

The figures come from `benches/blocks/divider.sp` on the schematic, hand run at each corner with the corner's model sections, supplies and temperature. The deck chains the bench clock, the clock buffer with its real loads and both dividers with theirs as in the slice (the first divider's i with the even 2.5 GHz demux2 and the second divider, its q with the odd one; the second divider's q with four demux2 and the retimer, its i with the clk1g25 converter and 20 fF for the capture stage's clock input), ramps up from zero and measures steady state over the last 10 ns. The comparison with the earlier 3.7 mA second divider is the same deck at tt with `latch=8 follower_i=5 follower_q=5`. The lane has not been run with this divider, and no stack or edge figure here has a test of its own.
