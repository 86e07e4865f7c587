# Clock buffer

The clock buffer takes the bench's 5 GHz differential clock and drives the lane's 5 GHz clock net at clock level. It feeds both data latches, both flops, the error slicer's replica-delay stage and the first divider.

The input is terminated by two 50 ohm rppd legs to a centre tap, which is decoupled by 600 fF of cap_cmim. We use rppd here rather than rsil because its temperature coefficient is small, so the legs stay near 50 ohm from -40 to 125 C. A 1.6 k over 8.3 k divider holds the tap at 0.84 vdd, so the input bases are never left floating when no source is connected. The bench source is 25 ohm against that divider, so it sets the common mode.

One CML pair (Nx=2, 2 mA from 20 tail units, 145 ohm loads) squares the clock to about 300 mV, and two Nx=3 emitter followers at 2.5 mA each shift it down one Vbe to clock level. Every tail unit sits below a series rppd resistor: 0.45 V in the pair's tail and 0.67 V in each follower's. The resistor takes up the spread of the emitter voltage over the corners, so the unit stays between 0.3 V (slow-cold, low output) and 1.32 V (fast-hot, high output). The input pair's resistor also holds its Vce near 1.4 V or below.

## Bench clock

| Item | Value |
| --- | --- |
| common mode | 2.1 V, DC coupled |
| amplitude | 600 mVppd at the pins (1.2 V open circuit behind 50 ohm a side) |
| edges | 25 ps, 0 to 100 % |
| frequency | 5 GHz |

The common mode should be a fixed 2.1 V, not a fraction of vdd. At 2.1 V the input pair keeps forward Vbc at 0.23 V at slow-cold and Vce at 1.40 V at fast (see the stack below). The pair switches fully at 300 mVppd, so a bench amplitude of 300 to 600 mVppd is fine. Any more raises the Vce at fast.

## Results

The delay runs from the differential crossing of the bench clock at the input pins (clkinp, clkinn) to the crossing of clkp and clkn. Swing is the single-ended peak to peak of clkp, ringing included. The current is the whole cell's from vdd, with 0.25 mA in the centre-tap divider.

| Corner | Swing | High level | Common mode | Duty cycle | Delay rise / fall | 20-80 % edge | Current |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 327 mV | 1.65 V | 1.49 V | 50.0 % | 7.5 / 7.5 ps | 13.4 ps | 7.42 mA |
| slow | 338 mV | 1.59 V | 1.42 V | 50.0 % | 10.0 / 10.0 ps | 16.9 ps | 7.12 mA |
| fast | 311 mV | 1.73 V | 1.58 V | 50.0 % | 5.7 / 5.7 ps | 10.7 ps | 7.78 mA |
| slow-cold | 345 mV | 1.47 V | 1.30 V | 49.8 % | 8.4 / 8.1 ps | 14.3 ps | 7.02 mA |
| fast-hot | 302 mV | 1.87 V | 1.72 V | 49.8 % | 7.4 / 6.9 ps | 13.1 ps | 7.77 mA |

The budget is 8 mA with the followers. The settled swing is about 300 mV at tt. The bench makes vbn from a fixed 100 uA, so the swing follows the rppd spread by about 10 % either way; on the bias block the tails track the loads and the swing holds.

The tt, slow and fast rows are from the bench with every load as a real cell. The slow-cold and fast-hot rows are from an earlier version of the bench that had 15 fF a side in place of the error slicer and started its steady state from an operating point. At tt, slow and fast that version agreed with the final one within 0.4 ps and 4 mV.

## Loads

The bench loads clkp and clkn with the even and odd data latches, both flops, the error slicer (trim at mid-scale, level 0) and the first divider. The divider's own loads are 90 fF a side here; its bench has the real ones. The cell carries 40 fF a side for the wiring to six blocks across the slice, and 5 fF on each collector.

## Stack

Node ranges in steady state:

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| input common mode | 2.10 V | 2.10 V |
| pair emitters | 1.19 to 1.31 V | 1.36 to 1.46 V |
| pair tail (lv drain) | 0.71 to 0.79 V | 0.93 to 1.00 V |
| collectors | 2.03 to 2.40 V | 2.32 to 2.65 V |
| clkp, clkn | 1.12 to 1.47 V | 1.57 to 1.87 V |
| follower tails (lv drain) | 0.43 to 0.69 V | 0.91 to 1.16 V |

Worst values, steady state and over the power-up ramp:

| Limit | tt | slow | fast | slow-cold | fast-hot |
| --- | --- | --- | --- | --- | --- |
| highest Vce | 1.23 V | 1.12 V | 1.40 V | 1.26 V | 1.25 V |
| lowest Vce | 0.81 V | 0.60 V | 0.89 V | 0.72 V | 0.76 V |
| forward Vbc | 0.08 V | 0.23 V | 0.02 V | 0.23 V | 0.02 V |
| reverse Vbe | none | none | none | none | none |
| lv tail, lowest | 0.64 V | 0.53 V | 0.78 V | 0.43 V | 0.91 V |
| lv tail, highest | 0.91 V | 0.91 V | 1.04 V | 0.79 V | 1.16 V |
| power-up: highest Vce | 1.23 V | 1.12 V | 1.40 V | 1.26 V | 1.25 V |
| power-up: forward Vbc | 0.08 V | 0.22 V | 0.02 V | 0.23 V | 0.02 V |
| power-up: reverse Vbe | none | none | none | none | none |
| power-up: lv tail, highest | 0.91 V | 0.92 V | 1.03 V | 0.79 V | 1.17 V |

The highest Vce, 1.40 V at fast, is on the input pair's off device between edges. It touches the 1.4 V line. That is allowed for a base driven from a low impedance at all times, and this base sees the 25 ohm of the bench source.

Power-up is a 20 ns ramp of vdd, vddl, the reference current and the bench clock together. vbn must come up with vdd. If vdd is up while vbn is at 0, no tail carries current and each follower tail drain rises to its emitter, about 1.9 V at fast-hot. Likewise, the bench clock's 2.1 V common mode should not be applied while vdd is at 0, because the input pair's base-collector junctions would then conduct into the vdd rail.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients:

| Devices | Rise | dtemp |
| --- | --- | --- |
| followers xqfp, xqfn | 8.6 K on the high side, 11.0 K on the low side | 11 K |
| input pair xqip, xqin | 8.8 K while it carries the tail | 9 K |

The followers are the hottest junctions of the slice in operation, 136.0 C at slow.

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (rows lane_vce and power_up_vce, 1.6 V). Worst Vce here, in the lane at fast with its own 0.5 ns supply ramp, the same run from 1.5 ns on, and the power-up bench at its worst corner:

| Devices | Lane at fast | From 1.5 ns | Power-up bench |
| --- | --- | --- | --- |
| input pair (xqip, xqin) | 1.35 V | 1.28 V | 1.34 V (fast) |
| followers (xqfp, xqfn) | 1.28 V | 1.23 V | 1.28 V (fast) |

These come from `signoff sim signoff/kakrx.toml lane --corner fast -j 1` (-28 dB) and `signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic, on the slice with the mended CTLE and clock converter.

## Runs

The figures come from `benches/blocks/clock_buffer.sp` on the schematic, hand run with the corner's model sections, supplies and temperature (slow-cold and fast-hot are ss and ff with the wcs and bcs sections). The deck ramps up from zero and measures steady state over the last 4 ns. The slow-cold and fast-hot figures come from an earlier version of the same deck (15 fF for the error slicer, steady state from an operating point, power-up as a separate run), which is not kept. The node ranges come from an earlier version of the divider bench, which drives the buffer with the same loads, at slow-cold and fast-hot.
