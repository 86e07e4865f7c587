ctle stack bench: operating point, full-swing DC input and supply ramps of the termination and ctle

* slow-cold as written; for fast-hot use mos_ff, hbt_bcs, res_bcs, cap_bcs, dio_ff,
* vdd=2.625 vddl=1.26 and .temp 125; swap ton and tonl for the other supply order
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ss
.include ../../cells/termination.spice
.include ../../cells/ctle.spice

.param vdd=2.375 vddl=1.14 ton=0 tonl=2n
.temp -40

* supplies ramp in 1 ns, vdd from ton and vddl from tonl
vsup vdd 0 dc {vdd} pwl(0 0 {ton} 0 {ton+1n} {vdd})
vsupl vddl 0 dc {vddl} pwl(0 0 {tonl} 0 {tonl+1n} {vddl})

* boost code 7, cal_zero released
eboost2 boost2 0 vddl 0 1
eboost1 boost1 0 vddl 0 1
eboost0 boost0 0 vddl 0 1
vcal cal_zero 0 0

* bias, one unit as in the bias block
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* DC-coupled transmitter at the centre-tap level, 50 ohm a side, vsrc is half the open-circuit swing
ecm cm 0 vdd 0 0.636
vsrc srcp cm 0
esrcn srcn cm cm srcp 1
rsrcp srcp padp 50
rsrcn srcn padn 50

xterm padp padn vcm vdd vddl 0 termination
xctle padp padn outp outn boost2 boost1 boost0 cal_zero vbn vdd vddl 0 ctle

* two summer inputs (estimate)
* The summers stay out of this bench because their operating point at 0 V supplies stops
* the ramp at its first time point.
cloadp outp 0 60f
cloadn outn 0 60f

.control
set num_threads=1

* steady state, then the whole 800 mVppd range held at DC
op
print v(vcm) v(xctle.e1p) v(xctle.s1p) v(xctle.t2) v(outp) v(outn) i(vsup)
dc vsrc -0.4 0.4 0.02
let vce1 = v(xctle.s1n) - v(xctle.e1p)
let vce3 = v(outp) - v(xctle.e2p)
let vce5 = v(xctle.dp) - v(xctle.d2p)
let vbc1 = v(padp) - v(xctle.s1n)
let vbc3 = v(xctle.s1n) - v(outp)
let vbe5 = v(xctle.s1n) - v(xctle.d2p)
print vecmin(vce1) vecmax(vce1) vecmin(vce3) vecmax(vce3) vecmax(vbc1) vecmax(vbc3) vecmin(vbe5)

* power-up
tran 5p 10n
let vce1 = v(xctle.s1n) - v(xctle.e1p)
let vce3 = v(outp) - v(xctle.e2p)
let vce5 = v(xctle.dp) - v(xctle.d2p)
let vbc1 = v(padp) - v(xctle.s1n)
let vbe3 = v(xctle.s1n) - v(xctle.e2p)
let vbe5 = v(xctle.s1n) - v(xctle.d2p)
let vtail = v(xctle.t2)
print vecmax(vce1) vecmax(vce3) vecmax(vce5) vecmax(vbc1) vecmin(vbe3) vecmin(vbe5) vecmax(vtail)

* settled state after the ramp must match the operating point
print v(outp)[length(time)-1] v(xctle.t2)[length(time)-1] v(xctle.selm)[length(time)-1]
.endc
.end
