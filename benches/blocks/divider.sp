divider bench: bench clock, clock buffer and both dividers in a chain with their loads

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5 vddl=1.2
.temp 27
* without gear and the tighter tolerances the ramp can stop with "timestep too small" at a clock corner
.option method=gear reltol=1e-4 trtol=1

.include ../../cells/clock_buffer.spice
.include ../../cells/data_latch.spice
.include ../../cells/flop.spice
.include ../../cells/divider.spice
.include ../../cells/error_slicer.spice
.include ../../cells/demux2.spice
.include ../../cells/retimer.spice
.include ../../cells/cml2cmos.spice

* bench clock: 600 mVppd into the matched input, 25 ps edges, 2.1 V common mode
.param cm=2.1
.param ramp=20n

* supplies and references, ramped together from zero
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsupplyl vddl 0 pwl(0 0 {ramp} {vddl})
vbuffer vdd vdd_buffer 0
vfirst vdd vdd_first 0
vsecond vdd vdd_second 0
iref vddl vbn pwl(0 0 {ramp} 100u)
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
irefdivider vddl vbndivider pwl(0 0 {ramp} 100u)
xmrefdivider vbndivider vbndivider 0 0 sg13_lv_nmos w=2u l=0.5u
* the load blocks share a reference ten units wide, so their vbn settles as fast as the block's own
irefload vddl vbnload pwl(0 0 {ramp} 1m)
xmrefload vbnload vbnload 0 0 sg13_lv_nmos w=2u l=0.5u m=10

* bench clock source, 50 ohm a side, amplitude and common mode follow the supply ramp
vclock pulse 0 pulse(-0.3 0.3 0 25p 25p 75p 200p)
vstart start 0 pwl(0 0 {ramp} 1)
bsourcep sourcep 0 v = v(start)*({cm} + v(pulse))
bsourcen sourcen 0 v = v(start)*({cm} - v(pulse))
rsourcep sourcep clkinp 50
rsourcen sourcen clkinn 50

xbuffer clkinp clkinn clkp clkn vbn vdd_buffer vddl 0 clock_buffer

* 5 GHz loads of the buffer
vdatan datan vdd -0.3
xlatche vdd datan clkp clkn latchep latchen vbnload vdd vddl 0 data_latch
xlatcho vdd datan clkn clkp latchop latchon vbnload vdd vddl 0 data_latch
xflope latchep latchen clkn clkp flopep flopen vbnload vdd vddl 0 flop
xflopo latchop latchon clkp clkn flopop flopon vbnload vdd vddl 0 flop
xerror vdd datan clkp clkn slicerp slicern vddl 0 0 0 0 0 0 0 0 0 0 0 vbnload vdd vddl 0 error_slicer

* dividers, the second clocked from the first one's i output
xdivfirst clkp clkn ifirstp ifirstn qfirstp qfirstn mfirstp mfirstn vbndivider vdd_first vddl 0 divider
xdivsecond ifirstp ifirstn isecondp isecondn qsecondp qsecondn msecondp msecondn vbndivider vdd_second vddl 0 divider latch=3 follower_i=2 follower_q=4

* 2.5 GHz demux2 of each phase on the first divider, even on i and odd on q
xdemuxe flopep flopen ifirstp ifirstn evenq0p evenq0n evenq1p evenq1n vbnload vdd vddl 0 demux2
xdemuxo flopop flopon qfirstp qfirstn oddq0p oddq0n oddq1p oddq1n vbnload vdd vddl 0 demux2

* 1.25 GHz loads as in the slice: every demux2 and the retimer on q, the clk1g25 converter on the master
xdemuxe0 evenq0p evenq0n qsecondp qsecondn e00p e00n e01p e01n vbnload vdd vddl 0 demux2
xdemuxe1 evenq1p evenq1n qsecondp qsecondn e10p e10n e11p e11n vbnload vdd vddl 0 demux2
xdemuxo0 oddq0p oddq0n qsecondp qsecondn o00p o00n o01p o01n vbnload vdd vddl 0 demux2
xdemuxo1 oddq1p oddq1n qsecondp qsecondn o10p o10n o11p o11n vbnload vdd vddl 0 demux2
xretimer vdd datan qsecondp qsecondn retp retn vbnload vdd vddl 0 retimer
xcapture msecondp msecondn captureclock vbnload vdd vddl 0 cml2cmos
* capture stage clock input, estimated
ccapture captureclock 0 20f

.control
set num_threads=1

* one run from zero, power-up until t0 and steady state after it
tran 0.5p 44n 0 1p
let t0 = 34n
let t1 = 44n

* supply currents
meas tran ibuffer avg i(vbuffer) from=$&t0 to=$&t1
meas tran ifirst avg i(vfirst) from=$&t0 to=$&t1
meas tran isecond avg i(vsecond) from=$&t0 to=$&t1

* swing, the smallest single-ended swing of the four outputs of each divider
meas tran ifirstphigh max v(ifirstp) from=$&t0 to=$&t1
meas tran ifirstplow min v(ifirstp) from=$&t0 to=$&t1
meas tran ifirstnhigh max v(ifirstn) from=$&t0 to=$&t1
meas tran ifirstnlow min v(ifirstn) from=$&t0 to=$&t1
meas tran qfirstphigh max v(qfirstp) from=$&t0 to=$&t1
meas tran qfirstplow min v(qfirstp) from=$&t0 to=$&t1
meas tran qfirstnhigh max v(qfirstn) from=$&t0 to=$&t1
meas tran qfirstnlow min v(qfirstn) from=$&t0 to=$&t1
let first_swing = ifirstphigh - ifirstplow
if ifirstnhigh - ifirstnlow lt first_swing
  let first_swing = ifirstnhigh - ifirstnlow
end
if qfirstphigh - qfirstplow lt first_swing
  let first_swing = qfirstphigh - qfirstplow
end
if qfirstnhigh - qfirstnlow lt first_swing
  let first_swing = qfirstnhigh - qfirstnlow
end
meas tran firstlevel avg v(ifirstp) from=$&t0 to=$&t1
meas tran isecondphigh max v(isecondp) from=$&t0 to=$&t1
meas tran isecondplow min v(isecondp) from=$&t0 to=$&t1
meas tran isecondnhigh max v(isecondn) from=$&t0 to=$&t1
meas tran isecondnlow min v(isecondn) from=$&t0 to=$&t1
meas tran qsecondphigh max v(qsecondp) from=$&t0 to=$&t1
meas tran qsecondplow min v(qsecondp) from=$&t0 to=$&t1
meas tran qsecondnhigh max v(qsecondn) from=$&t0 to=$&t1
meas tran qsecondnlow min v(qsecondn) from=$&t0 to=$&t1
let second_swing = isecondphigh - isecondplow
if isecondnhigh - isecondnlow lt second_swing
  let second_swing = isecondnhigh - isecondnlow
end
if qsecondphigh - qsecondplow lt second_swing
  let second_swing = qsecondphigh - qsecondplow
end
if qsecondnhigh - qsecondnlow lt second_swing
  let second_swing = qsecondnhigh - qsecondnlow
end
meas tran secondlevel avg v(isecondp) from=$&t0 to=$&t1

* bench clock to buffer output
meas tran benchrise when v(clkinp)=v(clkinn) rise=1 from=$&t0
meas tran bufferrise when v(clkp)=v(clkn) rise=1 from=benchrise
meas tran benchfall when v(clkinp)=v(clkinn) fall=1 from=benchrise
meas tran bufferfall when v(clkp)=v(clkn) fall=1 from=benchfall
let buffer_rise_delay_ps = 1e12*(bufferrise - benchrise)
let buffer_fall_delay_ps = 1e12*(bufferfall - benchfall)

* each output edge from the input clock edge that launches it
* the master (i) follows the rising clock and the slave (q) the falling clock
meas tran firise when v(ifirstp)=v(ifirstn) rise=1 from=$&t0
meas tran firiseclock when v(clkp)=v(clkn) rise=last from=$&t0 to=firise
let first_i_rise_delay_ps = 1e12*(firise - firiseclock)
meas tran fifall when v(ifirstp)=v(ifirstn) fall=1 from=$&t0
meas tran fifallclock when v(clkp)=v(clkn) rise=last from=$&t0 to=fifall
let first_i_fall_delay_ps = 1e12*(fifall - fifallclock)
meas tran fqrise when v(qfirstp)=v(qfirstn) rise=1 from=$&t0
meas tran fqriseclock when v(clkp)=v(clkn) fall=last from=$&t0 to=fqrise
let first_q_rise_delay_ps = 1e12*(fqrise - fqriseclock)
meas tran fqfall when v(qfirstp)=v(qfirstn) fall=1 from=$&t0
meas tran fqfallclock when v(clkp)=v(clkn) fall=last from=$&t0 to=fqfall
let first_q_fall_delay_ps = 1e12*(fqfall - fqfallclock)
meas tran sirise when v(isecondp)=v(isecondn) rise=1 from=$&t0
meas tran siriseclock when v(ifirstp)=v(ifirstn) rise=last from=$&t0 to=sirise
let second_i_rise_delay_ps = 1e12*(sirise - siriseclock)
meas tran sifall when v(isecondp)=v(isecondn) fall=1 from=$&t0
meas tran sifallclock when v(ifirstp)=v(ifirstn) rise=last from=$&t0 to=sifall
let second_i_fall_delay_ps = 1e12*(sifall - sifallclock)
meas tran sqrise when v(qsecondp)=v(qsecondn) rise=1 from=$&t0
meas tran sqriseclock when v(ifirstp)=v(ifirstn) fall=last from=$&t0 to=sqrise
let second_q_rise_delay_ps = 1e12*(sqrise - sqriseclock)
meas tran sqfall when v(qsecondp)=v(qsecondn) fall=1 from=$&t0
meas tran sqfallclock when v(ifirstp)=v(ifirstn) fall=last from=$&t0 to=sqfall
let second_q_fall_delay_ps = 1e12*(sqfall - sqfallclock)

* totals from the bench clock crossing at the input pins
* every first divider edge is launched by a rising bench edge, i through it directly and q through the next falling one
let bench_first_i_rise_ps = buffer_rise_delay_ps + first_i_rise_delay_ps
let bench_first_i_fall_ps = buffer_rise_delay_ps + first_i_fall_delay_ps
let bench_first_q_rise_ps = buffer_fall_delay_ps + first_q_rise_delay_ps
let bench_first_q_fall_ps = buffer_fall_delay_ps + first_q_fall_delay_ps
let bench_second_i_rise_ps = bench_first_i_rise_ps + second_i_rise_delay_ps
let bench_second_i_fall_ps = bench_first_i_rise_ps + second_i_fall_delay_ps
let bench_second_q_rise_ps = bench_first_i_fall_ps + second_q_rise_delay_ps
let bench_second_q_fall_ps = bench_first_i_fall_ps + second_q_fall_delay_ps

* period, duty cycle and i-to-q spacing
meas tran ifirstr1 when v(ifirstp)=v(ifirstn) rise=1 from=$&t0
meas tran ifirstf1 when v(ifirstp)=v(ifirstn) fall=1 from=ifirstr1
meas tran ifirstr2 when v(ifirstp)=v(ifirstn) rise=1 from=ifirstf1
let first_i_duty_pct = 100*(ifirstf1 - ifirstr1)/(ifirstr2 - ifirstr1)
meas tran qfirstr1 when v(qfirstp)=v(qfirstn) rise=1 from=$&t0
meas tran qfirstf1 when v(qfirstp)=v(qfirstn) fall=1 from=qfirstr1
meas tran qfirstr2 when v(qfirstp)=v(qfirstn) rise=1 from=qfirstf1
let first_q_duty_pct = 100*(qfirstf1 - qfirstr1)/(qfirstr2 - qfirstr1)
let first_period_ps = 1e12*(ifirstr2 - ifirstr1)
meas tran qfirstafter when v(qfirstp)=v(qfirstn) rise=1 from=ifirstr1
let first_i_to_q_ps = 1e12*(qfirstafter - ifirstr1)
meas tran isecondr1 when v(isecondp)=v(isecondn) rise=1 from=$&t0
meas tran isecondf1 when v(isecondp)=v(isecondn) fall=1 from=isecondr1
meas tran isecondr2 when v(isecondp)=v(isecondn) rise=1 from=isecondf1
let second_i_duty_pct = 100*(isecondf1 - isecondr1)/(isecondr2 - isecondr1)
meas tran qsecondr1 when v(qsecondp)=v(qsecondn) rise=1 from=$&t0
meas tran qsecondf1 when v(qsecondp)=v(qsecondn) fall=1 from=qsecondr1
meas tran qsecondr2 when v(qsecondp)=v(qsecondn) rise=1 from=qsecondf1
let second_q_duty_pct = 100*(qsecondf1 - qsecondr1)/(qsecondr2 - qsecondr1)
let second_period_ps = 1e12*(isecondr2 - isecondr1)
meas tran qsecondafter when v(qsecondp)=v(qsecondn) rise=1 from=isecondr1
let second_i_to_q_ps = 1e12*(qsecondafter - isecondr1)

* differential 20 to 80 % edges of the second divider's outputs, from the extremes of each
* difference; single-ended levels carry clock feedthrough bumps that would move the 80 % point
let steady = time ge t0
let dq = v(qsecondp) - v(qsecondn)
let di = v(isecondp) - v(isecondn)
let steady_dq = dq*steady
let steady_di = di*steady
let level80 = 0.6*(vecmax(steady_dq) - vecmin(steady_dq))/2
let level20 = -level80
meas tran sqrise20 when dq=$&level20 rise=1 from=$&t0
meas tran sqrise80 when dq=$&level80 rise=1 from=sqrise20
meas tran sqfall80 when dq=$&level80 fall=1 from=$&t0
meas tran sqfall20 when dq=$&level20 fall=1 from=sqfall80
let level80 = 0.6*(vecmax(steady_di) - vecmin(steady_di))/2
let level20 = -level80
meas tran sirise20 when di=$&level20 rise=1 from=$&t0
meas tran sirise80 when di=$&level80 rise=1 from=sirise20
meas tran sifall80 when di=$&level80 fall=1 from=$&t0
meas tran sifall20 when di=$&level20 fall=1 from=sifall80
let second_q_rise_ps = 1e12*(sqrise80 - sqrise20)
let second_q_fall_ps = 1e12*(sqfall20 - sqfall80)
let second_i_rise_ps = 1e12*(sirise80 - sirise20)
let second_i_fall_ps = 1e12*(sifall20 - sifall80)

let buffer_ma = 1000*ibuffer
let first_ma = 1000*ifirst
let second_ma = 1000*isecond
let first_swing_mv = 1000*first_swing
let second_swing_mv = 1000*second_swing
let first_level_v = firstlevel
let second_level_v = secondlevel
echo "buffer_ma = $&buffer_ma"
echo "first_ma = $&first_ma"
echo "second_ma = $&second_ma"
echo "first_swing_mv = $&first_swing_mv"
echo "second_swing_mv = $&second_swing_mv"
echo "first_level_v = $&first_level_v"
echo "second_level_v = $&second_level_v"
echo "first_period_ps = $&first_period_ps"
echo "second_period_ps = $&second_period_ps"
echo "first_i_duty_pct = $&first_i_duty_pct"
echo "first_q_duty_pct = $&first_q_duty_pct"
echo "second_i_duty_pct = $&second_i_duty_pct"
echo "second_q_duty_pct = $&second_q_duty_pct"
echo "first_i_to_q_ps = $&first_i_to_q_ps"
echo "second_i_to_q_ps = $&second_i_to_q_ps"
echo "second_q_rise_ps = $&second_q_rise_ps"
echo "second_q_fall_ps = $&second_q_fall_ps"
echo "second_i_rise_ps = $&second_i_rise_ps"
echo "second_i_fall_ps = $&second_i_fall_ps"
echo "buffer_rise_delay_ps = $&buffer_rise_delay_ps"
echo "buffer_fall_delay_ps = $&buffer_fall_delay_ps"
echo "first_i_rise_delay_ps = $&first_i_rise_delay_ps"
echo "first_i_fall_delay_ps = $&first_i_fall_delay_ps"
echo "first_q_rise_delay_ps = $&first_q_rise_delay_ps"
echo "first_q_fall_delay_ps = $&first_q_fall_delay_ps"
echo "second_i_rise_delay_ps = $&second_i_rise_delay_ps"
echo "second_i_fall_delay_ps = $&second_i_fall_delay_ps"
echo "second_q_rise_delay_ps = $&second_q_rise_delay_ps"
echo "second_q_fall_delay_ps = $&second_q_fall_delay_ps"
echo "bench_first_i_rise_ps = $&bench_first_i_rise_ps"
echo "bench_first_i_fall_ps = $&bench_first_i_fall_ps"
echo "bench_first_q_rise_ps = $&bench_first_q_rise_ps"
echo "bench_first_q_fall_ps = $&bench_first_q_fall_ps"
echo "bench_second_i_rise_ps = $&bench_second_i_rise_ps"
echo "bench_second_i_fall_ps = $&bench_second_i_fall_ps"
echo "bench_second_q_rise_ps = $&bench_second_q_rise_ps"
echo "bench_second_q_fall_ps = $&bench_second_q_fall_ps"

* HBT and tail stack of both dividers, steady state and power-up
* a device counts for the lowest Vce only while its pair carries the tail (onp above onn)
* vce_min waits until the clock has switched by 0.1 V, vce_edge_min also covers the edges,
* where the emitters of the pair that was off have drifted up and pull down again
set collectors = ( mfirstn mfirstp mfirstn mfirstp xdivfirst.mdata xdivfirst.mhold xdivfirst.slaven xdivfirst.slavep xdivfirst.slaven xdivfirst.slavep xdivfirst.sdata xdivfirst.shold vdd_first vdd_first vdd_first vdd_first msecondn msecondp msecondn msecondp xdivsecond.mdata xdivsecond.mhold xdivsecond.slaven xdivsecond.slavep xdivsecond.slaven xdivsecond.slavep xdivsecond.sdata xdivsecond.shold vdd_second vdd_second vdd_second vdd_second )
set bases = ( xdivfirst.slaven xdivfirst.slavep mfirstp mfirstn clkp clkn mfirstp mfirstn xdivfirst.slavep xdivfirst.slaven clkn clkp mfirstp mfirstn xdivfirst.slavep xdivfirst.slaven xdivsecond.slaven xdivsecond.slavep msecondp msecondn ifirstp ifirstn msecondp msecondn xdivsecond.slavep xdivsecond.slaven ifirstn ifirstp msecondp msecondn xdivsecond.slavep xdivsecond.slaven )
set emitters = ( xdivfirst.mdata xdivfirst.mdata xdivfirst.mhold xdivfirst.mhold xdivfirst.mtail xdivfirst.mtail xdivfirst.sdata xdivfirst.sdata xdivfirst.shold xdivfirst.shold xdivfirst.stail xdivfirst.stail ifirstp ifirstn qfirstp qfirstn xdivsecond.mdata xdivsecond.mdata xdivsecond.mhold xdivsecond.mhold xdivsecond.mtail xdivsecond.mtail xdivsecond.sdata xdivsecond.sdata xdivsecond.shold xdivsecond.shold xdivsecond.stail xdivsecond.stail isecondp isecondn qsecondp qsecondn )
set onp = ( clkp clkp clkn clkn vdd_first vdd_first clkn clkn clkp clkp vdd_first vdd_first vdd_first vdd_first vdd_first vdd_first ifirstp ifirstp ifirstn ifirstn vdd_second vdd_second ifirstn ifirstn ifirstp ifirstp vdd_second vdd_second vdd_second vdd_second vdd_second vdd_second )
set onn = ( clkn clkn clkp clkp xdivfirst.mtail xdivfirst.mtail clkp clkp clkn clkn xdivfirst.stail xdivfirst.stail ifirstp ifirstn qfirstp qfirstn ifirstn ifirstn ifirstp ifirstp xdivsecond.mtail xdivsecond.mtail ifirstp ifirstp ifirstn ifirstn xdivsecond.stail xdivsecond.stail isecondp isecondn qsecondp qsecondn )
set drains = ( xdivfirst.mtail xdivfirst.stail xdivfirst.fip xdivfirst.fin xdivfirst.fqp xdivfirst.fqn xdivsecond.mtail xdivsecond.stail xdivsecond.fip xdivsecond.fin xdivsecond.fqp xdivsecond.fqn )
let early = time lt t0
let vcehigh = 0*time - 10
let vcelow = 0*time + 10
let vceedge = 0*time + 10
let vbchigh = 0*time - 10
let vbehigh = 0*time - 10
let index = 1
repeat 32
  set c = $collectors[$&index]
  set b = $bases[$&index]
  set e = $emitters[$&index]
  set p = $onp[$&index]
  set m = $onn[$&index]
  let x = v($c) - v($e)
  let vcehigh = (vcehigh + x + abs(vcehigh - x))/2
  let on = v($p) gt v($m)
  let y = x*on + 10*(1 - on)
  let vceedge = (vceedge + y - abs(vceedge - y))/2
  let on = (v($p) - v($m)) gt 0.1
  let y = x*on + 10*(1 - on)
  let vcelow = (vcelow + y - abs(vcelow - y))/2
  let x = v($b) - v($c)
  let vbchigh = (vbchigh + x + abs(vbchigh - x))/2
  let x = v($e) - v($b)
  let vbehigh = (vbehigh + x + abs(vbehigh - x))/2
  let index = index + 1
end
let vdshigh = 0*time - 10
let vdslow = 0*time + 10
let index = 1
repeat 12
  set drain = $drains[$&index]
  let x = v($drain)
  let vdshigh = (vdshigh + x + abs(vdshigh - x))/2
  let vdslow = (vdslow + x - abs(vdslow - x))/2
  let index = index + 1
end
let vce_max = vecmax(vcehigh*steady - 10*early)
let vce_min = vecmin(vcelow*steady + 10*early)
let vce_edge_min = vecmin(vceedge*steady + 10*early)
let vbc_max = vecmax(vbchigh*steady - 10*early)
let vbe_reverse_max = vecmax(vbehigh*steady - 10*early)
let vds_max = vecmax(vdshigh*steady - 10*early)
let vds_min = vecmin(vdslow*steady + 10*early)
let powerup_vce_max = vecmax(vcehigh*early - 10*steady)
let powerup_vbc_max = vecmax(vbchigh*early - 10*steady)
let powerup_vbe_reverse_max = vecmax(vbehigh*early - 10*steady)
let powerup_vds_max = vecmax(vdshigh*early - 10*steady)
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
echo "vce_edge_min_v = $&vce_edge_min"
echo "vbc_max_v = $&vbc_max"
echo "vbe_reverse_max_v = $&vbe_reverse_max"
echo "tail_vds_min_v = $&vds_min"
echo "tail_vds_max_v = $&vds_max"
echo "powerup_vce_max_v = $&powerup_vce_max"
echo "powerup_vbc_max_v = $&powerup_vbc_max"
echo "powerup_vbe_reverse_max_v = $&powerup_vbe_reverse_max"
echo "powerup_tail_vds_max_v = $&powerup_vds_max"

* node ranges of the first divider in steady state
let low = 10
let high = -10
foreach node mfirstp mfirstn xdivfirst.slavep xdivfirst.slaven
  let x = v($node)
  let low = min(low, vecmin(x*steady + 10*early))
  let high = max(high, vecmax(x*steady - 10*early))
end
echo "first_collectors_low_v = $&low"
echo "first_collectors_high_v = $&high"
let low = 10
let high = -10
foreach node xdivfirst.mdata xdivfirst.mhold xdivfirst.sdata xdivfirst.shold
  let x = v($node)
  let low = min(low, vecmin(x*steady + 10*early))
  let high = max(high, vecmax(x*steady - 10*early))
end
echo "first_emitters_low_v = $&low"
echo "first_emitters_high_v = $&high"
let low = 10
let high = -10
foreach node xdivfirst.mtail xdivfirst.stail
  let x = v($node)
  let low = min(low, vecmin(x*steady + 10*early))
  let high = max(high, vecmax(x*steady - 10*early))
end
echo "first_tails_low_v = $&low"
echo "first_tails_high_v = $&high"
let low = 10
let high = -10
foreach node ifirstp ifirstn qfirstp qfirstn
  let x = v($node)
  let low = min(low, vecmin(x*steady + 10*early))
  let high = max(high, vecmax(x*steady - 10*early))
end
echo "first_outputs_low_v = $&low"
echo "first_outputs_high_v = $&high"
let low = 10
let high = -10
foreach node xdivfirst.fip xdivfirst.fin xdivfirst.fqp xdivfirst.fqn
  let x = v($node)
  let low = min(low, vecmin(x*steady + 10*early))
  let high = max(high, vecmax(x*steady - 10*early))
end
echo "first_followers_low_v = $&low"
echo "first_followers_high_v = $&high"
.endc
.end
