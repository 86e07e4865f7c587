cml2cmos block bench: PRBS7 data and the 1.25 GHz clock at load and clock level into one flop input each
* the corner header supplies vdd, vddl and the temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/cml2cmos.spice

* supplies, one pair of sources for each converter so that each one's current can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdd1 vdd1 0 {vdd}
vddl1 vddl1 0 {vddl}
vdd2 vdd2 0 {vdd}
vddl2 vddl2 0 {vddl}
vdd3 vdd3 0 {vdd}
vddl3 vddl3 0 {vddl}
vdd4 vdd4 0 {vdd}
vddl4 vddl4 0 {vddl}

* vbn as the bias block makes it
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* unit patterns: PRBS7 from all ones at 1.25 Gb/s, and the 1.25 GHz clock, 25 ps edges
vbit bit 0 pwl(0.0000n 1 0.7875n 1 0.8125n 0 5.5875n 0 5.6125n 1 6.3875n 1 6.4125n 0 10.3875n 0 10.4125n 1 11.9875n 1 12.0125n 0 15.1875n 0 15.2125n 1 15.9875n 1 16.0125n 0 16.7875n 0 16.8125n 1 17.5875n 1 17.6125n 0 19.9875n 0 20.0125n 1 23.1875n 1 23.2125n 0 24.7875n 0 24.8125n 1 25.5875n 1 25.6125n 0 27.9875n 0 28.0125n 1 28.7875n 1 28.8125n 0 29.5875n 0 29.6125n 1 31.1875n 1 31.2125n 0 32.7875n 0 32.8125n 1 35.1875n 1 35.2125n 0 35.9875n 0 36.0125n 1 36.7875n 1 36.8125n 0 37.5875n 0 37.6125n 1)
vclock clock 0 pulse(0 1 0 25p 25p 375p 800p)

* load level: high at vdd, 300 mV single-ended swing, behind 50 ohm
bdp dsp 0 v = {vdd} - 0.3 + 0.3*v(bit)
bdn dsn 0 v = {vdd} - 0.3*v(bit)
bcp csp 0 v = {vdd} - 0.3 + 0.3*v(clock)
bcn csn 0 v = {vdd} - 0.3*v(clock)
rdp dsp dlp 50
rdn dsn dln 50
rcp csp clp 50
rcn csn cln 50

* clock level: the same sources through bench emitter followers at 0.5 mA
rdp2 dsp dfp 50
rdn2 dsn dfn 50
rcp2 csp cfp 50
rcn2 csn cfn 50
xqdp vdd dfp dcp 0 npn13G2 Nx=1
xqdn vdd dfn dcn 0 npn13G2 Nx=1
xqcp vdd cfp ccp 0 npn13G2 Nx=1
xqcn vdd cfn ccn 0 npn13G2 Nx=1
idp dcp 0 0.5m
idn dcn 0 0.5m
icp ccp 0 0.5m
icn ccn 0 0.5m

* converters: 1 data at load level, 2 data at clock level, 3 clock at load level, 4 clock at clock level
x1 dlp dln out1 vbn vdd1 vddl1 0 cml2cmos
x2 dcp dcn out2 vbn vdd2 vddl2 0 cml2cmos
x3 clp cln out3 vbn vdd3 vddl3 0 cml2cmos
x4 ccp ccn out4 vbn vdd4 vddl4 0 cml2cmos

* flop loads, data into D and clock into CLK
xf1 q1 qb1 0 out1 vddl vddl 0 sg13g2_dfrbp_1
xf2 q2 qb2 0 out2 vddl vddl 0 sg13g2_dfrbp_1
xf3 q3 qb3 out3 0 vddl vddl 0 sg13g2_dfrbp_1
xf4 q4 qb4 out4 0 vddl vddl 0 sg13g2_dfrbp_1

* gear integration and a tighter tolerance, because the default settings stall at a data edge near 10.4 ns
.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
tran 1p 38.4n

* stop here if the run ended early
meas tran end_level find v(out4) at=38.3n
let end_check = end_level*0
let half = v(vddl)[0]/2
set hv = "$&half"
let ind1 = v(dlp)-v(dln)
let ind2 = v(dcp)-v(dcn)
let inc3 = v(clp)-v(cln)
let inc4 = v(ccp)-v(ccn)

* clock delay and duty cycle, cycles 20 to 40, from a bench clock of exactly 50 %
* each delay runs from an input crossing to the next output crossing, so it must stay under one period
meas tran ti3r when inc3=0 rise=30
meas tran ti3f when inc3=0 fall=30
meas tran ti4r when inc4=0 rise=30
meas tran ti4f when inc4=0 fall=30
set t3r = "$&ti3r"
set t3f = "$&ti3f"
set t4r = "$&ti4r"
set t4f = "$&ti4f"
meas tran to3r when v(out3)=$hv rise=1 td=$t3r
meas tran to3f when v(out3)=$hv fall=1 td=$t3f
meas tran to4r when v(out4)=$hv rise=1 td=$t4r
meas tran to4f when v(out4)=$hv fall=1 td=$t4f
meas tran th3 trig v(out3) val=$hv rise=20 targ v(out3) val=$hv rise=40
meas tran th4 trig v(out4) val=$hv rise=20 targ v(out4) val=$hv rise=40
let clock_load_delay_ps = (to3r - ti3r + to3f - ti3f)/2*1e12
let clock_level_delay_ps = (to4r - ti4r + to4f - ti4f)/2*1e12
let clock_load_duty_pct = 100*(to3f - to3r)/(th3/20)
let clock_level_duty_pct = 100*(to4f - to4r)/(th4/20)

* data delay over edges 2 to 10 of each polarity, the worst edge and the spread
let data_load_delay_max = 0
let data_load_delay_min = 1
let data_level_delay_max = 0
let data_level_delay_min = 1
let k = 2
while k le 10
  set kk = "$&k"
  unlet a1r a1f a2r a2f b1r b1f b2r b2f
  meas tran a1r when ind1=0 rise=$kk
  meas tran a1f when ind1=0 fall=$kk
  meas tran a2r when ind2=0 rise=$kk
  meas tran a2f when ind2=0 fall=$kk
  set s1r = "$&a1r"
  set s1f = "$&a1f"
  set s2r = "$&a2r"
  set s2f = "$&a2f"
  meas tran b1r when v(out1)=$hv rise=1 td=$s1r
  meas tran b1f when v(out1)=$hv fall=1 td=$s1f
  meas tran b2r when v(out2)=$hv rise=1 td=$s2r
  meas tran b2f when v(out2)=$hv fall=1 td=$s2f
  let dr1 = b1r - a1r
  let df1 = b1f - a1f
  let dr2 = b2r - a2r
  let df2 = b2f - a2f
  let data_load_delay_max = max(data_load_delay_max, max(dr1, df1))
  let data_load_delay_min = min(data_load_delay_min, min(dr1, df1))
  let data_level_delay_max = max(data_level_delay_max, max(dr2, df2))
  let data_level_delay_min = min(data_level_delay_min, min(dr2, df2))
  let k = k + 1
end
let data_load_delay_ps = data_load_delay_max*1e12
let data_load_jitter_ps = (data_load_delay_max - data_load_delay_min)*1e12
let data_level_delay_ps = data_level_delay_max*1e12
let data_level_jitter_ps = (data_level_delay_max - data_level_delay_min)*1e12

* output levels and supply currents, after the first 5 ns
meas tran out_max max v(out4) from=5n to=38.4n
meas tran out_min min v(out4) from=5n to=38.4n
meas tran ivdd avg i(vdd4) from=5n to=37.6n
meas tran ivddl avg i(vddl4) from=5n to=37.6n
meas tran ivddl_data avg i(vddl1) from=5n to=37.6n
let out_high_v = out_max
let out_low_v = out_min
let vdd_current_ua = -ivdd*1e6
let vddl_current_ua = -ivddl*1e6
let vddl_data_current_ua = -ivddl_data*1e6

echo "clock_load_delay_ps = $&clock_load_delay_ps"
echo "clock_level_delay_ps = $&clock_level_delay_ps"
echo "clock_load_duty_pct = $&clock_load_duty_pct"
echo "clock_level_duty_pct = $&clock_level_duty_pct"
echo "data_load_delay_ps = $&data_load_delay_ps"
echo "data_load_jitter_ps = $&data_load_jitter_ps"
echo "data_level_delay_ps = $&data_level_delay_ps"
echo "data_level_jitter_ps = $&data_level_jitter_ps"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "vdd_current_ua = $&vdd_current_ua"
echo "vddl_current_ua = $&vddl_current_ua"
echo "vddl_data_current_ua = $&vddl_data_current_ua"
.endc
.end
