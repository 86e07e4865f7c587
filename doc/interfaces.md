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

The order comes from the tails. Without the reference no tail carries current, and every tail drain follows vdd about one Vbe below it. In DC sweeps of the whole slice the first sg13_lv device passes 1.32 V at vdd = 1.70 V (slow, 125 C), and at fast with vdd at 2.625 V and 125 C the second divider's and the summers' tails see 2.18 V. With the reference at value, the largest difference on any sg13_lv device is vddl itself, within 1 mV, at any vdd from 1 V up, at -40 C and at 125 C, and from vdd = 1.5 V up the block holds `iref` at 0.42 V or more, so the compliance holds there. The order leaves 0.2 V before the first overstress. The power-up bench checks both cases at every corner (Bias, section Power-up of the slice).

Every bench that runs the bias block models the reference as `biref iref 0 i=50u*tanh(v(iref)/0.1)`, a sink whose current is within 0.5 % of 50 uA from 0.3 V up and falls to zero at 0 V, so no deck draws more from it than a real output could give. The lane script writes the same line (`kakrx.lane.reference_source`). The capacitance of the reference's route to the pin is harmless for a real supply ramp of a microsecond or more, where it draws under 3 uA per picofarad, but the benches' 0.5 ns ramp assumes the block's own 20 fF wire estimate (Bias, section Power-up).

One tail unit is an `sg13_lv_nmos w=2u l=0.5u` with its gate at vbn, which carries 100 uA at typical with 0.3 V or more across it. A block sets a tail with `m=` (30 units for a 3 mA tail). A block bench that runs without the bias block makes vbn the same way: 100 uA from vddl into a diode-connected unit, whose gate sits at 0.61 to 0.77 V.

## Signal levels

| Level | Where | Common mode | Swing |
| --- | --- | --- | --- |
| load level | every data port, analog and logic, and the divider outputs | about vdd - 0.15 V, high level at vdd | 250 to 350 mV single-ended for logic |
| clock level | clock ports (`clkp clkn`) | one emitter follower below load level, about 1.5 V at typical | as load level |
| pad | termination and CTLE input | set by the termination's centre tap | 800 mVppd at the transmitter |
| control | code bits, `cal_zero` | 0 or vddl, static | |

Every clock input takes clock level. The clock buffer and both dividers drive clock level from their own emitter followers. A converter (cml2cmos) takes load level or clock level.

Bus bits are separate ports, most significant first (`tap5 ... tap0`). A bit is on at vddl.

## Ports and behaviour

| Block | Ports before `vdd vddl vss` | Behaviour |
| --- | --- | --- |
| termination | padp padn vcm | 100 ohm of rsil from padp to padn, centre tap vcm decoupled and biased for the CTLE input, ESD diodes and the pad capacitance estimate on each pad |
| bias | iref vbn | see Bias |
| ctle | inp inn outp outn boost2 boost1 boost0 cal_zero vbn | inputs at the pads; boost code 7 is the top setting; with cal_zero at vddl both outputs sit at vdd with zero differential |
| summer | inp inn hp hn outp outn tap5..tap0 trim5..trim0 vbn | out = A (in) - h (hp - hn), with h set by the tap code; each trim unit sinks its current from the outn node and a fixed 32 units sink from outp, so outp - outn rises with the trim code and code 32 is balanced |
| data_latch | dp dn clkp clkn qp qn vbn | transparent while clkp is above clkn, holds while it is below |
| flop | dp dn clkp clkn qp qn vbn | the same latch behaviour, the second latch after a data latch (the lane swaps its clock) |
| error_slicer | dp dn clkp clkn qp qn trim5..trim0 level5..level0 vbn | qp high when dp - dn is above the level threshold, sampled at the falling edge of clkp, through a replica-delayed clock and a second latch; trim as in the summer, level current raises the threshold |
| retimer | dp dn clkp clkn qp qn vbn | CML flip-flop, output changes after the rising edge of clkp |
| demux2 | dp dn clkp clkn q0p q0n q1p q1n vbn | on each rising edge of clkp both outputs change; q1 holds the bit at d just before that edge, q0 the bit before it (q0 is the earlier bit) |
| divider | clkp clkn ip in qp qn vbn | divide by two, no reset; ip/in from the master latch and qp/qn from the slave latch, a quarter output period apart |
| clock_buffer | clkinp clkinn clkp clkn vbn | 100 ohm differential input to the bench source, drives the 5 GHz latches and the first divider |
| cml2cmos | inp inn out vbn | out at vddl when inp is above inn, rail to rail on vddl |

The slice's outputs d0 to d7 are in time order, d0 the earliest received. All eight change together, about 200 ps after the rising edge of clk1g25 at typical. The capture stage takes them 400 ps later, on the falling edge of clk1g25 through its own inverting clock driver, which stores the same groups as the rising edge would, with the driver's 130 to 250 ps of delay kept out of the data edges.

## Loads and parasitics

A block file carries its own wire-load estimates as plain capacitors named `cw...` on its internal and output nets, stated as estimates in the file. Junction areas come from the kit models (as and ad left at 0 are computed). A block bench loads each output with the block that follows it in the lane.

## Self-heating

Every npn13G2 instance sets `selft=0`, which takes the kit's self-heating network out of the model. With it in, ngspice stopped with 'timestep too small' after the thermal node's limiter received NaN, in the lane deck's start-up and in most samples of the slicer bench. No device of the lane dissipates more than a few milliwatts, so the junctions would warm by a few kelvin, and matched pairs warm alike. Most figures in the block notes were taken before the switch, with self-heating on; the lane and sign-off figures in the README were taken with it off.
