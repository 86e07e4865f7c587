error slicer bench: gain, trim and level DACs, and the sampling instant against the data latch

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/summer.spice
.include ../../cells/data_latch.spice
.include ../../cells/flop.spice
.include ../../cells/error_slicer.spice

* Some latch states leave the operating point without a solution under gmin stepping alone.
.options rshunt=1e12

* supplies from the corner's vdd and vddl; the slicer under DC test has its own vdd source
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vslc vddslc 0 {vdd}

* bias, one unit as in the bias block
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* codes of the slicer under DC test
vtrim5 trim5 0 {vddl}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlev5 lev5 0 0
vlev4 lev4 0 0
vlev3 lev3 0 0
vlev2 lev2 0 0
vlev1 lev1 0 0
vlev0 lev0 0 0

* DC test: input at the summer's output level behind 300 ohm, clock static with the latch transparent
vdcm dcm 0 {vdd-0.19}
vdif dif 0 0
edp dps dcm dif 0 0.5
edn dns dcm dif 0 -0.5
rdp dps dp 300
rdn dns dn 300
vsckp sckp 0 {vdd-0.85}
vsckn sckn 0 {vdd-1.15}
xdc dp dn sckp sckn dcq dcqn trim5 trim4 trim3 trim2 trim1 trim0 lev5 lev4 lev3 lev2 lev1 lev0
+ vbn vddslc vddl 0 error_slicer

* sampling instant: the even summer drives the data latch and the error slicer, as in the lane.
* Its input toggles once a clock period, each edge 1 ps later against the clock than the one before.
vcm cm 0 {vdd-0.15}
vsig sig 0 pwl(
+ 0p -0.05 350p -0.05 370p 0.05 551p 0.05 571p -0.05 752p -0.05 772p 0.05 953p 0.05 973p -0.05
+ 1154p -0.05 1174p 0.05 1355p 0.05 1375p -0.05 1556p -0.05 1576p 0.05 1757p 0.05 1777p -0.05
+ 1958p -0.05 1978p 0.05 2159p 0.05 2179p -0.05 2360p -0.05 2380p 0.05 2561p 0.05 2581p -0.05
+ 2762p -0.05 2782p 0.05 2963p 0.05 2983p -0.05 3164p -0.05 3184p 0.05 3365p 0.05 3385p -0.05
+ 3566p -0.05 3586p 0.05 3767p 0.05 3787p -0.05 3968p -0.05 3988p 0.05 4169p 0.05 4189p -0.05
+ 4370p -0.05 4390p 0.05 4571p 0.05 4591p -0.05 4772p -0.05 4792p 0.05 4973p 0.05 4993p -0.05
+ 5174p -0.05 5194p 0.05 5375p 0.05 5395p -0.05 5576p -0.05 5596p 0.05 5777p 0.05 5797p -0.05
+ 5978p -0.05 5998p 0.05 6179p 0.05 6199p -0.05 6380p -0.05 6400p 0.05 6581p 0.05 6601p -0.05
+ 6782p -0.05 6802p 0.05 6983p 0.05 7003p -0.05 7184p -0.05 7204p 0.05 7385p 0.05 7405p -0.05
+ 7586p -0.05 7606p 0.05 7787p 0.05 7807p -0.05 7988p -0.05 8008p 0.05 8189p 0.05 8209p -0.05)
einp inps cm sig 0 1
einn inns cm sig 0 -1
rinp inps inp 50
rinn inns inn 50
vhp hp 0 {vdd-0.135}
vhn hn 0 {vdd-0.135}
xsum inp inn hp hn sep sen 0 0 0 0 0 0 vddl 0 0 0 0 0 vbn vdd vddl 0 summer

* 5 GHz clock at clock level behind 50 ohm; clkp falls at every multiple of 200 ps
vckp ckps 0 pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn ckns 0 pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
xlatch sep sen ckp ckn qp qn vbn vdd vddl 0 data_latch
xflop qp qn ckn ckp fp fn vbn vdd vddl 0 flop
xerror sep sen ckp ckn ep en vddl 0 0 0 0 0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer

.control
set num_threads=1
let vhigh = 0
let j = 0
let k = 0
let gain = 0
let base = 0
let threshold = 0
let step_one = 0
let full = 0
let current = 0
let read = 0
let new = 0
let old = 0
let data_instant = 0
let error_instant = 0
let difference = 0
op
let vhigh = v(vddl)
let current = -1000 * i(vslc)

* stage gain and threshold at mid-scale trim, level 0
dc vdif -0.01 0.01 0.02
let gain = ((v(xdc.sp)[1] - v(xdc.sn)[1]) - (v(xdc.sp)[0] - v(xdc.sn)[0])) / 0.02
echo "stage_gain = $&gain"
echo "current_ma = $&current"

* A threshold is the input at which the stage outputs cross. Each one is taken from the
* stage output at a fixed input and the small-signal gain there.
op
let threshold = -(v(xdc.sp) - v(xdc.sn)) / gain
let base = threshold

alter vtrim0 dc = $&vhigh
op
let threshold = -(v(xdc.sp) - v(xdc.sn)) / gain
let step_one = 1000 * (base - threshold)
echo "trim_lsb_mv = $&step_one"

let j = 5
while j >= 0
  alter vtrim$&j dc = 0
  let j = j - 1
end
op
let full = -(v(xdc.sp) - v(xdc.sn)) / gain
let j = 5
while j >= 0
  alter vtrim$&j dc = $&vhigh
  let j = j - 1
end
op
let threshold = -(v(xdc.sp) - v(xdc.sn)) / gain
let full = 1000 * (full - threshold)
echo "trim_range_mv = $&full"

* level codes 1 and 63 at mid-scale trim; the top code is read near 320 mV with the gain there
let j = 4
while j >= 0
  alter vtrim$&j dc = 0
  let j = j - 1
end
alter vlev0 dc = $&vhigh
op
let threshold = -(v(xdc.sp) - v(xdc.sn)) / gain
let step_one = 1000 * (threshold - base)
echo "level_lsb_mv = $&step_one"
let j = 5
while j >= 0
  alter vlev$&j dc = $&vhigh
  let j = j - 1
end
alter vdif dc = 0.31
op
let full = v(xdc.sp) - v(xdc.sn)
alter vdif dc = 0.33
op
let step_one = (v(xdc.sp) - v(xdc.sn) - full) / 0.02
let threshold = 0.33 - (v(xdc.sp) - v(xdc.sn)) / step_one
let full = 1000 * (threshold - base)
let current = -1000 * i(vslc)
echo "level_range_mv = $&full"
echo "current_top_level_ma = $&current"
alter vdif dc = 0
let j = 5
while j >= 0
  alter vlev$&j dc = 0
  let j = j - 1
end

* Sampling instants. At cycle k the input changes 40 - (k - 2) ps before the clkp edge at 200k ps,
* from the previous bit to the new one. A latch that still shows the previous bit has sampled
* before the change, so its instant lies half a step ahead of that edge.
tran 5p 8.4n
let data_instant = 999
let error_instant = 999
let k = 3
while k < 42
  let new = 1 - 2 * (k - 2 * floor(k / 2))
  let old = -new
  let read = 200e-12 * k + 80e-12
  meas tran data_p find v(qp) at=$&read
  meas tran data_n find v(qn) at=$&read
  if data_instant = 999
    if (data_p - data_n) * old > 0
      let data_instant = -40 + (k - 2) - 0.5
    end
  end
  let read = 200e-12 * k + 160e-12
  meas tran error_p find v(ep) at=$&read
  meas tran error_n find v(en) at=$&read
  if error_instant = 999
    if (error_p - error_n) * old > 0
      let error_instant = -40 + (k - 2) - 0.5
    end
  end
  let k = k + 1
end
let difference = 999
if data_instant < 999
  if error_instant < 999
    let difference = error_instant - data_instant
  end
end
echo "data_instant_ps = $&data_instant"
echo "error_instant_ps = $&error_instant"
echo "sampling_difference_ps = $&difference"
.endc

.end
