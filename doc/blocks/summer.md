# Summer

The summer is the input pair of each data slicer. A degenerated npn13G2 pair takes the CTLE output, an h1 pair driven by the other phase's data latch subtracts the first tap, and both share one pair of 150 ohm rppd loads. The same loads take the offset trim: each step of the 6-bit trim DAC sinks 6.7 uA (two units of 3.3 uA) from `outn`, and a fixed branch of 32 steps sinks the same from `outp`, so code 32 is balanced and `outp - outn` rises by about 1 mV a code at the latch input. A PMOS mirror from vdd feeds part of the tap current back into both loads, so that the tap lowers the outputs' common mode less.

The loads are 150 ohm, and every current twice what a 300 ohm cell would need, because of the DFE loop. The h1 correction of one phase must settle at this summer's output within one UI of the other phase's decision, and the output's time constant is the load against about 90 fF, half of it the data latch's input while that latch tracks through balance. At 300 ohm the h1 step left 11.5 mV of wrong-sign h1 at the odd latch's sampling instant at slow and tap code 63; at 150 ohm it leaves 2.8 mV (see Loop timing, and the failure note on the h1 output pole). Levels, steps and the stack are those of the 300 ohm cell, and the cost is about 1.35 mA more from vdd.

The main pair is four separately instanced npn13G2 a side, so each side averages four independent area draws of the kit's mismatch model. 73 ohm of emitter degeneration a side sets the gain near 1.4 and keeps the pair linear to about 100 mV of differential input. It is a little under half of the 150 ohm that the 300 ohm cell used, because the devices' own emitter and base resistance does not halve with the current. The tail is twenty bias units behind a 350 ohm rppd drop, which keeps the lv tail between 0.3 V and 1.32 V from slow-cold to fast-hot with the inputs at vdd.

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

Every trim unit is an `sg13_lv_nmos w=2u l=0.5u`, the same device as the tail unit, run at 1/30 of its current from a local gate bias (`vunit`). That bias is one tail unit mirrored 3:1 on vddl into a diode of ten units, so the trim LSB in mV follows the load current over corners. A trim step is two units, and a tap step four units made 5 % wider (`w=2.1u`, 14 uA, about 2.2 mV at tt), for the reason given under the common-mode return. Doubling the units rather than their bias keeps every ratio of the 300 ohm cell. Each DAC switch is an lv device behind one shared hv cascode, whose gate (`vcas`) sits one hv Vgs above a 100 uA unit; vddl alone gives the hv device too little drive at slow-cold.

The trim DAC steers. Each binary group goes into the trim cascode when its bit is set and into a dump branch when it is clear. The dump branch is a copy of the trim resistor and cascode to vdd (xrdi, xmdc) with a keeper of two units, and minimum inverters on vddl drive the dump switches. The units never switch off, so a code change kicks neither `vcas` nor `vunit` (see the failure note on the summer's switched-off trim units).

The trim and fixed cascodes hang off the outputs through 2 kohm, and the tap cascode off the h1 emitter through 500 ohm, so their drain capacitance stays off the fast nodes. With half the resistance and twice the cascode width, each of these time constants is that of the 300 ohm cell. A trim step from code 16 to 32 at slow, with the even-phase loads, is 0.74 mV from its final value 320 ps after the change and 0.07 mV after 520 ps, against 1.08 mV and 0.10 mV for the 300 ohm cell in the same deck. The trim DAC node has a keeper of two units always on, matched by two extra units in the fixed branch, so the operating point never rests on leakage. The tap DAC has no such unit on purpose (see the failure note on the h1 keeper).

## Tap common-mode return

The tap current leaves the summer through one load at a time, so it lowers the outputs' common mode by half its differential step. At high tap codes the output that carries the main pair's larger share, the trim or fixed branch and the whole tap current then falls far enough to put the main pair into more than 0.3 V of forward Vbc (see the failure note on the main pair's common mode). A quarter-scale copy of the tap DAC, switched by tap5 to tap1 (tap0 is left out), with a keeper of two units always on, draws its current through its own hv cascode from an lv PMOS diode on vdd. Two PMOS at 1.2 times the diode feed the same current into each output. With their drains 0.2 to 0.4 V under vdd they pass about what the diode draws, so each side gets about a quarter of the tap current (about 220 uA at code 63 at tt). At tap code 63 that raises the low output by about 40 mV. The current fed into the loads replaces load current, so the return costs only its replica branch from vdd, about 0.22 mA at code 63 and about 30 uA at tap code 6. Each PMOS keeps its terminals within 1 V of each other, with its well at vdd.

The return can't be a pure common-mode current. The output that the tap current does not pull sits only 0.1 to 0.2 V under vdd, where the PMOS into it is out of saturation and passes less than its twin on the other side. The difference works against the tap and took about 5 % off the tap range at code 63 (7 mV at tt). The tap units are 5 % wider to make that up, so the range at code 63 is within 2.5 % of the cell without the return at every corner, and the step at low codes, where the return carries little more than its keeper, is about 5 % larger. The PMOS drains add capacitance to the outputs, which slowed the h1 step of the 300 ohm cell by about 2.5 ps to 90 %. Calibration runs at tap code 0, where the return carries only its keeper unit, so the mismatch of its two PMOS is not trimmed out and adds an offset that grows with the tap code (see the offset budget).

## Results

Hand runs of `benches/blocks/summer.sp` at each corner, loads as in the even phase: the even data latch (transparent) with its flop, and the error slicer. The figures are from the schematic. The vdd currents include the trim dump branch.

| Figure | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| gain around zero input | 1.36 | 1.27 | 1.43 | 1.43 | 1.26 |
| trim LSB (code 32 to 33) | 1.09 mV | 0.94 mV | 1.18 mV | 0.91 mV | 1.24 mV |
| trim range (code 0 to 63) | 64.2 mV | 56.9 mV | 68.7 mV | 54.0 mV | 72.8 mV |
| tap step (code 0 to 1) | 2.40 mV | 2.24 mV | 2.48 mV | 2.11 mV | 2.65 mV |
| tap range (code 0 to 63) | 127.1 mV | 112.2 mV | 136.1 mV | 108.7 mV | 141.0 mV |
| vdd current, tap 0, trim 32 | 2.83 mA | 2.63 mA | 3.02 mA | 2.56 mA | 3.07 mA |
| vdd current, tap 63 | 3.95 mA | 3.55 mA | 4.34 mA | 3.44 mA | 4.46 mA |

Against the 300 ohm cell in the same bench, the trim LSB, trim range, tap step and tap range moved by 2.1 % or less, and the gain fell by 0.01 to 0.04 (1.39 to 1.36 at tt). vddl carries another 0.13 mA for the unit bias, and the h1 dividers about 80 uA from the latch outputs. At tap code 0 the summer stays under its budget of 4 mA at every corner, but above about tap code 48 at fast and fast-hot it passes it (4.46 mA at tap code 63, fast-hot), and those 0.5 mA come from the reserve. The trim range at slow and slow-cold is short of +-32 mV (+-27 to +-28 mV), and the tap range at slow and slow-cold short of 120 mV (112.2 and 108.7 mV), as they were in the 300 ohm cell. The unit currents do not follow the load resistance over temperature as closely as planned. We have not looked for the cause, and it is open.

The bench also times the h1 step through a second summer in the same deck, at tap code 20 and mid-scale trim with the inputs at vdd - 0.15 V. Its h1 input comes from a latch-like source (0.27 V through 90 ohm and 10 fF, 15 ps edges), and each output carries 30 fF. The step back down agrees within 1.1 ps. This shows the cell alone; the loop with its real loads is timed under Loop timing.

| Figure | tt | slow | fast | slow-cold | fast-hot | tt, 300 ohm | slow, 300 ohm |
| --- | --- | --- | --- | --- | --- | --- | --- |
| h1 step | 87.8 mV | 80.9 mV | 91.4 mV | 76.0 mV | 97.3 mV | 87.7 mV | 81.0 mV |
| 50 % of the step after the input crossing | 8.0 ps | 9.5 ps | 6.9 ps | 8.5 ps | 7.6 ps | 13.4 ps | 16.4 ps |
| 90 % of the step | 25.5 ps | 29.5 ps | 22.1 ps | 27.6 ps | 24.1 ps | 46.4 ps | 54.4 ps |

The capacitance that the latch output sees at 5 GHz fell from 12.4 to 10.9 fF on the conducting side and from 4.5 to 2.6 fF on the idle side with the h1 divider (AC run at tt, tap code 20, before the common-mode return, which does not touch the h1 inputs). The h1 pair and its divider did not change with the loads, so the latch still sees that load.

## Loop timing

The h1 loop bench (its own note) runs the even summer into the even data latch, whose output drives this summer's h1 pair on the odd phase at tap code 63, with the clock buffer, the first divider, the flops, the first demux stages, the error slicer and the replica as in the slice. A marginal even bit, 10 mV at the latch input at the latch's sampling instant, arrives right after an opposite bit. The figure is the wrong-sign h1 still missing at the odd latch's sampling instant, the project row holds it to 10 mV, and it comes with the 300 ohm cell beside it.

| Figure | tt | slow | fast | tt, 300 ohm | slow, 300 ohm | fast, 300 ohm |
| --- | --- | --- | --- | --- | --- | --- |
| h1 left at the odd latch's instant | 3.08 mV | 2.79 mV | 2.51 mV | 7.81 mV | 11.50 mV | 5.17 mV |
| h1 step | 256.6 mV | 229.0 mV | 275.3 mV | 255.5 mV | 226.5 mV | 273.3 mV |
| even latch output crossing after its clock edge | -4.6 ps | 1.3 ps | -7.2 ps | -1.4 ps | 3.5 ps | -3.9 ps |
| data latch instant against its clkp fall | -7.1 ps | -5.1 ps | -4.7 ps | -7.6 ps | -6.2 ps | -7.1 ps |

The even latch's output leaves its old level while the latch still tracks the rising bit, so the h1 pair starts to switch before the clock edge, and at tt and fast the output crosses zero before it. At slow with the 300 ohm cell the h1 current had switched and overshot 60 ps before the odd instant while the output still lagged with a time constant of about 28 ps. That time constant is what the halved impedance cuts. In the 300 ohm cell the 1 kohm ahead of the tap cascode and the h1 base divider each held 1.3 to 1.6 mV of the remainder, and in the present cell the divider holds about 1 mV (failure note on the h1 output pole).

## Stack

Operating points at each corner with trim codes 1 and 62, the h1 input at full swing either way round, and the main pair's inputs either at vdd - 0.15 V with +-100 mV of differential or both at vdd. Inputs at vdd occur only in calibration, which the architecture runs with the tap code at 0, so those rows are given apart. A device counts for Vbc and for the lowest Vce only while it conducts (Vbe above 0.55 V).

Forward Vbc, largest, and Vce, smallest, of the conducting devices:

| Corner | Tap | Main pair, data | Main pair, inputs at vdd | h1 pair |
| --- | --- | --- | --- | --- |
| slow-cold | 0 | 0.18 V, 0.72 V | 0.22 V, 0.67 V | idle |
| slow-cold | 32 | 0.23 V, 0.67 V | 0.26 V, 0.63 V | 0.13 V, 0.77 V |
| slow-cold | 48 | 0.25 V, 0.65 V | 0.28 V, 0.61 V | 0.15 V, 0.77 V |
| slow-cold | 63 | 0.27 V, 0.63 V | 0.30 V, 0.59 V | 0.17 V, 0.76 V |
| fast-hot | 0 | 0.18 V, 0.56 V | 0.22 V, 0.50 V | idle |
| fast-hot | 32 | 0.24 V, 0.50 V | 0.28 V, 0.44 V | 0.12 V, 0.64 V |
| fast-hot | 48 | 0.26 V, 0.47 V | 0.31 V, 0.42 V | 0.15 V, 0.64 V |
| fast-hot | 63 | 0.29 V, 0.45 V | 0.33 V, 0.39 V | 0.17 V, 0.63 V |
| tt | 63 | 0.28 V, 0.55 V | 0.32 V, 0.50 V | 0.17 V, 0.71 V |
| slow | 63 | 0.27 V, 0.49 V | 0.31 V, 0.43 V | 0.16 V, 0.64 V |
| fast | 63 | 0.29 V, 0.60 V | 0.32 V, 0.55 V | 0.17 V, 0.75 V |

| Limit | slow-cold | fast-hot |
| --- | --- | --- |
| highest Vce | 1.06 V | 0.95 V |
| lowest Vbe (idle h1 device) | 0.28 V | 0.22 V |
| widest terminal spread of an lv device | 1.14 V | 1.26 V |

The h1 pair keeps its forward Vbc at 0.18 V or less and its Vce at 0.62 V or more wherever it carries tap current. Before its divider it reached 0.43 V and 0.33 V at tap 63 at fast-hot (same bench, earlier cell). No reverse Vbe appears in steady state. At fast (-40 C) the idle h1 device at tap code 0 has 0.6 V of Vbe, so it counts as conducting there (0.07 V of forward Vbc, 0.52 V of Vce), although it carries no tap current.

With data the main pair meets both rules at every tap code and corner. The worst case is tap code 63 at fast-hot, 0.291 V of forward Vbc and 0.447 V of Vce, where one output carries the main pair's larger share, the trim branch at code 62 and the whole tap current at once. The 300 ohm cell had 0.292 V and 0.415 V there, and before the common-mode return the main pair passed 0.3 V from tap codes between 50 and 55 at tt, fast and fast-hot. With the inputs at vdd the main pair keeps the rules at tap code 0, which is where calibration runs, and up to tap code 32, but not at 48. Power-up was not simulated.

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

The trim does not cover the two PMOS of the common-mode return at the tap code in use, because calibration runs at tap code 0. Operating points of the mirror alone with the kit's mismatch models (40 seeds at tt, drains at vdd - 0.25 V) gave a current difference of 2.0 uA sigma at code 63 and 0.7 uA at code 8 in the 300 ohm cell, which was 0.6 mV and 0.2 mV at the latch input. The 150 ohm cell has twice the devices at twice the current, so the same sigma scales to about 2.8 uA, 0.4 mV, at code 63 (not rerun). At the codes the lane uses that adds almost nothing to the totals above.

## Calibration

In the calibration bench at tt (hand run, every cell with selft=0, on the cell before the h1 divider), the even and odd slicers ended within 8 mV in all 16 clean runs of 20 mismatch seeds, worst 7.3 mV and 5.8 mV, with codes from 22 to 43. The summer and data latch together flip about 2 mV apart when the input ramps up and down. The error slicer note has the whole table. Calibration runs at tap code 0, where the h1 pair carries no current and the common-mode return only its keeper, and that hand run was not repeated with the h1 divider or the return.

The slicer bench at tt on the 150 ohm cell (`signoff sim signoff/kakrx.toml slicer --corner tt -j 1`, its 20 mismatch samples, schematic) kept its rows: residuals from -1.13 to 2.19 mV, codes from 16 to 45, hysteresis from -0.42 to 0.61 mV, and untrimmed offsets from -15.1 to 15.1 mV, at 32 to 57 CPU s a sample. It was not run at slow or fast.

## Crossed corner rc_slow

These figures are of the 300 ohm cell, and the crossed runs were not repeated on the present one. At rc_slow (mos ff, res and cap wcs, hbt bcs, 2.5 V, 1.2 V, 27 C) the bench does not run through. Its operating points fail on the error slicer that loads the outputs, and once one has failed every later one fails too (see the failure note on the summer bench's operating points at rc_slow). Only two figures were measured, both from the schematic:

| Figure | rc_slow | Run |
| --- | --- | --- |
| gain around zero input | 1.456 | the crossed summer bench, unchanged bench |
| trim LSB (code 32 to 33) | 1.243 mV | short deck of the bench circuit without rshunt, code 33 reached by a dc sweep from code 32 |

The trim range, tap step and range, the vdd currents, the stack and the h1 step at rc_slow are not measured. The crossed run fails, and its limits on the trim range (62 mV) and tap range (120 mV) are not decided. The harness's other crossings (rc_fast, slow_cold and fast_hot_low) were not run for this bench.

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, current, stack, h1 step | benches/blocks/summer.sp, hand run with the corner's model sections, supplies and temperature | every corner | schematic |
| loop timing | the h1 loop bench, `signoff sim signoff/kakrx.toml h1_loop --corner C` | tt, slow, fast | schematic |
| the 300 ohm cell | the earlier version of this note from the same bench; the loop timing from the h1 loop bench on a copy of the tree with that cell | as given | schematic |
| trim step | transient of this cell and the 300 ohm cell with the even-phase loads, inputs at vdd, hand run, not kept | slow | schematic |
| latch load | AC deck of this cell beside the one before the h1 divider, hand run, not kept | tt | schematic |
| latch input capacitance | AC deck of the transparent data latch and the replica, hand run, not kept | slow | schematic |
| mismatch of the common-mode return | operating points of its PMOS mirror with the kit's mismatch models, 40 seeds, hand run, not kept, on the 300 ohm cell | tt | schematic |
| calibration | benches/slicer.sp, hand run with selft=0 in every cell, on an earlier cell | tt | schematic |

The lane ran at tt, slow and fast on this cell (`signoff sim signoff/kakrx.toml lane --corner C -j 1`, schematic) and kept every row: at -28 dB no data or retimed error bit wrong in 144, 136 and 144 bits, tap codes 3, 2 and 6, the error slicer's largest contradiction 2.08, 2.87 and 0.42 mV, model agreement -1.9, 0.4 and -1.9 %, and 15.84 pJ/bit at tt (15.54 analog, 0.30 capture) against 15.40 pJ/bit in the last sign-off. The model bench at tt (`signoff sim signoff/kakrx.toml model --corner tt -j 1`) gave a statistical eye of 148.9 mV, 0.43 UI of timing margin, training done and every code within 1 LSB of the optimum. The stack and h1 step measurements in the bench's control block have no test of their own.

At slow, 7 of the bench's 48 stack operating points fail under every homotopy, each with the main pair's input at -100 mV (the 300 ohm cell lost 2 there), so the slow row stands on the rest. The two failures at tap code 63 were rerun alone. Trim code 62 with the tap on outp converged without the error slicer on the outputs (0.24 V and 0.51 V on the main pair, 0.13 V and 0.67 V on the h1 pair), inside the row. Trim code 1 with the tap on outn did not converge either way, and it is the mirror of a converged point (fixed branch, tap and the smaller main share on outp) with less current in the low output.
