slicer calibration bench: offset search through cal_zero, then flip points on a pad ramp

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/ctle.spice
.include ../cells/summer.spice
.include ../cells/data_latch.spice
.include ../cells/flop.spice
.include ../cells/error_slicer.spice

* Some mismatch draws leave the operating point without a solution under gmin stepping alone.
* The supplies come from the corner's vdd and vddl parameters.
.options rshunt=1e12

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
iref vddl iref 100u
xbias iref vbn vdd vddl 0 bias

* pad source, 100 ohm differential
* The ramp runs from -1 to +1 and epad scales it. vstart adds a DC level, which cancels the
* ramp's start value while the gains are measured and centres each ramp afterwards.
vramp ramp 0 pwl(0 -1 200p -1 2.6n 1)
vstart start ramp 0
epad srcp srcn start 0 1
rsrcp srcp padp 50
rsrcn srcn padn 50

* front end at the top boost
vcal cal_zero 0 {vddl}
xterm padp padn vcm vdd vddl 0 termination
xctle padp padn cp cn vddl vddl vddl cal_zero vbn vdd vddl 0 ctle

* 5 GHz bench clock at clock level behind 50 ohm, in place of the clock buffer; clkp falls at
* every multiple of 200 ps
vckp ckps 0 pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn ckns 0 pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rckp ckps ck5p 50
rckn ckns ck5n 50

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

* summers with tap code 0, h1 from the other phase's latch
xsume cp cn qop qon sep sen 0 0 0 0 0 0 te5 te4 te3 te2 te1 te0 vbn vdd vddl 0 summer
xsumo cp cn qep qen sop son 0 0 0 0 0 0 to5 to4 to3 to2 to1 to0 vbn vdd vddl 0 summer

* data latches and their flops; even samples at the falling edge of ck5p, odd at the rising edge
xlate sep sen ck5p ck5n qep qen vbn vdd vddl 0 data_latch
xlato sop son ck5n ck5p qop qon vbn vdd vddl 0 data_latch
xflope qep qen ck5n ck5p fep fen vbn vdd vddl 0 flop
xflopo qop qon ck5p ck5n fop fon vbn vdd vddl 0 flop

* error slicer at level code 0, and its dummy on the odd summer
xerror sep sen ck5p ck5n xep xen tx5 tx4 tx3 tx2 tx1 tx0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer
xdummy sop son ck5n ck5p yp yn 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer

.control
set num_threads=1

* vectors live in the const plot, so they survive each new analysis
let vhigh = 0
let code_even = 0
let code_odd = 0
let code_error = 0
let trial_even = 0
let trial_odd = 0
let trial_error = 0
let level_even = 0
let level_odd = 0
let level_error = 0
let level_mid = 0
let bit = 0
let j = 0
let k = 0
let pass = 0
let source_low = 0
let in_low = 0
let centre = 0
let shift = 0
let even_low = 0
let odd_low = 0
let stage_low = 0
let ctle_gain = 0
let gain_even = 0
let gain_odd = 0
let gain_stage = 0
let scale = 0
let window = vector(2)
let flip_even = vector(2)
let flip_odd = vector(2)
let flip_error = vector(2)
let input_even = vector(14)
let input_odd = vector(14)
let input_error = vector(14)
let last_even = 0
let last_odd = 0
let last_error = 0
let edge_even = 0
let edge_odd = 0
let read_even = 0
let read_odd = 0
let read_error = 0
let sample_even = 0
let sample_odd = 0

* pads at zero differential until the ramps
alter epad gain = 0

* bit high level
op
let vhigh = v(vddl)

* even and odd searches together, MSB first
* A slicer that reads high at a trial code is trimmed too far up, so that bit is cleared.
* Each step starts from its own operating point, so the DAC has settled before the first clock edge.
* The even latch decides at the 200 ps edge and the odd latch at the 100 ps edge.
let bit = 5
while bit >= 0
  let trial_even = code_even + 2^bit
  let trial_odd = code_odd + 2^bit
  let j = 5
  while j >= 0
    let level_even = vhigh * (floor(trial_even / 2^j) - 2 * floor(trial_even / 2^(j+1)))
    let level_odd = vhigh * (floor(trial_odd / 2^j) - 2 * floor(trial_odd / 2^(j+1)))
    alter vte$&j dc = $&level_even
    alter vto$&j dc = $&level_odd
    let j = j - 1
  end
  tran 5p 290p
  meas tran even_p find v(qep) at=270p
  meas tran even_n find v(qen) at=270p
  meas tran odd_p find v(qop) at=170p
  meas tran odd_n find v(qon) at=170p
  if even_p < even_n
    let code_even = trial_even
  end
  if odd_p < odd_n
    let code_odd = trial_odd
  end
  let bit = bit - 1
end

* error search on the nulled even summer; its second latch shows the 200 ps decision by 360 ps
let bit = 5
while bit >= 0
  let trial_error = code_error + 2^bit
  let j = 5
  while j >= 0
    let level_error = vhigh * (floor(trial_error / 2^j) - 2 * floor(trial_error / 2^(j+1)))
    alter vtx$&j dc = $&level_error
    let j = j - 1
  end
  tran 5p 370p
  meas tran error_p find v(xep) at=360p
  meas tran error_n find v(xen) at=360p
  if error_p < error_n
    let code_error = trial_error
  end
  let bit = bit - 1
end

* apply the found codes and release cal_zero
let j = 5
while j >= 0
  let level_even = vhigh * (floor(code_even / 2^j) - 2 * floor(code_even / 2^(j+1)))
  let level_odd = vhigh * (floor(code_odd / 2^j) - 2 * floor(code_odd / 2^(j+1)))
  let level_error = vhigh * (floor(code_error / 2^j) - 2 * floor(code_error / 2^(j+1)))
  alter vte$&j dc = $&level_even
  alter vto$&j dc = $&level_odd
  alter vtx$&j dc = $&level_error
  let j = j - 1
end
alter vcal dc = 0

* summer and CTLE gains around zero input, 10 mV apart at the source
* The CTLE keeps its own offset once cal_zero is released, so the ramps are centred on the
* source level that brings the summer input to zero.
alter epad gain = 1
alter vstart dc = 0.995
op
let source_low = v(srcp) - v(srcn)
let in_low = v(cp) - v(cn)
let even_low = v(sep) - v(sen)
let odd_low = v(sop) - v(son)
let stage_low = v(xerror.sp) - v(xerror.sn)
alter vstart dc = 1.005
op
let ctle_gain = (v(cp) - v(cn) - in_low) / (v(srcp) - v(srcn) - source_low)
let gain_even = (v(sep) - v(sen) - even_low) / (v(cp) - v(cn) - in_low)
let gain_odd = (v(sop) - v(son) - odd_low) / (v(cp) - v(cn) - in_low)
let gain_stage = (v(xerror.sp) - v(xerror.sn) - stage_low) / (v(sep) - v(sen) - even_low)
let centre = -(v(cp) - v(cn) + in_low) / (2 * ctle_gain)

* Flip points on two ramps of +-16 mV and +-48 mV at the even latch input around the centre,
* 12 clock periods each, starting at 200 ps.
* The summer input is read 20 ps before each clock edge, which is where the latches sample it.
* A slicer that never flips inside the window prints 999 mV.
let window[0] = 0.016
let window[1] = 0.048
let pass = 0
while pass < 2
  if pass = 1
    let j = 5
    while j >= 0
      let level_mid = vhigh * (floor(32 / 2^j) - 2 * floor(32 / 2^(j+1)))
      alter vte$&j dc = $&level_mid
      alter vto$&j dc = $&level_mid
      alter vtx$&j dc = $&level_mid
      let j = j - 1
    end
  end
  let scale = window[pass] / (gain_even * ctle_gain)
  let shift = centre / scale
  alter epad gain = $&scale
  alter vstart dc = $&shift
  tran 5p 2.98n
  let last_even = -1
  let last_odd = -1
  let last_error = -1
  let k = 0
  while k < 14
    let edge_even = 200e-12 + 200e-12 * k
    let edge_odd = 100e-12 + 200e-12 * k
    let read_even = edge_even + 70e-12
    let read_odd = edge_odd + 70e-12
    let read_error = edge_even + 160e-12
    let sample_even = edge_even - 20e-12
    let sample_odd = edge_odd - 20e-12
    meas tran in_p find v(cp) at=$&sample_even
    meas tran in_n find v(cn) at=$&sample_even
    let input_even[k] = in_p - in_n
    let input_error[k] = in_p - in_n
    meas tran in_p find v(cp) at=$&sample_odd
    meas tran in_n find v(cn) at=$&sample_odd
    let input_odd[k] = in_p - in_n
    meas tran out_p find v(qep) at=$&read_even
    meas tran out_n find v(qen) at=$&read_even
    if out_p < out_n
      let last_even = k
    end
    meas tran out_p find v(qop) at=$&read_odd
    meas tran out_n find v(qon) at=$&read_odd
    if out_p < out_n
      let last_odd = k
    end
    meas tran out_p find v(xep) at=$&read_error
    meas tran out_n find v(xen) at=$&read_error
    if out_p < out_n
      let last_error = k
    end
    let k = k + 1
  end
  let flip_even[pass] = 999
  let flip_odd[pass] = 999
  let flip_error[pass] = 999
  if last_even >= 0 & last_even < 13
    let flip_even[pass] = 1000 * gain_even * (input_even[last_even] + input_even[last_even + 1]) / 2
  end
  if last_odd >= 0 & last_odd < 13
    let flip_odd[pass] = 1000 * gain_odd * (input_odd[last_odd] + input_odd[last_odd + 1]) / 2
  end
  if last_error >= 0 & last_error < 13
    let flip_error[pass] = 1000 * gain_even * (input_error[last_error] + input_error[last_error + 1]) / 2
  end
  let pass = pass + 1
end

* figures, each in the order even, odd, error
let residual_e = flip_even[0]
let residual_o = flip_odd[0]
let residual_x = flip_error[0]
let untrimmed_e = flip_even[1]
let untrimmed_o = flip_odd[1]
let untrimmed_x = flip_error[1]
echo "residual_mv = $&residual_e"
echo "residual_mv = $&residual_o"
echo "residual_mv = $&residual_x"
echo "code = $&code_even"
echo "code = $&code_odd"
echo "code = $&code_error"
echo "untrimmed_mv = $&untrimmed_e"
echo "untrimmed_mv = $&untrimmed_o"
echo "untrimmed_mv = $&untrimmed_x"
echo "summer_gain = $&gain_even"
echo "summer_gain = $&gain_odd"
echo "error_stage_gain = $&gain_stage"
echo "ctle_gain = $&ctle_gain"
rusage totcputime
.endc

.end
