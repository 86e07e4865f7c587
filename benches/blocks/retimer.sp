retimer block bench: master-slave flop on 1.25 GHz keeping one 5 Gb/s error bit in four, loaded by a cml2cmos

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/retimer.spice
.include ../../cells/cml2cmos.spice

.param vdd=2.5 vddl=1.2
.temp 27

* supplies, the block under test on its own vdd source
* PWL so that the power-up run can turn them into ramps
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vsupl vddl 0 pwl(0 {vddl} 1 {vddl})
vdut vdd vdd_dut 0

* bias, one unit as in the bias block, 10 pF for its decoupling
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
cvbn vbn 0 10p

* clock level, one Vbe under vdd from a bench diode at about 1 mA
xqref vdd vdd ctop 0 npn13G2 Nx=1
rctop ctop 0 1.6k
cctop ctop 0 10p

* 1.25 GHz clock, 300 mV a side, 20 ps edges, 50 ohm a side; rising crossings at 400 ps + k 800 ps
vclkp clkp_s ctop pulse(-0.3 0 390p 20p 20p 380p 800p)
vclkn clkn_s ctop pulse(0 -0.3 390p 20p 20p 380p 800p)
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* data at load level, 5 Gb/s, one bit in four is kept, 25 ps edges, 50 ohm a side
vdcm vdd dcm 0.15
vdhalf dhalf 0 pwl(
+ 0p 0.15 487.5p 0.15 512.5p -0.15 687.5p -0.15
+ 712.5p 0.15 1087.5p 0.15 1112.5p -0.15 1487.5p -0.15
+ 1512.5p 0.15 1687.5p 0.15 1712.5p -0.15 2287.5p -0.15
+ 2312.5p 0.15 2887.5p 0.15 2912.5p -0.15 3087.5p -0.15
+ 3112.5p 0.15 3287.5p 0.15 3312.5p -0.15 3487.5p -0.15
+ 3512.5p 0.15 3887.5p 0.15 3912.5p -0.15 4487.5p -0.15
+ 4512.5p 0.15 4687.5p 0.15 4712.5p -0.15 4887.5p -0.15
+ 4912.5p 0.15
+ )
edp dp_s dcm dhalf 0 1
edn dn_s dcm dhalf 0 -1
rdp dp_s dp 50
rdn dn_s dn 50

* device under test
xdut dp dn clkp clkn qp qn vbn vdd_dut vddl 0 retimer

* load: the converter to the capture stage
xload qp qn lout vbn vdd vddl 0 cml2cmos

.control
set num_threads=1
tran 1p 5300p
linearize
let step = 1p
let dq = v(qp)-v(qn)
let vck = v(clkp)-v(clkn)

* supply values for the power-up runs at the end
let vdd_top = v(vdd)[0]
let vddl_top = v(vddl)[0]
set vtop = "$&vdd_top"
set vltop = "$&vddl_top"

* supply current
meas tran i_vdd avg i(vdut) from=1000p to=5300p
let i_ma = i_vdd*1000
echo "i_ma = $&i_ma"

* clock to Q from the rising clock crossing
meas tran tc when vck=0 rise=1 from=2750p
meas tran tq when dq=0 cross=1 from=2750p
let clk_to_q_ps = (tq-tc)*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"

* output against the bits sent just before each new output, and the settled swing there
compose want values 1 0 0 1 1 0
compose when values 1180 1980 2780 3580 4380 5180
let errors = 0
let swing = 10
let k = 1
while k < length(want)
  let i = floor(when[k]*1p/step)
  if dq[i]*(2*want[k]-1) < 0
    let errors = errors + 1
  end
  let swing = min(swing, abs(dq[i]))
  let k = k + 1
end
let swing_mv = swing*1000
echo "errors = $&errors"
echo "swing_mv = $&swing_mv"

* device stress, settled 10 ps before each clock edge and at any instant after 1000 ps
* The settled Vce is taken on the pairs that carry the tail in the phase just ending, because
* an idle pair's emitter floats up to within a small-current Vbe of its base.
let first = floor(1000p/step)
let last = length(dq)-1
let vce_d1_m = v(xdut.mn)-v(xdut.msd)
let vce_d2_m = v(xdut.mp)-v(xdut.msd)
let vce_r1_m = v(xdut.mn)-v(xdut.msl)
let vce_r2_m = v(xdut.mp)-v(xdut.msl)
let vce_c1_m = v(xdut.msd)-v(xdut.mtail)
let vce_c2_m = v(xdut.msl)-v(xdut.mtail)
let vbc_d1_m = v(dp)-v(xdut.mn)
let vbc_d2_m = v(dn)-v(xdut.mp)
let vbc_r_m = abs(v(xdut.mp)-v(xdut.mn))
let vbc_c1_m = v(clkn)-v(xdut.msd)
let vbc_c2_m = v(clkp)-v(xdut.msl)
let ckd_m = v(clkn)-v(clkp)
let vce_d1_s = v(qn)-v(xdut.ssd)
let vce_d2_s = v(qp)-v(xdut.ssd)
let vce_r1_s = v(qn)-v(xdut.ssl)
let vce_r2_s = v(qp)-v(xdut.ssl)
let vce_c1_s = v(xdut.ssd)-v(xdut.stail)
let vce_c2_s = v(xdut.ssl)-v(xdut.stail)
let vbc_d1_s = v(xdut.mp)-v(qn)
let vbc_d2_s = v(xdut.mn)-v(qp)
let vbc_r_s = abs(v(qp)-v(qn))
let vbc_c1_s = v(clkp)-v(xdut.ssd)
let vbc_c2_s = v(clkn)-v(xdut.ssl)
let ckd_s = v(clkp)-v(clkn)
let vce_min = 10
let vbc_max = -10
let t = 1200p
while t < 5300p
  let i = floor((t - 10p)/step)
  if ckd_m[i] > 0
    let vce_min = min(vce_min, min(vce_d1_m[i], vce_d2_m[i]))
    let vce_min = min(vce_min, vce_c1_m[i])
  else
    let vce_min = min(vce_min, min(vce_r1_m[i], vce_r2_m[i]))
    let vce_min = min(vce_min, vce_c2_m[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_m[i], vbc_d2_m[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_m[i], vbc_c2_m[i]))
  let vbc_max = max(vbc_max, vbc_r_m[i])
  if ckd_s[i] > 0
    let vce_min = min(vce_min, min(vce_d1_s[i], vce_d2_s[i]))
    let vce_min = min(vce_min, vce_c1_s[i])
  else
    let vce_min = min(vce_min, min(vce_r1_s[i], vce_r2_s[i]))
    let vce_min = min(vce_min, vce_c2_s[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_s[i], vbc_d2_s[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_s[i], vbc_c2_s[i]))
  let vbc_max = max(vbc_max, vbc_r_s[i])
  let i = floor((t + 400p - 10p)/step)
  if ckd_m[i] > 0
    let vce_min = min(vce_min, min(vce_d1_m[i], vce_d2_m[i]))
    let vce_min = min(vce_min, vce_c1_m[i])
  else
    let vce_min = min(vce_min, min(vce_r1_m[i], vce_r2_m[i]))
    let vce_min = min(vce_min, vce_c2_m[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_m[i], vbc_d2_m[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_m[i], vbc_c2_m[i]))
  let vbc_max = max(vbc_max, vbc_r_m[i])
  if ckd_s[i] > 0
    let vce_min = min(vce_min, min(vce_d1_s[i], vce_d2_s[i]))
    let vce_min = min(vce_min, vce_c1_s[i])
  else
    let vce_min = min(vce_min, min(vce_r1_s[i], vce_r2_s[i]))
    let vce_min = min(vce_min, vce_c2_s[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_s[i], vbc_d2_s[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_s[i], vbc_c2_s[i]))
  let vbc_max = max(vbc_max, vbc_r_s[i])
  let t = t + 800p
end
echo "vce_min_v = $&vce_min"
echo "vbc_fwd_max_v = $&vbc_max"
let vce_max = -10
let vbc_peak = -10
let vbe_rev_max = -10
let tail_min = 10
let tail_max = -10
let vce_max = max(vce_max, vecmax(vce_d1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_m[first,last]))
let vrev = v(xdut.msd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msl)-v(xdut.mp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msl)-v(xdut.mn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.mtail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.mtail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.mtail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_max = max(vce_max, vecmax(vce_d1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_s[first,last]))
let vrev = v(xdut.ssd)-v(xdut.mp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssd)-v(xdut.mn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssl)-v(qp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssl)-v(qn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.stail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.stail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.stail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
echo "vbc_fwd_peak_v = $&vbc_peak"
echo "vce_max_v = $&vce_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "tail_min_v = $&tail_min"
echo "tail_max_v = $&tail_max"

* power-up, 10 ns supply ramps
setplot const
alter @vsup[pwl] = [ 0 0 10n $vtop 1 $vtop ]
alter @vsupl[pwl] = [ 0 0 10n $vltop 1 $vltop ]
tran 2p 12n
let tend = time[length(time)-1]
if tend < 11.99n
  echo "powerup_complete = 0"
else
  echo "powerup_complete = 1"
end
let vce_max = -10
let vbc_peak = -10
let vbe_rev_max = -10
let tail_min = 10
let tail_max = -10
let first = 0
let last = length(v(vdd))-1
let vce_d1_m = v(xdut.mn)-v(xdut.msd)
let vce_d2_m = v(xdut.mp)-v(xdut.msd)
let vce_r1_m = v(xdut.mn)-v(xdut.msl)
let vce_r2_m = v(xdut.mp)-v(xdut.msl)
let vce_c1_m = v(xdut.msd)-v(xdut.mtail)
let vce_c2_m = v(xdut.msl)-v(xdut.mtail)
let vbc_d1_m = v(dp)-v(xdut.mn)
let vbc_d2_m = v(dn)-v(xdut.mp)
let vbc_r_m = abs(v(xdut.mp)-v(xdut.mn))
let vbc_c1_m = v(clkn)-v(xdut.msd)
let vbc_c2_m = v(clkp)-v(xdut.msl)
let ckd_m = v(clkn)-v(clkp)
let vce_max = max(vce_max, vecmax(vce_d1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_m[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_m[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_m[first,last]))
let vrev = v(xdut.msd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msl)-v(xdut.mp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.msl)-v(xdut.mn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.mtail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.mtail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.mtail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_d1_s = v(qn)-v(xdut.ssd)
let vce_d2_s = v(qp)-v(xdut.ssd)
let vce_r1_s = v(qn)-v(xdut.ssl)
let vce_r2_s = v(qp)-v(xdut.ssl)
let vce_c1_s = v(xdut.ssd)-v(xdut.stail)
let vce_c2_s = v(xdut.ssl)-v(xdut.stail)
let vbc_d1_s = v(xdut.mp)-v(qn)
let vbc_d2_s = v(xdut.mn)-v(qp)
let vbc_r_s = abs(v(qp)-v(qn))
let vbc_c1_s = v(clkp)-v(xdut.ssd)
let vbc_c2_s = v(clkn)-v(xdut.ssl)
let ckd_s = v(clkp)-v(clkn)
let vce_max = max(vce_max, vecmax(vce_d1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_s[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_s[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_s[first,last]))
let vrev = v(xdut.ssd)-v(xdut.mp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssd)-v(xdut.mn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssl)-v(qp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ssl)-v(qn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.stail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.stail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.stail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
echo "powerup_vce_max_v = $&vce_max"
echo "powerup_vbe_rev_max_v = $&vbe_rev_max"
echo "powerup_tail_max_v = $&tail_max"

* vdd up with the bias still off: the tail drains float up under the high clocks
alter @vsup[pwl] = [ 0 $vtop 1 $vtop ]
alter @vsupl[pwl] = [ 0 $vltop 1 $vltop ]
alter iref dc=0
op
let tail = 0
let tail = max(tail, v(xdut.mtail))
let tail = max(tail, v(xdut.stail))
echo "bias_off_tail_v = $&tail"
.endc

.end
