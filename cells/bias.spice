* bias: tail bias vbn from the bench reference current

.subckt bias iref vbn vdd vddl vss

* reference diode, one tail unit at 100 uA
* every tail in the lane copies this device at the same current density, so vbn needs no scaling
xmref iref iref vss vss sg13_lv_nmos w=2u l=0.5u

* strap to the vbn route, about 50 ohm and no DC drop
xrstrap iref vbn vss rppd w=10u l=2u

* decoupling, 4.8 pF on each side of the strap
* half stays on the diode node so the diode loop keeps its pole there (gm/C near 170 Mrad/s, strap pole near 3 Grad/s)
xcref1 iref vss cap_cmim w=40u l=40u
xcref2 iref vss cap_cmim w=40u l=40u
xcbn1 vbn vss cap_cmim w=40u l=40u
xcbn2 vbn vss cap_cmim w=40u l=40u

* wire-load estimates
cwiref iref vss 20f
cwvbn vbn vss 50f

.ends bias
