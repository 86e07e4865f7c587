* termination: pads with ESD, 100 ohm of rsil and a biased centre tap

.subckt termination padp padn vcm vdd vddl vss

* ESD, about 46 fF a pad at the centre-tap bias
xesdhp vdd padp vss diodevdd_2kv
xesdlp vdd padp vss diodevss_2kv
xesdhn vdd padn vss diodevdd_2kv
xesdln vdd padn vss diodevss_2kv

* pad capacitance estimate
* The kit's bondpad model is an empty subcircuit, so the pad is an estimated 155 fF,
* which with the ESD diodes makes 200 fF a side.
cpadp padp vss 155f
cpadn padn vss 155f

* legs, 46 ohm at 27 C (50 ohm near 55 C), 3 um wide for the 4 mA signal current
xrlegp padp vcm vss rsil w=3u l=18.6u
xrlegn padn vcm vss rsil w=3u l=18.6u

* centre tap, 0.636 vdd from 0.2 mA (1.59 V at typical)
* The decoupling is split between vdd and vss in the divider's ratio, so vcm follows a
* fast supply ramp at once. The pads must follow it too (Termination note).
xrtop vdd vcm vss rppd w=1u l=17u
xrbot vcm vss vss rppd w=1u l=30.5u
xcvcmtop vdd vcm cap_cmim w=29u l=29u
xcvcmbot vcm vss cap_cmim w=22u l=22u

* wire-load estimates, pad to CTLE input
cwpadp padp vss 10f
cwpadn padn vss 10f

.ends termination
