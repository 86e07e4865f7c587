bias block bench: vbn, unit current, supply current, power-up settling, ripple and output impedance under the lane's tail load
* the corner header supplies vdd, vddl and the temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/bias.spice
.param ramp=0.5n

* supplies and reference from zero over one ramp; the block on its own vdd source
* The reference is a 50 uA sink through an sg13_hv output, within 1 % from 0.3 V on iref up,
* scaled by refon, which ramps in the transient and is 1 in the operating points.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 {ramp} {vddl})
vddbias vddbias 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrefon refon 0 dc 1 pwl(0 0 {ramp} 1)
biref iref 0 i=50u*v(refon)*tanh(v(iref)/0.1)

xbias iref vbn vddbias vddl 0 bias

* lane load: 750 tail units, drains held at 0.5 V for settling
* For the ripple run all drains move together by 100 mV at 5 GHz, which is harsher than the
* lane, where pairs keep their tail nodes near still.
vtail tail 0 dc 0.5
xload tail vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=750

* probe units at 0.3 V and 0.6 V
vprobe3 probe3 0 0.3
xprobe3 probe3 vbn 0 0 sg13_lv_nmos w=2u l=0.5u
vprobe6 probe6 0 0.6
xprobe6 probe6 vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* a second block with no load but its own decoupling, for the unloaded impedance
biref2 iref2 0 i=50u*v(refon)*tanh(v(iref2)/0.1)
xbias2 iref2 vbn2 vdd vddl 0 bias

* small-signal test currents into vbn
itest 0 vbn dc 0 ac 1
itest2 0 vbn2 dc 0 ac 1

.control
set num_threads=1

* power-up with still drains
tran 2p 30n
meas tran vbn_final avg v(vbn) from=25n to=30n
meas tran vbn2_final avg v(vbn2) from=25n to=30n
let error = abs(v(vbn)/vbn_final - 1)
let error2 = abs(v(vbn2)/vbn2_final - 1)
let vce = v(xbias.col) - v(vbn)
let reverse = v(vbn) - v(xbias.kick)
meas tran t_settle when error=0.01 fall=last
meas tran t_settle2 when error2=0.01 fall=last
meas tran vbn_peak max v(vbn)
meas tran vce_max max vce
meas tran reverse_max max reverse
meas tran i_unit6 avg i(vprobe6) from=25n to=30n
meas tran i_unit3 avg i(vprobe3) from=25n to=30n
meas tran i_own avg i(vddbias) from=25n to=30n
meas tran iref_v avg v(iref) from=25n to=30n

let peak_mv = (vbn_peak - vbn_final)*1e3
let unit_ua = -i_unit6*1e6
let unit_low_ua = -i_unit3*1e6
let supply_ua = -i_own*1e6
let settle_ns = t_settle*1e9
let settle_unloaded_ns = t_settle2*1e9
echo "vbn = $&vbn_final"
echo "unit_ua = $&unit_ua"
echo "unit_low_ua = $&unit_low_ua"
echo "supply_ua = $&supply_ua"
echo "iref_v = $&iref_v"
echo "settle_ns = $&settle_ns"
echo "peak_mv = $&peak_mv"
echo "settle_unloaded_ns = $&settle_unloaded_ns"
echo "vce_max = $&vce_max"
echo "kick_reverse_v = $&reverse_max"

* ripple with all drains stepping together
alter @vtail[pulse] = [ 0.45 0.55 0 25p 25p 75p 200p ]
tran 2p 30n
meas tran ripple pp v(vbn) from=25n to=30n
let ripple_mv = ripple*1e3
echo "ripple_mv = $&ripple_mv"

* output impedance with and without the tail load; a peak above the DC value would mean ringing
ac dec 20 1e5 1e11
meas ac z_dc find vm(vbn) at=1e5
meas ac z_max max vm(vbn)
meas ac z2_dc find vm(vbn2) at=1e5
meas ac z2_max max vm(vbn2)
let z_peak_db = 20*log10(z_max/z_dc)
let z2_peak_db = 20*log10(z2_max/z2_dc)
echo "z_ohm = $&z_dc"
echo "z_peak_db = $&z_peak_db"
echo "z_unloaded_peak_db = $&z2_peak_db"
.endc
.end
