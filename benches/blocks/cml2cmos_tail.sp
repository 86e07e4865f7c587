cml2cmos tail bench: one tail unit's current against its drain voltage, gate from the 100 uA reference
* the corner header supplies vddl and the temperature
.lib cornerMOSlv.lib mos_tt

vddl vddl 0 {vddl}
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* the converter's tail unit, drain swept through the range its cascode leaves it
vdrain drain 0 0.5
xmt1 drain vbn 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
dc vdrain 0 0.6 0.01
let id = -i(vdrain)
meas dc id_021 find id at=0.21
meas dc id_030 find id at=0.30
meas dc id_050 find id at=0.50
let tail_ua_021 = id_021*1e6
let tail_ua_030 = id_030*1e6
let tail_ua_050 = id_050*1e6
let tail_share_021_pct = 100*id_021/id_050
echo "tail_ua_021 = $&tail_ua_021"
echo "tail_ua_030 = $&tail_ua_030"
echo "tail_ua_050 = $&tail_ua_050"
echo "tail_share_021_pct = $&tail_share_021_pct"
.endc
.end
