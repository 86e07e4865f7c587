# Divider

The divider halves its clock with two CML latches in a ring and brings out both latches. The master is transparent while clkp is high and takes the inverted slave output. The slave is transparent while clkn is high and copies the master. So ip/in (the master) changes just after each rising clkp edge and qp/qn (the slave) just after each falling one, half an input period later, which is a quarter of the output period. There is no reset. Whether ip rises or falls at a given rising input edge is decided at power-up, and either way the outputs only shift by one input period.

The same cell is used twice. The first divider takes the clock buffer's 5 GHz clock and drives the two 2.5 GHz demux2 and the second divider. The second takes one phase of the first (ip/in on the bench) and drives four 1.25 GHz demux2, the retimer and the capture clock converter.

Each latch runs at 0.8 mA (8 tail units) in Nx=1 devices on about 320 ohm of rppd, a 250 mV internal swing. The data pair of each latch is driven straight from the other latch's collectors and the regeneration pair from its own, so both see the whole swing as forward Vbc. That is why the swing is 250 mV and not 300 mV. The clock enters at clock level on the clock pairs. Four Nx=1 emitter followers at 0.5 mA take the master and slave collectors down to clock level, each over a 0.67 V rppd resistor and 5 tail units, as in the clock buffer.

## Timing

Every delay runs from the input clock crossing that launches the output edge to the output's own differential crossing. The bench-clock columns add up the chain from the crossing of the bench clock at the clock buffer's pins: ip of the first divider is launched by a rising bench edge and qp by the falling edge after it. The second divider's ip follows the first divider's rising ip, and its qp the first divider's falling ip. Rising and falling output edges agree within 0.1 ps, so one figure is given for both.

| Corner | First: clkp to i / q | Second: clock to i / q | Bench to first i / q | Bench to second i / q | I to Q, first / second |
| --- | --- | --- | --- | --- | --- |
| tt | 15.2 / 13.5 ps | 18.2 / 17.6 ps | 22.7 / 21.0 ps | 40.8 / 40.3 ps | 98.3 / 199.4 ps |
| slow | 20.2 / 17.9 ps | 24.0 / 23.1 ps | 30.2 / 27.9 ps | 54.2 / 53.3 ps | 97.7 / 199.2 ps |
| fast | 11.6 / 10.3 ps | 13.9 / 13.4 ps | 17.3 / 16.0 ps | 31.1 / 30.7 ps | 98.7 / 199.6 ps |

Every output runs at exactly half its input frequency with a duty cycle of 50.0 % at every corner, and Q follows I by half an input period less 1 to 2 ps at the first divider and less 0.5 ps at the second.

These rows are from the bench with the real blocks as loads. An earlier version of the bench with capacitor estimates in their place (70 fF a side on each first divider output, 135 fF on each second divider output) was run at all five corners. It gave delays about 5 ps longer to the first divider's outputs and about 11 ps longer to the second's, because the estimates were heavier than the real clock inputs. Its slow-cold and fast-hot rows are the only timing we have at those corners:

| Corner | Bench to first i / q | Bench to second i / q | I to Q, first |
| --- | --- | --- | --- |
| tt | 28.1 / 26.2 ps | 52.5 / 52.5 ps | 98.2 ps |
| slow | 35.6 / 33.3 ps | 65.8 / 65.8 ps | 97.7 ps |
| fast | 22.3 / 20.9 ps | 42.2 / 42.2 ps | 98.5 ps |
| slow-cold | 30.7 / 28.8 ps | 57.5 / 57.5 ps | 98.1 ps |
| fast-hot | 26.4 / 24.6 ps | 49.4 / 49.3 ps | 98.2 ps |

## Swing and current

Swing is the smallest single-ended peak to peak of the four outputs, ringing and clock feedthrough included. The settled swing is about 250 mV at tt. Current is one divider's from vdd.

| Corner | First swing | Second swing | Output common mode | First current | Second current |
| --- | --- | --- | --- | --- | --- |
| tt | 309 mV | 287 mV | 1.53 V | 3.69 mA | 3.70 mA |
| slow | 315 mV | 292 mV | 1.47 V | 3.60 mA | 3.62 mA |
| fast | 299 mV | 280 mV | 1.61 V | 3.81 mA | 3.82 mA |
| slow-cold | 287 mV | 269 mV | 1.35 V | 3.49 mA | 3.49 mA |
| fast-hot | 260 mV | 249 mV | 1.76 V | 3.84 mA | 3.84 mA |

The slow-cold and fast-hot rows are from the version with estimated loads, which read 25 to 35 mV lower than the real loads at the corners where both were run.

The budget is 4 mA for the first divider and 2 mA for the second. Both are the same cell at 3.7 mA, so the second is 1.7 mA (4.3 mW) over its budget and takes that from the reserve. Its four followers draw 2 mA of the 3.7 mA, and the second divider needs them to drive six clock loads at 1.25 GHz.

## Stack

Node ranges in steady state (first divider, estimated loads):

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| latch collectors | 2.07 to 2.40 V | 2.35 to 2.64 V |
| data and hold emitters | 1.36 to 1.65 V | 1.77 to 2.09 V |
| latch tails (lv drain) | 0.42 to 0.53 V | 0.99 to 1.09 V |
| outputs | 1.20 to 1.48 V | 1.62 to 1.88 V |
| follower tails (lv drain) | 0.51 to 0.75 V | 0.99 to 1.22 V |

The second divider's latch tails sit 10 to 70 mV higher, because its clock comes from the first divider's 0.5 mA followers.

Worst values over both dividers:

| Limit | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| highest Vce | 1.16 V | 1.12 V | 1.18 V | 1.21 V | 1.07 V |
| lowest Vce, conducting, settled | 0.60 V | 0.52 V | 0.65 V | not run | not run |
| lowest Vce, conducting, at clock edges | 0.46 V | 0.37 V | 0.55 V | 0.53 V | 0.39 V |
| forward Vbc | 0.27 V | 0.29 V | 0.26 V | 0.28 V | 0.26 V |
| reverse Vbe | none | none | none | none | none |
| lv tail, lowest | 0.67 V | 0.61 V | 0.72 V | 0.42 V | 0.98 V |
| lv tail, highest | 0.97 V | 0.86 V | 1.09 V | 0.75 V | 1.22 V |
| power-up: highest Vce | 1.16 V | 1.12 V | 1.18 V | 1.21 V | 1.07 V |
| power-up: forward Vbc | 0.28 V | 0.29 V | 0.27 V | 0.28 V | 0.26 V |
| power-up: reverse Vbe | 0.00 V | 0.00 V | 0.00 V | 0.07 V | 0.00 V |
| power-up: lv tail, highest | 0.97 V | 0.87 V | 1.09 V | 0.78 V | 1.29 V |

The tt, slow and fast columns are from the bench with real loads, the slow-cold and fast-hot columns from the version with estimated loads, which did not yet separate the settled Vce from the edges. At 125 C the settled Vce is 0.52 V at slow. The settled figure at slow-cold and fast-hot was not run with the final bench.

A device counts for the lowest Vce only while its pair carries the tail. The settled figure waits until the clock has switched by 0.1 V. At a clock edge the pair that was off turns on with its emitters still high, because they drift up by 0.2 to 0.3 V while the pair is off, and its on device passes through a lower Vce for a few ps. The 0.37 V at slow is such a dip, and the settled value there is 0.52 V.

## Power-up

The bench ramps vdd, vddl, the reference currents and the bench clock together over 20 ns. Both dividers start on their own and divide at tt, slow and fast with real loads. The version with estimated loads ran a separate 40 ns power-up at all five corners, and at each one both dividers divided by the end of it, with periods of 400 ps and 800 ps and the second divider's I-to-Q spacing at 200 ps. The worst values over the ramp are in the stack table. vbn must come up with vdd: with vdd up and no tail current, the follower tail drains rise to the output level, about 1.9 V at fast-hot.

## Runs

The figures come from `benches/blocks/divider.sp` on the schematic, hand run with the corner's model sections, supplies and temperature. The deck chains the bench clock, the clock buffer with its real loads and both dividers with theirs (demux2, retimer, cml2cmos, and 20 fF for the capture stage's clock input), ramps up from zero and measures steady state over the last 10 ns. The figures with estimated loads, and the node ranges, come from an earlier version of the same deck that started its steady state from an operating point and ran the power-up separately. That version is not kept.
