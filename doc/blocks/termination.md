# Termination

The termination is two 46 ohm rsil legs from padp and padn to a centre tap, vcm, which sets the common mode of the CTLE input. Each pad carries the kit's diodevdd_2kv and diodevss_2kv and an estimated pad capacitance. The kit's bondpad model is an empty subcircuit, so the pad is a plain 155 fF capacitor, which with about 46 fF of ESD diode at the pad bias makes 200 fF a side. A further 10 fF a side stands for the wiring from pad to CTLE.

The legs are 46 ohm at 27 C so that they are 50 ohm near 55 C, the middle of the range. rsil moves by +3100 ppm/K and by its wcs and bcs sheet spread, so a leg runs from about 32 ohm at the fast corner to 68 ohm at the slow corner, and the return loss is worst at those two ends.

The centre tap is a divider of rppd from vdd, 4.5 k over 8.0 k, drawing 0.2 mA and sitting at 0.636 vdd. Its decoupling is split between vdd (1.27 pF) and vss (0.73 pF) in the divider's own ratio. We did it this way because a tap decoupled to vss alone lags a fast supply ramp by its 7.5 ns time constant, and during that time the CTLE input pair had the whole of vdd across it (see the failure note on the centre tap). The bench transmitter should be DC coupled at the centre-tap voltage, or AC coupled. The pads must be at the common mode as vdd rises: where they are still low when vdd arrives, as with a DC-coupled line that charges after the supplies, the CTLE's stage 1 pair conducts with more than the kit's 1.6 V of Vce and fails the power_up_vce check.

## Results

| Corner | Leg (DC) | Centre tap | Return loss, DC to 5 GHz | Worst point |
| --- | --- | --- | --- | --- |
| tt | 46.1 ohm | 1.58 V | 15.2 dB | 5 GHz |
| slow | 68.1 ohm | 1.51 V | 11.7 dB | 5 GHz |
| fast | 31.8 ohm | 1.67 V | 11.8 dB | 5 GHz |
| slow at -40 C | | | 14.7 dB | 5 GHz |
| fast at 125 C | | | 14.8 dB | 5 GHz |

The specification asks for better than 10 dB at every corner. The return loss includes the CTLE input at boost code 7 with two summers as its load.

| Capacitance a side at 5 GHz (tt) | Value |
| --- | --- |
| pad estimate and ESD diodes | 201 fF |
| wiring estimate | 10 fF |
| CTLE input, code 0 to code 7 | 8.0 to 13.8 fF |
| CTLE input and wiring | 24 fF (the plan allows 40 fF) |
| total seen from the pad | 228 fF |

The divider draws 0.20 mA at typical, which is the budget. The termination has no active device, so it has no stack of its own. The centre tap sets the CTLE input pair's stack, which is given in the CTLE note.

## Runs

| Figure | Run |
| --- | --- |
| return loss, legs | `benches/return_loss.sp` through `signoff sim signoff/kakrx.toml return_loss --corner tt, slow, fast`, schematic; the crossed temperatures with `--at temp=-40` on slow and `--at temp=125` on fast |
| centre tap | operating point of `benches/ctle.sp` (AC coupled source) at each corner |
| capacitance | a hand run of `benches/ctle.sp` at tt with a 0 V probe in series with each CTLE input, sweeping the boost code |
