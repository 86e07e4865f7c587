# Flop

The flop is the second latch after each data latch. The lane clocks it on the other phase, so it is transparent while its data latch holds, and the pair of them forms a flip-flop whose output is steady for a whole 200 ps bit. It feeds the first demux2 of its phase.

It has the data latch's topology at 2 mA (20 tail units) on 135 ohm rppd loads, about 270 mV. Its input is the data latch output at full swing, so matching does not matter here and the data pair is one Nx=2 device a side. The regeneration pair is Nx=2 and the clock pair Nx=3.

The data pair is neutralized by a kit capacitor (cap_cmim, 1.5 um square, about 3.5 fF) from each output to the other side's input. The flop opens as its data latch closes, with its collectors still at the previous bit, and without the capacitors its data pair's base-collector capacitance kicked the latch output toward that bit as the latch regenerated, about 1.3 mV of the data slicer's hysteresis at tt (see the failure note on the data latch's hysteresis). The timing and stack tables below were taken before the capacitors and were not rerun.

## Timing

On the bench the data arrives as it does in the lane, with its edges 50 ps ahead of each opening clock edge, and the output is checked at the end of every hold phase over a 24-bit pattern. Clock to Q runs from the opening clock crossing to the output crossing.

| Corner | Clock to Q | Swing | Errors |
| --- | --- | --- | --- |
| tt | 6.7 ps | 271 mV | 0 |
| slow | 8.7 ps | 279 mV | 0 |
| fast | 5.2 ps | 261 mV | 0 |
| slow at -40 C | 7.2 ps | 276 mV | 0 |
| fast at 125 C | 6.3 ps | 258 mV | 0 |

The load is the real demux2 on a 2.5 GHz clock, and the cell carries 8 fF a side for the wiring to it.

## Stack

Steady state, peaks and power-up are taken as in the data latch note.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| tail (lv drain) | 0.39 to 0.53 V | 0.95 to 1.08 V |
| outputs | vdd - 0.28 V to vdd | vdd - 0.26 V to vdd |

| Limit | Slow-cold | Fast-hot |
| --- | --- | --- |
| Vce of a conducting device, steady state | 0.67 V | 0.53 V |
| Vce, highest at any instant | 1.24 V | 1.12 V |
| Vce, power-up | 1.35 V | 1.23 V |
| forward Vbc, steady state | 0.28 V | 0.26 V |
| forward Vbc, peak | 0.37 V | 0.34 V |
| reverse Vbe, power-up | 0.30 V | 0.35 V |
| lv tail, steady state | 0.39 V | 1.08 V |

At the slow corner (125 C) the lowest steady Vce is 0.53 V. Forward Vbc peaks at 0.37 V for about 10 ps after a clock edge while the regeneration pair overshoots and settles at the swing.

With vdd up and the bias off, the tail drain floats to 1.33 V at fast-hot under the bench clock levels, just over the 1.32 V limit of the lv tail. As for the data latch, vbn should come up with vdd.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients, the larger of the two flops:

| Devices | Rise | dtemp |
| --- | --- | --- |
| data pair xqdp, xqdn | 6.5 K | 6.5 K |
| regeneration pair xqlp, xqln | 6.4 K | 6.5 K |
| clock pair xqcp, xqcn | 6.4 to 6.5 K | 6.5 K |

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| clock pair (xqcp, xqcn) | 1.21 V | 1.18 V | 1.21 V (fast) |
| data pair (xqdp, xqdn) | 1.05 V | 0.99 V | 1.06 V (fast) |
| regeneration pair (xqlp, xqln) | 0.96 V | 0.95 V | 0.96 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Supply current

| Corner | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| vdd current | 2.02 mA | 1.98 mA | 2.08 mA | 1.90 mA | 2.12 mA |

The budget is 2 mA.

## Runs

Every figure comes from `benches/blocks/flop.sp` on the schematic, hand run with the corner's model sections, supplies and temperature.
