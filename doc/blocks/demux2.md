# Demux2

The demux2 is a CML 1:2 demultiplexer of five latches. Latches a and b form a master-slave flip-flop: a is transparent while clkp is low and closes on the rising edge, and b passes its bit to q1 while clkp is high. Latches c, d and e form a master-slave-slave chain: c closes on the falling edge, d holds that bit across the rising edge, and e passes it to q0 while clkp is high. So on each rising edge of clkp both outputs change together, q1 to the bit at d just before that edge and q0 to the bit half a clock period earlier.

Every latch has the data latch's topology at 0.5 mA (5 tail units) on 540 ohm rppd loads, about 270 mV, with Nx=1 devices throughout. One design serves both rates. At 2.5 GHz a bit lasts 200 ps, and a latch at 0.5 mA settles well inside its 200 ps phase, so we did not spend the extra current that the 2.5 GHz budget would allow. The cell carries 3 fF a side between latches and 8 fF a side on each output for wiring, as estimates.

## Timing

The bench clocks the demux2 at 2.5 GHz with 5 Gb/s data whose edges sit halfway between clock edges, and loads each output with a demux2 on a 1.25 GHz clock, as in the lane. Both outputs are checked just before every rising edge over a 32-bit pattern. CML latches hold their state at any clock rate, so the 1.25 GHz instances have the same timing with more time to spare.

For setup and hold the bench moves the clock against the data by bisection, five runs a side, and checks both outputs on four rising edges a run. The setup time is the shortest time from a data edge to the next clock edge, and the hold time the shortest time from a clock edge to the next data edge, for which both outputs stay right. The resolution is 3.1 ps, and each figure is the shortest passing time found. Clock to Q runs from the rising clock crossing to the output crossing.

| Corner | Clock to Q (q1, q0) | Setup | Hold | Window | Swing | Errors |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 12.9 ps, 12.9 ps | 6.3 ps | 3.1 ps | 9.4 ps | 269 mV | 0 |
| slow | 17.3 ps, 17.2 ps | 9.4 ps | 3.1 ps | 12.5 ps | 285 mV | 0 |
| fast | 10.1 ps, 10.1 ps | 6.3 ps | 3.1 ps | 9.4 ps | 253 mV | 0 |
| slow at -40 C | 14.1 ps, 14.1 ps | 9.4 ps | 3.1 ps | 12.5 ps | 275 mV | 0 |
| fast at 125 C | 12.2 ps, 12.1 ps | 6.3 ps | 3.1 ps | 9.4 ps | 257 mV | 0 |

With data edges centred between clock edges there are 100 ps on each side at 2.5 GHz, so the setup margin is at least 90 ps and the hold margin 97 ps. The setup time applies to both edges of clkp (q1 samples at the rising edge and q0 at the falling edge), so the lane should place the clock so that both edges fall in the middle of their bits.

## Stack

Steady state, peaks and power-up are taken as in the data latch note, over all five latches.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| tails (lv drains) | 0.40 to 0.54 V | 0.96 to 1.09 V |
| outputs | vdd - 0.28 V to vdd | vdd - 0.26 V to vdd |

| Limit | Slow-cold | Fast-hot |
| --- | --- | --- |
| Vce of a conducting device, steady state | 0.63 V | 0.49 V |
| Vce, highest at any instant | 1.26 V | 1.16 V |
| Vce, power-up | 1.38 V | 1.26 V |
| forward Vbc, steady state | 0.28 V | 0.26 V |
| forward Vbc, peak | 0.34 V | 0.31 V |
| reverse Vbe, power-up | 0.30 V | 0.34 V |
| lv tails, steady state | 0.40 V | 1.09 V |

At the slow corner (125 C) the lowest steady Vce of a conducting device is 0.49 V. With vdd up and the bias off, the tail drains float to 1.34 V at fast-hot under the bench clock levels, over the 1.32 V limit, so vbn should come up with vdd.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients, the largest of the six instances:

| Devices | Rise | dtemp |
| --- | --- | --- |
| clock pairs of all five latches | 2.5 K | 2.5 K |
| data and hold pairs | 1.3 K or less | none |

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| clock pairs (xaqcd to xeqcl) | 1.22 V | 1.15 V | 1.22 V (fast) |
| data pairs (xaqdp to xeqdn) | 1.03 V | 1.00 V | 1.03 V (fast) |
| regeneration pairs (xaqlp to xeqln) | 0.92 V | 0.91 V | 0.92 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Supply current

| Corner | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| vdd current | 2.54 mA | 2.49 mA | 2.60 mA | 2.39 mA | 2.66 mA |

The budget is 5 mA for the 2.5 GHz instance and 2.5 mA for each 1.25 GHz instance. The 1.25 GHz instances run 0.04 mA over at tt, because the 25 tail units sit at 0.64 to 0.79 V against the 0.68 V of the reference diode. Over the four of them that is 0.16 mA.

## Runs

Every figure comes from `benches/blocks/demux2.sp` on the schematic, hand run with the corner's model sections, supplies and temperature.
