# CTLE

The CTLE has two stages. Both pairs are built from four separately instanced npn13G2 a side, because the kit gives each instance its own area spread and the CTLE offset reaches every slicer untrimmed. The figures below were taken with single Nx=2 pairs. With four instances a side and self-heating off (selft=0), `signoff sim` gives a return loss of 14.86, 11.29 and 11.81 dB at tt, slow and fast, and 9.98 dB of peaking at slow. Stage 1 is an npn13G2 pair (four Nx=1 instances a side, 2 mA a side) with split lv tails, a 400 ohm rppd degeneration resistor between the emitters, and switched MIM capacitors from each emitter to ground. The boost code sets the capacitance at 75, 150 and 300 fF a side for boost0, boost1 and boost2, so code 7 puts the zero near 1.5 GHz. Each cap has its own sg13_lv_nmos switch to ground, sized with the cap so that its pole stays above 30 GHz. The switches see no 2.5 V node, so lv devices are enough. The loads are 125 ohm a side under a shared 75 ohm, which puts the stage 1 output near vdd - 0.55 V.

Stage 2 is a degenerated pair (four Nx=1 instances a side, 44 ohm a side) on 77 ohm loads, 4 mA in all, so its outputs rest at load level, vdd - 0.15 V. A dummy pair with its own loads on vdd shares the stage 2 inputs. Two sg13_hv_nmos switches connect the tail to either the main pair or the dummy pair. With cal_zero at vddl the dummy pair takes the whole current, the stage 2 loads carry none, and both outputs sit at vdd with zero differential (within 10 nV in simulation). The idle pair's emitters are held at vdd by a small hv PMOS, which leaves that pair with 0.4 to 0.7 V of reverse Vbe.

The switch gates swing from 0 to vdd, not to vddl. An hv NMOS with vddl on its gate passes only about 0.3 mA in a 100 um device, because its threshold is near 0.75 V. So cal_zero goes through an lv inverter, an hv cross-coupled level shifter and two hv inverters on vdd. With the gate at vdd, the on switch is in deep triode with about 0.15 V across it, and the lv tail below it sits at the stage 2 emitter level less that drop (0.65 V at slow-cold, 1.01 V at fast-hot).

## Response

The gain is pad to output, differential, at code 7 with the two summers (tap code 0, trim at mid-scale) as the load, and 30 fF estimates on the summer outputs for the error slicer and its dummy.

| Corner | DC gain | Gain at 5 GHz | Peaking at 5 GHz | Highest gain |
| --- | --- | --- | --- | --- |
| tt | -5.4 dB | 4.4 dB | 9.8 dB | 6.9 dB at 12.6 GHz |
| slow | -6.6 dB | 3.5 dB | 10.0 dB | 4.7 dB at 10.0 GHz |
| fast | -4.4 dB | 4.7 dB | 9.1 dB | 8.7 dB at 15.8 GHz |
| slow at -40 C | | | 10.5 dB | |
| fast at 125 C | | | 8.8 dB | |

The specification asks for at least 6 dB at code 7 at the slow corner. Referred to the source instead of the pads, the peaking is 0.1 to 0.15 dB lower, which is the roll-off of the pad capacitance.

| Code (tt) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain at 5 GHz (dB) | -4.05 | -2.31 | -0.73 | 0.64 | 1.79 | 2.79 | 3.64 | 4.37 |
| peaking (dB) | 1.4 | 3.1 | 4.7 | 6.1 | 7.2 | 8.2 | 9.1 | 9.8 |

The DC gain is -5.4 dB at every code. A full 800 mVppd input held at DC (0.77 V differential at the pads) comes out 5 % short of the small-signal line, so the CTLE is linear over the whole transmitter swing.

As an estimate of the main cursor, we took the channel's through S21 (14.0 dB at 5 GHz) with the CTLE response from the benches above and a 100 ps pulse of 0.4 V at the pads. This is a linear calculation, not a transient. It gives a main cursor of 170 mV at the CTLE output at tt, 155 mV at slow and 180 mV at fast, with the first post-cursor within 5 mV of zero. The latch input gets this times the summer gain.

## Stack

Figures at code 7 with cal_zero released. Steady state means the operating point and a DC sweep of the whole transmitter swing. Power-up means both supplies ramping in 1 ns, one 2 ns after the other, in both orders.

| Node | Slow-cold (2.375 V, -40 C) | Fast-hot (2.625 V, 125 C) |
| --- | --- | --- |
| inputs (centre tap) | 1.51 V | 1.67 V |
| stage 1 emitters, lv tails | 0.57 V | 0.89 V |
| stage 1 outputs | 1.80 V | 2.10 V |
| stage 2 lv tail | 0.65 V | 1.01 V |
| outputs | vdd - 0.162 V | vdd - 0.147 V |

| Limit | Slow-cold | Fast-hot | Where |
| --- | --- | --- | --- |
| Vce of a conducting device, steady state | 0.96 to 1.52 V | 0.92 to 1.50 V | stage 1 pair and stage 2 pair |
| Vce, power-up | up to 1.75 V | up to 1.65 V | stage 2 pair, vddl first |
| forward Vbc, steady state | 0.00 V | -0.11 V | stage 1 pair at full swing |
| forward Vbc, power-up | 0.34 V for 40 ps | 0.20 V | stage 1 pair as its tails turn on |
| reverse Vbe, steady state | 0.68 V | 0.64 V | idle pair |
| reverse Vbe, power-up | 0.85 V | 0.89 V | idle pair, vdd first |
| largest voltage across an lv device | 1.14 V | 1.26 V | boost switch gate (vddl) |

At rest every conducting HBT is below 1.4 V. Vce rises past 1.4 V only at the far ends of the input swing and during power-up, and then only on the stage 1 pair, whose bases are driven by the transmitter through the pads, and on the stage 2 pairs, whose bases are driven by the 125 ohm stage 1 loads. It never passes 2.0 V. The forward Vbc of 0.34 V at slow-cold lasts about 40 ps while the stage 1 tails come up, and the reverse Vbe during power-up stays 0.11 V under the 1.0 V limit at fast-hot. After either supply order the level shifter settles in the state that cal_zero sets.

### Self-heating

Junction rises at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and the dtemp that each device carries in the transients:

| Devices | Rise | dtemp |
| --- | --- | --- |
| dummy pair xq5, xq6, calibration only | 14.5 K | 14.5 K |
| stage 2 pair xq3a to xq3d, xq4a to xq4d | 6.6 K | 6.5 K |
| stage 1 pair xq1a to xq1d, xq2a to xq2d | 5.9 K | 6 K |

The dummy pair is the hottest junction of the slice, 139.5 C at slow, but only while cal_zero is asserted.

## Supply current

| Corner | vdd current | Budget |
| --- | --- | --- |
| tt | 8.1 mA | 10 mA |
| slow-cold | 7.8 mA | 10 mA |
| fast-hot | 8.4 mA | 10 mA |

These exclude the 0.2 mA of the termination divider. The CTLE draws nothing from vddl at rest.

## Simulation at -40 C

At -40 C ngspice's junction limit for the kit's VBIC model sits at 0.69 V, below the 0.87 V of a conducting npn13G2 junction, and Newton iteration can then run away. The stage 1 pair is where this shows first. It stopped a search step of the slicer calibration bench at the fast corner and broke that bench's operating points after cal_zero is released, each time naming xq1a, while every CTLE node stayed within 7 mV of its operating point. With stage 1 alone at 27 C the same operating points all converge. The circuit is unchanged. The fix belongs to the decks, which need gear integration and must not solve a fresh operating point at -40 C. The slicer calibration bench has neither yet, so its runs at fast can still stop. The failure note "Calibration stops at the fast corner on the CTLE input pair" has the evidence and the runs.

## Runs

| Figure | Run |
| --- | --- |
| return loss at tt, slow and fast, peaking of 9.98 dB at slow | `signoff sim signoff/kakrx.toml return_loss --corner tt, slow, fast` and `ctle --corner slow`, schematic, with self-heating off |
| peaking, gains at each corner | `benches/ctle.sp` through `signoff sim signoff/kakrx.toml ctle --corner tt, slow, fast`, schematic; crossed temperatures with `--at temp=-40` on slow and `--at temp=125` on fast |
| gain by boost code | a hand run of `benches/ctle.sp` at tt, sweeping the code |
| stack, power-up, current | `benches/blocks/ctle_stack.sp` by hand at slow-cold and fast-hot, both supply orders, and its operating point with cal_zero at vddl; 60 fF estimates stand in for the summers there |
| linearity | the DC sweep of `benches/blocks/ctle_stack.sp` at tt |
| main cursor | the AC data of the ctle runs with the channel model's S21, a linear estimate |
