# Summer

The summer is the input pair of each data slicer. A degenerated npn13G2 pair takes the CTLE output, an h1 pair driven by the other phase's data latch subtracts the first tap, and both share one pair of 300 ohm rppd loads. The same loads take the offset trim: each unit of the 6-bit trim DAC sinks 3.3 uA from `outn`, and a fixed branch of 32 units sinks the same from `outp`, so code 32 is balanced and `outp - outn` rises by about 1 mV a code at the latch input. A PMOS mirror from vdd feeds part of the tap current back into both loads, so that the tap lowers the outputs' common mode less.

The main pair is four separately instanced npn13G2 a side, so each side averages four independent area draws of the kit's mismatch model. 150 ohm of emitter degeneration a side sets the gain near 1.4 and keeps the pair linear to about 100 mV of differential input. The tail is ten bias units behind a 700 ohm rppd drop, which keeps the lv tail between 0.3 V and 1.32 V from slow-cold to fast-hot with the inputs at vdd.

The h1 bases do not sit on the latch outputs themselves. Each one hangs on an rppd divider (about 5.2 kohm above, 59 kohm to ground) that holds it 8 % of the latch level lower, about 0.2 V, with a 96 fF MIM capacitor across the upper resistor. The latch output's high level is vdd, while at high tap codes the h1 collectors fall well over 0.3 V below it, so without the drop the conducting h1 device saturates (see the failure note on the h1 pair's forward Vbc). The capacitor passes about three quarters of the 0.27 V latch step at once, which switches the pair fully, and the divider sets the level after that with a time constant near 0.5 ns. The two dividers draw about 40 uA each from the latch outputs.

## Ports

| Port | Level | Use |
| --- | --- | --- |
| inp, inn | load level, vdd with cal_zero | CTLE output |
| hp, hn | load level | other phase's data latch output; hp high pulls outp down |
| outp, outn | load level | data latch data pair and, on the even phase, the error slicer |
| tap5..tap0 | control | h1 weight, about 2.2 mV a code at the latch input |
| trim5..trim0 | control | offset trim, code 32 balanced |
| vbn | bias | tail unit gate |

## DACs

Every trim unit is an `sg13_lv_nmos w=2u l=0.5u`, the same device as the tail unit, run at 1/30 of its current from a local gate bias (`vunit`). That bias is one tail unit mirrored 3:1 on vddl into a diode of ten units, so the trim LSB in mV follows the load current over corners. A tap unit is two trim units made 5 % wider (`w=2.1u`, 7 uA, about 2.2 mV at tt), for the reason given under the common-mode return. Each DAC switch is an lv device behind one shared hv cascode, whose gate (`vcas`) sits one hv Vgs above a 100 uA unit; vddl alone gives the hv device too little drive at slow-cold.

The trim DAC steers. Each binary group goes into the trim cascode when its bit is set and into a dump branch when it is clear. The dump branch is a copy of the trim resistor and cascode to vdd (xrdi, xmdc) with one keeper unit, and minimum inverters on vddl drive the dump switches. The units never switch off, so a code change kicks neither `vcas` nor `vunit` (see the failure note on the summer's switched-off trim units).

The trim and fixed cascodes hang off the outputs through 4 kohm, and the tap cascode off the h1 emitter through 1 kohm, so their drain capacitance stays off the fast nodes. The trim DAC node has one unit always on, matched by one extra unit in the fixed branch, so the operating point never rests on leakage. The tap DAC has no such unit on purpose (see the failure note on the h1 keeper).

## Tap common-mode return

The tap current leaves the summer through one load at a time, so it lowers the outputs' common mode by half its differential step. At high tap codes the output that carries the main pair's larger share, the trim or fixed branch and the whole tap current then falls far enough to put the main pair into more than 0.3 V of forward Vbc (see the failure note on the main pair's common mode). A quarter-scale copy of the tap DAC, switched by tap5 to tap1 (tap0 is left out), with one unit always on, draws its current through its own hv cascode from an lv PMOS diode on vdd. Two PMOS at 1.2 times the diode feed the same current into each output. With their drains 0.2 to 0.4 V under vdd they pass about what the diode draws, so each side gets about a quarter of the tap current (about 110 uA at code 63 at tt). At tap code 63 that raises the low output by about 40 mV. The current fed into the loads replaces load current, so the return costs only its replica branch from vdd, about 0.11 mA at code 63 and about 15 uA at tap code 6, where the lane ran. Each PMOS keeps its terminals within 1 V of each other, with its well at vdd.

The return can't be a pure common-mode current. The output that the tap current does not pull sits only 0.1 to 0.2 V under vdd, where the PMOS into it is out of saturation and passes less than its twin on the other side. The difference works against the tap and took about 5 % off the tap range at code 63 (7 mV at tt). The tap units are 5 % wider to make that up, so the range at code 63 is within 2.5 % of the cell without the return at every corner, and the step at low codes, where the return carries little more than its keeper, is about 5 % larger. The PMOS drains add capacitance to the outputs, which slows the h1 step by about 2.5 ps to 90 % (see below). Calibration runs at tap code 0, where the return carries only its keeper unit, so the mismatch of its two PMOS is not trimmed out and adds an offset that grows with the tap code (see the offset budget).

## Results

Hand runs of `benches/blocks/summer.sp` at each corner, loads as in the even phase: the even data latch (transparent) with its flop, and the error slicer. The figures are from the schematic.

| Figure | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| gain around zero input | 1.39 | 1.28 | 1.46 | 1.47 | 1.27 |
| trim LSB (code 32 to 33) | 1.09 mV | 0.93 mV | 1.18 mV | 0.91 mV | 1.23 mV |
| trim range (code 0 to 63) | 63.8 mV | 55.9 mV | 68.5 mV | 53.9 mV | 72.3 mV |
| tap step (code 0 to 1) | 2.38 mV | 2.19 mV | 2.47 mV | 2.09 mV | 2.62 mV |
| tap range (code 0 to 63) | 126.8 mV | 111.4 mV | 135.9 mV | 108.7 mV | 140.9 mV |
| vdd current, tap 0, trim 32 | 1.35 mA | 1.28 mA | 1.43 mA | 1.24 mA | 1.45 mA |
| vdd current, tap 63 | 1.92 mA | 1.74 mA | 2.09 mA | 1.69 mA | 2.15 mA |

The vdd currents in the table were measured before the trim dump branch was added. The dump carries the off trim units' current to vdd, about 0.1 mA more: on the merged cell at tt the bench gives 1.47 mA at tap 0 and trim 32 and 2.03 mA at tap 63, with gain, trim and tap figures unchanged within 0.01 mV and the h1 step's 90 % point at 46.4 ps (hand run of `benches/blocks/summer.sp` at tt; the other corners were not rerun). On the cell before the common-mode return the dump raised the tap-0 current from 1.35 to 1.46, 1.28 to 1.37 and 1.43 to 1.56 mA at tt, slow and fast. vddl carries another 0.13 mA for the unit bias, and the h1 dividers about 80 uA from the latch outputs. Against the 4 mA budget the summer draws under 2.4 mA.

Against the cell before the common-mode return (same bench, previous cell), the gain, trim LSB and trim range are unchanged within 0.01, 0.01 mV and 0.1 mV. The tap range at code 63 moved by -3.4 to +1.8 mV, and the tap step at code 1 grew by 0.12 to 0.13 mV (5 to 6 %). The trim range at slow and slow-cold is short of +-32 mV (+-27 to +-28 mV), and the tap range at slow and slow-cold short of 120 mV (111.4 and 108.7 mV). Both were short before the return too. The unit currents do not follow the load resistance over temperature as closely as planned. We have not looked for the cause, and it is open.

The bench also times the h1 step through a second summer in the same deck, at tap code 20 and mid-scale trim with the inputs at vdd - 0.15 V. Its h1 input comes from a latch-like source (0.27 V through 90 ohm and 10 fF, 15 ps edges), and each output carries 30 fF. The step back down agrees within 1.5 ps. The "before" columns are the same deck with the cell before the common-mode return.

| Figure | tt | tt, before | slow | slow, before |
| --- | --- | --- | --- | --- |
| h1 step | 87.7 mV | 84.4 mV | 81.0 mV | 78.0 mV |
| 50 % of the step after the input crossing | 13.4 ps | 12.8 ps | 16.4 ps | 15.8 ps |
| 90 % of the step | 46.4 ps | 44.1 ps | 54.4 ps | 51.9 ps |

The capacitance that the latch output sees at 5 GHz fell from 12.4 to 10.9 fF on the conducting side and from 4.5 to 2.6 fF on the idle side with the h1 divider (AC run at tt, tap code 20, before the common-mode return, which does not touch the h1 inputs).

## Stack

Operating points at each corner with trim codes 1 and 62, the h1 input at full swing either way round, and the main pair's inputs either at vdd - 0.15 V with +-100 mV of differential or both at vdd. Inputs at vdd occur only in calibration, which the architecture runs with the tap code at 0, so those rows are given apart. A device counts for Vbc and for the lowest Vce only while it conducts (Vbe above 0.55 V).

Forward Vbc, largest, and Vce, smallest, of the conducting devices:

| Corner | Tap | Main pair, data | Main pair, inputs at vdd | h1 pair |
| --- | --- | --- | --- | --- |
| slow-cold | 0 | 0.18 V, 0.69 V | 0.22 V, 0.65 V | idle |
| slow-cold | 32 | 0.23 V, 0.65 V | 0.26 V, 0.61 V | 0.13 V, 0.74 V |
| slow-cold | 48 | 0.25 V, 0.63 V | 0.28 V, 0.59 V | 0.15 V, 0.74 V |
| slow-cold | 63 | 0.27 V, 0.61 V | 0.30 V, 0.57 V | 0.17 V, 0.73 V |
| fast-hot | 0 | 0.18 V, 0.53 V | 0.22 V, 0.47 V | idle |
| fast-hot | 32 | 0.24 V, 0.47 V | 0.28 V, 0.41 V | 0.12 V, 0.60 V |
| fast-hot | 48 | 0.27 V, 0.44 V | 0.31 V, 0.39 V | 0.15 V, 0.59 V |
| fast-hot | 63 | 0.29 V, 0.41 V | 0.33 V, 0.36 V | 0.17 V, 0.58 V |
| tt | 63 | 0.28 V, 0.53 V | 0.32 V, 0.48 V | 0.18 V, 0.67 V |
| slow | 63 | 0.27 V, 0.45 V | 0.31 V, 0.40 V | 0.17 V, 0.59 V |
| fast | 63 | 0.29 V, 0.58 V | 0.32 V, 0.53 V | 0.17 V, 0.72 V |

| Limit | slow-cold | fast-hot |
| --- | --- | --- |
| highest Vce | 1.02 V | 0.90 V |
| lowest Vbe (idle h1 device) | 0.28 V | 0.19 V |
| widest terminal spread of an lv device | 1.14 V | 1.26 V |

The h1 pair keeps its forward Vbc at 0.18 V or less and its Vce at 0.58 V or more at every tap code and corner. Before its divider it reached 0.43 V and 0.33 V at tap 63 at fast-hot (same bench, earlier cell). No reverse Vbe appears in steady state.

With data the main pair now meets both rules at every tap code and corner. The worst case is tap code 63 at fast-hot, 0.292 V of forward Vbc and 0.415 V of Vce, where one output carries the main pair's larger share, the trim branch at code 62 and the whole tap current at once. Before the common-mode return the main pair passed 0.3 V from tap codes between 50 and 55 at tt, fast and fast-hot and reached 0.33 V with 0.38 V of Vce there. With the inputs at vdd the main pair keeps the rules at tap code 0, which is where calibration runs, and up to tap code 32, but not at 48. Power-up was not simulated.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients, the larger of the two summers:

| Devices | Rise | dtemp |
| --- | --- | --- |
| h1 pair xqhp, xqhn, tap code 63 | 2.9 K | 3 K |
| main pair xqmp1 to xqmp4, xqmn1 to xqmn4 | 1.0 K | none |

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| h1 pair (xqhp, xqhn) | 1.08 V | 1.08 V | 1.00 V (fast) |
| main pair (xqmp1 to xqmn4) | 1.06 V | 1.06 V | 0.87 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Offset budget

The kit's mismatch gives a pair of single instances about 3.7 mV of offset sigma at 27 C and 4.9 mV at 125 C. Four instances a side halve that.

| Source | Sigma at the latch input, 27 C | 125 C |
| --- | --- | --- |
| main pair, 1.85 mV (2.45 mV) times the gain of 1.4 | 2.6 mV | 3.4 mV |
| data latch data pair, four a side | 1.85 mV | 2.45 mV |
| load resistors and trim units (estimate) | about 1.2 mV | about 1.2 mV |
| total | about 3.4 mV | about 4.4 mV |

The trim spans about +-32 mV, which is 9 sigma at 27 C and 7 sigma at 125 C.

The trim does not cover the two PMOS of the common-mode return at the tap code in use, because calibration runs at tap code 0. Operating points of the mirror alone with the kit's mismatch models (40 seeds at tt, drains at vdd - 0.25 V) give a current difference of 2.0 uA sigma at code 63 and 0.7 uA at code 8, which is 0.6 mV and 0.2 mV at the latch input. At the codes the lane uses that adds almost nothing to the totals above.

## Calibration

In the calibration bench at tt (hand run, every cell with selft=0, on the cell before the h1 divider), the even and odd slicers ended within 8 mV in all 16 clean runs of 20 mismatch seeds, worst 7.3 mV and 5.8 mV, with codes from 22 to 43. The summer and data latch together flip about 2 mV apart when the input ramps up and down. The error slicer note has the whole table. Calibration runs at tap code 0, where the h1 pair carries no current and the common-mode return only its keeper unit, and it was not rerun with the h1 divider or the return.

## Crossed corner rc_slow

At rc_slow (mos ff, res and cap wcs, hbt bcs, 2.5 V, 1.2 V, 27 C) the bench does not run through. Its operating points fail on the error slicer that loads the outputs, and once one has failed every later one fails too (see the failure note on the summer bench's operating points at rc_slow). Only two figures were measured, both from the schematic:

| Figure | rc_slow | Run |
| --- | --- | --- |
| gain around zero input | 1.456 | the crossed summer bench, unchanged bench |
| trim LSB (code 32 to 33) | 1.243 mV | short deck of the bench circuit without rshunt, code 33 reached by a dc sweep from code 32 |

The trim range, tap step and range, the vdd currents, the stack and the h1 step at rc_slow are not measured. The crossed run fails, and its limits on the trim range (62 mV) and tap range (120 mV) are not decided. The harness's other crossings (rc_fast, slow_cold and fast_hot_low) were not run for this bench.

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, current, stack, h1 step | benches/blocks/summer.sp, hand run | every corner | schematic |
| the same before the common-mode return | benches/blocks/summer.sp with the previous cell, hand run | tt, slow, fast-hot | schematic |
| latch load | AC deck of this cell beside the one before the h1 divider, hand run, not kept | tt | schematic |
| mismatch of the common-mode return | operating points of its PMOS mirror with the kit's mismatch models, 40 seeds, hand run, not kept | tt | schematic |
| tap DAC at slow-cold, both cells | operating point, hand run, not kept | slow-cold | schematic |
| calibration | benches/slicer.sp, hand run with selft=0 in every cell | tt | schematic |

The lane ran once at tt with this round's changes to the summer, the dividers and the converters (`signoff sim signoff/kakrx.toml lane --corner tt -j 1`, schematic): 0 data errors in 144 bits, 0 of 17 retimed error bits wrong, tap code 6 and 15.15 pJ/bit (14.84 analog, 0.30 capture), against 15.09 pJ/bit in the last sign-off. The stack and h1 step measurements in the bench's control block have no test of their own. The other figures of the previous cell are those of the earlier version of this note, from the same bench.
