* bias: tail bias vbn from the reference's 50 uA sink

.subckt bias iref vbn vdd vddl vss

* reference mirror: the sink on iref through an hv PMOS diode on vdd, copied twice into top
* A fast supply ramp drags iref up through the gates and only the sink pulls it back, so the
* devices are kept small. A larger gate, or a capacitor from iref to ground, turns the copy on
* too hard during the bench's 0.5 ns ramp and vbn overshoots.
xpin iref iref vdd vdd sg13_hv_pmos w=10u l=0.45u
xpfeed top iref vdd vdd sg13_hv_pmos w=10u l=0.45u m=2

* reference stack: 100 uA through an HBT diode into one tail unit
* The unit has its drain at its gate, as every tail unit did in the first bias block, so a unit
* at vbn carries the reference current. top sits one Vbe above the unit, 1.3 to 1.6 V.
xqref top top ref vss npn13G2v Nx=1 selft=0
xmref ref ref vss vss sg13_lv_nmos w=2u l=0.5u

* follower: three times the reference HBT into three diode-connected units at vbn
* Both HBTs run at the same current density, so their Vbe cancel and vbn equals ref.
* The diode on the collector keeps Vce near 1 V; npn13G2v because vdd can be up before vbn.
xqdrop vdd vdd col vss npn13G2v Nx=3 selft=0
xqout col top vbn vss npn13G2v Nx=3 selft=0
xmpull vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u m=3

* start-up kick, 9.6 pF from vdd through an HBT diode into vbn
* While vdd ramps, the capacitor current charges the tail gates, so vbn rises with vdd; the
* follower finishes from below. The clamp (an HBT diode and 500 units) takes the excess once
* the kick node passes about one Vbe above a unit's Vgs, because the follower can pull vbn up
* but only the three pull-down units can pull it down. The HBTs are Nx=8 for the 20 to 40 mA
* of a 0.5 ns ramp.
* The rppd, about 300 ohm, discharges the kick node with a 3 ns time constant, after which
* vbn reverse biases the diode and the capacitor carries no current.
xckick vdd kick cap_cmim w=80u l=80u
xrkick kick vss vss rppd w=1u l=1u
xqkick kick kick vbn vss npn13G2v Nx=8 selft=0
xqclamp kick kick clamp vss npn13G2v Nx=8 selft=0
xmclamp clamp clamp vss vss sg13_lv_nmos w=2u l=0.5u m=500

* decoupling, 2.4 pF
* Without it the follower's output, inductive above a few hundred MHz, peaks by 4 dB near 3 GHz
* when vbn carries no tail load.
xcbn vbn vss cap_cmim w=40u l=40u

* wire-load estimates
cwiref iref vss 20f
cwtop top vss 20f
cwref ref vss 10f
cwkick kick vss 20f
cwvbn vbn vss 50f

.ends bias
