* slicer bench circuit: front end, both summers, both data latches, flops and the error slicers

.options rshunt=1e12
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
biref iref 0 i=50u*tanh(v(iref)/0.1)
xbias iref vbn vdd vddl 0 bias

* pad source, 100 ohm differential, at the DC level of vlevel
vlevel level 0 0
epad srcp srcn level 0 1
rsrcp srcp padp 50
rsrcn srcn padn 50

* front end at the top boost
vcal cal_zero 0 {vddl}
vboost2 boost2 0 {vddl}
vboost1 boost1 0 {vddl}
vboost0 boost0 0 {vddl}
xterm padp padn vcm vdd vddl 0 termination
xctle padp padn cp cn boost2 boost1 boost0 cal_zero vbn vdd vddl 0 ctle

* 5 GHz bench clock at clock level behind 50 ohm, in place of the clock buffer
* ck5p falls at every multiple of 200 ps, where the even latches decide, and the odd latch
* decides 100 ps later.
vckp ckps 0 pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn ckns 0 pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rckp ckps ck5p 50
rckn ckns ck5n 50

* trim codes
vte5 te5 0 0
vte4 te4 0 0
vte3 te3 0 0
vte2 te2 0 0
vte1 te1 0 0
vte0 te0 0 0
vto5 to5 0 0
vto4 to4 0 0
vto3 to3 0 0
vto2 to2 0 0
vto1 to1 0 0
vto0 to0 0 0
vtx5 tx5 0 0
vtx4 tx4 0 0
vtx3 tx3 0 0
vtx2 tx2 0 0
vtx1 tx1 0 0
vtx0 tx0 0 0

* summers with tap code 0, h1 from the other phase's latch
xsume cp cn qop qon sep sen 0 0 0 0 0 0 te5 te4 te3 te2 te1 te0 vbn vdd vddl 0 summer
xsumo cp cn qep qen sop son 0 0 0 0 0 0 to5 to4 to3 to2 to1 to0 vbn vdd vddl 0 summer

* data latches and their flops
xlate sep sen ck5p ck5n qep qen vbn vdd vddl 0 data_latch
xlato sop son ck5n ck5p qop qon vbn vdd vddl 0 data_latch
xflope qep qen ck5n ck5p fep fen vbn vdd vddl 0 flop
xflopo qop qon ck5p ck5n fop fon vbn vdd vddl 0 flop

* error slicer at level code 0, its input-capacitance replica on the odd summer
xerror sep sen ck5p ck5n xep xen tx5 tx4 tx3 tx2 tx1 tx0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer
xdummy sop son vdd 0 error_replica
