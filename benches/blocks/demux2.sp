demux2 block bench: 1:2 demultiplexer at 2.5 GHz loaded by two 1.25 GHz demux2

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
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

* 2.5 GHz clock, 300 mV a side, 20 ps edges, 50 ohm a side; rising crossings at 200 ps + k 400 ps
vclkp clkp_s ctop pulse(-0.3 0 190p 20p 20p 180p 400p)
vclkn clkn_s ctop pulse(0 -0.3 190p 20p 20p 180p 400p)
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* 1.25 GHz clock for the load stages
vcksp cksp_s ctop pulse(-0.3 0 390p 20p 20p 380p 800p)
vcksn cksn_s ctop pulse(0 -0.3 390p 20p 20p 380p 800p)
rcksp cksp_s cksp 50
rcksn cksn_s cksn 50

* data at load level, 5 Gb/s with every bit centred on a clock edge, 25 ps edges, 50 ohm a side
vdcm vdd dcm 0.15
vdhalf dhalf 0 pwl(
+ 0p 0.15 287.5p 0.15 312.5p -0.15 487.5p -0.15
+ 512.5p 0.15 887.5p 0.15 912.5p -0.15 1287.5p -0.15
+ 1312.5p 0.15 1487.5p 0.15 1512.5p -0.15 2087.5p -0.15
+ 2112.5p 0.15 2687.5p 0.15 2712.5p -0.15 2887.5p -0.15
+ 2912.5p 0.15 3087.5p 0.15 3112.5p -0.15 3287.5p -0.15
+ 3312.5p 0.15 3687.5p 0.15 3712.5p -0.15 4287.5p -0.15
+ 4312.5p 0.15 4487.5p 0.15 4512.5p -0.15 4687.5p -0.15
+ 4712.5p 0.15 5487.5p 0.15 5512.5p -0.15 5887.5p -0.15
+ 5912.5p 0.15 6087.5p 0.15 6112.5p -0.15
+ )
edp dp_s dcm dhalf 0 1
edn dn_s dcm dhalf 0 -1
rdp dp_s dp 50
rdn dn_s dn 50

* device under test
xdut dp dn clkp clkn q0p q0n q1p q1n vbn vdd_dut vddl 0 demux2

* loads: the next demux2 stage on each output
xload1 q1p q1n cksp cksn l1q0p l1q0n l1q1p l1q1n vbn vdd vddl 0 demux2
xload0 q0p q0n cksp cksn l0q0p l0q0n l0q1p l0q1n vbn vdd vddl 0 demux2

* The latches are bistable, so the operating point is steered to one state.
.nodeset v(xdut.ap)={vdd} v(xdut.an)={vdd-0.27}
.nodeset v(xdut.cp)={vdd} v(xdut.cn)={vdd-0.27}
.nodeset v(xdut.dlp)={vdd} v(xdut.dln)={vdd-0.27}
.nodeset v(q1p)={vdd} v(q1n)={vdd-0.27}
.nodeset v(q0p)={vdd} v(q0n)={vdd-0.27}
.nodeset v(xload1.ap)={vdd} v(xload1.an)={vdd-0.27}
.nodeset v(xload1.cp)={vdd} v(xload1.cn)={vdd-0.27}
.nodeset v(xload1.dlp)={vdd} v(xload1.dln)={vdd-0.27}
.nodeset v(l1q1p)={vdd} v(l1q1n)={vdd-0.27}
.nodeset v(l1q0p)={vdd} v(l1q0n)={vdd-0.27}
.nodeset v(xload0.ap)={vdd} v(xload0.an)={vdd-0.27}
.nodeset v(xload0.cp)={vdd} v(xload0.cn)={vdd-0.27}
.nodeset v(xload0.dlp)={vdd} v(xload0.dln)={vdd-0.27}
.nodeset v(l0q1p)={vdd} v(l0q1n)={vdd-0.27}
.nodeset v(l0q0p)={vdd} v(l0q0n)={vdd-0.27}

.control
set num_threads=1

* bits expected just before each rising edge, kept in the const plot so every run sees them
setplot const
compose want1 values 1 1 0 1 0 1 1 1 1 0 0 0 1 1 0 0
compose want0 values 0 0 1 0 0 0 1 0 0 1 0 1 1 1 0 1

tran 1p 6.6n
linearize
let step = 1p
let dq1 = v(q1p)-v(q1n)
let dq0 = v(q0p)-v(q0n)
let vck = v(clkp)-v(clkn)

* supply values for the power-up runs at the end
let vdd_top = v(vdd)[0]
let vddl_top = v(vddl)[0]
set vtop = "$&vdd_top"
set vltop = "$&vddl_top"

* supply current
meas tran i_vdd avg i(vdut) from=0.6n to=6.6n
let i_ma = i_vdd*1000
echo "i_ma = $&i_ma"

* clock to Q from the rising clock crossing
meas tran tc1 when vck=0 rise=1 from=950p
meas tran tq1 when dq1=0 cross=1 from=950p
meas tran tc0 when vck=0 rise=1 from=950p
meas tran tq0 when dq0=0 cross=1 from=950p
let clk_to_q1_ps = (tq1-tc1)*1e12
let clk_to_q0_ps = (tq0-tc0)*1e12
echo "clk_to_q1_ps = $&clk_to_q1_ps"
echo "clk_to_q0_ps = $&clk_to_q0_ps"

* both outputs just before each rising edge against the bits sent, and the settled swing there
let errors = 0
let swing = 10
let k = 1
while k < 16
  let i = floor((590p + k*400p)/step)
  if dq1[i]*(2*want1[k]-1) < 0
    let errors = errors + 1
  end
  if dq0[i]*(2*want0[k]-1) < 0
    let errors = errors + 1
  end
  let swing = min(swing, min(abs(dq1[i]), abs(dq0[i])))
  let k = k + 1
end
let swing_mv = swing*1000
echo "errors = $&errors"
echo "swing_mv = $&swing_mv"

* device stress, settled 10 ps before each clock edge and at any instant after 600 ps
* The settled Vce is taken on the pairs that carry the tail in the phase just ending, because
* an idle pair's emitter floats up to within a small-current Vbe of its base.
let first = floor(600p/step)
let last = length(dq1)-1
let vce_d1_a = v(xdut.an)-v(xdut.asd)
let vce_d2_a = v(xdut.ap)-v(xdut.asd)
let vce_r1_a = v(xdut.an)-v(xdut.asl)
let vce_r2_a = v(xdut.ap)-v(xdut.asl)
let vce_c1_a = v(xdut.asd)-v(xdut.atail)
let vce_c2_a = v(xdut.asl)-v(xdut.atail)
let vbc_d1_a = v(dp)-v(xdut.an)
let vbc_d2_a = v(dn)-v(xdut.ap)
let vbc_r_a = abs(v(xdut.ap)-v(xdut.an))
let vbc_c1_a = v(clkn)-v(xdut.asd)
let vbc_c2_a = v(clkp)-v(xdut.asl)
let ckd_a = v(clkn)-v(clkp)
let vce_d1_b = v(q1n)-v(xdut.bsd)
let vce_d2_b = v(q1p)-v(xdut.bsd)
let vce_r1_b = v(q1n)-v(xdut.bsl)
let vce_r2_b = v(q1p)-v(xdut.bsl)
let vce_c1_b = v(xdut.bsd)-v(xdut.btail)
let vce_c2_b = v(xdut.bsl)-v(xdut.btail)
let vbc_d1_b = v(xdut.ap)-v(q1n)
let vbc_d2_b = v(xdut.an)-v(q1p)
let vbc_r_b = abs(v(q1p)-v(q1n))
let vbc_c1_b = v(clkp)-v(xdut.bsd)
let vbc_c2_b = v(clkn)-v(xdut.bsl)
let ckd_b = v(clkp)-v(clkn)
let vce_d1_c = v(xdut.cn)-v(xdut.csd)
let vce_d2_c = v(xdut.cp)-v(xdut.csd)
let vce_r1_c = v(xdut.cn)-v(xdut.csl)
let vce_r2_c = v(xdut.cp)-v(xdut.csl)
let vce_c1_c = v(xdut.csd)-v(xdut.ctail)
let vce_c2_c = v(xdut.csl)-v(xdut.ctail)
let vbc_d1_c = v(dp)-v(xdut.cn)
let vbc_d2_c = v(dn)-v(xdut.cp)
let vbc_r_c = abs(v(xdut.cp)-v(xdut.cn))
let vbc_c1_c = v(clkp)-v(xdut.csd)
let vbc_c2_c = v(clkn)-v(xdut.csl)
let ckd_c = v(clkp)-v(clkn)
let vce_d1_d = v(xdut.dln)-v(xdut.dsd)
let vce_d2_d = v(xdut.dlp)-v(xdut.dsd)
let vce_r1_d = v(xdut.dln)-v(xdut.dsl)
let vce_r2_d = v(xdut.dlp)-v(xdut.dsl)
let vce_c1_d = v(xdut.dsd)-v(xdut.dtail)
let vce_c2_d = v(xdut.dsl)-v(xdut.dtail)
let vbc_d1_d = v(xdut.cp)-v(xdut.dln)
let vbc_d2_d = v(xdut.cn)-v(xdut.dlp)
let vbc_r_d = abs(v(xdut.dlp)-v(xdut.dln))
let vbc_c1_d = v(clkn)-v(xdut.dsd)
let vbc_c2_d = v(clkp)-v(xdut.dsl)
let ckd_d = v(clkn)-v(clkp)
let vce_d1_e = v(q0n)-v(xdut.esd)
let vce_d2_e = v(q0p)-v(xdut.esd)
let vce_r1_e = v(q0n)-v(xdut.esl)
let vce_r2_e = v(q0p)-v(xdut.esl)
let vce_c1_e = v(xdut.esd)-v(xdut.etail)
let vce_c2_e = v(xdut.esl)-v(xdut.etail)
let vbc_d1_e = v(xdut.dlp)-v(q0n)
let vbc_d2_e = v(xdut.dln)-v(q0p)
let vbc_r_e = abs(v(q0p)-v(q0n))
let vbc_c1_e = v(clkp)-v(xdut.esd)
let vbc_c2_e = v(clkn)-v(xdut.esl)
let ckd_e = v(clkp)-v(clkn)
let vce_min = 10
let vbc_max = -10
let k = 3
while k < 33
  let i = floor((k*200p - 10p)/step)
  if ckd_a[i] > 0
    let vce_min = min(vce_min, min(vce_d1_a[i], vce_d2_a[i]))
    let vce_min = min(vce_min, vce_c1_a[i])
  else
    let vce_min = min(vce_min, min(vce_r1_a[i], vce_r2_a[i]))
    let vce_min = min(vce_min, vce_c2_a[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_a[i], vbc_d2_a[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_a[i], vbc_c2_a[i]))
  let vbc_max = max(vbc_max, vbc_r_a[i])
  if ckd_b[i] > 0
    let vce_min = min(vce_min, min(vce_d1_b[i], vce_d2_b[i]))
    let vce_min = min(vce_min, vce_c1_b[i])
  else
    let vce_min = min(vce_min, min(vce_r1_b[i], vce_r2_b[i]))
    let vce_min = min(vce_min, vce_c2_b[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_b[i], vbc_d2_b[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_b[i], vbc_c2_b[i]))
  let vbc_max = max(vbc_max, vbc_r_b[i])
  if ckd_c[i] > 0
    let vce_min = min(vce_min, min(vce_d1_c[i], vce_d2_c[i]))
    let vce_min = min(vce_min, vce_c1_c[i])
  else
    let vce_min = min(vce_min, min(vce_r1_c[i], vce_r2_c[i]))
    let vce_min = min(vce_min, vce_c2_c[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_c[i], vbc_d2_c[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_c[i], vbc_c2_c[i]))
  let vbc_max = max(vbc_max, vbc_r_c[i])
  if ckd_d[i] > 0
    let vce_min = min(vce_min, min(vce_d1_d[i], vce_d2_d[i]))
    let vce_min = min(vce_min, vce_c1_d[i])
  else
    let vce_min = min(vce_min, min(vce_r1_d[i], vce_r2_d[i]))
    let vce_min = min(vce_min, vce_c2_d[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_d[i], vbc_d2_d[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_d[i], vbc_c2_d[i]))
  let vbc_max = max(vbc_max, vbc_r_d[i])
  if ckd_e[i] > 0
    let vce_min = min(vce_min, min(vce_d1_e[i], vce_d2_e[i]))
    let vce_min = min(vce_min, vce_c1_e[i])
  else
    let vce_min = min(vce_min, min(vce_r1_e[i], vce_r2_e[i]))
    let vce_min = min(vce_min, vce_c2_e[i])
  end
  let vbc_max = max(vbc_max, max(vbc_d1_e[i], vbc_d2_e[i]))
  let vbc_max = max(vbc_max, max(vbc_c1_e[i], vbc_c2_e[i]))
  let vbc_max = max(vbc_max, vbc_r_e[i])
  let k = k + 1
end
echo "vce_min_v = $&vce_min"
echo "vbc_fwd_max_v = $&vbc_max"
let vce_max = -10
let vbc_peak = -10
let vbe_rev_max = -10
let tail_min = 10
let tail_max = -10
let vce_max = max(vce_max, vecmax(vce_d1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_a[first,last]))
let vrev = v(xdut.asd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asl)-v(xdut.ap)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asl)-v(xdut.an)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.atail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.atail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.atail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_max = max(vce_max, vecmax(vce_d1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_b[first,last]))
let vrev = v(xdut.bsd)-v(xdut.ap)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsd)-v(xdut.an)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsl)-v(q1p)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsl)-v(q1n)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.btail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.btail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.btail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_max = max(vce_max, vecmax(vce_d1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_c[first,last]))
let vrev = v(xdut.csd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csl)-v(xdut.cp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csl)-v(xdut.cn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ctail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ctail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.ctail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_max = max(vce_max, vecmax(vce_d1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_d[first,last]))
let vrev = v(xdut.dsd)-v(xdut.cp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsd)-v(xdut.cn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsl)-v(xdut.dlp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsl)-v(xdut.dln)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dtail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dtail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.dtail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_max = max(vce_max, vecmax(vce_d1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_e[first,last]))
let vrev = v(xdut.esd)-v(xdut.dlp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esd)-v(xdut.dln)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esl)-v(q0p)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esl)-v(q0n)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.etail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.etail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.etail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
echo "vbc_fwd_peak_v = $&vbc_peak"
echo "vce_max_v = $&vce_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "tail_min_v = $&tail_min"
echo "tail_max_v = $&tail_max"

* setup and hold: the clock is moved against the data by bisection, 4 rising edges a run
* Data edges sit 100 ps from every clock edge at zero shift. Moving the clock earlier eats
* setup time and moving it later eats hold time; both outputs must stay right.
setplot const
let shift_good = 0
let shift_bad = -100
let n = 0
while n < 5
  setplot const
  let shift = (shift_good + shift_bad)/2
  let tdv = (190 + shift)*1e-12
  let tsample = (590 + shift)*1e-12
  set tds = "$&tdv"
  set tsv = "$&tsample"
  alter @vclkp[pulse] = [ -0.3 0 $tds 20e-12 20e-12 180e-12 400e-12 ]
  alter @vclkn[pulse] = [ 0 -0.3 $tds 20e-12 20e-12 180e-12 400e-12 ]
  tran 2p 2.6n
  linearize
  let dq1 = v(q1p)-v(q1n)
  let dq0 = v(q0p)-v(q0n)
  let wrong = 0
  let k = 1
  while k < 5
    let i = floor(($tsv + k*400p)/2p)
    if dq1[i]*(2*want1[k]-1) < 0
      let wrong = wrong + 1
    end
    if dq0[i]*(2*want0[k]-1) < 0
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  set wrongv = "$&wrong"
  destroy all
  setplot const
  if $wrongv > 0
    let shift_bad = shift
  else
    let shift_good = shift
  end
  let n = n + 1
end
let setup_ps = 100 + shift_good
echo "setup_ps = $&setup_ps"

setplot const
let shift_good = 0
let shift_bad = 100
let n = 0
while n < 5
  setplot const
  let shift = (shift_good + shift_bad)/2
  let tdv = (190 + shift)*1e-12
  let tsample = (590 + shift)*1e-12
  set tds = "$&tdv"
  set tsv = "$&tsample"
  alter @vclkp[pulse] = [ -0.3 0 $tds 20e-12 20e-12 180e-12 400e-12 ]
  alter @vclkn[pulse] = [ 0 -0.3 $tds 20e-12 20e-12 180e-12 400e-12 ]
  tran 2p 2.6n
  linearize
  let dq1 = v(q1p)-v(q1n)
  let dq0 = v(q0p)-v(q0n)
  let wrong = 0
  let k = 1
  while k < 5
    let i = floor(($tsv + k*400p)/2p)
    if dq1[i]*(2*want1[k]-1) < 0
      let wrong = wrong + 1
    end
    if dq0[i]*(2*want0[k]-1) < 0
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  set wrongv = "$&wrong"
  destroy all
  setplot const
  if $wrongv > 0
    let shift_bad = shift
  else
    let shift_good = shift
  end
  let n = n + 1
end
let hold_ps = 100 - shift_good
echo "hold_ps = $&hold_ps"
let window_ps = setup_ps + hold_ps
echo "window_ps = $&window_ps"

alter @vclkp[pulse] = [ -0.3 0 190e-12 20e-12 20e-12 180e-12 400e-12 ]
alter @vclkn[pulse] = [ 0 -0.3 190e-12 20e-12 20e-12 180e-12 400e-12 ]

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
let vce_d1_a = v(xdut.an)-v(xdut.asd)
let vce_d2_a = v(xdut.ap)-v(xdut.asd)
let vce_r1_a = v(xdut.an)-v(xdut.asl)
let vce_r2_a = v(xdut.ap)-v(xdut.asl)
let vce_c1_a = v(xdut.asd)-v(xdut.atail)
let vce_c2_a = v(xdut.asl)-v(xdut.atail)
let vbc_d1_a = v(dp)-v(xdut.an)
let vbc_d2_a = v(dn)-v(xdut.ap)
let vbc_r_a = abs(v(xdut.ap)-v(xdut.an))
let vbc_c1_a = v(clkn)-v(xdut.asd)
let vbc_c2_a = v(clkp)-v(xdut.asl)
let ckd_a = v(clkn)-v(clkp)
let vce_max = max(vce_max, vecmax(vce_d1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_a[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_a[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_a[first,last]))
let vrev = v(xdut.asd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asl)-v(xdut.ap)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.asl)-v(xdut.an)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.atail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.atail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.atail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_d1_b = v(q1n)-v(xdut.bsd)
let vce_d2_b = v(q1p)-v(xdut.bsd)
let vce_r1_b = v(q1n)-v(xdut.bsl)
let vce_r2_b = v(q1p)-v(xdut.bsl)
let vce_c1_b = v(xdut.bsd)-v(xdut.btail)
let vce_c2_b = v(xdut.bsl)-v(xdut.btail)
let vbc_d1_b = v(xdut.ap)-v(q1n)
let vbc_d2_b = v(xdut.an)-v(q1p)
let vbc_r_b = abs(v(q1p)-v(q1n))
let vbc_c1_b = v(clkp)-v(xdut.bsd)
let vbc_c2_b = v(clkn)-v(xdut.bsl)
let ckd_b = v(clkp)-v(clkn)
let vce_max = max(vce_max, vecmax(vce_d1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_b[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_b[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_b[first,last]))
let vrev = v(xdut.bsd)-v(xdut.ap)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsd)-v(xdut.an)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsl)-v(q1p)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.bsl)-v(q1n)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.btail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.btail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.btail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_d1_c = v(xdut.cn)-v(xdut.csd)
let vce_d2_c = v(xdut.cp)-v(xdut.csd)
let vce_r1_c = v(xdut.cn)-v(xdut.csl)
let vce_r2_c = v(xdut.cp)-v(xdut.csl)
let vce_c1_c = v(xdut.csd)-v(xdut.ctail)
let vce_c2_c = v(xdut.csl)-v(xdut.ctail)
let vbc_d1_c = v(dp)-v(xdut.cn)
let vbc_d2_c = v(dn)-v(xdut.cp)
let vbc_r_c = abs(v(xdut.cp)-v(xdut.cn))
let vbc_c1_c = v(clkp)-v(xdut.csd)
let vbc_c2_c = v(clkn)-v(xdut.csl)
let ckd_c = v(clkp)-v(clkn)
let vce_max = max(vce_max, vecmax(vce_d1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_c[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_c[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_c[first,last]))
let vrev = v(xdut.csd)-v(dp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csd)-v(dn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csl)-v(xdut.cp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.csl)-v(xdut.cn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ctail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.ctail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.ctail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_d1_d = v(xdut.dln)-v(xdut.dsd)
let vce_d2_d = v(xdut.dlp)-v(xdut.dsd)
let vce_r1_d = v(xdut.dln)-v(xdut.dsl)
let vce_r2_d = v(xdut.dlp)-v(xdut.dsl)
let vce_c1_d = v(xdut.dsd)-v(xdut.dtail)
let vce_c2_d = v(xdut.dsl)-v(xdut.dtail)
let vbc_d1_d = v(xdut.cp)-v(xdut.dln)
let vbc_d2_d = v(xdut.cn)-v(xdut.dlp)
let vbc_r_d = abs(v(xdut.dlp)-v(xdut.dln))
let vbc_c1_d = v(clkn)-v(xdut.dsd)
let vbc_c2_d = v(clkp)-v(xdut.dsl)
let ckd_d = v(clkn)-v(clkp)
let vce_max = max(vce_max, vecmax(vce_d1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_d[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_d[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_d[first,last]))
let vrev = v(xdut.dsd)-v(xdut.cp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsd)-v(xdut.cn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsl)-v(xdut.dlp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dsl)-v(xdut.dln)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dtail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.dtail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.dtail)
let tail_min = min(tail_min, vecmin(vtail[first,last]))
let tail_max = max(tail_max, vecmax(vtail[first,last]))
let vce_d1_e = v(q0n)-v(xdut.esd)
let vce_d2_e = v(q0p)-v(xdut.esd)
let vce_r1_e = v(q0n)-v(xdut.esl)
let vce_r2_e = v(q0p)-v(xdut.esl)
let vce_c1_e = v(xdut.esd)-v(xdut.etail)
let vce_c2_e = v(xdut.esl)-v(xdut.etail)
let vbc_d1_e = v(xdut.dlp)-v(q0n)
let vbc_d2_e = v(xdut.dln)-v(q0p)
let vbc_r_e = abs(v(q0p)-v(q0n))
let vbc_c1_e = v(clkp)-v(xdut.esd)
let vbc_c2_e = v(clkn)-v(xdut.esl)
let ckd_e = v(clkp)-v(clkn)
let vce_max = max(vce_max, vecmax(vce_d1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_d2_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_r1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_r2_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_c1_e[first,last]))
let vce_max = max(vce_max, vecmax(vce_c2_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d1_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_d2_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_r_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c1_e[first,last]))
let vbc_peak = max(vbc_peak, vecmax(vbc_c2_e[first,last]))
let vrev = v(xdut.esd)-v(xdut.dlp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esd)-v(xdut.dln)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esl)-v(q0p)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.esl)-v(q0n)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.etail)-v(clkp)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vrev = v(xdut.etail)-v(clkn)
let vbe_rev_max = max(vbe_rev_max, vecmax(vrev[first,last]))
let vtail = v(xdut.etail)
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
let tail = max(tail, v(xdut.atail))
let tail = max(tail, v(xdut.btail))
let tail = max(tail, v(xdut.ctail))
let tail = max(tail, v(xdut.dtail))
let tail = max(tail, v(xdut.etail))
echo "bias_off_tail_v = $&tail"
.endc

.end
