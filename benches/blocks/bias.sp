bias block bench: vbn, unit current, supply current, settling and ripple under the lane's tail load
* the corner header supplies vdd, vddl and the temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/bias.spice

* supplies, the block on its own vddl source
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vddlbias vddlbias 0 {vddl}

* reference current, switched on at 1 ns for the settling figure
iref vddl iref pwl(0 0 1n 0 1.1n 100u)

xbias iref vbn vdd vddlbias 0 bias

* lane load: 750 tail units whose drains move together at 5 GHz
* all drains in phase with 100 mV is harsher than the lane, where pairs keep their tail nodes near still
vtail tail 0 pulse(0.45 0.55 0 25p 25p 75p 200p)
xload tail vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=750

* probe units at 0.3 V and 0.6 V
vprobe3 probe3 0 0.3
xprobe3 probe3 vbn 0 0 sg13_lv_nmos w=2u l=0.5u
vprobe6 probe6 0 0.6
xprobe6 probe6 vbn 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
tran 5p 400n
meas tran vbn_final avg v(vbn) from=390n to=400n
meas tran ripple pp v(vbn) from=390n to=400n
let target = 0.99*vbn_final
meas tran t_settle when v(vbn)=target rise=1
meas tran i_unit6 avg i(vprobe6) from=390n to=400n
meas tran i_unit3 avg i(vprobe3) from=390n to=400n
meas tran i_own avg i(vddlbias) from=390n to=400n
let unit_ua = -i_unit6*1e6
let unit_low_ua = -i_unit3*1e6
let own_ua = -i_own*1e6
let supply_ua = own_ua + 100
let ripple_mv = ripple*1e3
let settle_ns = t_settle*1e9 - 1
echo "vbn = $&vbn_final"
echo "unit_ua = $&unit_ua"
echo "unit_low_ua = $&unit_low_ua"
echo "supply_ua = $&supply_ua"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
