# CML to CMOS converter

The converter takes a CML pair at load level and gives a rail-to-rail output on vddl, high when inp is above inn. Ten are placed: eight data bits, the error bit and the 1.25 GHz clock. All ten take load level: the data and error converters take the demux and retimer outputs, and the clock converter takes the second divider's master collectors. The cell also works with a clock-level input, down to about 1.3 V of common mode at slow-cold, and its benches still run both levels, but there its input pair carries its whole tail at up to 1.58 V of Vce, so the slice does not use it that way (see Stack).

The input pair is two npn13G2 (Nx=1) on a 100 uA tail, one unit under a wide hv NMOS cascode. The cascode's gate (`vcg`) comes from a small bias inside the cell: an hv NMOS diode at the cascode's current density sits on an rppd divider from vdd (about 55 kohm above, 18.5 kohm below, 20 uA), so the gate is one hv Vgs above about 0.33 V at slow-cold and the tail unit keeps that much whatever the input level. A small MIM capacitor (5 by 5 um) holds the gate against the emitter edges. Its collectors are folded. Each collector has a 1.3 kohm rppd load to vdd and the source of an hv PMOS common-gate device, and the PMOS passes whatever current the pair leaves down to an lv NMOS diode. A replica at one sixth (resistor, PMOS diode and a 25 uA unit) sets the PMOS gate so that the collectors sit about 0.18 V under vdd with the pair off. The PMOS devices hold the collectors within about 0.08 V of that whatever the pair does, which keeps forward Vbc under 0.3 V with a load-level input at vdd, and they never turn off, which keeps the crossing fast.

Each PMOS passes about 120 uA or about 80 uA, depending on the input. A fixed 80 uA unit sink on each diode takes most of the common part away, and a current comparator compares what is left: a copy of one diode pulls the comparator node up through an lv PMOS mirror and a copy of the other pulls it down. Two inverters follow. Every node on the lv side is held below 0.9 V by a diode or sits between the vddl rails.

## Performance

The bench drives four converters from bench sources behind 50 ohm with 25 ps edges and 300 mV single-ended swing: PRBS7 data at 1.25 Gb/s and the 1.25 GHz clock, each at load level (high at vdd) and at clock level (through a bench emitter follower at 0.5 mA). Each output drives one sg13g2_dfrbp_1, data into D and clock into CLK. Delay runs from the input differential crossing to the output crossing at vddl/2, averaged over rising and falling edges for the clock. For data it is the worst of 18 edges, and the spread is the difference between the slowest and fastest of them. The bench clock has a duty cycle of exactly 50 %.

| Corner | Clock delay | Clock duty cycle | Data delay, worst | Data delay spread | Output low and high |
| --- | --- | --- | --- | --- | --- |
| tt | 384 ps | 49.9 % | 394 ps | 7 ps | -0.02 V, 1.22 V |
| slow | 469 ps | 47.4 % (47.1 % at clock level) | 490 ps | 10 ps | -0.02 V, 1.16 V |
| fast | 321 ps | 51.3 % | 331 ps | 14 ps | -0.02 V, 1.28 V |
| slow-cold | 472 ps | 49.5 % (49.4 % at clock level) | 547 ps | 40 ps | -0.04 V, 1.19 V |
| fast-hot | 333 ps | 52.6 % | 348 ps | 23 ps | -0.01 V, 1.27 V |

The two input levels give the same delay within 1 ps at tt and within 3 ps at slow-cold. At slow-cold the data delays spread over 40 ps, against 7 to 23 ps at the other corners, and the capture stage's testbench, which allows 110 ps of spread, has not been run there. With the cascode gate at vddl the converter was 8 to 12 ps slower at tt, 30 to 43 ps slower at slow and 34 to 67 ps slower at slow-cold, with 53 ps of data spread there, because its tail carried less current. The output overshoots the rails by about 20 mV on the flop's input capacitance. In the slice the clock converter drives the capture stage's clock driver (one sg13g2_inv_2, 5.7 fF) rather than the flop clocks themselves. Because every converter has the same delay, the data and the clock reach the capture stage with the same offset at a corner, which is what the capture timing needs. The absolute delay changes by about 150 ps over the corners.

## Stack

The stack bench holds inp 0.3 V above inn, once at load level (inp at vdd) and once at clock level, and ramps vdd over 100 ns, then vddl, then the bias current. Steady state is the end of the run, and power-up is the worst at any instant of it. The tail row is the lower of the pair's tail unit and the replica's unit.

| Limit | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| Vce of a conducting device, steady state | 0.52 V | 0.41 V | 0.60 V | 0.60 V | 0.41 V |
| Vce, highest, steady state | 1.44 V | 1.26 V | 1.56 V | 1.58 V | 1.23 V |
| Vce, highest during power-up | 1.59 V | 1.42 V | 1.70 V | 1.73 V | 1.37 V |
| forward Vbc | 0.27 V | 0.29 V | 0.25 V | 0.26 V | 0.27 V |
| reverse Vbe, any instant | 0.78 V | 0.77 V | 0.75 V | 0.67 V | 0.75 V |
| tail unit Vds, lowest | 0.39 V | 0.35 V | 0.44 V | 0.32 V | 0.48 V |
| highest lv node next to an hv device | 0.77 V | 0.79 V | 0.77 V | 0.68 V | 0.86 V |

The lowest Vce is the conducting input device at load level, where its base is at vdd and its collector 0.25 to 0.29 V under it. The highest Vce is the idle input device at clock level. Its emitter is two Vbe under vdd and its collector near vdd, so it passes 1.4 V at tt, fast and slow-cold, and during power-up it passes 1.6 V, the kit's vce_max for npn13G2. In the slice the clk1g25 converter took the second divider's clock-level i outputs, and the safe-operating-area check found its pair at 1.75 V in the lane at fast (1.71 V after the lane's own supply ramp) and 1.75 V in the power-up bench (failure note on the clock converter's pair). It now takes the master collectors at load level like every other converter, which leaves the pair under 0.9 V in the slice:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| input pair of the ten converters (xq1, xq2) | 0.88 V | 0.84 V | 0.88 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

The lowest tail voltage is at clock level, where the pair's emitters sit at 0.61 V at slow-cold. With the cascode gate at vddl, as in the first version of the cell, the tail unit kept only 0.21 V there and 0.26 V at slow, because the hv Vgs at slow-cold is 0.93 V and vddl is 1.14 V (see the failure note on the converter tail). The gate bias from vdd leaves the cascode 0.29 V of Vds at slow-cold with a clock-level input, and the tail bench shows what the unit carries at each drain voltage:

| Tail unit current | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| at 0.21 V | 77.3 uA | 67.6 uA | 82.8 uA | 81.5 uA | 68.9 uA |
| at 0.30 V | 87.8 uA | 81.8 uA | 90.3 uA | 88.7 uA | 83.4 uA |
| at 0.50 V | 95.9 uA | 94.0 uA | 97.2 uA | 95.1 uA | 95.8 uA |

The divider's resistors track each other, and the diode tracks the cascode, so the tail level moves only with vdd and the hv Vgs. The replica branch's cascode shares the gate, so the replica unit sits where the tail unit does and the collectors still sit where the load resistors put them with the pair off. The higher replica current lowers the collectors by about 20 mV at slow, which is why the conducting device's Vce there is 0.41 V (0.43 V with the gate at vddl) and its forward Vbc 0.29 V.

The input pair rises 0.6 K at most at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and carries no dtemp.

## Supply current

| Corner | vdd | vddl, clock converter | vddl, data converter |
| --- | --- | --- | --- |
| tt | 347 uA | 158 uA | 106 uA |
| slow | 327 uA | 140 uA | 94 uA |
| fast | 367 uA | 186 uA | 131 uA |
| slow-cold | 307 uA | 94 uA | 43 uA |
| fast-hot | 383 uA | 234 uA | 182 uA |

The budget is 0.5 mA at 2.5 V and 0.2 mA at 1.2 V. The vdd current includes about 20 uA for the cascode gate bias. The vddl current includes the flop input that the converter drives. Most of it is the comparator's own. Its pull-up mirror carries twice what is left on the high side, so at tt a converter holding its output high draws about 130 uA and one holding it low a few tens of uA. The clock converter passes the vddl budget at fast-hot (234 uA), and the data converter there draws 182 uA. That is not from the cascode gate bias: the cell with the gate at vddl draws 232 uA and 181 uA there (same bench), with delays within 1.5 ps of the new cell. The comparator's current at fast-hot is open.

## Runs

The performance and current figures come from `benches/blocks/cml2cmos.sp`, the stack figures from `benches/blocks/cml2cmos_stack.sp` and the tail currents from `benches/blocks/cml2cmos_tail.sp`, a DC sweep of one tail unit on the reference's vbn. All are on the schematic, run by hand at tt, slow, fast, slow-cold and fast-hot with the corner's model sections, supplies and temperature, on the cell with the cascode gate bias. The figures for the cell with the gate at vddl are those of the earlier version of this note, from the same benches. That cell was run once more in the stack bench at every corner and in the performance bench at fast-hot, beside the new one. The lane ran once at tt with this round's changes to the summer, the dividers and the converters (`signoff sim signoff/kakrx.toml lane --corner tt -j 1`, schematic): 0 data errors in 144 bits, 0 of 17 retimed error bits wrong, tap code 6 and 15.15 pJ/bit (14.84 analog, 0.30 capture), against 15.09 pJ/bit in the last sign-off.
