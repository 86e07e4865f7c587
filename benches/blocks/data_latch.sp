data_latch block bench: 5 GHz half-rate latch with its flop and h1 pair loads

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/data_latch.spice
.include ../../cells/flop.spice

.param vdd=2.5 vddl=1.2
.temp 27

* supplies, the latch on its own vdd source
* PWL so that the power-up run can turn them into ramps
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vsupl vddl 0 pwl(0 {vddl} 1 {vddl})
vdut vdd vdd_dut 0

* bias, one unit as in the bias block, 10 pF for its decoupling
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
cvbn vbn 0 10p

* clock level, one Vbe under vdd from a bench diode at about 1 mA
* 5 GHz, 300 mV a side, 20 ps edges, 50 ohm a side
xqref vdd vdd ctop 0 npn13G2 Nx=1
rctop ctop 0 1.6k
cctop ctop 0 10p
vclkp clkp_s ctop pulse(-0.3 0 190p 20p 20p 80p 200p)
vclkn clkn_s ctop pulse(0 -0.3 190p 20p 20p 80p 200p)
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* data at load level, 10 Gb/s, 25 ps edges, 50 ohm a side
* A 40-bit pattern, then eight small even bits, each after two opposite full-swing bits:
* 150, 20, 10, 5, 4, 3, 2 and 1 mV.
vdcm vdd dcm 0.15
vdhalf dhalf 0 pwl(
+ 0p -0.15 737.5p -0.15 762.5p 0.15 1237.5p 0.15
+ 1262.5p -0.15 1637.5p -0.15 1662.5p 0.15 1737.5p 0.15
+ 1762.5p -0.15 1937.5p -0.15 1962.5p 0.15 2037.5p 0.15
+ 2062.5p -0.15 2137.5p -0.15 2162.5p 0.15 2337.5p 0.15
+ 2362.5p -0.15 2437.5p -0.15 2462.5p 0.15 2637.5p 0.15
+ 2662.5p -0.15 2837.5p -0.15 2862.5p 0.15 2937.5p 0.15
+ 2962.5p -0.15 3037.5p -0.15 3062.5p 0.15 3237.5p 0.15
+ 3262.5p -0.15 3437.5p -0.15 3462.5p 0.15 3537.5p 0.15
+ 3562.5p -0.15 3837.5p -0.15 3862.5p 0.15 4137.5p 0.15
+ 4162.5p -0.15 4237.5p -0.15 4262.5p 0.15 4337.5p 0.15
+ 4362.5p -0.15 4637.5p -0.15 4662.5p 0.075 4737.5p 0.075
+ 4762.5p -0.15 5037.5p -0.15 5062.5p 0.01 5137.5p 0.01
+ 5162.5p -0.15 5437.5p -0.15 5462.5p 0.005 5537.5p 0.005
+ 5562.5p -0.15 5837.5p -0.15 5862.5p 0.0025 5937.5p 0.0025
+ 5962.5p -0.15 6237.5p -0.15 6262.5p 0.002 6337.5p 0.002
+ 6362.5p -0.15 6637.5p -0.15 6662.5p 0.0015 6737.5p 0.0015
+ 6762.5p -0.15 7037.5p -0.15 7062.5p 0.001 7137.5p 0.001
+ 7162.5p -0.15 7437.5p -0.15 7462.5p 0.0005 7537.5p 0.0005
+ 7562.5p -0.15
+ )
edp dp_s dcm dhalf 0 1
edn dn_s dcm dhalf 0 -1
rdp dp_s dp 50
rdn dn_s dn 50

* device under test
xdut dp dn clkp clkn qp qn vbn vdd_dut vddl 0 data_latch

* loads: the flop on the opposite phase and the other phase's h1 pair
* The h1 pair is four npn13G2 a side on 300 ohm summer loads at the full 0.4 mA tap current.
xflop qp qn clkn clkp fp fn vbn vdd vddl 0 flop
xflop2 fp fn clkp clkn fp2 fn2 vbn vdd vddl 0 flop
xqhp1 hcn qp hs 0 npn13G2 Nx=1
xqhp2 hcn qp hs 0 npn13G2 Nx=1
xqhp3 hcn qp hs 0 npn13G2 Nx=1
xqhp4 hcn qp hs 0 npn13G2 Nx=1
xqhn1 hcp qn hs 0 npn13G2 Nx=1
xqhn2 hcp qn hs 0 npn13G2 Nx=1
xqhn3 hcp qn hs 0 npn13G2 Nx=1
xqhn4 hcp qn hs 0 npn13G2 Nx=1
xrhp vdd hcp 0 rppd w=2u l=2.05u
xrhn vdd hcn 0 rppd w=2u l=2.05u
xmh hs vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=4

* The latches are bistable, so the operating point is steered to one state.
.nodeset v(qp)={vdd} v(qn)={vdd-0.3} v(fp)={vdd} v(fn)={vdd-0.3} v(fp2)={vdd} v(fn2)={vdd-0.3}

.control
set num_threads=1
tran 0.5p 7.85n
linearize
let step = 0.5p
let dq = v(qp)-v(qn)
let vck = v(clkp)-v(clkn)
let vd = v(dp)-v(dn)

* supply current
meas tran i_vdd avg i(vdut) from=0.4n to=7.8n
let i_ma = i_vdd*1000
echo "i_ma = $&i_ma"

* full swing after a run of ones
let swing_mv = dq[floor(2395p/step)]*1000
echo "swing_mv = $&swing_mv"

* clock to Q, data settled 50 ps before the clock opens
meas tran tcr when vck=0 rise=1 from=750p
meas tran tqr when dq=0 rise=1 from=750p
meas tran tcf when vck=0 rise=1 from=1750p
meas tran tqf when dq=0 fall=1 from=1750p
let clk_to_q_ps = max(tqr-tcr, tqf-tcf)*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"

* data to Q while transparent
meas tran tdf when vd=0 fall=1 from=1200p
meas tran tdqf when dq=0 fall=1 from=1200p
meas tran tdr when vd=0 rise=1 from=1600p
meas tran tdqr when dq=0 rise=1 from=1600p
let d_to_q_ps = max(tdqf-tdf, tdqr-tdr)*1e12
echo "d_to_q_ps = $&d_to_q_ps"

* decisions on full-swing bits at the end of each hold phase
compose expect values 0 1 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 1
let errors = 0
let k = 0
while k < length(expect)
  let sample = dq[floor((595p + (2+2*k)*100p)/step)]
  if sample*(2*expect[k]-1) < 0
    let errors = errors + 1
  end
  let k = k + 1
end
let k = 0
while k < 8
  let sample = dq[floor((4595p + k*400p)/step)]
  if sample > 0
    let errors = errors + 1
  end
  let k = k + 1
end
if dq[floor(4795p/step)] < 0
  let errors = errors + 1
end
echo "errors = $&errors"

* small inputs, resolved when the output passes 80 % of full swing by the end of the hold phase
compose inputs values 150 20 10 5 4 3 2 1
let min_input_mv = 1000
let k = 0
while k < length(inputs)
  let sample = dq[floor((4795p + k*400p)/step)]
  if sample > 0.8*swing_mv/1000
    let min_input_mv = inputs[k]
  end
  let k = k + 1
end
echo "min_input_mv = $&min_input_mv"

* decision time at 10 mV, closing edge to half swing
meas tran tc10 when vck=0 fall=1 from=5450p
let half = swing_mv/2000
meas tran tq10 when dq=half rise=1 from=5450p
let decision_10mv_ps = (tq10-tc10)*1e12
echo "decision_10mv_ps = $&decision_10mv_ps"

* regeneration time constant on the 10 mV bit, 40 to 160 mV of output
meas tran t40 when dq=0.04 rise=1 from=5450p
meas tran t160 when dq=0.16 rise=1 from=5450p
let tau_ps = (t160-t40)/ln(4)*1e12
echo "tau_ps = $&tau_ps"

* device stress, settled 10 ps before each clock edge and at any instant after 400 ps
* The settled Vce is taken on the pairs that carry the tail in the phase just ending, because
* an idle pair's emitter floats up to within a small-current Vbe of its base.
let first = floor(400p/step)
let last = length(dq)-1
let vce_data_p = v(qn)-v(xdut.sd)
let vce_data_n = v(qp)-v(xdut.sd)
let vce_regen_p = v(qn)-v(xdut.sl)
let vce_regen_n = v(qp)-v(xdut.sl)
let vce_clock_p = v(xdut.sd)-v(xdut.tail)
let vce_clock_n = v(xdut.sl)-v(xdut.tail)
let vbc_data_p = v(dp)-v(qn)
let vbc_data_n = v(dn)-v(qp)
let vbc_regen = abs(dq)
let vbc_clock_p = v(clkp)-v(xdut.sd)
let vbc_clock_n = v(clkn)-v(xdut.sl)
let vce_min = 10
let vbc_max = -10
let k = 4
while k < 78
  let i = floor((k*100p - 10p)/step)
  if k - 2*floor(k/2) > 0.5
    let vce_min = min(vce_min, min(vce_data_p[i], vce_data_n[i]))
    let vce_min = min(vce_min, vce_clock_p[i])
  else
    let vce_min = min(vce_min, min(vce_regen_p[i], vce_regen_n[i]))
    let vce_min = min(vce_min, vce_clock_n[i])
  end
  let vbc_max = max(vbc_max, max(vbc_data_p[i], vbc_data_n[i]))
  let vbc_max = max(vbc_max, max(vbc_clock_p[i], vbc_clock_n[i]))
  let vbc_max = max(vbc_max, vbc_regen[i])
  let k = k + 1
end
echo "vce_min_v = $&vce_min"
echo "vbc_fwd_max_v = $&vbc_max"

let vce_max = vecmax(vce_data_p[first,last])
let vce_max = max(vce_max, vecmax(vce_data_n[first,last]))
let vce_max = max(vce_max, vecmax(vce_regen_p[first,last]))
let vce_max = max(vce_max, vecmax(vce_regen_n[first,last]))
let vce_max = max(vce_max, vecmax(vce_clock_p[first,last]))
let vce_max = max(vce_max, vecmax(vce_clock_n[first,last]))
let vbc_peak = vecmax(vbc_data_p[first,last])
let vbc_peak = max(vbc_peak, vecmax(vbc_data_n[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_regen[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_clock_p[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_clock_n[first,last]))
let vbe_rev = v(xdut.sd)-v(dp)
let vbe_rev_max = vecmax(vbe_rev[first,last])
let vbe_rev = v(xdut.sd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vbe_rev[first,last]))
let vbe_rev = v(xdut.sl)-v(qp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vbe_rev[first,last]))
let vbe_rev = v(xdut.sl)-v(qn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vbe_rev[first,last]))
let vbe_rev = v(xdut.tail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vbe_rev[first,last]))
let vbe_rev = v(xdut.tail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vbe_rev[first,last]))
let tail = v(xdut.tail)
let tail_min = vecmin(tail[first,last])
let tail_max = vecmax(tail[first,last])
echo "vbc_fwd_peak_v = $&vbc_peak"
echo "vce_max_v = $&vce_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "tail_min_v = $&tail_min"
echo "tail_max_v = $&tail_max"

* power-up, 10 ns supply ramps
let vdd_top = v(vdd)[0]
let vddl_top = v(vddl)[0]
set vtop = "$&vdd_top"
set vltop = "$&vddl_top"
alter @vsup[pwl] = [ 0 0 10n $vtop 1 $vtop ]
alter @vsupl[pwl] = [ 0 0 10n $vltop 1 $vltop ]
tran 2p 12n
let tend = time[length(time)-1]
if tend < 11.99n
  echo "powerup_complete = 0"
else
  echo "powerup_complete = 1"
end
let vce = vecmax(v(qn)-v(xdut.sd))
let vce = max(vce, vecmax(v(qp)-v(xdut.sd)))
let vce = max(vce, vecmax(v(qn)-v(xdut.sl)))
let vce = max(vce, vecmax(v(qp)-v(xdut.sl)))
let vce = max(vce, vecmax(v(xdut.sd)-v(xdut.tail)))
let vce = max(vce, vecmax(v(xdut.sl)-v(xdut.tail)))
let vbe_rev = vecmax(v(xdut.sd)-v(dp))
let vbe_rev = max(vbe_rev, vecmax(v(xdut.sd)-v(dn)))
let vbe_rev = max(vbe_rev, vecmax(v(xdut.sl)-v(qp)))
let vbe_rev = max(vbe_rev, vecmax(v(xdut.sl)-v(qn)))
let vbe_rev = max(vbe_rev, vecmax(v(xdut.tail)-v(clkp)))
let vbe_rev = max(vbe_rev, vecmax(v(xdut.tail)-v(clkn)))
let tail = vecmax(v(xdut.tail))
echo "powerup_vce_max_v = $&vce"
echo "powerup_vbe_rev_max_v = $&vbe_rev"
echo "powerup_tail_max_v = $&tail"

* vdd up with the bias still off: the tail drain floats up under the high clock
alter @vsup[pwl] = [ 0 $vtop 1 $vtop ]
alter @vsupl[pwl] = [ 0 $vltop 1 $vltop ]
alter iref dc=0
op
let tail = v(xdut.tail)
echo "bias_off_tail_v = $&tail"
.endc

.end
