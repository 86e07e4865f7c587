# CML to CMOS converter

The converter takes a CML pair at load level or at clock level and gives a rail-to-rail output on vddl, high when inp is above inn. Ten are placed: eight data bits, the error bit and the 1.25 GHz clock. The one cell serves both input levels, so the input common mode can sit anywhere from about 1.3 V (clock level at slow-cold) to vdd.

The input pair is two npn13G2 (Nx=1) on a 100 uA tail, one unit under a wide hv NMOS cascode with its gate at vddl. Its collectors are folded. Each collector has a 1.3 kohm rppd load to vdd and the source of an hv PMOS common-gate device, and the PMOS passes whatever current the pair leaves down to an lv NMOS diode. A replica at one sixth (resistor, PMOS diode and a 25 uA unit) sets the PMOS gate so that the collectors sit about 0.18 V under vdd with the pair off. The PMOS devices hold the collectors within about 0.08 V of that whatever the pair does, which keeps forward Vbc under 0.3 V with a load-level input at vdd, and they never turn off, which keeps the crossing fast.

Each PMOS passes about 120 uA or about 80 uA, depending on the input. A fixed 80 uA unit sink on each diode takes most of the common part away, and a current comparator compares what is left: a copy of one diode pulls the comparator node up through an lv PMOS mirror and a copy of the other pulls it down. Two inverters follow. Every node on the lv side is held below 0.9 V by a diode or sits between the vddl rails.

## Performance

The bench drives four converters from bench sources behind 50 ohm with 25 ps edges and 300 mV single-ended swing: PRBS7 data at 1.25 Gb/s and the 1.25 GHz clock, each at load level (high at vdd) and at clock level (through a bench emitter follower at 0.5 mA). Each output drives one sg13g2_dfrbp_1, data into D and clock into CLK. Delay runs from the input differential crossing to the output crossing at vddl/2, averaged over rising and falling edges for the clock. For data it is the worst of 18 edges, and the spread is the difference between the slowest and fastest of them. The bench clock has a duty cycle of exactly 50 %.

| Corner | Clock delay | Clock duty cycle | Data delay, worst | Data delay spread | Output low and high |
| --- | --- | --- | --- | --- | --- |
| tt | 392 ps | 50.2 % | 406 ps | 10 ps | -0.02 V, 1.22 V |
| slow | 499 ps | 48.1 % (47.4 % at clock level) | 533 ps | 9 ps | -0.02 V, 1.16 V |
| fast | 323 ps | 51.3 % | 333 ps | 15 ps | -0.02 V, 1.28 V |
| slow-cold | 506 ps | 48.5 % (48.1 % at clock level) | 614 ps | 53 ps | -0.04 V, 1.18 V |

The two input levels give the same delay within 1 ps at tt and within 6 ps at slow-cold. At slow-cold the data delays spread over 53 ps, against 9 to 15 ps at the three main corners, and the capture stage's testbench, which allows 110 ps of spread, has not been run there. The output overshoots the rails by about 20 mV on the flop's input capacitance. In the slice the clock converter drives the capture stage's clock driver (one sg13g2_inv_2, 5.7 fF) rather than the flop clocks themselves. Because every converter has the same delay, the data and the clock reach the capture stage with the same offset at a corner, which is what the capture timing needs. The absolute delay changes by about 175 ps over the corners.

## Stack

The stack bench holds inp 0.3 V above inn, once at load level (inp at vdd) and once at clock level, and ramps vdd over 100 ns, then vddl, then the bias current. Steady state is the end of the run, and power-up is the worst at any instant of it.

| Limit | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) | tt |
| --- | --- | --- | --- |
| Vce of a conducting device, steady state | 0.61 V | 0.41 V | 0.53 V |
| Vce, highest, steady state | 1.59 V | 1.23 V | 1.44 V |
| Vce, highest during power-up | 1.73 V | 1.37 V | 1.59 V |
| forward Vbc | 0.25 V | 0.27 V | 0.26 V |
| reverse Vbe, any instant | 0.67 V | 0.75 V | 0.78 V |
| tail unit Vds, lowest | 0.21 V | 0.46 V | 0.33 V |
| highest lv node next to an hv device | 0.59 V | 0.84 V | 0.69 V |

The lowest Vce is the conducting input device at load level, where its base is at vdd and its collector 0.25 to 0.27 V under it. The highest Vce is the idle input device at clock level. Its emitter is two Vbe under vdd and its collector near vdd, so it passes 1.4 V at tt and slow-cold. This is allowed only because clock-level inputs are always driven by an emitter follower, which is a low-impedance base. It stays under 2.0 V in every case. During power-up the tail is off until vbn arrives, so no current flows through the device while its base driver is still coming up.

At slow-cold with a clock-level input the emitters sit at 0.61 V, and the hv cascode, whose gate is at vddl, takes 0.40 V of that, which leaves the tail unit 0.21 V. That is under the 0.3 V that the architecture asks of a tail (Levels and headroom), and we keep it for the following reasons. Only the clock converter has a clock-level input in the slice. The tail bench puts one unit on the reference's vbn at slow-cold, and it carries 81.5 uA at 0.21 V, 88.7 uA at 0.30 V and 95.1 uA at 0.50 V, so the pair loses 14 % of its current and still steers about 80 uA. The comparator needs only a few tens of uA of difference. In the transient bench at slow-cold the clock converter's delay is 504 ps at clock level and 506 ps at load level, with duty cycles of 48.1 and 48.5 %, so the starved tail costs no delay that the capture timing would see. A full 0.3 V would need the cascode's gate above vddl, a bias that the cell does not have.

## Supply current

| Corner | vdd | vddl, clock converter | vddl, data converter |
| --- | --- | --- | --- |
| tt | 316 uA | 150 uA | 99 uA |
| slow | 284 uA | 119 uA | 76 uA |
| fast | 338 uA | 184 uA | 130 uA |

The budget is 0.5 mA at 2.5 V and 0.2 mA at 1.2 V. The vddl current includes the flop input that the converter drives. Most of it is the comparator's own. Its pull-up mirror carries twice what is left on the high side, so at tt a converter holding its output high draws about 130 uA and one holding it low a few tens of uA.

## Runs

The performance and current figures come from `benches/blocks/cml2cmos.sp` and the stack figures from `benches/blocks/cml2cmos_stack.sp`, both on the schematic, run by hand with the corner's model sections, supplies and temperature. The transient bench ran at tt, slow, fast and slow-cold, and the stack bench at slow-cold, fast-hot and tt. The tail figures come from `benches/blocks/cml2cmos_tail.sp`, a DC sweep of one tail unit at slow-cold, and the emitter voltage from the stack bench at slow-cold. The slow-cold runs were made after the first lane; the others are those of the first version of this note.
