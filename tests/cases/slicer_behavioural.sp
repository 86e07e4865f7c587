* behavioural slicers of known offset and hysteresis, under the slicer bench's control blocks

* Every slicer decides at its clock edge by the sign of its latch input less a threshold,
* its offset and the hysteresis on the side of the last decision. The offset moves by a
* further moved while cal_zero is released, which the search never sees. Each trim code adds
* (code - 32) trim steps to its summer's output, or as much referred to the summer output for
* the error slicer's stage, so that a DC point sees the trim as in the transistor bench.
.param vdd=2.5 vddl=1.2
.param offset_even=3.3m hysteresis_even=1m
.param offset_odd=-5.4m hysteresis_odd=0
.param offset_error=6.6m hysteresis_error=2m
.param moved_even=0 moved_odd=0 moved_error=0 trim_step=1m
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

* summers, gains 1.4 and 1.37, with their trim
.func trim(c5, c4, c3, c2, c1, c0) {((32 * c5 + 16 * c4 + 8 * c3 + 4 * c2 + 2 * c1 + c0) / vddl - 32) * trim_step / 2}
bsep sep 0 v = 2.3 + 0.7 * (v(cp) - v(cn)) + trim(v(te5), v(te4), v(te3), v(te2), v(te1), v(te0))
bsen sen 0 v = 2.3 - 0.7 * (v(cp) - v(cn)) - trim(v(te5), v(te4), v(te3), v(te2), v(te1), v(te0))
bsop sop 0 v = 2.3 + 0.685 * (v(cp) - v(cn)) + trim(v(to5), v(to4), v(to3), v(to2), v(to1), v(to0))
bson son 0 v = 2.3 - 0.685 * (v(cp) - v(cn)) - trim(v(to5), v(to4), v(to3), v(to2), v(to1), v(to0))

.subckt slicer dp dn clock qp qn cal offset=0 hysteresis=0 moved=0
bthreshold threshold 0 v = {offset} + (v(cal) < 0.6 ? {moved} : 0)
bdecide decide 0 v = (v(dp) - v(dn) > v(threshold) + {hysteresis} * (v(qp) > v(qn) ? -1 : 1)) ? 1 : 0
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
xlate sep sen clocke qep qen cal_zero slicer offset={offset_even} hysteresis={hysteresis_even} moved={moved_even}
xlato sop son clocko qop qon cal_zero slicer offset={offset_odd} hysteresis={hysteresis_odd} moved={moved_odd}

* error slicer: input stage of gain 0.4 and its trim on the even summer, then its latch
.subckt error_model dp dn clock tx5 tx4 tx3 tx2 tx1 tx0 cal offset=0 hysteresis=0 moved=0
bsp sp 0 v = 2.3 + 0.2 * (v(dp) - v(dn)) + 0.4 * trim(v(tx5), v(tx4), v(tx3), v(tx2), v(tx1), v(tx0))
bsn sn 0 v = 2.3 - 0.2 * (v(dp) - v(dn)) - 0.4 * trim(v(tx5), v(tx4), v(tx3), v(tx2), v(tx1), v(tx0))
xlatch sp sn clock ap an cal slicer offset={0.4 * offset} hysteresis={0.4 * hysteresis} moved={0.4 * moved}
.ends error_model
xerror sep sen clocke tx5 tx4 tx3 tx2 tx1 tx0 cal_zero error_model offset={offset_error} hysteresis={hysteresis_error}
+ moved={moved_error}

* With unsolvable=1 no operating point exists while cal_zero is released, as when a gain
* point fails to converge.
bfault fault 0 v = (v(cal_zero) < 0.6 ? {unsolvable} : 0) * (v(fault) > 0 ? -1 : 1)
rfault fault 0 1k
