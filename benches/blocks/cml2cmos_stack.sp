cml2cmos stack bench: HBT and lv device voltages at both input levels, steady and through power-up
* the corner header supplies vdd, vddl and the temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/cml2cmos.spice

* power-up: vdd ramps over 100 ns, vddl follows 50 ns later, the bias current arrives last
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 50n 0 150n {vddl})
iref vddl vbn pwl(0 0 200n 0 210n 100u)
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* inputs held with inp above inn, the pair fully switched
* load level, high at vdd
bl1 lp 0 v = v(vdd)
bl2 ln 0 v = v(vdd) - 0.3*v(vdd)/{vdd}
* clock level, one bench follower below
xqcp vdd lp cp 0 npn13G2 Nx=1
xqcn vdd ln cn 0 npn13G2 Nx=1
icp cp 0 0.5m
icn cn 0 0.5m

xload lp ln outl vbn vdd vddl 0 cml2cmos
xclock cp cn outc vbn vdd vddl 0 cml2cmos

.control
set num_threads=1
tran 0.1n 400n

* steady state at the end, then the worst over the whole run
let vce_on_l = v(xload.xa) - v(xload.e1)
let vce_off_l = v(xload.xb) - v(xload.e1)
let vce_on_c = v(xclock.xa) - v(xclock.e1)
let vce_off_c = v(xclock.xb) - v(xclock.e1)
let vbc_l = v(lp) - v(xload.xa)
let vbc_c = v(cp) - v(xclock.xa)
let vbe_rev_l = v(xload.e1) - v(ln)
let vbe_rev_c = v(xclock.e1) - v(cn)
let vds_tail_l = v(xload.t1)
let vds_tail_c = v(xclock.t1)
let vce_steady = max(vce_off_l[length(time)-1], vce_off_c[length(time)-1])
let vce_min_steady = min(vce_on_l[length(time)-1], vce_on_c[length(time)-1])
let vbc_steady = max(vbc_l[length(time)-1], vbc_c[length(time)-1])
let tail_min_steady = min(vds_tail_l[length(time)-1], vds_tail_c[length(time)-1])
* the replica's own unit as well
let tail_min_steady = min(tail_min_steady, min(v(xload.t2)[length(time)-1], v(xclock.t2)[length(time)-1]))
let vce_powerup = max(vecmax(vce_off_l), vecmax(vce_off_c))
let vbc_powerup = max(vecmax(vbc_l), vecmax(vbc_c))
let vbe_rev_powerup = max(vecmax(vbe_rev_l), vecmax(vbe_rev_c))
let lv_node_max = max(vecmax(v(xload.t1)), vecmax(v(xclock.t1)))
let lv_node_max = max(lv_node_max, max(vecmax(v(xload.da)), vecmax(v(xclock.da))))
let lv_node_max = max(lv_node_max, max(vecmax(v(xload.db)), vecmax(v(xclock.db))))
let lv_node_max = max(lv_node_max, max(vecmax(v(xload.t2)), vecmax(v(xclock.t2))))
let emitter_clock = v(xclock.e1)[length(time)-1]
let out_load = v(outl)[length(time)-1]
let out_clock = v(outc)[length(time)-1]
echo "vce_max_steady = $&vce_steady"
echo "vce_min_steady = $&vce_min_steady"
echo "vbc_max_steady = $&vbc_steady"
echo "tail_vds_min = $&tail_min_steady"
echo "emitter_clock_level = $&emitter_clock"
echo "vce_max_powerup = $&vce_powerup"
echo "vbc_max_powerup = $&vbc_powerup"
echo "vbe_reverse_max = $&vbe_rev_powerup"
echo "lv_node_max = $&lv_node_max"
echo "out_load = $&out_load"
echo "out_clock = $&out_clock"
.endc
.end
