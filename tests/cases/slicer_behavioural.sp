* behavioural slicers of known offset and hysteresis, under the slicer bench's control blocks

* Every slicer decides at its clock edge by the sign of its latch input less a threshold,
* offset less (code - 32) mV, and the hysteresis on the side of the last decision.
.param vdd=2.5 vddl=1.2
.param offset_even=3.3m hysteresis_even=1m
.param offset_odd=-5.4m hysteresis_odd=0
.param offset_error=6.6m hysteresis_error=2m
.param unsolvable=0

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* pad source and front end: gain 0.33 and 2 mV of offset, zero while cal_zero is high
vlevel level 0 0
bsrcp srcp 0 v = 1.5 + 0.5 * v(level)
bsrcn srcn 0 v = 1.5 - 0.5 * v(level)
vcal cal_zero 0 {vddl}
vboost2 boost2 0 {vddl}
vboost1 boost1 0 {vddl}
vboost0 boost0 0 {vddl}
bcp cp 0 v = 2.3 + (v(cal_zero) < 0.6 ? 0.5 * (0.33 * (v(srcp) - v(srcn)) + 2m) : 0)
bcn cn 0 v = 2.3 - (v(cal_zero) < 0.6 ? 0.5 * (0.33 * (v(srcp) - v(srcn)) + 2m) : 0)

* the bench's clock
vckp ck5p 0 pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn ck5n 0 pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)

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

* summers, gains 1.4 and 1.37
bsep sep 0 v = 2.3 + 0.7 * (v(cp) - v(cn))
bsen sen 0 v = 2.3 - 0.7 * (v(cp) - v(cn))
bsop sop 0 v = 2.3 + 0.685 * (v(cp) - v(cn))
bson son 0 v = 2.3 - 0.685 * (v(cp) - v(cn))

.subckt slicer dp dn clock qp qn c5 c4 c3 c2 c1 c0 offset=0 hysteresis=0
bcode code 0 v = (32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)) / {vddl}
bdecide decide 0 v = (v(dp) - v(dn) > {offset} - (v(code) - 32) * 1m + {hysteresis} * (v(qp) > v(qn) ? -1 : 1)) ? 1 : 0
adata [decide clock] [data edge] digital
.model digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
alatch data edge null null state statebar latch
.model latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aout [state statebar] [qp qn] analog
.model analog dac_bridge(out_low=2.2 out_high=2.5 t_rise=5e-12 t_fall=5e-12)
.ends slicer

* The clock input is the one whose rising edge is the decision: ck5n for the even slicers.
bclocke clocke 0 v = v(ck5n) > 1.5 ? 1 : 0
bclocko clocko 0 v = v(ck5p) > 1.5 ? 1 : 0
xlate sep sen clocke qep qen te5 te4 te3 te2 te1 te0 slicer offset={offset_even} hysteresis={hysteresis_even}
xlato sop son clocko qop qon to5 to4 to3 to2 to1 to0 slicer offset={offset_odd} hysteresis={hysteresis_odd}

* error slicer: input stage of gain 0.4 on the even summer, then its latch
.subckt error_model dp dn clock tx5 tx4 tx3 tx2 tx1 tx0 offset=0 hysteresis=0
bsp sp 0 v = 2.3 + 0.2 * (v(dp) - v(dn))
bsn sn 0 v = 2.3 - 0.2 * (v(dp) - v(dn))
xlatch dp dn clock ap an tx5 tx4 tx3 tx2 tx1 tx0 slicer offset={offset} hysteresis={hysteresis}
.ends error_model
xerror sep sen clocke tx5 tx4 tx3 tx2 tx1 tx0 error_model offset={offset_error} hysteresis={hysteresis_error}

* With unsolvable=1 no operating point exists while cal_zero is released, as when a gain
* point fails to converge.
bfault fault 0 v = (v(cal_zero) < 0.6 ? {unsolvable} : 0) * (v(fault) > 0 ? -1 : 1)
rfault fault 0 1k
