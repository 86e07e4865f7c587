# Bias

The bias block turns the reference's 50 uA sink into vbn, the gate voltage of every tail in the lane. The reference pulls its current out of the iref pin through an hv PMOS diode on vdd (sg13_hv_pmos w=10u l=0.45u), and a mirror of two such devices feeds 100 uA into the reference stack at a node called top. From there it flows through an HBT diode (npn13G2v, Nx=1) into one diode-connected tail unit (sg13_lv_nmos w=2u l=0.5u), which sets a node called ref. An HBT follower three times the size of the diode (Nx=3) drives vbn, pulled down by three diode-connected units. The follower and the reference diode run at the same current density, so their Vbe cancel and vbn equals ref. Every tail is the same device as the reference unit, so a unit with its gate at vbn copies the reference current without any scaling, as in the first version of the block.

The follower gives vbn a source impedance of 64 to 121 ohm, against about 1.25 kohm for the diode alone. A diode-connected HBT on the follower's collector keeps its Vce near 1 V in steady state. vbn carries 2.4 pF of decoupling in the block. The follower's output looks inductive above a few hundred MHz, and without the decoupling an unloaded vbn would peak by 4 dB near 3 GHz.

## Power-up

Before vbn is up, no tail carries current and every tail drain sits about one Vbe below vdd. With vdd up and vbn at 0, the tails see up to 2.18 V at fast-hot, against 1.32 V for sg13_lv (see the failure note on tail drains, and the DC sweeps below). vbn must therefore rise with vdd, which the first block could not do, because 100 uA needs 140 to 230 ns to charge the tail gates and decoupling.

A start-up kick makes vbn follow the supply ramp. A 9.6 pF capacitor from vdd feeds an HBT diode into vbn, and its current charges the tail gates while vdd rises. A plain capacitor would land vbn 20 % high or low somewhere over the corners, because its charge follows vdd minus a Vbe while the final vbn follows a unit's Vgs. The kick node therefore has a clamp, an HBT diode into 500 diode-connected units, which takes the excess once the node passes about one Vbe above a unit's Vgs. vbn is then about 0.5 V at 0.4 ns into a 0.5 ns ramp and stops short of its final value, or 5 % past it at the fast corner, and the follower finishes from below. The kick stops short on purpose, because the follower can pull vbn up quickly but only the three pull-down units can pull it down.

An rppd of about 300 ohm discharges the kick node with a 3 ns time constant. After that the kick diode is reverse biased by vbn (0.61 to 0.77 V, under the 1.0 V BVEBO), so in steady state the capacitor carries no current, and vdd reaches vbn only through the diode's junction capacitance, tens of femtofarads against the picofarads on vbn. A 0.5 ns ramp draws about 40 mA from vdd for a fraction of a nanosecond, which is why the kick and clamp HBTs are Nx=8.

With a slow ramp the kick does little and the follower tracks the reference as it comes up. In the power-up bench the reference current ramps with the supplies, which is the harsher case for a slow ramp.

The mirror needs care in a fast ramp. vdd drags iref up through the PMOS gates, so the mirror is off at first, and only the reference's 50 uA pulls iref back down to one Vsg below vdd. The devices are therefore small (4.5 um2 of gate each), which brings vbn within 1 % of its value 1.83 ns into a 0.5 ns ramp at typical, as with the ideal source before. Devices of 40 um2 kept the mirror off for about 4 ns and let vbn sag while the kick's charge drained away. Capacitance from iref to ground does the opposite: it holds iref down while vdd rises, the mirror starts fully on, and the follower drives vbn past its value with only the pull-down units to bring it back. 50 fF more on iref put vbn 18 % high at slow, and with the 40 um2 devices 0.5 pF drove it to 1.22 V at typical (see the failure note on the mirror's start-up). The 0.5 ns ramps of the benches therefore assume the block's own 20 fF on iref. A real supply ramp of a microsecond or more couples under 3 uA per picofarad into iref, against the reference's 50 uA, so the route to the reference does not matter there.

## Interface

| Port | Direction | Description |
| --- | --- | --- |
| iref | in | 50 uA sunk by the reference's sg13_hv output; the block holds the pin at 1.30 to 1.78 V in operation and at 0.42 V or more from vdd = 1.5 V up |
| vbn | out | tail bias, 0.61 to 0.77 V over the corners |
| vdd | supply | 2.5 V, feeds the mirror, the follower and the kick |
| vddl | supply | unused |
| vss | ground | |

The reference's compliance and the supply order (vddl and the reference at value before vdd passes 1.5 V) are in Block interfaces, section Bias. The pin sits one hv PMOS Vsg below vdd, so the sink has more than a volt to spare in operation.

## Accuracy

The follower's base current is drawn from top, so the reference unit carries 0.15 to 1.3 % less than the mirror gives, the most at the slow corner where the HBT gain is lowest. The mirror's output sits at vdd minus the stack, 0.82 V across it at slow-cold and 1.31 V at fast-hot, while its diode sits at its own Vsg of 1.08 to 0.85 V. With the short channel, the copy runs about 1 % low at slow-cold and 2 % high at fast-hot. vbn is 4.1 mV lower than with the first block at slow and 3.8 mV higher at fast-hot, and the units follow.

| Corner | vbn, first block | vbn | Unit at 0.6 V, first block | Unit at 0.6 V | Unit at 0.3 V, first block | Unit at 0.3 V |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.6813 V | 0.6810 V | 98.3 uA | 98.2 uA | 87.8 uA | 87.7 uA |
| slow | 0.7760 V | 0.7719 V | 96.6 uA | 95.1 uA | 81.7 uA | 80.7 uA |
| fast | 0.6111 V | 0.6126 V | 99.7 uA | 100.6 uA | 90.3 uA | 91.1 uA |
| slow-cold (2.375 V, -40 C) | 0.7198 V | 0.7170 V | 97.5 uA | 96.0 uA | 88.6 uA | 87.2 uA |
| fast-hot (2.625 V, 125 C) | 0.6654 V | 0.6692 V | 98.6 uA | 100.0 uA | 83.3 uA | 84.3 uA |

The unit carries the reference current only with its drain at vbn. With its output conductance, the base current and the mirror, it runs 0.6 % high to 4.9 % low at 0.6 V and 9 to 19 % low at 0.3 V, which a block with a tail drain near 0.3 V must allow for. A mirror of 10 um by 0.9 um devices stays within 1.7 % of the first block's unit currents, but vbn then takes 3.6 to 5.8 ns to settle in the block bench, against 1.4 to 3.7 ns.

## Results

The block bench loads vbn with 750 tail units and ramps the supplies and the reference from zero in 0.5 ns. The reference is the interface's model, a 50 uA sink from iref to ground. For settling the unit drains are held at 0.5 V. For ripple they all step together by 100 mV at 5 GHz, which is much harsher than the lane, where a pair's common emitter node barely moves. A second copy of the block has no load on vbn at all. A 1 A AC current into vbn gives the source impedance, and any peak above its low-frequency value would mean ringing. The follower is not in a feedback loop, so this peak is the stability check, with and without the tail load.

| Corner | vbn | Unit at 0.6 V | Unit at 0.3 V | Supply current | Within 1 %, 750 units | Within 1 %, no load | Ripple | Impedance | Peak, 750 units | Peak, no load |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.6810 V | 98.2 uA | 87.7 uA | 450 uA | 2.42 ns | 1.63 ns | 10.9 mV | 85 ohm | 0 dB | 0.13 dB |
| slow | 0.7719 V | 95.1 uA | 80.7 uA | 446 uA | 3.70 ns | 2.28 ns | 12.5 mV | 121 ohm | 0 dB | 0.00 dB |
| fast | 0.6126 V | 100.6 uA | 91.1 uA | 454 uA | 1.40 ns | 1.19 ns | 10.9 mV | 64 ohm | 0 dB | 0.27 dB |
| slow-cold (2.375 V, -40 C) | 0.7170 V | 96.0 uA | 87.2 uA | 447 uA | 2.44 ns | 1.97 ns | 10.0 mV | 69 ohm | 0 dB | 0.30 dB |
| fast-hot (2.625 V, 125 C) | 0.6692 V | 100.0 uA | 84.3 uA | 456 uA | 1.64 ns | 1.71 ns | 13.9 mV | 109 ohm | 0 dB | 0.06 dB |

Settling is timed from the start of the ramp, and vbn never passes its final value by more than 1.3 uV in this bench. The pin iref sits at 1.52, 1.39, 1.69, 1.30 and 1.78 V in the same runs. The ripple is 1 to 3 mV more than with the first block's 9.6 pF, because the block now carries 2.4 pF.

## Power-up of the slice

The power-up bench runs the whole slice from zero: both supplies, the reference, the quiet transmitter's level at the pads and the common mode of the running 5 GHz bench clock all ramp together, with no bench switch on iref. It reports the largest voltage between any two terminals of any sg13_lv device of the slice (412 of them, the bias block's own included) over the whole run, and the time from the start of the ramp until vbn stays within 1 % of its value over the last nanosecond. The lane's reference ramps the same way, so the lane's vbn comes up as it does here.

With a 0.5 ns ramp, over 8 ns:

| Corner | Worst lv difference | Where | vbn at 0.4 ns | vbn within 1 % |
| --- | --- | --- | --- | --- |
| tt | 1.2186 V | error slicer, drain to gate, 0.94 ns | 0.52 V | 1.87 ns |
| slow | 1.1597 V | error slicer, drain to gate, 1.13 ns | 0.53 V | 3.33 ns |
| fast | 1.2770 V | error slicer, drain to gate, 0.84 ns | 0.50 V | 2.11 ns |
| slow-cold | 1.1818 V | cml2cmos, 8.0 ns | 0.50 V | 2.43 ns |
| fast-hot | 1.2803 V | error slicer, drain to gate, 0.82 ns | 0.53 V | 2.48 ns |

The tt, slow and fast rows are `signoff sim` runs of bench power_up with the summer at half impedance. With the reference source of the block before the mirror, and the summer before it, they gave the same worst differences within 2.1 mV and 1.83, 3.03 and 1.96 ns for vbn. The crossed corners are hand runs of the same deck before the summer changed. At fast-hot it stops at 0.52 ns with 'timestep too small' on the reference HBT, with the block before the mirror as well, so that run has reltol=1e-4 trtol=1 added to the gear option line.

With a 20 ns ramp, over 30 ns, from the block before the mirror (not run again):

| Corner | Worst lv difference | Where | Worst lv tail | vbn within 1 % |
| --- | --- | --- | --- | --- |
| tt | 1.213 V | cml2cmos, 29.8 ns | 0.97 V | 19.33 ns |
| slow | 1.150 V | cml2cmos, 20.3 ns | 0.90 V | 19.68 ns |
| fast | 1.276 V | cml2cmos, 21.7 ns | 1.09 V | 19.12 ns |
| slow-cold | 1.180 V | cml2cmos, 21.6 ns | 0.75 V | 19.07 ns |
| fast-hot | 1.269 V | cml2cmos, 29.3 ns | 1.22 V (divider follower, 20.0 ns) | 19.66 ns |

On the slow ramp vbn follows the reference current, which ramps with the supplies, so it comes within 1 % only near the end of the ramp.

### DC sweeps of vdd

After the ramp the same deck sweeps vdd from 1 V to the corner's value in 25 mV steps, at -40 C and at 125 C, once with the reference at its value and once without it. A sweep stands for a slow ramp, on which the kick does nothing, and the sweep without the reference for a reference that comes up late. vddl stays at its value, because the supply order has vddl and the reference up first, and the transmitter's level and the bench clock's common mode follow vdd as in the ramp. The bench clock is held in one state, and the bench transmitter has 70 ohm on padn against 50 ohm on padp, which gives the data path a sign of a fraction of a millivolt, so that its pairs do not sit exactly balanced. Below 1 V of vdd no node of the slice rises above vddl, which sweeps from 0 V without the reference confirmed at every corner and both temperatures, so the sweeps start at 1 V.

| Corner | Temperature | With the reference | Without the reference | First above 1.32 V without the reference |
| --- | --- | --- | --- | --- |
| tt (2.5 V) | -40 C | 1.200 V | 1.888 V | vdd = 1.900 V |
| tt | 125 C | 1.200 V | 2.096 V | vdd = 1.725 V |
| slow (2.375 V) | -40 C | 1.140 V | 1.790 V | vdd = 1.875 V |
| slow | 125 C | 1.140 V | 2.009 V | vdd = 1.675 V |
| fast (2.625 V) | -40 C | 1.260 V | 1.985 V | vdd = 1.900 V |
| fast | 125 C | 1.260 V | 2.182 V | vdd = 1.750 V |

With the reference, the largest difference is vddl itself, on a converter's inverter or a gate held at vddl against vss. Without it, the second divider's tails are first to pass 1.32 V and reach 2.18 V at fast and 125 C, with the first divider's tails at 2.15 V, the summers' at 2.14 V, the clock buffer's follower tails at 2.11 V, the error slicer's at 1.94 V and the CTLE's second tail at 1.85 V. The slice therefore needs the reference at value before vdd passes 1.5 V, 0.175 V below the lowest onset in the table, and from there the pin stays at 0.42 V or more (slow, 125 C), above the reference's 0.3 V of compliance. The sweeps at a crossed corner are those of its process, since the sweeps set their own temperature and keep vddl.

Without the reference the follower xqout, an npn13G2V, also passes its own 2.2 V vce_max near the top of the sweep at fast and 125 C: ngspice's check printed 2.215 to 2.364 V for it in the sweep log of the CI run on commit afb0755. The supply order rules that state out as it does for the tails, and the power_up_vce row reads npn13G2 in the ramp only.

power_up_lv takes the worst of the ramp, both sweeps with the reference, and the sweeps without it up to vdd = 1.5 V. If the pin were below the compliance anywhere above 1.5 V, the sweep without the reference would count up to the point from which the compliance holds. At every corner the ramp sets the figure.

The sweeps add 21 to 35 CPU s a corner. Run one at a time on the shared machine, the whole bench took 58.0, 65.2 and 96.3 CPU s at tt, slow and fast, of which the ramp took 37.0, 37.4 and 61.8. The sweeps run after a reset, on the default solver, with rshunt=1e12, for the reasons in the failure notes on the DC sweeps.

## Stack and supply current

The supply current is 446 to 456 uA from vdd, the reference's own 50 uA included, against a budget of 0.5 mA. The mirror's diode carries the reference's 50 uA, the stack 100 uA and the follower 300 uA, and the kick takes none in steady state. A 1:1 mirror of a 100 uA reference would have put the block at 500 uA.

| Device | Worst | Where |
| --- | --- | --- |
| follower HBT (npn13G2v), Vce in steady state | 0.82 to 1.31 V | slow-cold to fast-hot |
| follower HBT, Vce during power-up | 1.49 V | fast-hot, 0.5 ns ramp, block bench |
| mirror output (sg13_hv_pmos), Vsd | 0.82 to 1.31 V in steady state, 1.62 V during power-up | slow-cold to fast-hot, fast |
| kick diode, reverse Vbe in steady state | 0.77 V | slow, equal to vbn |
| reference, drop and clamp HBTs | diode-connected, Vce = Vbe | |
| sg13_lv units of the block | inside the slice figures above | |

The follower's Vce passes 1.4 V only briefly while vdd is up and vbn is still rising, which is why it is an npn13G2v (BVCEO 2.2 V). Its base is the reference stack, a high impedance during power-up, so an npn13G2 would not be allowed there.

The HBTs rise 0.6 K at most at slow with the kit's self-heating on, from `make junction` (Block interfaces, section Self-heating), and carry no dtemp.

The bias block holds npn13G2V only (BVCEO 2.2 V), which the safe-operating-area rows on npn13G2 leave out. Read from the power-up bench's waveforms at tt, slow and fast, the highest Vce is 1.33 V on the follower xqout and 1.00 V on the clamp xqclamp, both at fast, and ngspice's check prints no line for them (`signoff sim signoff/kakrx.toml power_up --corner tt`, `slow` and `fast`, schematic).

## Runs

Every figure comes from the schematic; nothing is drawn yet. The decks were run by hand with ngspice, with the corner's model sections, supplies and temperature in place of the deck's typical ones (slow-cold and fast-hot are the ss and ff sections with the wcs and bcs ones at -40 C and 125 C). No mismatch was run.

| Figures | Run |
| --- | --- |
| block results, stack, supply current | `benches/blocks/bias.sp` at tt, slow, fast, slow-cold and fast-hot, with the headers of `kakrx.crossed` |
| accuracy against the first block | an operating point of the first block (as committed before the follower) and the follower block side by side, with the same probe units, at the five corners; the mirror's columns are the block bench's probe units |
| mirror sizes, start-up and accuracy | the block bench at the five corners with 10 um by 0.9 um devices, and the slice's power-up bench at tt and slow with 40 um by 1 um and 20 um by 0.5 um devices and with 40 fF to 0.5 pF from iref to ground |
| power-up of the slice, 0.5 ns ramp, and DC sweeps | `signoff sim signoff/kakrx.toml power_up` at tt, slow and fast; `benches/power_up.sp` by hand at slow-cold and fast-hot with the headers of `kakrx.crossed`, reltol=1e-4 trtol=1 at fast-hot; `python -m kakrx.power_up` on each folder |
| sweeps from 0 V | the DC sweeps without the reference from 0 V, by hand, at tt, slow and fast, -40 C and 125 C, with the reference as well at fast, before the cells carried dtemp |
| power-up of the slice, 20 ns ramp | `benches/power_up.sp` with ramp=20n stop=30n, a 2 ps maximum step and reltol=1e-4 trtol=1 added to the gear option line, at the five corners with the block before the mirror |
| decoupling without which vbn peaks | the block bench at tt with 0.04 and 0.6 pF in place of 2.4 pF, before the clamp was added |
| failure notes on the kick, kick current | a scratch ramp deck (the block with 500 or 750 load units, drains held still), which is not kept, and the power-up bench at the corners named in each note |

A 100 ns ramp was not run, because one run of the slice costs 12 to 16 CPU seconds per simulated nanosecond. The lane ran at tt with this block (`signoff sim signoff/kakrx.toml lane --corner tt`), with the cells that carry dtemp and the mended CTLE and converter: no data or retimed error bit wrong at -28 dB or -22 dB, the schematic eye 333.9 mV, 15.46 pJ a bit, the model agreement 4.38 %, the error threshold row 1.56 mV and the worst npn13G2 Vce 1.438 V. Before those cells came in, the lane with this block gave 325.8 mV of eye against 324.7 mV with the block before the mirror, and 15.47 pJ against 15.40 pJ. The lane at slow and fast and the slicer bench were not run with it.
