Error slicer bench: gain, DACs, offset and hysteresis, stack, and the sampling instant against the data latch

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

* DC and clocked tests: input at the summer's output level behind its 300 ohm loads
* The step source holds the input on the far side of the threshold for two clock periods.
vdcm dcm 0 {vdd-0.19}
vdif dif step 0
vstep step 0 pulse(0 0 400p 20p 20p 10n 20n)
edp dps dcm dif 0 0.5
edn dns dcm dif 0 -0.5
rdp dps dp 300
rdn dns dn 300

* clock at clock level behind 50 ohm, transparent in DC analyses
vsckp sckps 0 dc {vdd-0.85} pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vsckn sckns 0 dc {vdd-1.15} pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rsckp sckps sckp 50
rsckn sckns sckn 50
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
let i = 0
let gain = 0
let base = 0
let step_one = 0
let full = 0
let current = 0
let read = 0
let new = 0
let old = 0
let data_instant = 0
let error_instant = 0
let difference = 0
let clock_high = 0
let clock_low = 0
let flip_up = 0
let flip_down = 0
let decided = 0
let trial_low = 0
let trial_high = 0
let trial_level = 0
let trials = 0
let pre = 0
let above = 0
let offset = 0
let hysteresis = 0
let vce_min = 0
let vbc_max = 0
let lv_max = 0
let lv_min = 0
let collector_current = 0
let vce = 0
let vbc = 0
let value = 0
let trim_rest = 0
let level_rest = 0
let threshold_value = 0
let failed = 0
op
let vhigh = v(vddl)
let clock_high = v(vddslc) - 0.85
let clock_low = v(vddslc) - 1.15
let current = -1000 * i(vslc)
echo "current_ma = $&current"

* stage gain at mid-scale trim, level 0
dc vdif -0.01 0.01 0.001
let gain = (v(xdc.sp)[20] - v(xdc.sn)[20] - v(xdc.sp)[0] + v(xdc.sn)[0]) / 0.02
echo "stage_gain = $&gain"

* stage thresholds, where the stage outputs cross with the latch transparent
* A failed meas keeps the value it was given, so 999 marks a threshold outside the sweep.
dc vdif -0.04 0.04 0.0005
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let base = threshold
let threshold_value = 1000 * base
if failed = 1
  echo "stage_threshold_mv = failed: a threshold fell outside its sweep"
else
  echo "stage_threshold_mv = $&threshold_value"
end
let failed = 0

alter vtrim0 dc = $&vhigh
dc vdif -0.04 0.04 0.0005
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let step_one = 1000 * (base - threshold)
if failed = 1
  echo "trim_lsb_mv = failed: a threshold fell outside its sweep"
else
  echo "trim_lsb_mv = $&step_one"
end
let failed = 0

let j = 5
while j >= 0
  alter vtrim$&j dc = 0
  let j = j - 1
end
dc vdif 0 0.06 0.0005
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let full = threshold
let j = 5
while j >= 0
  alter vtrim$&j dc = $&vhigh
  let j = j - 1
end
dc vdif -0.06 0 0.0005
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let full = 1000 * (full - threshold)
if failed = 1
  echo "trim_range_mv = failed: a threshold fell outside its sweep"
else
  echo "trim_range_mv = $&full"
end
let failed = 0

* level codes 1 and 63 at mid-scale trim
let j = 4
while j >= 0
  alter vtrim$&j dc = 0
  let j = j - 1
end
alter vlev0 dc = $&vhigh
dc vdif -0.02 0.04 0.0005
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let step_one = 1000 * (threshold - base)
if failed = 1
  echo "level_lsb_mv = failed: a threshold fell outside its sweep"
else
  echo "level_lsb_mv = $&step_one"
end
let failed = 0
let j = 5
while j >= 0
  alter vlev$&j dc = $&vhigh
  let j = j - 1
end
dc vdif 0.2 0.4 0.001
let threshold = 999
meas dc threshold when v(xdc.sp)=v(xdc.sn)
if threshold = 999
  let failed = 1
end
let full = 1000 * (threshold - base)
if failed = 1
  echo "level_range_mv = failed: a threshold fell outside its sweep"
else
  echo "level_range_mv = $&full"
end
let failed = 0
dc vdif 0.30 0.32 0.01
let gain = (v(xdc.sp)[2] - v(xdc.sn)[2] - v(xdc.sp)[0] + v(xdc.sn)[0]) / 0.02
echo "stage_gain_top_level = $&gain"
op
let current = -1000 * i(vslc)
echo "current_top_level_ma = $&current"
let j = 5
while j >= 0
  alter vlev$&j dc = 0
  let j = j - 1
end

* Offset and hysteresis, clock running, trim 32 and level 0. The flip point from below is
* bisected with the slicer deciding low before each trial level, the one from above with it
* deciding high. The decision is read three samples after the step.
let flip_up = 999
let flip_down = 999
let decided = 1
foreach side 1 -1
  let trial_low = -0.064
  let trial_high = 0.064
  let trials = 0
  while trials < 11
    if trials = 0
      let trial_level = trial_low
    end
    if trials = 1
      let trial_level = trial_high
    end
    if trials > 1
      let trial_level = (trial_low + trial_high) / 2
    end
    let pre = -0.08 * $side - trial_level
    alter vdif dc = $&trial_level
    alter @vstep[pulse] = [ $&pre 0 400p 20p 20p 10n 20n ]
    tran 2p 1.2n
    meas tran decision_p find v(dcq) at=1160p
    meas tran decision_n find v(dcqn) at=1160p
    let above = 0
    let above = decision_p - decision_n
    if above = 0
      let decided = 0
    end
    if trials = 0
      if above > 0
        let decided = 0
      end
    end
    if trials = 1
      if above < 0
        let decided = 0
      end
    end
    if trials > 1
      if above > 0
        let trial_high = trial_level
      else
        let trial_low = trial_level
      end
    end
    let trials = trials + 1
  end
  if $side > 0
    let flip_up = 1000 * (trial_low + trial_high) / 2
  else
    let flip_down = 1000 * (trial_low + trial_high) / 2
  end
end
alter vdif dc = 0
alter @vstep[pulse] = [ 0 0 400p 20p 20p 10n 20n ]
if decided = 1
  let offset = (flip_up + flip_down) / 2
  let hysteresis = (flip_up - flip_down) / 2
  echo "flip_up_mv = $&flip_up"
  echo "flip_down_mv = $&flip_down"
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "offset_mv = undecided: a bisection end gave the wrong decision"
end

* Stack at trim codes 1 and 62, level codes 0 and 63, +-300 mV input, both clock phases.
* A device conducts when its collector current is above 10 uA; a latch pair whose clock device
* is off leaves its emitter floating, with a Vbe near 0.6 V and no current.
set collectors = ( xdc.sn xdc.sp xdc.rn xdc.rp xdc.an xdc.ap xdc.an xdc.ap xdc.sda xdc.sla dcqn dcq dcqn dcq xdc.sdb xdc.slb )
set bases = ( dp dn sckp sckn xdc.sp xdc.sn xdc.ap xdc.an xdc.rp xdc.rn xdc.ap xdc.an dcq dcqn xdc.rn xdc.rp )
set emitters = ( xdc.eip xdc.ein xdc.erp xdc.ern xdc.sda xdc.sda xdc.sla xdc.sla xdc.taila xdc.taila xdc.sdb xdc.sdb xdc.slb xdc.slb xdc.tailb xdc.tailb )
set names = ( input_p input_n replica_p replica_n data_p data_n regeneration_p regeneration_n clock_p clock_n second_data_p second_data_n second_regeneration_p second_regeneration_n second_clock_p second_clock_n )
set devices = ( xqip1 xqin1 xqrp1 xqrn1 xqap1 xqan1 xqalp1 xqaln1 xqacp1 xqacn1 xqbp xqbn xqblp xqbln xqbcp xqbcn )
save all @q.xdc.xqip1.qnpn13g2[ic] @q.xdc.xqin1.qnpn13g2[ic] @q.xdc.xqrp1.qnpn13g2[ic] @q.xdc.xqrn1.qnpn13g2[ic] @q.xdc.xqap1.qnpn13g2[ic] @q.xdc.xqan1.qnpn13g2[ic] @q.xdc.xqalp1.qnpn13g2[ic] @q.xdc.xqaln1.qnpn13g2[ic] @q.xdc.xqacp1.qnpn13g2[ic] @q.xdc.xqacn1.qnpn13g2[ic] @q.xdc.xqbp.qnpn13g2[ic] @q.xdc.xqbn.qnpn13g2[ic] @q.xdc.xqblp.qnpn13g2[ic] @q.xdc.xqbln.qnpn13g2[ic] @q.xdc.xqbcp.qnpn13g2[ic] @q.xdc.xqbcn.qnpn13g2[ic]
set lv_drains = ( xdc.taila xdc.tailb xdc.erp xdc.ern xdc.linep xdc.linen xdc.vcasx )
let vce_min = 99
let vbc_max = -99
let lv_max = 0
let lv_min = 99
set vce_device = none
set vbc_device = none
set lv_max_node = none
set lv_min_node = none
foreach trim 1 62
  foreach level 0 63
    foreach input 0.3 -0.3
      foreach phase 1 -1
        let j = 0
        let trim_rest = $trim
        let level_rest = $level
        while j < 6
          let value = (trim_rest - 2 * floor(trim_rest / 2)) * vhigh
          alter vtrim$&j dc = $&value
          let value = (level_rest - 2 * floor(level_rest / 2)) * vhigh
          alter vlev$&j dc = $&value
          let trim_rest = floor(trim_rest / 2)
          let level_rest = floor(level_rest / 2)
          let j = j + 1
        end
        alter vdif dc = $input
        if $phase > 0
          alter vsckp dc = $&clock_high
          alter vsckn dc = $&clock_low
        else
          alter vsckp dc = $&clock_low
          alter vsckn dc = $&clock_high
        end
        op
        foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
          let collector_current = @q.xdc.$devices[$index].qnpn13g2[ic]
          if collector_current > 10e-6
            let vce = v($collectors[$index]) - v($emitters[$index])
            let vbc = v($bases[$index]) - v($collectors[$index])
            if vce < vce_min
              let vce_min = vce
              set vce_device = "$names[$index] trim $trim level $level input $input phase $phase"
            end
            if vbc > vbc_max
              let vbc_max = vbc
              set vbc_device = "$names[$index] trim $trim level $level input $input phase $phase"
            end
          end
        end
        foreach node $lv_drains
          let value = v($node)
          if value > lv_max
            let lv_max = value
            set lv_max_node = "$node trim $trim level $level input $input phase $phase"
          end
          if value < lv_min
            let lv_min = value
            set lv_min_node = "$node trim $trim level $level input $input phase $phase"
          end
        end
      end
    end
  end
end
echo "stack_vce_min = $&vce_min"
echo "stack_vce_min_at = $vce_device"
echo "stack_vbc_max = $&vbc_max"
echo "stack_vbc_max_at = $vbc_device"
echo "stack_lv_drain_max = $&lv_max"
echo "stack_lv_drain_max_at = $lv_max_node"
echo "stack_lv_drain_min = $&lv_min"
echo "stack_lv_drain_min_at = $lv_min_node"
alter vdif dc = 0
alter vsckp dc = $&clock_high
alter vsckn dc = $&clock_low
let j = 0
while j < 6
  alter vtrim$&j dc = 0
  alter vlev$&j dc = 0
  let j = j + 1
end
alter vtrim5 dc = $&vhigh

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
