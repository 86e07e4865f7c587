# Bias

The bias block turns the bench's 100 uA reference into vbn, the gate voltage of every tail in the lane. The reference flows through an HBT diode (npn13G2v, Nx=1) into one diode-connected tail unit (sg13_lv_nmos w=2u l=0.5u), which sets a node called ref. An HBT follower three times the size of the diode (Nx=3) drives vbn, pulled down by three diode-connected units. The follower and the reference diode run at the same current density, so their Vbe cancel and vbn equals ref. Every tail is the same device as the reference unit, so a unit with its gate at vbn copies the reference current without any scaling, as in the first version of the block.

The follower gives vbn a source impedance of 64 to 121 ohm, against about 1.25 kohm for the diode alone. A diode-connected HBT on the follower's collector keeps its Vce near 1 V in steady state. vbn carries 2.4 pF of decoupling in the block. The follower's output looks inductive above a few hundred MHz, and without the decoupling an unloaded vbn would peak by 4 dB near 3 GHz.

## Power-up

Before vbn is up, no tail carries current and every tail drain sits about one Vbe below vdd. With vdd up and vbn at 0, the summer and error slicer tails would see 2.18 V at fast-hot, against 1.32 V for sg13_lv (see the failure note on tail drains). vbn must therefore rise with vdd, which the first block could not do, because 100 uA needs 140 to 230 ns to charge the tail gates and decoupling.

A start-up kick makes vbn follow the supply ramp. A 9.6 pF capacitor from vdd feeds an HBT diode into vbn, and its current charges the tail gates while vdd rises. A plain capacitor would land vbn 20 % high or low somewhere over the corners, because its charge follows vdd minus a Vbe while the final vbn follows a unit's Vgs. The kick node therefore has a clamp, an HBT diode into 500 diode-connected units, which takes the excess once the node passes about one Vbe above a unit's Vgs. vbn is then about 0.5 V at 0.4 ns into a 0.5 ns ramp and stops short of its final value, or 5 % past it at the fast corner, and the follower finishes from below. The kick stops short on purpose, because the follower can pull vbn up quickly but only the three pull-down units can pull it down.

An rppd of about 300 ohm discharges the kick node with a 3 ns time constant. After that the kick diode is reverse biased by vbn (0.61 to 0.77 V, under the 1.0 V BVEBO), so in steady state the capacitor carries no current, and vdd reaches vbn only through the diode's junction capacitance, tens of femtofarads against the picofarads on vbn. A 0.5 ns ramp draws about 40 mA from vdd for a fraction of a nanosecond, which is why the kick and clamp HBTs are Nx=8.

With a slow ramp the kick does little and the follower tracks the reference as it comes up. In the power-up bench the reference current ramps with the supplies, which is the harsher case for a slow ramp.

## Interface

| Port | Direction | Description |
| --- | --- | --- |
| iref | in | 100 uA reference current; the pin sits at 1.31 to 1.55 V |
| vbn | out | tail bias, 0.61 to 0.77 V over the corners |
| vdd | supply | 2.5 V, feeds the follower and the kick |
| vddl | supply | unused |
| vss | ground | |

Note that iref now sits one Vbe above the reference unit, up to 1.55 V at slow-cold, which is above vddl. The lane's ideal 100 uA source has the compliance, but a real reference would have to be fed from vdd.

## Accuracy

The follower's base current is drawn from iref, so the reference unit carries 0.15 to 1.3 % less than 100 uA, the most at the slow corner where the HBT gain is lowest. vbn is 0.3 to 3.5 mV lower than with the first block, and the units follow.

| Corner | vbn, first block | vbn | Unit at 0.6 V, first block | Unit at 0.6 V | Unit at 0.3 V, first block | Unit at 0.3 V |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.6813 V | 0.6803 V | 98.3 uA | 97.8 uA | 87.8 uA | 87.4 uA |
| slow | 0.7760 V | 0.7725 V | 96.6 uA | 95.4 uA | 81.7 uA | 80.8 uA |
| fast | 0.6111 V | 0.6109 V | 99.7 uA | 99.6 uA | 90.3 uA | 90.2 uA |
| slow-cold (2.375 V, -40 C) | 0.7198 V | 0.7190 V | 97.5 uA | 97.0 uA | 88.6 uA | 88.2 uA |
| fast-hot (2.625 V, 125 C) | 0.6654 V | 0.6644 V | 98.6 uA | 98.2 uA | 83.3 uA | 83.0 uA |

The unit carries the reference current only with its drain at vbn. With its output conductance and the base current, it runs 0.4 to 4.6 % low at 0.6 V and 10 to 19 % low at 0.3 V, which a block with a tail drain near 0.3 V must allow for.

## Results

The block bench loads vbn with 750 tail units and ramps the supplies and the reference from zero in 0.5 ns. For settling the unit drains are held at 0.5 V. For ripple they all step together by 100 mV at 5 GHz, which is much harsher than the lane, where a pair's common emitter node barely moves. A second copy of the block has no load on vbn at all. A 1 A AC current into vbn gives the source impedance, and any peak above its low-frequency value would mean ringing. The follower is not in a feedback loop, so this peak is the stability check, with and without the tail load.

| Corner | vbn | Unit at 0.6 V | Unit at 0.3 V | Supply current | Within 1 %, 750 units | Within 1 %, no load | Ripple | Impedance | Peak, 750 units | Peak, no load |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.6803 V | 97.8 uA | 87.4 uA | 399 uA | 2.41 ns | 1.67 ns | 10.9 mV | 85 ohm | 0 dB | 0.13 dB |
| slow | 0.7725 V | 95.4 uA | 80.8 uA | 397 uA | 3.48 ns | 2.06 ns | 12.1 mV | 121 ohm | 0 dB | 0.00 dB |
| fast | 0.6109 V | 99.6 uA | 90.2 uA | 400 uA | 1.86 ns | 1.13 ns | 10.8 mV | 64 ohm | 0 dB | 0.28 dB |
| slow-cold (2.375 V, -40 C) | 0.7190 V | 97.0 uA | 88.2 uA | 402 uA | 2.12 ns | 1.74 ns | 10.0 mV | 68 ohm | 0 dB | 0.33 dB |
| fast-hot (2.625 V, 125 C) | 0.6644 V | 98.2 uA | 83.0 uA | 399 uA | 2.96 ns | 1.72 ns | 13.4 mV | 111 ohm | 0 dB | 0.04 dB |

Settling is timed from the start of the ramp, and vbn never passes its final value by more than 1.4 uV in this bench. The ripple is 1 to 3 mV more than with the first block's 9.6 pF, because the block now carries 2.4 pF.

## Power-up of the slice

The power-up bench runs the whole slice from zero: both supplies, the reference current, the quiet transmitter's level at the pads and the common mode of the running 5 GHz bench clock all ramp together, with no bench switch on iref. It reports the largest voltage between any two terminals of any sg13_lv device of the slice (353 of them, the bias block's own included) over the whole run, and the time from the start of the ramp until vbn stays within 1 % of its value over the last nanosecond. Note that the reference current ramps with the supplies here, while the lane's ideal source gives 100 uA from the start, so the lane's vbn comes up no later than this.

With a 0.5 ns ramp, over 8 ns:

| Corner | Worst lv difference | Where | Worst lv tail | vbn at 0.4 ns | vbn within 1 % |
| --- | --- | --- | --- | --- | --- |
| tt | 1.217 V | cml2cmos, 2.2 ns | 1.00 V | 0.51 V | 1.92 ns |
| slow | 1.152 V | cml2cmos, 3.8 ns | 1.06 V (summer, 0.5 ns) | 0.53 V | 3.13 ns |
| fast | 1.276 V | cml2cmos, 3.9 ns | 1.09 V | 0.50 V | 1.81 ns |
| slow-cold | 1.163 V | cml2cmos, 5.4 ns | 0.99 V (summer, 0.46 ns) | 0.50 V | 2.13 ns |
| fast-hot | 1.271 V | cml2cmos, 1.8 ns | 1.23 V (divider follower, 1.6 ns) | 0.53 V | 0.50 ns |

With a 20 ns ramp, over 30 ns:

| Corner | Worst lv difference | Where | Worst lv tail | vbn within 1 % |
| --- | --- | --- | --- | --- |
| tt | 1.213 V | cml2cmos, 29.8 ns | 0.97 V | 19.33 ns |
| slow | 1.150 V | cml2cmos, 20.3 ns | 0.90 V | 19.68 ns |
| fast | 1.276 V | cml2cmos, 21.7 ns | 1.09 V | 19.12 ns |
| slow-cold | 1.180 V | cml2cmos, 21.6 ns | 0.75 V | 19.07 ns |
| fast-hot | 1.269 V | cml2cmos, 29.3 ns | 1.22 V (divider follower, 20.0 ns) | 19.66 ns |

On the slow ramp vbn follows the reference current, which ramps with the supplies, so it comes within 1 % only near the end of the ramp. The 0.5 ns rows were run before the bench's tolerances were tightened (see the failure note on the 20 ns run), with gear and the default reltol. Rerun with the committed deck, tt gave the same worst difference and 1.86 ns instead of 1.92 ns for vbn, and the tt run with a 20 ns ramp gave the same figures with both settings.

The sign-off deck now runs the 0.5 ns ramp with gear at default tolerances and a 5 ps maximum step. In `signoff sim` runs of bench power_up it gave 1.2216, 1.1606 and 1.2789 V of worst lv difference at tt, slow and fast, with vbn settled at 1.528, 3.031 and 1.990 ns, against 1.2216, 1.1607 and 1.2792 V and 1.527, 3.030 and 1.995 ns with reltol=1e-4, trtol=1 and a 2 ps step (the last CI sign-off run). One run costs about a third of the CPU time (78 s at tt on an idle core).

Every sg13_lv device stays under 1.32 V at every corner and with both ramps. The worst difference is in the cml2cmos converters on vddl, after vbn has settled, so it belongs to that block's switching and not to power-up. With vbn held at 0 the tails would see 1.6 to 2.2 V (see the failure note on tail drains).

## Stack and supply current

The supply current is 397 to 402 uA, the reference included, against a budget of 0.5 mA. The follower takes 300 uA from vdd and the kick takes none in steady state.

| Device | Worst | Where |
| --- | --- | --- |
| follower HBT (npn13G2v), Vce in steady state | 0.82 to 1.31 V | slow-cold to fast-hot |
| follower HBT, Vce during power-up | 1.52 V | fast-hot, 0.5 ns ramp |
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
| block results, stack, supply current | `benches/blocks/bias.sp` at tt, slow, fast, slow-cold and fast-hot |
| accuracy against the first block | an operating point of the first block (as committed before the follower) and this one side by side, with the same probe units, at the five corners |
| power-up of the slice, 0.5 ns ramp | `benches/power_up.sp` with ramp=0.5n stop=8n at the five corners, measured by `python -m kakrx.power_up` on the run's folder; the deck then had gear with default tolerances |
| power-up of the slice, 20 ns ramp | the same with ramp=20n stop=30n, a 2 ps maximum step and reltol=1e-4 trtol=1 added to the gear option line, which the 0.5 ns sign-off ramp does not need |
| decoupling without which vbn peaks | the block bench at tt with 0.04 and 0.6 pF in place of 2.4 pF, before the clamp was added |
| failure notes on the kick, kick current | a scratch ramp deck (the block with 500 or 750 load units, drains held still), which is not kept, and the power-up bench at the corners named in each note |

A 100 ns ramp was not run, because one run of the slice costs 12 to 16 CPU seconds per simulated nanosecond. The lane itself was not run with this block.
