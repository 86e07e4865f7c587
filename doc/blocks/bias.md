# Bias

The bias block turns the bench's 100 uA reference into vbn, the gate voltage of every tail in the lane. The reference flows into one diode-connected tail unit (sg13_lv_nmos w=2u l=0.5u), so every tail, which is the same device at the same current density, copies it without any scaling. The diode node connects to the vbn route through a short rppd strap of about 50 ohm. There is 9.6 pF of cap_cmim, half on the diode node and half on vbn.

The capacitance is split so that the diode loop stays single-pole. With all of it on the far side of the strap, the strap pole would sit inside the loop's bandwidth. With 4.8 pF on the diode node the loop crosses over near 170 Mrad/s and the strap pole is near 3 Grad/s.

## Why a plain mirror

The plan asks for tails that track the load resistors, so that the CML swing holds over corners. A current that follows 1/R of rppd needs a voltage across an rppd resistor that holds still over temperature, which is a bandgap loop with its own start-up and compensation. The simple alternative, Vbe over R, falls by about 20 % between 27 C and 125 C (Vbe goes from 0.77 V to 0.67 V at 50 uA), which is a larger error than the one it removes. We kept a plain mirror instead.

With a fixed tail current the swing follows rppd alone. rppd moves +10 % at wcs and -9 % at bcs and has a temperature coefficient of only 170 ppm/K, so at the slow corner (wcs, 125 C) a swing is about 11 % above typical and at the fast corner about 10 % below. Blocks size their loads for that spread, as the data latch does (250 to 277 mV).

## Results

Each probe unit has its gate at vbn and its drain held at 0.6 V or 0.3 V. The load is 750 units whose drains are all stepped together by 100 mV at 5 GHz, which is much harsher than the lane, where a pair's common emitter node barely moves. Ripple is peak to peak on vbn. Settling is from the reference switching on to 1 % of the final vbn.

| Corner | vbn | Unit at 0.6 V | Unit at 0.3 V | Ripple | Settling |
| --- | --- | --- | --- | --- | --- |
| tt | 0.683 V | 99.1 uA | 88.5 uA | 9.0 mV | 176 ns |
| slow | 0.777 V | 97.0 uA | 82.0 uA | 10.0 mV | 234 ns |
| fast | 0.612 V | 100.5 uA | 91.0 uA | 9.0 mV | 137 ns |
| slow-cold (2.375 V, -40 C) | 0.721 V | 98.2 uA | 89.3 uA | 8.1 mV | 168 ns |
| fast-hot (2.625 V, 125 C) | 0.668 V | 99.4 uA | 83.9 uA | 10.9 mV | 198 ns |

The unit carries exactly 100 uA only with its drain at vbn. Its output conductance costs 1 to 3 % at 0.6 V and 9 to 18 % at 0.3 V, which a block with a tail drain near 0.3 V must allow for. Settling is slow because 100 uA charges about 11 pF (the decoupling and the lane's tail gates), so a lane deck should start from its operating point.

## Stack and supply current

The block has no HBT. The largest voltage across any device is vbn itself, 0.78 V at slow, and no node of the block can rise above vddl, also during power-up. vdd and vddl are unused ports. The supply current is the 100 uA reference and nothing else, against a budget of 0.5 mA.

## Runs

Every figure comes from `benches/blocks/bias.sp` on the schematic, run by hand with the corner's model sections, supplies and temperature (tt, slow, fast, slow-cold and fast-hot).
