# Summer

The summer is the input pair of each data slicer. A degenerated npn13G2 pair takes the CTLE output, an h1 pair driven by the other phase's data latch subtracts the first tap, and both share one pair of 300 ohm rppd loads. The same loads take the offset trim: each unit of the 6-bit trim DAC sinks 3.3 uA from `outn`, and a fixed branch of 32 units sinks the same from `outp`, so code 32 is balanced and `outp - outn` rises by about 1 mV a code at the latch input.

The main pair is four separately instanced npn13G2 a side, so each side averages four independent area draws of the kit's mismatch model. 150 ohm of emitter degeneration a side sets the gain near 1.4 and keeps the pair linear to about 100 mV of differential input. The tail is ten bias units behind a 700 ohm rppd drop, which keeps the lv tail between 0.3 V and 1.32 V from slow-cold to fast-hot with the inputs at vdd.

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

## Results at typical

Hand run of `benches/blocks/summer.sp` at tt (2.5 V, 1.2 V, 27 C), loads as in the even phase: the even data latch (transparent) with its flop, and the error slicer.

| Figure | Value |
| --- | --- |
| gain around zero input | 1.38 |
| trim LSB (code 32 to 33) | 1.09 mV |
| trim range (code 0 to 63) | 63.7 mV, about +-32 mV |
| tap step (code 0 to 1) | 2.24 mV |
| tap range (code 0 to 63) | 127.7 mV |
| vdd current, tap 0, trim 32 | 1.35 mA |
| vdd current, tap 63 | 1.78 mA |

vddl carries another 0.13 mA for the unit bias. Against the 4 mA budget the summer draws under 2 mA.

## Stack

Operating points at the crossed corners with codes 1 and 62, the inputs at vdd (calibration) and at vdd - 0.15 V with +-100 mV differential, the h1 input at full swing and tap codes 0 and 63. The figures below are for conducting devices (Vbe above 0.55 V); devices of an idle h1 pair show lower Vce with no current.

| Corner | Min Vce | Max Vce | Max forward Vbc | Min Vbe | Max lv terminal difference |
| --- | --- | --- | --- | --- | --- |
| slow-cold (ss, 2.375 V, -40 C) | 0.50 V | 0.96 V | 0.29 V at tap 0, 0.39 V at tap 63 | 0.09 V (idle h1 pair) | 1.14 V |
| fast-hot (ff, 2.625 V, 125 C) | 0.32 V (h1 pair, tap 63) | 0.78 V | 0.29 V at tap 0, 0.43 V at tap 63 | 0.16 V (idle h1 pair) | 1.26 V |

The main pair keeps forward Vbc at 0.22 V or less at codes 1 and 62 with its inputs at vdd, and Vce at 0.50 V or more. The h1 pair is the exception: at the top tap code with a full-swing latch output on its base and the data pulling the same output down, its forward Vbc reaches 0.39 to 0.43 V and its Vce falls to 0.32 V at fast-hot. That breaks the 0.3 V and 0.4 V rules at tap codes near the top and is open. No reverse Vbe appears in steady state. Power-up was not simulated.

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

In the calibration bench at tt (hand run, every cell with selft=0), the even and odd slicers ended within 8 mV in all 16 clean runs of 20 mismatch seeds, worst 7.3 mV and 5.8 mV, with codes from 22 to 43. The summer and data latch together flip about 2 mV apart when the input ramps up and down. The error slicer note has the whole table.

## Runs

| Figure | Deck | Corner | Netlist |
| --- | --- | --- | --- |
| gain, DACs, current | benches/blocks/summer.sp, hand run | tt | schematic |
| stack | operating points of the summer with the data latch and error slicer as loads | slow-cold, fast-hot | schematic |
| calibration | benches/slicer.sp, hand run with selft=0 in every cell | tt | schematic |
