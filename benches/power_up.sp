power-up bench: the whole slice from a supply ramp, no bench switch on iref

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=2.5 vddl=1.2
.temp 27
.param ramp=0.5n stop=8n

.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/ctle.spice
.include ../cells/summer.spice
.include ../cells/data_latch.spice
.include ../cells/flop.spice
.include ../cells/error_slicer.spice
.include ../cells/retimer.spice
.include ../cells/demux2.spice
.include ../cells/divider.spice
.include ../cells/clock_buffer.spice
.include ../cells/cml2cmos.spice
.include rx_slice.spice

* supplies and reference, all from zero over the same ramp
* The reference follows its supply, as a real one would; the lane's ideal source starts at full current.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})
iiref vddl iref pwl(0 0 {ramp} 100u)

* pads: a quiet transmitter, 50 ohm a side at the centre tap level
vtx tx 0 pwl(0 0 {ramp} {0.636*vdd})
rtxp tx padp 50
rtxn tx padn 50

* bench clock: 5 GHz, 600 mVppd, 25 ps edges, behind 50 ohm a side, common mode with the supply
vclockcm clockcm 0 pwl(0 0 {ramp} {0.84*vdd})
vclockp sckp clockcm pulse(-0.3 0.3 200p 25p 25p 75p 200p)
vclockn sckn clockcm pulse(0.3 -0.3 200p 25p 25p 75p 200p)
rclockp sckp clkinp 50
rclockn sckn clkinn 50

* codes as in the lane: top boost, tap 0, trims at mid-scale, level 0, calibration off
xrx padp padn clkinp clkinn iref d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25
+ vddl vddl vddl 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vddl 0 0 0 0 0 vddl 0 0 0 0 0
+ vddl 0 0 0 0 0 0 0 0 0 0 0
+ vdd vddl 0 rx_slice

* capture loads: a flop's D input and wire on each bit, nine clock inputs on clk1g25 (estimates)
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cerr err 0 5f
cclk clk1g25 0 30f

* every node of an sg13_lv device in the slice, and the bias nodes
* The measurement fails if a device node is missing here.
.save v(clk1g25) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err) v(iref) v(vdd) v(vddl)
+ v(xrx.vbn) v(xrx.xbias.clamp) v(xrx.xbias.ref) v(xrx.xc0.da) v(xrx.xc0.db) v(xrx.xc0.o1) v(xrx.xc0.o2) v(xrx.xc0.pu)
+ v(xrx.xc0.t1) v(xrx.xc0.t2) v(xrx.xc1.da) v(xrx.xc1.db) v(xrx.xc1.o1) v(xrx.xc1.o2) v(xrx.xc1.pu)
+ v(xrx.xc1.t1) v(xrx.xc1.t2) v(xrx.xc2.da) v(xrx.xc2.db) v(xrx.xc2.o1) v(xrx.xc2.o2) v(xrx.xc2.pu)
+ v(xrx.xc2.t1) v(xrx.xc2.t2) v(xrx.xc3.da) v(xrx.xc3.db) v(xrx.xc3.o1) v(xrx.xc3.o2) v(xrx.xc3.pu)
+ v(xrx.xc3.t1) v(xrx.xc3.t2) v(xrx.xc4.da) v(xrx.xc4.db) v(xrx.xc4.o1) v(xrx.xc4.o2) v(xrx.xc4.pu)
+ v(xrx.xc4.t1) v(xrx.xc4.t2) v(xrx.xc5.da) v(xrx.xc5.db) v(xrx.xc5.o1) v(xrx.xc5.o2) v(xrx.xc5.pu)
+ v(xrx.xc5.t1) v(xrx.xc5.t2) v(xrx.xc6.da) v(xrx.xc6.db) v(xrx.xc6.o1) v(xrx.xc6.o2) v(xrx.xc6.pu)
+ v(xrx.xc6.t1) v(xrx.xc6.t2) v(xrx.xc7.da) v(xrx.xc7.db) v(xrx.xc7.o1) v(xrx.xc7.o2) v(xrx.xc7.pu)
+ v(xrx.xc7.t1) v(xrx.xc7.t2) v(xrx.xc8.da) v(xrx.xc8.db) v(xrx.xc8.o1) v(xrx.xc8.o2) v(xrx.xc8.pu)
+ v(xrx.xc8.t1) v(xrx.xc8.t2) v(xrx.xc9.da) v(xrx.xc9.db) v(xrx.xc9.o1) v(xrx.xc9.o2) v(xrx.xc9.pu)
+ v(xrx.xc9.t1) v(xrx.xc9.t2) v(xrx.xclock.follown) v(xrx.xclock.followp) v(xrx.xclock.tail)
+ v(xrx.xctle.b0n) v(xrx.xctle.b0p) v(xrx.xctle.b1n) v(xrx.xctle.b1p) v(xrx.xctle.b2n)
+ v(xrx.xctle.b2p) v(xrx.xctle.calb) v(xrx.xctle.e1n) v(xrx.xctle.e1p) v(xrx.xctle.t2)
+ v(xrx.xdiv1.fin) v(xrx.xdiv1.fip) v(xrx.xdiv1.fqn) v(xrx.xdiv1.fqp) v(xrx.xdiv1.mtail)
+ v(xrx.xdiv1.stail) v(xrx.xdiv2.fin) v(xrx.xdiv2.fip) v(xrx.xdiv2.fqn) v(xrx.xdiv2.fqp)
+ v(xrx.xdiv2.mtail) v(xrx.xdiv2.stail) v(xrx.xdm1e.atail) v(xrx.xdm1e.btail) v(xrx.xdm1e.ctail)
+ v(xrx.xdm1e.dtail) v(xrx.xdm1e.etail) v(xrx.xdm1o.atail) v(xrx.xdm1o.btail) v(xrx.xdm1o.ctail)
+ v(xrx.xdm1o.dtail) v(xrx.xdm1o.etail) v(xrx.xdm2e0.atail) v(xrx.xdm2e0.btail) v(xrx.xdm2e0.ctail)
+ v(xrx.xdm2e0.dtail) v(xrx.xdm2e0.etail) v(xrx.xdm2e1.atail) v(xrx.xdm2e1.btail)
+ v(xrx.xdm2e1.ctail) v(xrx.xdm2e1.dtail) v(xrx.xdm2e1.etail) v(xrx.xdm2o0.atail)
+ v(xrx.xdm2o0.btail) v(xrx.xdm2o0.ctail) v(xrx.xdm2o0.dtail) v(xrx.xdm2o0.etail)
+ v(xrx.xdm2o1.atail) v(xrx.xdm2o1.btail) v(xrx.xdm2o1.ctail) v(xrx.xdm2o1.dtail)
+ v(xrx.xdm2o1.etail) v(xrx.xdummy.ern) v(xrx.xdummy.erp) v(xrx.xdummy.fixu) v(xrx.xdummy.fixx)
+ v(xrx.xdummy.levdx) v(xrx.xdummy.levu0) v(xrx.xdummy.levu1) v(xrx.xdummy.levu2)
+ v(xrx.xdummy.levu3) v(xrx.xdummy.levu4) v(xrx.xdummy.levu5) v(xrx.xdummy.levx) v(xrx.xdummy.pbias)
+ v(xrx.xdummy.taila) v(xrx.xdummy.tailb) v(xrx.xdummy.tailr) v(xrx.xdummy.trimu0)
+ v(xrx.xdummy.trimu1) v(xrx.xdummy.trimu2) v(xrx.xdummy.trimu3) v(xrx.xdummy.trimu4)
+ v(xrx.xdummy.trimu5) v(xrx.xdummy.trimx) v(xrx.xdummy.vcasx) v(xrx.xdummy.vunit) v(xrx.xerror.ern)
+ v(xrx.xerror.erp) v(xrx.xerror.fixu) v(xrx.xerror.fixx) v(xrx.xerror.levdx) v(xrx.xerror.levu0)
+ v(xrx.xerror.levu1) v(xrx.xerror.levu2) v(xrx.xerror.levu3) v(xrx.xerror.levu4)
+ v(xrx.xerror.levu5) v(xrx.xerror.levx) v(xrx.xerror.pbias) v(xrx.xerror.taila) v(xrx.xerror.tailb)
+ v(xrx.xerror.tailr) v(xrx.xerror.trimu0) v(xrx.xerror.trimu1) v(xrx.xerror.trimu2)
+ v(xrx.xerror.trimu3) v(xrx.xerror.trimu4) v(xrx.xerror.trimu5) v(xrx.xerror.trimx)
+ v(xrx.xerror.vcasx) v(xrx.xerror.vunit) v(xrx.xflope.tail) v(xrx.xflopo.tail) v(xrx.xlate.tail)
+ v(xrx.xlato.tail) v(xrx.xretime.mtail) v(xrx.xretime.stail) v(xrx.xsume.fixu) v(xrx.xsume.fixx)
+ v(xrx.xsume.pbias) v(xrx.xsume.tailr) v(xrx.xsume.tapu0) v(xrx.xsume.tapu1) v(xrx.xsume.tapu2)
+ v(xrx.xsume.tapu3) v(xrx.xsume.tapu4) v(xrx.xsume.tapu5) v(xrx.xsume.tapx) v(xrx.xsume.trimu0)
+ v(xrx.xsume.trimu1) v(xrx.xsume.trimu2) v(xrx.xsume.trimu3) v(xrx.xsume.trimu4)
+ v(xrx.xsume.trimu5) v(xrx.xsume.trimx) v(xrx.xsume.vcasx) v(xrx.xsume.vunit) v(xrx.xsumo.fixu)
+ v(xrx.xsumo.fixx) v(xrx.xsumo.pbias) v(xrx.xsumo.tailr) v(xrx.xsumo.tapu0) v(xrx.xsumo.tapu1)
+ v(xrx.xsumo.tapu2) v(xrx.xsumo.tapu3) v(xrx.xsumo.tapu4) v(xrx.xsumo.tapu5) v(xrx.xsumo.tapx)
+ v(xrx.xsumo.trimu0) v(xrx.xsumo.trimu1) v(xrx.xsumo.trimu2) v(xrx.xsumo.trimu3)
+ v(xrx.xsumo.trimu4) v(xrx.xsumo.trimu5) v(xrx.xsumo.trimx) v(xrx.xsumo.vcasx) v(xrx.xsumo.vunit)

.tran 1p {stop} 0 2p uic
.control
set num_threads=1
option klu
* without the tighter tolerances a 20 ns ramp stops with "timestep too small" on a converter HBT
option method=gear reltol=1e-4 trtol=1
run
set filetype=binary
write power_up.raw
listing e > power_up.lst
.endc
.end
