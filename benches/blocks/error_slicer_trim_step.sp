Error slicer trim steps: threshold disturbance after a code change, clock running

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5 vddl=1.2
.include ../../cells/error_slicer.spice

.options rshunt=1e12
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* bias, one unit as in the bias block
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* trim bits, redrawn for each step with 20 ps edges; level 0
vtrim5 trim5 0 dc 0 pwl(0 0 1n 0)
vtrim4 trim4 0 dc 0 pwl(0 0 1n 0)
vtrim3 trim3 0 dc 0 pwl(0 0 1n 0)
vtrim2 trim2 0 dc 0 pwl(0 0 1n 0)
vtrim1 trim1 0 dc 0 pwl(0 0 1n 0)
vtrim0 trim0 0 dc 0 pwl(0 0 1n 0)

* input at the summer's output level behind its 300 ohm loads, 50 mV above every threshold of
* the steps, so that the latch decides alike in both runs of a step and kicks its input alike
vdcm dcm 0 {vdd-0.19}
vdif dif 0 0.05
edp dps dcm dif 0 0.5
edn dns dcm dif 0 -0.5
rdp dps dp 300
rdn dns dn 300

* clock behind 50 ohm, transparent in DC analyses; clkp falls at every multiple of 200 ps
vckp ckps 0 dc {vdd-0.85} pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn ckns 0 dc {vdd-1.15} pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
xerror dp dn ckp ckn ep en trim5 trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer

.control
set num_threads=1
let vhigh = 0
let gain = 0
let bit = 0
let j = 0
let old = 0
let new = 0
let disturbance = 0
let changed_value = 0
let settled_value = 0
let worst = 0
let worst_read = 0
let instant = 0
let failed = 0

* stage gain at trim 32 around the input level, latch transparent
op
let vhigh = v(vddl)
alter vtrim5 dc = $&vhigh
dc vdif 0.04 0.06 0.001
let gain = (v(xerror.sp)[20] - v(xerror.sn)[20] - v(xerror.sp)[0] + v(xerror.sn)[0]) / 0.02
echo "stage_gain = $&gain"
if gain le 0
  let failed = 1
end

* Each step runs twice, once changing the code at 1.78 ns and once at the new code throughout.
* The difference of the stage outputs at the sampling instants (20 ps before each falling edge
* of clkp) over the stage gain is the step's threshold disturbance; the latch's own kicks
* are the same in both runs and drop out.
set olds = ( 31 32 32 16 15 47 )
set news = ( 32 31 16 32 47 15 )
foreach index 1 2 3 4 5 6
  setplot const
  let old = $olds[$index]
  let new = $news[$index]
  let old_bits = vector(6)
  let new_bits = vector(6)
  let j = 0
  while j < 6
    let old_bits[j] = vhigh * (floor(old / 2^j) - 2 * floor(old / 2^(j+1)))
    let new_bits[j] = vhigh * (floor(new / 2^j) - 2 * floor(new / 2^(j+1)))
    let j = j + 1
  end
  let b0 = new_bits[0]
  let b1 = new_bits[1]
  let b2 = new_bits[2]
  let b3 = new_bits[3]
  let b4 = new_bits[4]
  let b5 = new_bits[5]
  alter @vtrim0[pwl] = [ 0 $&b0 1n $&b0 ]
  alter @vtrim1[pwl] = [ 0 $&b1 1n $&b1 ]
  alter @vtrim2[pwl] = [ 0 $&b2 1n $&b2 ]
  alter @vtrim3[pwl] = [ 0 $&b3 1n $&b3 ]
  alter @vtrim4[pwl] = [ 0 $&b4 1n $&b4 ]
  alter @vtrim5[pwl] = [ 0 $&b5 1n $&b5 ]
  tran 2p 2.8n 0 2p
  let stage = v(xerror.sp) - v(xerror.sn)
  set reference = $curplot
  setplot const
  let a0 = old_bits[0]
  let a1 = old_bits[1]
  let a2 = old_bits[2]
  let a3 = old_bits[3]
  let a4 = old_bits[4]
  let a5 = old_bits[5]
  alter @vtrim0[pwl] = [ 0 $&a0 1.78n $&a0 1.8n $&b0 ]
  alter @vtrim1[pwl] = [ 0 $&a1 1.78n $&a1 1.8n $&b1 ]
  alter @vtrim2[pwl] = [ 0 $&a2 1.78n $&a2 1.8n $&b2 ]
  alter @vtrim3[pwl] = [ 0 $&a3 1.78n $&a3 1.8n $&b3 ]
  alter @vtrim4[pwl] = [ 0 $&a4 1.78n $&a4 1.8n $&b4 ]
  alter @vtrim5[pwl] = [ 0 $&a5 1.78n $&a5 1.8n $&b5 ]
  tran 2p 2.8n 0 2p
  let stage = v(xerror.sp) - v(xerror.sn)
  set stepped = $curplot
  foreach after 200 400 520 600
    let instant = 1.78e-9 + $after * 1e-12
    let changed_value = 999
    let settled_value = 999
    setplot $stepped
    meas tran changed find stage at=$&instant
    let changed_value = changed
    setplot $reference
    meas tran settled find stage at=$&instant
    let settled_value = settled
    setplot const
    if (changed_value = 999) | (settled_value = 999)
      let failed = 1
    end
    let disturbance = 1000 * (changed_value - settled_value) / gain
    echo "step $olds[$index] to $news[$index], $after ps after: $&disturbance mV"
    if $after = 200
      if abs(disturbance) > abs(worst)
        let worst = disturbance
      end
    end
    * the slicer bench's search reads its decision 520 ps after a code change
    if $after = 520
      if abs(disturbance) > abs(worst_read)
        let worst_read = disturbance
      end
    end
  end
end
if failed = 1
  echo "trim_step_worst_200ps_mv = failed: no stage gain or a stage output that a measure did not find"
  echo "trim_step_worst_520ps_mv = failed: no stage gain or a stage output that a measure did not find"
else
  echo "trim_step_worst_200ps_mv = $&worst"
  echo "trim_step_worst_520ps_mv = $&worst_read"
end
.endc

.end
