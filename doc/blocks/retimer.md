# Retimer

The retimer is a CML master-slave flip-flop on the 1.25 GHz clock. It takes the error slicer's output, which carries a new error bit every 200 ps, and keeps one in four: the master is transparent while clkp is low and closes at the rising edge, and the slave then passes that bit to the output, which changes just after the rising edge of clkp. The output drives a cml2cmos.

Both latches have the data latch's topology at 0.5 mA (5 tail units) on 540 ohm rppd loads, about 270 mV, with Nx=1 devices throughout. The cell carries 3 fF a side on the master outputs and 8 fF a side on its outputs for wiring, as estimates.

## Timing

The bench sends a 5 Gb/s pattern with every rising clock edge in the middle of a bit, so the retimer should hold every fourth bit for 800 ps. The output is checked just before each rising edge, and clock to Q runs from the rising clock crossing to the output crossing.

| Corner | Clock to Q | Swing | Errors |
| --- | --- | --- | --- |
| tt | 11.7 ps | 269 mV | 0 |
| slow | 15.5 ps | 287 mV | 0 |
| fast | 9.2 ps | 253 mV | 0 |
| slow at -40 C | 12.6 ps | 276 mV | 0 |
| fast at 125 C | 11.1 ps | 258 mV | 0 |

The retimer bench does not sweep the clock against the data, so the retimer has no setup and hold figures of its own. Its latches are those of the demux2, whose window is 9.4 to 12.5 ps over the corners.

## Stack

Steady state, peaks and power-up are taken as in the data latch note, over both latches.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| tails (lv drains) | 0.40 to 0.54 V | 0.96 to 1.09 V |
| outputs | vdd - 0.28 V to vdd | vdd - 0.26 V to vdd |

| Limit | Slow-cold | Fast-hot |
| --- | --- | --- |
| Vce of a conducting device, steady state | 0.63 V | 0.49 V |
| Vce, highest at any instant | 1.26 V | 1.17 V |
| Vce, power-up | 1.38 V | 1.27 V |
| forward Vbc, steady state | 0.28 V | 0.26 V |
| forward Vbc, peak | 0.33 V | 0.31 V |
| reverse Vbe, power-up | 0.30 V | 0.30 V |
| lv tails, steady state | 0.40 V | 1.09 V |

The lowest steady Vce of a conducting device is 0.49 V (slow and fast-hot). With vdd up and the bias off, the tail drains float to 1.35 V at fast-hot under the bench clock levels, over the 1.32 V limit of the lv tails, so vbn should come up with vdd.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients:

| Devices | Rise | dtemp |
| --- | --- | --- |
| clock pairs xmqcd, xmqcl, xsqcd, xsqcl | 2.5 K | 2.5 K |
| data and hold pairs | 1.6 K or less | none |

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| clock pairs (xmqcd to xsqcl) | 1.22 V | 1.14 V | 1.22 V (fast) |
| data pairs (xmqdp to xsqdn) | 1.04 V | 1.00 V | 0.96 V (fast) |
| regeneration pairs (xmqlp to xsqln) | 0.91 V | 0.90 V | 0.91 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Supply current

| Corner | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| vdd current | 1.02 mA | 1.00 mA | 1.04 mA | 0.96 mA | 1.06 mA |

The budget is 1.5 mA.

## Runs

Every figure comes from `benches/blocks/retimer.sp` on the schematic, hand run with the corner's model sections, supplies and temperature. The load is the cml2cmos cell as it stood in the tree at the time of the run.
