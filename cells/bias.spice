* bias: tail bias vbn from the bench reference current

.subckt bias iref vbn vdd vddl vss

* reference stack: iref through an HBT diode into one tail unit
* The unit sits with its drain at its gate, as before, so vbn copies 100 uA per unit.
xqref iref iref ref vss npn13G2v Nx=1 selft=0
xmref ref ref vss vss sg13_lv_nmos w=2u l=0.5u

* follower: three times the reference stack, so its Vbe cancels the reference one
* The pull-down is three diode-connected units at vbn, the same density as the reference unit.
xqdrop vdd vdd col vss npn13G2v Nx=3 selft=0
xqout col iref vbn vss npn13G2v Nx=3 selft=0
xmpull vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u m=3

* decoupling
xcbn1 vbn vss cap_cmim w=40u l=40u

* wire-load estimates
cwiref iref vss 20f
cwref ref vss 10f
cwvbn vbn vss 50f

.ends bias
