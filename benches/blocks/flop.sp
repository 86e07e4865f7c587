flop block bench: second latch at 5 GHz, data from the data latch timing, loaded by a demux2

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/flop.spice
.include ../../cells/demux2.spice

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

* 5 GHz clock, 300 mV a side, 20 ps edges, 50 ohm a side; rising crossings at 200 ps + k 200 ps
vclkp clkp_s ctop pulse(-0.3 0 190p 20p 20p 80p 200p)
vclkn clkn_s ctop pulse(0 -0.3 190p 20p 20p 80p 200p)
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50
* 2.5 GHz clock for the load
vcksp cksp_s ctop pulse(-0.3 0 190p 20p 20p 180p 400p)
vcksn cksn_s ctop pulse(0 -0.3 190p 20p 20p 180p 400p)
rcksp cksp_s cksp 50
rcksn cksn_s cksn 50

* data at load level, 5 Gb/s, edges 50 ps ahead of each opening clock edge, 25 ps edges, 50 ohm a side
vdcm vdd dcm 0.15
vdhalf dhalf 0 pwl(
+ 0p 0.15 337.5p 0.15 362.5p -0.15 537.5p -0.15
+ 562.5p 0.15 937.5p 0.15 962.5p -0.15 1337.5p -0.15
+ 1362.5p 0.15 1537.5p 0.15 1562.5p -0.15 2137.5p -0.15
+ 2162.5p 0.15 2737.5p 0.15 2762.5p -0.15 2937.5p -0.15
+ 2962.5p 0.15 3137.5p 0.15 3162.5p -0.15 3337.5p -0.15
+ 3362.5p 0.15 3737.5p 0.15 3762.5p -0.15 4337.5p -0.15
+ 4362.5p 0.15 4537.5p 0.15 4562.5p -0.15 4737.5p -0.15
+ 4762.5p 0.15
+ )
edp dp_s dcm dhalf 0 1
edn dn_s dcm dhalf 0 -1
rdp dp_s dp 50
rdn dn_s dn 50

* device under test
xdut dp dn clkp clkn qp qn vbn vdd_dut vddl 0 flop

* load: the first demux2 on its 2.5 GHz clock
xload qp qn cksp cksn lq0p lq0n lq1p lq1n vbn vdd vddl 0 demux2
.nodeset v(qp)={vdd} v(qn)={vdd-0.27}

.control
set num_threads=1
tran 1p 5100p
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
meas tran i_vdd avg i(vdut) from=600p to=5100p
let i_ma = i_vdd*1000
echo "i_ma = $&i_ma"

* clock to Q from the rising clock crossing
meas tran tc when vck=0 rise=1 from=950p
meas tran tq when dq=0 cross=1 from=950p
let clk_to_q_ps = (tq-tc)*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"

* output against the bits sent just before each new output, and the settled swing there
compose want values 1 0 1 1 0 0 1 0 0 0 1 1 1 0 1 0 1 1 0 0 0 1 0 1
compose when values 390 590 790 990 1190 1390 1590 1790 1990 2190 2390 2590 2790 2990 3190 3390 3590 3790 3990 4190 4390 4590 4790 4990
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

* device stress, settled 10 ps before each clock edge and at any instant after 600 ps
* The settled Vce is taken on the pairs that carry the tail in the phase just ending, because
* an idle pair's emitter floats up to within a small-current Vbe of its base.
let first = floor(600p/step)
let last = length(dq)-1
let vce_d1_f = v(qn)-v(xdut.sd)
let vce_d2_f = v(qp)-v(xdut.sd)
let vce_r1_f = v(qn)-v(xdut.sl)
let vce_r2_f = v(qp)-v(xdut.sl)
let vce_c1_f = v(xdut.sd)-v(xdut.tail)
let vce_c2_f = v(xdut.sl)-v(xdut.tail)
let vbc_d1_f = v(dp)-v(qn)
let vbc_d2_f = v(dn)-v(qp)
let vbc_r_f = abs(v(qp)-v(qn))
let vbc_c1_f = v(clkp)-v(xdut.sd)
let vbc_c2_f = v(clkn)-v(xdut.sl)
let ckd_f = v(clkp)-v(clkn)
let vce_min = 10
let vbc_max = -10
let t = 400p
while t < 5100p
  let i = floor((t - 10p)/step)
  if ckd_f[i] > 0
    let vce_min = min(vce_min, min(vce_d1_f[i], vce_d2_f[i]))
    let vce_min = min(vce_min, vce_c1_f[i])
  else
    let vce_min = min(vce_min, min(vce_r1_f[i], vce_r2_f[i]))
    let vce_min = min(vce_min, vce_c2_f[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_f[i], vbc_d2_f[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_f[i], vbc_c2_f[i]))
  let vbc_max = max(vbc_max, vbc_r_f[i])
  let i = floor((t + 100p - 10p)/step)
  if ckd_f[i] > 0
    let vce_min = min(vce_min, min(vce_d1_f[i], vce_d2_f[i]))
    let vce_min = min(vce_min, vce_c1_f[i])
  else
    let vce_min = min(vce_min, min(vce_r1_f[i], vce_r2_f[i]))
    let vce_min = min(vce_min, vce_c2_f[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_f[i], vbc_d2_f[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_f[i], vbc_c2_f[i]))
  let vbc_max = max(vbc_max, vbc_r_f[i])
  let t = t + 200p
end
echo "vce_min_v = $&vce_min"
echo "vbc_fwd_max_v = $&vbc_max"
let vce_max = -10
let vbc_peak = -10
let vbe_rev_max = -10
let tail_min = 10
let tail_max = -10
let vce_max = max(vce_max, vecmax(vce_d1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_f[first,last]))
let vrev = v(xdut.sd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sl)-v(qp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sl)-v(qn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.tail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.tail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.tail)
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
let vce_d1_f = v(qn)-v(xdut.sd)
let vce_d2_f = v(qp)-v(xdut.sd)
let vce_r1_f = v(qn)-v(xdut.sl)
let vce_r2_f = v(qp)-v(xdut.sl)
let vce_c1_f = v(xdut.sd)-v(xdut.tail)
let vce_c2_f = v(xdut.sl)-v(xdut.tail)
let vbc_d1_f = v(dp)-v(qn)
let vbc_d2_f = v(dn)-v(qp)
let vbc_r_f = abs(v(qp)-v(qn))
let vbc_c1_f = v(clkp)-v(xdut.sd)
let vbc_c2_f = v(clkn)-v(xdut.sl)
let ckd_f = v(clkp)-v(clkn)
let vce_max = max(vce_max, vecmax(vce_d1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_f[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_f[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_f[first,last]))
let vrev = v(xdut.sd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sl)-v(qp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.sl)-v(qn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.tail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.tail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.tail)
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
let tail = max(tail, v(xdut.tail))
echo "bias_off_tail_v = $&tail"
.endc

.end
