# Summer

The summer is the input pair of each data slicer. A degenerated npn13G2 pair takes the CTLE output, an h1 pair driven by the other phase's data latch subtracts the first tap, and both share one pair of 300 ohm rppd loads. The same loads take the offset trim: each unit of the 6-bit trim DAC sinks 3.3 uA from `outn`, and a fixed branch of 32 units sinks the same from `outp`, so code 32 is balanced and `outp - outn` rises by about 1 mV a code at the latch input.

The main pair is four separately instanced npn13G2 a side, so each side averages four independent area draws of the kit's mismatch model. 150 ohm of emitter degeneration a side sets the gain near 1.4 and keeps the pair linear to about 100 mV of differential input. The tail is ten bias units behind a 700 ohm rppd drop, which keeps the lv tail between 0.3 V and 1.32 V from slow-cold to fast-hot with the inputs at vdd.

The h1 bases do not sit on the latch outputs themselves. Each one hangs on an rppd divider (about 5.2 kohm above, 59 kohm to ground) that holds it 8 % of the latch level lower, about 0.2 V, with a 96 fF MIM capacitor across the upper resistor. The latch output's high level is vdd, while at high tap codes the h1 collectors fall well over 0.3 V below it, so without the drop the conducting h1 device saturates (see the failure note on the h1 pair's forward Vbc). The capacitor passes about three quarters of the 0.27 V latch step at once, which switches the pair fully, and the divider sets the level after that with a time constant near 0.5 ns. The two dividers draw about 40 uA each from the latch outputs.

## Ports

| Port | Level | Use |
| --- | --- | --- |
| inp, inn | load level, vdd with cal_zero | CTLE output |
| hp, hn | load level | other phase's data latch output; hp high pulls outp down |
| outp, outn | load level | data latch data pair and, on the even phase, the error slicer |
| tap5..tap0 | control | h1 weight, about 2 mV a code at the latch input |
| trim5..trim0 | control | offset trim, code 32 balanced |
| vbn | bias | tail unit gate |

## DACs

Every DAC unit is an `sg13_lv_nmos w=2u l=0.5u`, the same device as the tail unit, run at 1/30 of its current from a local gate bias (`vunit`). That bias is one tail unit mirrored 3:1 on vddl into a diode of ten units, so the trim LSB in mV follows the load current over corners. A tap unit is two trim units (6.7 uA, about 2 mV). Each DAC switch is an lv device behind one shared hv cascode, whose gate (`vcas`) sits one hv Vgs above a 100 uA unit; vddl alone gives the hv device too little drive at slow-cold.

The trim and fixed cascodes hang off the outputs through 4 kohm, and the tap cascode off the h1 emitter through 1 kohm, so their drain capacitance stays off the fast nodes. The trim DAC node has one unit always on, matched by one extra unit in the fixed branch, so the operating point never rests on leakage. The tap DAC has no such unit on purpose (see the failure note on the h1 keeper).

## Results

Hand runs of `benches/blocks/summer.sp` at each corner, loads as in the even phase: the even data latch (transparent) with its flop, and the error slicer. The figures are from the schematic.

| Figure | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| gain around zero input | 1.39 | 1.28 | 1.46 | 1.48 | 1.27 |
| trim LSB (code 32 to 33) | 1.09 mV | 0.93 mV | 1.18 mV | 0.91 mV | 1.23 mV |
| trim range (code 0 to 63) | 63.9 mV | 56.0 mV | 68.6 mV | 53.9 mV | 72.4 mV |
| tap step (code 0 to 1) | 2.25 mV | 2.07 mV | 2.34 mV | 1.97 mV | 2.50 mV |
| tap range (code 0 to 63) | 127.4 mV | 111.3 mV | 137.0 mV | 106.9 mV | 144.3 mV |
| vdd current, tap 0, trim 32 | 1.35 mA | 1.28 mA | 1.43 mA | 1.24 mA | 1.45 mA |
| vdd current, tap 63 | 1.78 mA | 1.63 mA | 1.93 mA | 1.57 mA | 1.98 mA |

vddl carries another 0.13 mA for the unit bias, and the h1 dividers about 80 uA from the latch outputs. Against the 4 mA budget the summer draws under 2.1 mA.

The tap DAC was changed only in the level of its top node, and its step and range at tt are those of the earlier cell within 0.3 mV. The trim range at slow and slow-cold is short of +-32 mV (+-27 to +-28 mV), and the tap range at slow and slow-cold short of 120 mV. Neither comes from the h1 change, because the earlier cell gives the same step from tap code 0 to 63 at slow-cold within 0.4 mV (108.5 mV against 108.2 mV, a hand-run operating point of both cells side by side). The unit currents do not follow the load resistance over temperature as closely as planned. We have not looked for the cause, and it is open.

The h1 step through the summer output was compared with the earlier cell in a hand-run transient deck, not kept, with both cells on one latch-like source (0.27 V through 90 ohm and 10 fF, 15 ps edges), tap code 20 and 30 fF on each output:

| Figure | tt, new | tt, earlier | slow, new | slow, earlier |
| --- | --- | --- | --- | --- |
| h1 step | 84.5 mV | 84.4 mV | 77.9 mV | 78.1 mV |
| 50 % of the step after the input crossing | 12.4 ps | 12.4 ps | 15.4 ps | 15.6 ps |
| 90 % of the step | 41.6 ps | 40.0 ps | 49.1 ps | 48.2 ps |

The capacitance that the latch output sees at 5 GHz fell from 12.4 to 10.9 fF on the conducting side and from 4.5 to 2.6 fF on the idle side (AC run at tt, tap code 20).

## Stack

Operating points at each corner with trim codes 1 and 62, the h1 input at full swing either way round, and the main pair's inputs either at vdd - 0.15 V with +-100 mV of differential or both at vdd. Inputs at vdd occur only in calibration, which the architecture runs with the tap code at 0, so those rows are given apart. A device counts for Vbc and for the lowest Vce only while it conducts (Vbe above 0.55 V).

Forward Vbc, largest, and Vce, smallest, of the conducting devices:

| Corner | Tap | Main pair, data | Main pair, inputs at vdd | h1 pair |
| --- | --- | --- | --- | --- |
| slow-cold | 0 | 0.19 V, 0.69 V | 0.22 V, 0.65 V | idle |
| slow-cold | 32 | 0.24 V, 0.63 V | 0.27 V, 0.59 V | 0.15 V, 0.73 V |
| slow-cold | 48 | 0.27 V, 0.61 V | 0.30 V, 0.57 V | 0.17 V, 0.71 V |
| slow-cold | 63 | 0.29 V, 0.58 V | 0.32 V, 0.54 V | 0.20 V, 0.70 V |
| fast-hot | 0 | 0.18 V, 0.52 V | 0.22 V, 0.47 V | idle |
| fast-hot | 32 | 0.26 V, 0.45 V | 0.30 V, 0.40 V | 0.14 V, 0.58 V |
| fast-hot | 48 | 0.29 V, 0.41 V | 0.33 V, 0.36 V | 0.18 V, 0.56 V |
| fast-hot | 63 | 0.33 V, 0.38 V | 0.37 V, 0.33 V | 0.21 V, 0.54 V |
| tt | 63 | 0.32 V, 0.50 V | 0.35 V, 0.45 V | 0.21 V, 0.63 V |
| slow | 63 | 0.30 V, 0.42 V | 0.34 V, 0.37 V | 0.20 V, 0.56 V |
| fast | 63 | 0.32 V, 0.54 V | 0.35 V, 0.50 V | 0.21 V, 0.69 V |

| Limit | slow-cold | fast-hot |
| --- | --- | --- |
| highest Vce | 1.01 V | 0.89 V |
| lowest Vbe (idle h1 device) | 0.28 V | 0.19 V |
| widest terminal spread of an lv device | 1.14 V | 1.26 V |

The h1 pair now keeps its forward Vbc at 0.21 V or less and its Vce at 0.54 V or more at every tap code and corner. Before the divider it reached 0.43 V and 0.33 V at tap 63 at fast-hot (same bench, earlier cell). No reverse Vbe appears in steady state.

With data the main pair meets both rules at every corner up to tap code 48, which is about 100 mV of h1 at tt and well above what the lane has needed (code 8 in its last typical run). Above that it passes 0.3 V of forward Vbc from tap codes between 50 and 55 at tt, fast and fast-hot, and at tap 63 at fast-hot it reaches 0.33 V with 0.38 V of Vce. There one output carries the main pair's larger share, the fixed or trim branch and the whole tap current at once. That is open. The summer can't hold it with current sinks alone, because the sinks' common-mode drop is never less than half their differential drop, and the 300 ohm loads already carry 150 mV of common mode from the main pair. Two ways out are a tap code limit of 50 in the logic, or a common-mode current fed into the loads from above in step with the tap code. With the inputs at vdd the main pair keeps the rules at tap code 0, which is where calibration runs, and not above tap code 30. Power-up was not simulated.

## Offset budget

The kit's mismatch gives a pair of single instances about 3.7 mV of offset sigma at 27 C and 4.9 mV at 125 C. Four instances a side halve that.

| Source | Sigma at the latch input, 27 C | 125 C |
| --- | --- | --- |
| main pair, 1.85 mV (2.45 mV) times the gain of 1.4 | 2.6 mV | 3.4 mV |
| data latch data pair, four a side | 1.85 mV | 2.45 mV |
| load resistors and trim units (estimate) | about 1.2 mV | about 1.2 mV |
| total | about 3.4 mV | about 4.4 mV |

The trim spans about +-32 mV, which is 9 sigma at 27 C and 7 sigma at 125 C.

## Calibration

In the calibration bench at tt (hand run, every cell with selft=0, on the cell before the h1 divider), the even and odd slicers ended within 8 mV in all 16 clean runs of 20 mismatch seeds, worst 7.3 mV and 5.8 mV, with codes from 22 to 43. The summer and data latch together flip about 2 mV apart when the input ramps up and down. The error slicer note has the whole table. Calibration runs at tap code 0, where the h1 pair carries no current, and it was not rerun with the divider.

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, current, stack | benches/blocks/summer.sp, hand run | every corner | schematic |
| h1 step and latch load | transient and AC decks of this cell beside the earlier one, hand run, not kept | tt, slow | schematic |
| tap DAC at slow-cold, both cells | operating point, hand run, not kept | slow-cold | schematic |
| calibration | benches/slicer.sp, hand run with selft=0 in every cell | tt | schematic |

The stack's measurement in the bench's control block has no test of its own.
