# Calibration stops at the fast corner on the CTLE input pair

At the fast corner (ff, 2.625 V, -40 C) the slicer calibration bench stopped with 'timestep too small' 207.5 ps into its first error-search step, naming the CTLE input device xq1a. That step run alone, with the same codes, stops at the same point every time in about 5 CPU s, so it could be taken apart by hand. All figures here come from the schematic.

## What it is not

The CTLE was quiet when the step stopped. Up to the stop no CTLE node had moved more than 7 mV from its operating point. The largest movements are the common-mode kick of each bench clock edge, which reaches the CTLE through vbn and the summers, and the same step rerun with a 0.5 ps step limit shows no ringing on any of these nodes.

| Node | Largest excursion before the stop |
| --- | --- |
| stage 1 emitters (e1p, e1n) | 0.7 mV |
| stage 1 outputs (s1p, s1n) | 5.4 mV |
| outputs (cp, cn), held at vdd by cal_zero | 6.3 mV |
| stage 2 tail (t2) | 5.1 mV |
| idle pair emitters (e2p, e2n) | 2.5 mV |
| steering gate of the idle pair (selm) | 1.6 mV |

So the stage does not oscillate and no node races. The steering gates sit at 0 V and vdd, the idle pair's emitters stay at vdd, no HBT is saturated (stage 1 Vbc is -0.41 V), and the idle pair has 0.54 V of reverse bias on both junctions. No node rests on leakage, because two different start-up paths of the operating point (direct Newton iteration, and gmin stepping alone) give the same CTLE node voltages to 1 uV.

## What it is

The stop is a Newton failure, and it stays one at every step size. Raising the transient iteration limit from 10 to 100 left the stop in place, and the step fell to 6e-24 s, where every capacitor holds its node, without converging. So the step length is not what fails, and once the iteration has gone wrong at that point no retry recovers. Any change to the numerical path lets this particular step through (a 1 ps step limit, reltol=1e-4, gear integration, no rshunt), which is why the stop looks random from run to run.

The same devices also break the bench's operating points. After cal_zero is released, the operating point at the second ramp centre failed at fast under gmin stepping, source stepping and the transient operating point, again naming xq1a. Its last node voltages were all NaN, and the first NaN came out of the PSP MOSFET model during the transient operating point, after the iterate had run away. Chained operating points show where it starts.

| 50 chained operating points at fast | Failed | Gmin stepping failed |
| --- | --- | --- |
| CTLE as drawn | 4, naming xq1a | 7 |
| stage 1 pair alone at 27 C, the rest at -40 C | 0 | 5 |
| 2 kohm from each stage 1 emitter to ground | 4 in the first 11 | |

The cause is the junction limiting that ngspice applies to the kit's VBIC model. It limits each junction against a critical voltage computed from the model's saturation current at 27 C but the thermal voltage at the device temperature. At -40 C that voltage is 0.69 V, while a conducting npn13G2 junction sits near 0.87 V, so any Newton step that lowers a conducting junction by more than 40 mV resets it to 0.69 V, where it carries about 1e-4 of its current. At 27 C the critical voltage is 0.90 V and at 125 C 1.21 V, both above the operating point, so the limit never acts there. Every conducting HBT of the slice is exposed at -40 C, and the stage 1 pair is where it breaks first. The resistors on the stage 1 emitters did not help, so the emitters having no DC path besides their tails is not the reason.

## Fix

The circuit is unchanged, because nothing in it is wrong. The fix belongs to the decks.

The calibration search runs clean with gear integration, which the lane deck already uses. At fast, six search runs with step limits from 3 to 6 ps finished all 72 steps under gear, against one stop in five runs with the trapezoidal rule. The full bench under gear ends with codes 32, 32 and 30 at typical and 32, 31 and 31 at slow (even, odd, error).

With the trim codes from that search under gear (34, 29 and 29), the whole transistor lane runs at fast and gives 0 errors in 136 compared bits, a schematic eye of 225.7 mV, and 1 retimed error bit in 17 that differs from the expected one.

Gear does not cure the operating points after cal_zero is released. Under gear the full bench at fast finished its search with codes 34, 29 and 29 and then lost the operating point as described above. That bench still needs a way to measure its gains and ramps at -40 C without solving a fresh operating point. More gmin or source steps, no initial Newton iteration and a higher DC iteration limit all left that operating point failing. A DC sweep of the ramp centre, which continues from its first point, converged instead to a point with 105 mA in the termination, which is not a physical solution. The lane deck starts from zero with supply ramps and solves no operating point, so it does not meet this.

Note that at fast the search codes move with the step limit alone, without mismatch.

| Search at fast | Even | Odd | Error |
| --- | --- | --- | --- |
| trapezoidal, 3 to 6 ps (four runs that finished) | 31 to 32 | 31 to 33 | 29 to 30 |
| gear, 3 to 6 ps (six runs) | 30 to 34 | 29 to 33 | 29 to 35 |

## Runs

| Figure | Run |
| --- | --- |
| the stop, 207.5 ps, xq1a | `signoff sim signoff/kakrx.toml lane --corner fast -j 1`, calibration of the fext_db=-22 case |
| node excursions, iteration limit, step size, other paths | the first error-search step alone by hand at fast, codes 31, 31 and 32 |
| failed operating points | the bench's release sequence by hand at fast, and a hand deck of 50 chained operating points (pad offsets from -60 to +60 mV, cal_zero set and released), stage 1 warmed through the kit's dtemp |
| origin of the NaN | the release sequence by hand with the C maths library wrapped, reporting each non-finite result from finite arguments and the library that asked for it |
| search codes and stops | the bench cut after its search, by hand at fast, step limits 3, 4, 4.5, 5, 5.5 and 6 ps, trapezoidal and gear |
| codes at typical and slow | the whole bench under gear by hand |
| lane at fast | the lane bench script by hand at fast (fext_db=-28) with the headers and netlist of the sign-off run, its calibration replaced by the bench's search alone under gear, 1030 CPU s |

No mismatch sample was run under gear.
