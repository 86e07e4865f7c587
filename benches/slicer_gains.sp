* DC gains of the slicer bench with cal_zero released, before the search

.control
set num_threads=1
setplot const

let ctle_gain = 0
let gain_even = 0
let gain_odd = 0
let gain_stage = 0
let input_zero = 0
let source_low = 0
let input_low = 0
let even_low = 0
let odd_low = 0
let stage_low = 0

* two operating points 20 mV apart at the source, around zero
alter vcal dc = 0
alter vlevel dc = -0.01
op
let source_low = v(srcp) - v(srcn)
let input_low = v(cp) - v(cn)
let even_low = v(sep) - v(sen)
let odd_low = v(sop) - v(son)
let stage_low = v(xerror.sp) - v(xerror.sn)
alter vlevel dc = 0.01
op
let ctle_gain = (v(cp) - v(cn) - input_low) / (v(srcp) - v(srcn) - source_low)
let gain_even = (v(sep) - v(sen) - even_low) / (v(cp) - v(cn) - input_low)
let gain_odd = (v(sop) - v(son) - odd_low) / (v(cp) - v(cn) - input_low)
let gain_stage = (v(xerror.sp) - v(xerror.sn) - stage_low) / (v(sep) - v(sen) - even_low)
let input_zero = (v(cp) - v(cn) + input_low) / 2
echo "summer_gain = $&gain_even"
echo "summer_gain = $&gain_odd"
echo "error_stage_gain = $&gain_stage"
echo "ctle_gain = $&ctle_gain"

* The search and the flips start from a fresh operating point: one that starts from an
* earlier solution can fail to converge.
reset
.endc
