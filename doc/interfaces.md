# Block interfaces

Every block of the lane is one subcircuit in `cells/NAME.spice`, and every block obeys the same conventions, so blocks can be designed apart and joined in `benches/rx_slice.spice` without glue.

## Supplies and bulk

| Net | Value | Use |
| --- | --- | --- |
| vdd | 2.5 V (param `vdd`) | npn13G2 data path, loads, sg13_hv devices |
| vddl | 1.2 V (param `vddl`) | sg13_lv bias, DAC switches, CMOS outputs |
| vss | 0 V | ground, npn13G2 substrate (bn), NMOS bulk |

Every subcircuit ends its port list with `vdd vddl vss`, whether or not it uses all three. The bulk of an sg13_lv_pmos goes to vddl and of an sg13_hv_pmos to vdd. An sg13_lv device never sees more than 1.32 V across any two terminals, so it sits behind an sg13_hv cascode (gate at vddl is the usual choice) wherever it meets a 2.5 V node.

## Bias

The bias block makes `vbn` from a reference current that the chip's reference block sinks: an sg13_hv NMOS output pulls 50 uA out of the `iref` pin to vss. Inside the block an hv PMOS diode on vdd carries that current and a mirror feeds twice it, 100 uA, into the reference stack. We take the reference as a sink because a SerDes macro usually takes its bias currents from one shared bandgap block on the core supply, and a sink referred to the ground that every domain shares serves a lane on any supply, while its hv output stands the 2.5 V that the pin can see.

| Reference | Value |
| --- | --- |
| Current | 50 uA, sunk from `iref` to vss |
| Compliance | within 1 % of its value with 0.3 V or more on `iref` |
| `iref` in operation | 1.30 to 1.78 V (vdd minus the PMOS diode's Vsg), set by the block |
| Supply order | vddl and the reference at value before vdd passes 1.5 V |

The order comes from the tails. Without the reference no tail carries current, and every tail drain follows vdd about one Vbe below it. In DC sweeps of the whole slice the first sg13_lv device passes 1.32 V at vdd = 1.675 V (slow, 125 C), and at fast with vdd at 2.625 V and 125 C the dividers' and the summers' tails see 2.14 to 2.18 V. With the reference at value, the largest difference on any sg13_lv device is vddl itself, within 1 mV, at any vdd from 1 V up, at -40 C and at 125 C, and from vdd = 1.5 V up the block holds `iref` at 0.42 V or more, so the compliance holds there. The order leaves 0.175 V before the first overstress. The power-up bench checks both cases at every corner (Bias, section Power-up of the slice).

Every bench that runs the bias block models the reference as `biref iref 0 i=50u*tanh(v(iref)/0.1)`, a sink whose current is within 0.5 % of 50 uA from 0.3 V up and falls to zero at 0 V, so no deck draws more from it than a real output could give. The lane and junction scripts write the same line (`kakrx.lane.reference_source`). The capacitance of the reference's route to the pin is harmless for a real supply ramp of a microsecond or more, where it draws under 3 uA per picofarad, but the benches' 0.5 ns ramp assumes the block's own 20 fF wire estimate (Bias, section Power-up).

One tail unit is an `sg13_lv_nmos w=2u l=0.5u` with its gate at vbn, which carries 100 uA at typical with 0.3 V or more across it. A block sets a tail with `m=` (30 units for a 3 mA tail). A block bench that runs without the bias block makes vbn the same way: 100 uA from vddl into a diode-connected unit, whose gate sits at 0.61 to 0.77 V.

## Signal levels

| Level | Where | Common mode | Swing |
| --- | --- | --- | --- |
| load level | every data port, analog and logic, and the divider outputs | about vdd - 0.15 V, high level at vdd | 250 to 350 mV single-ended for logic |
| clock level | clock ports (`clkp clkn`) | one emitter follower below load level, about 1.5 V at typical | as load level |
| pad | termination and CTLE input | set by the termination's centre tap | 800 mVppd at the transmitter |
| control | code bits, `cal_zero` | 0 or vddl, static | |

Every clock input takes clock level. The clock buffer and both dividers drive clock level from their own emitter followers. A converter (cml2cmos) takes load level only, because behind a clock-level input its pair carries its whole tail at about 1.5 V of Vce. The clk1g25 converter therefore takes the second divider's master collectors.

Bus bits are separate ports, most significant first (`tap5 ... tap0`). A bit is on at vddl.

## Ports and behaviour

| Block | Ports before `vdd vddl vss` | Behaviour |
| --- | --- | --- |
| termination | padp padn vcm | 100 ohm of rsil from padp to padn, centre tap vcm decoupled and biased for the CTLE input, ESD diodes and the pad capacitance estimate on each pad |
| bias | iref vbn | see Bias |
| ctle | inp inn outp outn boost2 boost1 boost0 cal_zero vbn | inputs at the pads; boost code 7 is the top setting; with cal_zero at vddl both outputs sit at vdd with zero differential |
| summer | inp inn hp hn outp outn tap5..tap0 trim5..trim0 vbn | out = A (in) - h (hp - hn), with h set by the tap code; each trim step sinks its current from the outn node and a fixed branch of 32 steps sinks from outp, so outp - outn rises with the trim code and code 32 is balanced |
| data_latch | dp dn clkp clkn qp qn vbn | transparent while clkp is above clkn, holds while it is below |
| flop | dp dn clkp clkn qp qn vbn | the same latch behaviour, the second latch after a data latch (the lane swaps its clock) |
| error_slicer | dp dn clkp clkn qp qn trim5..trim0 level5..level0 vbn | qp high when dp - dn is above the level threshold, sampled at the falling edge of clkp, through a replica-delayed clock and a second latch; trim as in the summer, level current raises the threshold |
| retimer | dp dn clkp clkn qp qn vbn | CML flip-flop, output changes after the rising edge of clkp |
| demux2 | dp dn clkp clkn q0p q0n q1p q1n vbn | on each rising edge of clkp both outputs change; q1 holds the bit at d just before that edge, q0 the bit before it (q0 is the earlier bit) |
| divider | clkp clkn ip in qp qn masterp mastern vbn | divide by two, no reset; ip/in from the master latch and qp/qn from the slave latch, a quarter output period apart, both at clock level; masterp/mastern are the master's collectors at load level |
| clock_buffer | clkinp clkinn clkp clkn vbn | 100 ohm differential input to the bench source, drives the 5 GHz latches and the first divider |
| cml2cmos | inp inn out vbn | out at vddl when inp is above inn, rail to rail on vddl |

The slice's outputs d0 to d7 are in time order, d0 the earliest received. All eight change together, about 200 ps after the rising edge of clk1g25 at typical. The capture stage takes them 400 ps later, on the falling edge of clk1g25 through its own inverting clock driver, which stores the same groups as the rising edge would, with the driver's 130 to 250 ps of delay kept out of the data edges.

## Loads and parasitics

A block file carries its own wire-load estimates as plain capacitors named `cw...` on its internal and output nets, stated as estimates in the file. Junction areas come from the kit models (as and ad left at 0 are computed). A block bench loads each output with the block that follows it in the lane.

## Self-heating

Transients run with the kit's self-heating network out of the model: every npn13G2 instance sets `selft=0`. With it in, ngspice stopped with 'timestep too small' after the thermal node's limiter received NaN, in the lane deck's start-up and in most samples of the slicer bench. An operating point with `selft=1` does converge, so we take each junction's rise from one and give it back as a fixed rise. Every instance that rises more than 2 K carries that rise as the kit's `dtemp` on its instance line, rounded to 0.5 K. The slice then runs at the temperature it would reach, while the transient never sees the thermal node.

The rises come from `make junction` (kakrx/junction.py), which runs operating points of the whole slice at slow (ss, wcs, 2.375 V, 1.14 V, 125 C), with the sign-off's corner sections, `selft=1` on every HBT and any dtemp taken off. The bench sources are those of the lane deck held still: the pads at the centre tap's common mode with no differential, the bench clock held in one state and the reference sink of section Bias. It runs three states, one ngspice at a time:

| State | Clock | cal_zero | Tap | Level | Trims (even, odd, error) |
| --- | --- | --- | --- | --- | --- |
| operation | clkinp low | 0 | 63 | 40 | 31, 31, 32 |
| operation, clock inverted | clkinp high | 0 | 63 | 40 | 31, 31, 32 |
| calibration | clkinp low | 1 | 0 | 0 | 31, 31, 32 |

Tap code 63 gives the h1 pairs their largest current. The level and trims are the lane's own codes at slow. Calibration is where the CTLE's dummy pair carries the stage 2 current. A device's rise is the voltage of its thermal node, and the script checks it against the device's dissipation times the thermal resistance in the kit's model card (3260 K/W times (4/Nx)^0.9 for npn13G2, so 11.4 kK/W at Nx=1). They agree within 0.01 K.

Each cell takes the largest rise over its uses in the slice and the three states (both summers, both latches, both flops, six demux2, both dividers). The devices of a cell that share an emitter node switch one tail between them, so in operation each carries it part of the time, and they take the larger rise of the group. A dtemp that differed across a matched pair would act as an offset of about 0.9 mV per kelvin. The operating point holds the clock still, so a clock pair device's figure is its rise while it carries the whole tail. Its thermal time constant in the model is about 5 ns, so under the 5 GHz clock it settles near half of that, and these dtemp values err hot. With the clock held, both dividers rest at their balanced point, where each side of a pair carries half its tail.

| Cell | Devices | Largest rise | dtemp |
| --- | --- | --- | --- |
| clock_buffer | followers xqfp, xqfn | 11.0 K | 11 K |
| clock_buffer | input pair xqip, xqin | 8.8 K | 9 K |
| ctle | dummy pair xq5, xq6 (calibration only) | 12.9 K | 13 K |
| ctle | stage 2 pair xq3a to xq3d, xq4a to xq4d | 5.7 K | 5.5 K |
| ctle | stage 1 pair xq1a to xq1d, xq2a to xq2d | 4.8 K | 5 K |
| data_latch | clock pair xqcp, xqcn | 7.7 K | 7.5 K |
| data_latch | data pair xqdp1 to xqdp4, xqdn1 to xqdn4 | 5.4 K | 5.5 K |
| data_latch | regeneration pair xqlp, xqln | 5.0 K | 5 K |
| flop | every device | 6.5 K | 6.5 K |
| divider | followers xqfip, xqfin, xqfqp, xqfqn | 5.1 K | 5 K |
| divider | clock pairs xqmcp, xqmcn, xqscp, xqscn | 4.9 K | 5 K |
| divider | data and hold pairs (8 devices) | 3.0 K | 3 K |
| error_slicer | latch clock pairs xqacp1 to xqacp4, xqacn1 to xqacn4, xqbcp, xqbcn | 3.5 K | 3.5 K |
| error_slicer | replica diode xqrd | 3.4 K | 3.5 K |
| error_slicer | first latch pairs xqap1 to xqap4, xqan1 to xqan4, xqalp1 to xqalp4, xqaln1 to xqaln4 | 2.7 K | 2.5 K |
| error_slicer | second latch pairs xqbp, xqbn, xqblp, xqbln | 2.1 K | 2 K |
| error_slicer | clock replica pair xqrp1 to xqrp4, xqrn1 to xqrn4 | 2.1 K | 2 K |
| summer | h1 pair xqhp, xqhn (tap 63) | 6.2 K | 6 K |
| retimer | clock pairs xmqcd, xmqcl, xsqcd, xsqcl | 2.5 K | 2.5 K |
| demux2 | clock pairs of all five latches (10 devices) | 2.5 K | 2.5 K |

Every other HBT stays at 2 K or under and carries no dtemp: the summer's main pairs (2.0 K), the error slicer's input stage (1.4 K), the data and hold pairs of the retimer and demux2 (1.6 K), cml2cmos (0.4 K), the bias block (0.6 K) and the error replica (0.0 K). In operation the hottest junction is the clock buffer's follower at 136.0 C, and in calibration the CTLE's dummy pair at 137.9 C. The same run at fast (2.625 V, -40 C), made before the CTLE's stage 2 became npn13G2V and the summer's currents doubled, gave rises up to 3 K higher, 13.0 K on the clock buffer's followers, because the higher supply raises every Vce. The cells carry the slow figures at every corner, so at fast the junctions run up to 3 K warmer than the transients assume.

The same script runs the slice again with `selft=0`, from the self-heated solution, once with these dtemp values and once with none, and lets it settle for 2 ns. With the dtemp values no node lies more than 4.8 mV from the self-heated operating point, and without them 13.0 mV (the data latch tail). The dividers, the demux2, the retimer and the clk1g25 converter are left out of that comparison, because their latches leave the balanced point while the slice settles. Most figures in the block notes were taken with self-heating on, before the switch to `selft=0`.
