# CTLE

The CTLE has two stages. Both pairs are built from four separately instanced transistors a side, because the kit gives each instance its own area spread and the CTLE offset reaches every slicer untrimmed. Stage 1 is an npn13G2 pair (four Nx=1 instances a side, 2 mA a side) with split lv tails, a 415 ohm rppd degeneration resistor between the emitters, and switched MIM capacitors on each emitter. The boost code sets the capacitance at 75, 150 and 300 fF a side for boost0, boost1 and boost2, so code 7 puts the zero near 1.5 GHz. The two caps of one code bit meet at a single sg13_lv_nmos switch, whose middle is a virtual ground for the signal, and each plate has 3 kohm to ground, so the switch works at 0 V. The switch is sized with its caps so that every unit's pole stays above 30 GHz. It sees no 2.5 V node, so lv devices are enough. The loads are 125 ohm a side under a shared 120 ohm, which puts the stage 1 output near vdd - 0.73 V.

Stage 2 is a degenerated npn13G2V pair (four Nx=1 instances a side with a 1.5 um emitter, 44 ohm a side) on 77 ohm loads, 4 mA in all, so its outputs rest at load level, vdd - 0.15 V. A dummy npn13G2V pair with its own loads on vdd shares the stage 2 inputs through 5 kohm. Two sg13_hv_nmos switches connect the tail to either the main pair or the dummy pair. With cal_zero at vddl the dummy pair takes the whole current, the stage 2 loads carry none, and both outputs sit at vdd with zero differential (within 10 nV in simulation). The idle pair's emitters are held at the stage 1 common node by a small hv PMOS, which leaves that pair with 0.2 to 0.4 V of reverse Vbe.

The levels follow from the pads. The bench transmitter holds the pads at 0.636 vdd through about 48 ohm, which overrides the termination's centre tap, so the stage 1 emitters sit one Vbe under that and the two stages share a fixed span from there to the load-level outputs. A cascode on stage 1 would need about 1.6 V from its emitters to its outputs at slow-cold to keep both devices' forward Vbc under 0.3 V with the full swing, where the span leaves about 1.2 V (a hand estimate), and its input devices set the return loss, so stage 1 stays npn13G2 and takes the larger share of the drop (a 120 ohm shared load), which keeps its Vce under 1.4 V with the whole transmitter swing at fast and its forward Vbc under 0.3 V at slow. Stage 2 then sees 1.1 to 1.7 V, more than npn13G2 stands (BVCEO 1.4 V, vce_max 1.6 V), so it and its dummy are npn13G2V (BVCEO 2.2 V). With npn13G2V the stage 2 gain rose by 0.34 dB, and 15 ohm more of stage 1 degeneration takes that back, so the DC gain and peaking match the npn13G2 version. The failure notes on the CTLE stages' Vce, on npn13G2V in the first stage, on a stage 2 cascode and on the power-up surge give the steps.

The switch gates swing from 0 to vdd, not to vddl. An hv NMOS with vddl on its gate passes only about 0.3 mA in a 100 um device, because its threshold is near 0.75 V. So cal_zero goes through an lv inverter, an hv cross-coupled level shifter and two hv inverters on vdd. With the gate at vdd, the on switch is in deep triode with about 0.15 V across it, and the lv tail below it sits at the stage 2 emitter level less that drop (0.53 V at slow-cold, 0.92 V at fast-hot).

## Response

The gain is pad to output, differential, at code 7 with the two summers (tap code 0, trim at mid-scale) as the load, and 30 fF estimates on the summer outputs for the error slicer and its dummy.

| Corner | DC gain | Gain at 5 GHz | Peaking at 5 GHz | Highest gain |
| --- | --- | --- | --- | --- |
| tt | -3.27 dB | 6.23 dB | 9.50 dB | 8.61 dB at 11.2 GHz |
| slow | -4.52 dB | 5.46 dB | 9.98 dB | 6.53 dB at 8.9 GHz |
| fast | -2.24 dB | 6.33 dB | 8.57 dB | 10.13 dB at 14.1 GHz |
| slow at -40 C | | | 10.36 dB | |
| fast at 125 C | | | 8.43 dB | |

The specification asks for at least 6 dB at code 7 at the slow corner. The npn13G2 version of stage 2 gave the same DC gain and peaking (-4.50 dB and 9.98 dB at slow) and 0.3 to 0.6 dB more at 10 GHz, where npn13G2V's slower junctions show. Referred to the source instead of the pads, the peaking is 0.1 to 0.15 dB lower, which is the roll-off of the pad capacitance.

| Code (tt) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain at 5 GHz (dB) | -2.34 | -1.04 | 0.61 | 1.97 | 3.36 | 4.42 | 5.41 | 6.23 |
| peaking (dB) | 0.9 | 2.2 | 3.9 | 5.2 | 6.6 | 7.7 | 8.7 | 9.5 |

The DC gain is -3.27 dB at every code. A full 800 mVppd input held at DC (0.77 V differential at the pads) comes out 8 % short of the small-signal line, so the CTLE stays close to linear over the whole transmitter swing.

In the lane runs below, the single-bit pulse at the even latch input (front end AC run and inverse FFT) has a main cursor of 239.9 mV at tt, 237.0 mV at slow and 217.7 mV at fast, against 237.7, 235.7 and 216.0 mV with the npn13G2 version.

## Stack

Figures at code 7 with cal_zero released, from the stack bench. Steady state means the operating point and a DC sweep of the whole transmitter swing. Power-up means both supplies ramping in 1 ns, one 2 ns after the other, in both orders, with a single diode-connected unit for vbn.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| inputs (centre tap) | 1.51 V | 1.67 V |
| stage 1 emitters, lv tails | 0.60 V | 0.92 V |
| stage 1 outputs | 1.60 V | 1.92 V |
| stage 2 lv tail | 0.53 V | 0.92 V |
| outputs | vdd - 0.157 V | vdd - 0.145 V |

| Limit | Slow-cold | Fast-hot | Where |
| --- | --- | --- | --- |
| Vce of a conducting npn13G2, steady state | 0.73 to 1.27 V | 0.71 to 1.29 V | stage 1 pair |
| Vce of a conducting npn13G2V, steady state | 1.29 to 1.69 V | 1.09 to 1.45 V | stage 2 pair |
| Vce, npn13G2, power-up | up to 1.28 V | up to 1.00 V | stage 1 pair |
| Vce, npn13G2V, power-up | up to 2.04 V | up to 1.85 V | stage 2 pair, vddl first |
| forward Vbc, steady state | 0.20 V | 0.06 V | stage 1 pair at full swing |
| forward Vbc, power-up | 0.38 V | 0.27 V | stage 1 pair while its outputs dip |
| reverse Vbe, steady state | 0.37 V | 0.35 V | idle dummy pair |
| reverse Vbe, power-up | 0.26 V | 0.25 V | idle dummy pair |
| largest voltage across an lv device | 1.14 V | 1.26 V | boost switch gate (vddl) |

At slow (2.375 V, 125 C), where the rppd loads are highest, the stage 1 pair reaches 0.26 V of forward Vbc at full swing, and at fast (2.625 V, -40 C) 1.38 V of Vce, the two ends that set the 120 ohm shared load. With cal_zero at vddl the dummy pair carries the tail at 1.34 to 1.55 V over the five corners, and the idle main pair sees 0.24 to 0.26 V of reverse Vbe. At rest every conducting npn13G2 is below 1.4 V. With the pads at the common mode as the supplies rise (Termination), the stage 1 pair passes 1.4 V only during the lane's own supply ramp, when the idle transmitter already holds one pad about 0.2 V under the common mode (1.50 V at fast, below), with its bases on the pads. The npn13G2V stay under their 2.2 V. The forward Vbc of stage 1 during power-up lasts while the stage 1 outputs dip under the tail current's overshoot. After either supply order the level shifter settles in the state that cal_zero sets.

The safe-operating-area check reads every npn13G2's Vce from the waveforms of the lane and power-up decks (signoff rows lane_vce and power_up_vce, 1.6 V). The lane runs hold the transmitter's full swing on long runs of one bit, and their 0.5 ns supply ramp is part of the run. The npn13G2V figures come from the power-up deck's waveforms, because the lane saves only npn13G2 nodes.

| Devices | Lane at fast | Lane at fast, after 1.5 ns | Power-up bench, worst corner |
| --- | --- | --- | --- |
| stage 1 pair (npn13G2) | 1.50 V | 1.38 V | 1.39 V (fast) |
| stage 2 pair (npn13G2V) | | | 1.86 V (fast) |
| dummy pair (npn13G2V) | | | 1.61 V (fast) |

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients:

| Devices | Rise | dtemp |
| --- | --- | --- |
| dummy pair xq5, xq6, calibration only | 12.9 K | 13 K |
| stage 2 pair xq3a to xq3d, xq4a to xq4d | 5.7 K | 5.5 K |
| stage 1 pair xq1a to xq1d, xq2a to xq2d | 4.8 K | 5 K |

The dummy pair is the hottest junction of the slice, 137.9 C at slow, but only while cal_zero is asserted.

## Supply current

| Corner | vdd current | Budget |
| --- | --- | --- |
| tt | 8.1 mA | 10 mA |
| slow-cold | 7.7 mA | 10 mA |
| fast-hot | 8.4 mA | 10 mA |

These exclude the 0.2 mA of the termination divider. The CTLE draws nothing from vddl at rest, and the boost switches' 3 kohm resistors carry no current.

## Resistor bodies

The kit's r3_cmc resistor model prints 'V(i2,c) voltage is greater than specified by vmax' (or V(i1,c)) for some rppd instances, among them xr1n here and the error slicer's load resistors, in decks that solve an operating point by gmin stepping (the front end, DC, clock and slicer search decks). The kit's res_rppd sets no vmax, so the model's default of 9.9e9 V applies, and it sets neither a breakdown voltage nor a junction to the substrate (vbv and isa keep their defaults of zero, which the model reads as none), only the body's capacitance to it. The lines therefore come from trial voltages of Newton iterations far outside any real circuit, not from a solution. An rppd body with 20 V to the substrate prints nothing, and in the lane and power-up decks no rppd body of the CTLE sits more than vdd (2.625 V at fast) above the substrate. The body of xr1n sits at 1.60 to 2.16 V (settled, slow to fast). So, as far as the kit's model tells, the bodies stand their voltage, and the model gives no limit to check against.

## Simulation at -40 C

At -40 C ngspice's junction limit for the kit's VBIC model sits at 0.69 V, below the 0.87 V of a conducting npn13G2 junction, and Newton iteration can then run away. The stage 1 pair is where this shows first. It stopped a search step of the slicer calibration bench at the fast corner and broke that bench's operating points after cal_zero is released, each time naming xq1a, while every CTLE node stayed within 7 mV of its operating point. With stage 1 alone at 27 C the same operating points all converge. The circuit is unchanged. The fix belongs to the decks, which need gear integration and must not solve a fresh operating point at -40 C. The slicer calibration bench has neither yet, so its runs at fast can still stop. The failure note "Calibration stops at the fast corner on the CTLE input pair" has the evidence and the runs.

## Runs

| Figure | Run |
| --- | --- |
| return loss, peaking and gains at tt, slow and fast | `signoff sim signoff/kakrx.toml ctle return_loss --corner tt`, `slow`, `fast`, schematic, self-heating off; crossed temperatures with `ctle --corner slow --at temp=-40` and `--corner fast --at temp=125`; the npn13G2 version in the same runs before the change |
| gain by boost code | a hand run of `benches/ctle.sp` at tt, sweeping the code |
| stack, power-up, current | `benches/blocks/ctle_stack.sp` by hand at slow-cold and fast-hot, both supply orders, and at tt; 60 fF estimates stand in for the summers there |
| Vce and Vbc at slow and fast with the full swing, cal_zero operating points | a deck of the termination, the CTLE, both summers and the bias block at tt, slow, fast, slow-cold and fast-hot (operating point, DC sweep of the whole transmitter swing, cal_zero at vddl), by hand |
| linearity | the DC sweep of the same deck at tt |
| worst Vce in the slice, main cursors | `signoff sim signoff/kakrx.toml lane --corner tt`, `slow`, `fast` with `-j 1`, and `power_up --corner tt`, `slow`, `fast`, schematic |
