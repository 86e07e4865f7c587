* DC gains of the slicer bench with cal_zero released, before the search

.control
set num_threads=1
setplot const

let ctle_gain = 0
let gain_even = 0
let gain_odd = 0
let gain_stage = 0
let input_zero = 0
let gains_found = 0
let points = 0
let source_low = 0
let input_low = 0
let even_low = 0
let odd_low = 0
let stage_low = 0
let source_high = 0
let input_high = 0
let even_high = 0
let odd_high = 0
let stage_high = 0
let temperature = 27
let temperature_step = 0
let even_zero = 0
let odd_zero = 0
let stage_zero = 0
let vhigh = @vsupl[dc]

* At -40 C a fresh operating point fails in some samples, because ngspice's junction limiting
* on the kit's HBT model acts below the conducting Vbe there (see the note on the CTLE's cold
* junction limit). Below 27 C each point is therefore solved at 27 C and carried to the
* corner's temperature in ten steps, each starting from the one before. Trying the fresh point
* first would leave its errors in the log of a run that then succeeds.
if $?temp
  let temperature = $temp
end

* two points 20 mV apart at the source, around zero, the second continued from the first
* Every trim code is at mid-scale (32), so that the points also give the summer and error
* stage outputs there, from which the untrimmed offsets are derived.
if temperature >= 27
  alter vcal dc = 0
  alter vte5 dc = $&vhigh
  alter vto5 dc = $&vhigh
  alter vtx5 dc = $&vhigh
  dc vlevel -0.01 0.01 0.02
  let points = length(v(cp))
end
if points = 2
  let source_low = v(srcp)[0] - v(srcn)[0]
  let input_low = v(cp)[0] - v(cn)[0]
  let even_low = v(sep)[0] - v(sen)[0]
  let odd_low = v(sop)[0] - v(son)[0]
  let stage_low = v(xerror.sp)[0] - v(xerror.sn)[0]
  let source_high = v(srcp)[1] - v(srcn)[1]
  let input_high = v(cp)[1] - v(cn)[1]
  let even_high = v(sep)[1] - v(sen)[1]
  let odd_high = v(sop)[1] - v(son)[1]
  let stage_high = v(xerror.sp)[1] - v(xerror.sn)[1]
  let gains_found = 1
end

* Above 27 C the fresh points come first and this path is the fallback. A failed analysis can
* leave its last iterate as the next one's start, so the circuit is reloaded first.
if (gains_found = 0) & (temperature <> 27)
  echo "gain points: solved at 27 C and continued from 27 C to the corner's temperature"
  let temperature_step = (temperature - 27) / 10
  reset
  alter vcal dc = 0
  alter vte5 dc = $&vhigh
  alter vto5 dc = $&vhigh
  alter vtx5 dc = $&vhigh
  alter vlevel dc = -0.01
  dc temp 27 $temp $&temperature_step
  let points = length(v(cp))
  if points = 11
    let source_low = v(srcp)[10] - v(srcn)[10]
    let input_low = v(cp)[10] - v(cn)[10]
    let even_low = v(sep)[10] - v(sen)[10]
    let odd_low = v(sop)[10] - v(son)[10]
    let stage_low = v(xerror.sp)[10] - v(xerror.sn)[10]
    alter vlevel dc = 0.01
    let points = 0
    dc temp 27 $temp $&temperature_step
    let points = length(v(cp))
  end
  if points = 11
    let source_high = v(srcp)[10] - v(srcn)[10]
    let input_high = v(cp)[10] - v(cn)[10]
    let even_high = v(sep)[10] - v(sen)[10]
    let odd_high = v(sop)[10] - v(son)[10]
    let stage_high = v(xerror.sp)[10] - v(xerror.sn)[10]
    let gains_found = 1
  end
end

* A gain that was not solved voids the run, because every level of the flips is aimed
* through it.
if gains_found = 1
  let ctle_gain = (input_high - input_low) / (source_high - source_low)
  let gain_even = (even_high - even_low) / (input_high - input_low)
  let gain_odd = (odd_high - odd_low) / (input_high - input_low)
  let gain_stage = (stage_high - stage_low) / (even_high - even_low)
  let input_zero = (input_high + input_low) / 2

  * summer outputs at zero CTLE output, stage output at zero summer output, all at code 32
  let even_zero = (even_high + even_low) / 2 - gain_even * input_zero
  let odd_zero = (odd_high + odd_low) / 2 - gain_odd * input_zero
  let stage_zero = (stage_high + stage_low) / 2 - gain_stage * (even_high + even_low) / 2

  echo "summer_gain = $&gain_even"
  echo "summer_gain = $&gain_odd"
  echo "error_stage_gain = $&gain_stage"
  echo "ctle_gain = $&ctle_gain"
else
  echo "gain points not solved"
  meas dc summer_gain find v(cp) at=1e9
end

* The search and the flips start from a fresh operating point: one that starts from an
* earlier solution can fail to converge.
reset
.endc
