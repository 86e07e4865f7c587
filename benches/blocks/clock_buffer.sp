clock_buffer bench: 5 GHz bench clock into the buffer, with both data latches, both flops, the error slicer and the first divider as loads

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

* bench clock: 600 mVppd into the matched input, 25 ps edges, 2.1 V common mode
.param cm=2.1
.param ramp=20n

* supplies and references, ramped together from zero
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsupplyl vddl 0 pwl(0 0 {ramp} {vddl})
vdut vdd vdd_dut 0
iref vddl vbn pwl(0 0 {ramp} 100u)
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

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

xdut clkinp clkinn clkp clkn vbn vdd_dut vddl 0 clock_buffer

* data latches and flops, static data at load level
vdatan datan vdd -0.3
xlatche vdd datan clkp clkn latchep latchen vbnload vdd vddl 0 data_latch
xlatcho vdd datan clkn clkp latchop latchon vbnload vdd vddl 0 data_latch
xflope latchep latchen clkn clkp flopep flopen vbnload vdd vddl 0 flop
xflopo latchop latchon clkp clkn flopop flopon vbnload vdd vddl 0 flop

* first divider, with its demux2 and second divider loads estimated here (the divider bench has the real ones)
xdivider clkp clkn ip in qp qn mp mn vbnload vdd vddl 0 divider
cip ip 0 90f
cin in 0 90f
cqp qp 0 90f
cqn qn 0 90f

* error slicer on the even clock, trim at mid-scale and level 0
xerror vdd datan clkp clkn slicerp slicern vddl 0 0 0 0 0 0 0 0 0 0 0 vbnload vdd vddl 0 error_slicer

.control
set num_threads=1

* one run from zero, power-up until t0 and steady state after it
tran 0.5p 30n 0 1p
let t0 = 26n
let t1 = 30n
meas tran highp max v(clkp) from=$&t0 to=$&t1
meas tran lowp min v(clkp) from=$&t0 to=$&t1
meas tran highn max v(clkn) from=$&t0 to=$&t1
meas tran lown min v(clkn) from=$&t0 to=$&t1
meas tran cmavg avg v(clkp) from=$&t0 to=$&t1
meas tran idut avg i(vdut) from=$&t0 to=$&t1
let swing = highp - lowp
if highn - lown lt swing
  let swing = highn - lown
end

* edges, from the differential crossing at the input pins
meas tran inrise when v(clkinp)=v(clkinn) rise=1 from=$&t0
meas tran outrise when v(clkp)=v(clkn) rise=1 from=$&inrise
meas tran infall when v(clkinp)=v(clkinn) fall=1 from=$&inrise
meas tran outfall when v(clkp)=v(clkn) fall=1 from=$&infall
meas tran outnext when v(clkp)=v(clkn) rise=1 from=$&outfall
let diff = v(clkp) - v(clkn)
let lo20 = -0.6*swing
let hi80 = 0.6*swing
meas tran rise20 when diff=$&lo20 rise=1 from=$&inrise
meas tran rise80 when diff=$&hi80 rise=1 from=rise20
meas tran fall80 when diff=$&hi80 fall=1 from=$&infall
meas tran fall20 when diff=$&lo20 fall=1 from=fall80

let swing_mv = 1000*swing
let clock_high_v = highp
let clock_cm_v = cmavg
let duty_pct = 100*(outfall - outrise)/(outnext - outrise)
let delay_rise_ps = 1e12*(outrise - inrise)
let delay_fall_ps = 1e12*(outfall - infall)
let rise_ps = 1e12*(rise80 - rise20)
let fall_ps = 1e12*(fall20 - fall80)
let idd_ma = 1000*idut
echo "swing_mv = $&swing_mv"
echo "clock_high_v = $&clock_high_v"
echo "clock_cm_v = $&clock_cm_v"
echo "duty_pct = $&duty_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ma = $&idd_ma"

* HBT and tail stack, steady state and power-up
set collectors = ( xdut.ocn xdut.ocp vdd_dut vdd_dut )
set bases = ( clkinp clkinn xdut.ocp xdut.ocn )
set emitters = ( xdut.stage xdut.stage clkp clkn )
set drains = ( xdut.tail xdut.followp xdut.follown )
let steady = time ge t0
let early = time lt t0
let vcehigh = 0*time - 10
let vcelow = 0*time + 10
let vbchigh = 0*time - 10
let vbehigh = 0*time - 10
let index = 1
repeat 4
  set c = $collectors[$&index]
  set b = $bases[$&index]
  set e = $emitters[$&index]
  let x = v($c) - v($e)
  let vcehigh = (vcehigh + x + abs(vcehigh - x))/2
  let vcelow = (vcelow + x - abs(vcelow - x))/2
  let x = v($b) - v($c)
  let vbchigh = (vbchigh + x + abs(vbchigh - x))/2
  let x = v($e) - v($b)
  let vbehigh = (vbehigh + x + abs(vbehigh - x))/2
  let index = index + 1
end
let vdshigh = 0*time - 10
let vdslow = 0*time + 10
let index = 1
repeat 3
  set drain = $drains[$&index]
  let x = v($drain)
  let vdshigh = (vdshigh + x + abs(vdshigh - x))/2
  let vdslow = (vdslow + x - abs(vdslow - x))/2
  let index = index + 1
end
let vce_max = vecmax(vcehigh*steady - 10*early)
let vce_min = vecmin(vcelow*steady + 10*early)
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
echo "vbc_max_v = $&vbc_max"
echo "vbe_reverse_max_v = $&vbe_reverse_max"
echo "tail_vds_min_v = $&vds_min"
echo "tail_vds_max_v = $&vds_max"
echo "powerup_vce_max_v = $&powerup_vce_max"
echo "powerup_vbc_max_v = $&powerup_vbc_max"
echo "powerup_vbe_reverse_max_v = $&powerup_vbe_reverse_max"
echo "powerup_tail_vds_max_v = $&powerup_vds_max"
.endc
.end
