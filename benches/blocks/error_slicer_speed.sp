Error slicer at speed: PRBS7 through the even summer into the error slicer at the lane's codes

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=2.5 vddl=1.2
.temp 27
.include ../../cells/bias.spice
.include ../../cells/summer.spice
.include ../../cells/data_latch.spice
.include ../../cells/flop.spice
.include ../../cells/error_slicer.spice

* pattern amplitude at the summer input, ramped over the run, and its first-order filter
.param swing_start=0.1 swing_end=0.18 tau=25p

* Some latch states leave the operating point without a solution under gmin stepping alone.
.options rshunt=1e12

* supplies and bias, as in the lane script's latch deck
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vone one 0 {vddl}
iiref vddl iref 100u
xbias iref vbn vdd vddl 0 bias
vcm cm 0 {vdd-0.15}
vh h 0 {vdd-0.135}

* PRBS7 (x^7 + x^6 + 1, seed 0x7f), two periods from 1 ns, 100 ps bits with 20 ps edges.
* The RC gives the summer output some ISI, and the ramp moves every pattern's samples across
* the threshold. vdif adds the DC sweep's input.
vprbs pattern 0 pwl(
+ 0p 0 980p 0 1000p -1 1590p -1 1610p 1 1690p 1 1710p -1 2190p -1
+ 2210p 1 2390p 1 2410p -1 2790p -1 2810p 1 2890p 1 2910p -1 2990p -1
+ 3010p 1 3090p 1 3110p -1 3390p -1 3410p 1 3790p 1 3810p -1 3990p -1
+ 4010p 1 4090p 1 4110p -1 4390p -1 4410p 1 4490p 1 4510p -1 4590p -1
+ 4610p 1 4790p 1 4810p -1 4990p -1 5010p 1 5290p 1 5310p -1 5390p -1
+ 5410p 1 5490p 1 5510p -1 5590p -1 5610p 1 5690p 1 5710p -1 5890p -1
+ 5910p 1 6390p 1 6410p -1 6490p -1 6510p 1 6590p 1 6610p -1 6990p -1
+ 7010p 1 7290p 1 7310p -1 7590p -1 7610p 1 7690p 1 7710p -1 7890p -1
+ 7910p 1 7990p 1 8010p -1 8190p -1 8210p 1 8390p 1 8410p -1 8490p -1
+ 8510p 1 8690p 1 8710p -1 8790p -1 8810p 1 8890p 1 8910p -1 8990p -1
+ 9010p 1 9190p 1 9210p -1 9290p -1 9310p 1 9690p 1 9710p -1 9790p -1
+ 9810p 1 9990p 1 10010p -1 10290p -1 10310p 1 10490p 1 10510p -1 10590p -1
+ 10610p 1 10690p 1 10710p -1 10890p -1 10910p 1 10990p 1 11010p -1 11090p -1
+ 11110p 1 11390p 1 11410p -1 11490p -1 11510p 1 11790p 1 11810p -1 11990p -1
+ 12010p 1 12190p 1 12210p -1 12390p -1 12410p 1 12490p 1 12510p -1 12590p -1
+ 12610p 1 12690p 1 12710p -1 12790p -1 12810p 1 12890p 1 12910p -1 12990p -1
+ 13010p 1 13690p 1 13710p -1 14290p -1 14310p 1 14390p 1 14410p -1 14890p -1
+ 14910p 1 15090p 1 15110p -1 15490p -1 15510p 1 15590p 1 15610p -1 15690p -1
+ 15710p 1 15790p 1 15810p -1 16090p -1 16110p 1 16490p 1 16510p -1 16690p -1
+ 16710p 1 16790p 1 16810p -1 17090p -1 17110p 1 17190p 1 17210p -1 17290p -1
+ 17310p 1 17490p 1 17510p -1 17690p -1 17710p 1 17990p 1 18010p -1 18090p -1
+ 18110p 1 18190p 1 18210p -1 18290p -1 18310p 1 18390p 1 18410p -1 18590p -1
+ 18610p 1 19090p 1 19110p -1 19190p -1 19210p 1 19290p 1 19310p -1 19690p -1
+ 19710p 1 19990p 1 20010p -1 20290p -1 20310p 1 20390p 1 20410p -1 20590p -1
+ 20610p 1 20690p 1 20710p -1 20890p -1 20910p 1 21090p 1 21110p -1 21190p -1
+ 21210p 1 21390p 1 21410p -1 21490p -1 21510p 1 21590p 1 21610p -1 21690p -1
+ 21710p 1 21890p 1 21910p -1 21990p -1 22010p 1 22390p 1 22410p -1 22490p -1
+ 22510p 1 22690p 1 22710p -1 22990p -1 23010p 1 23190p 1 23210p -1 23290p -1
+ 23310p 1 23390p 1 23410p -1 23590p -1 23610p 1 23690p 1 23710p -1 23790p -1
+ 23810p 1 24090p 1 24110p -1 24190p -1 24210p 1 24490p 1 24510p -1 24690p -1
+ 24710p 1 24890p 1 24910p -1 25090p -1 25110p 1 25190p 1 25210p -1 25290p -1
+ 25310p 1 25390p 1 25410p -1 25490p -1 25510p 1 25590p 1 25610p -1 25690p -1
+ 25710p 1 26390p 1 26410p -1 26990p -1 27010p 1 27090p 1 27110p -1 27200p -1
+ )
rfilter pattern filtered 1k
cfilter filtered 0 {tau/1k}
vdif dif 0 0
bdrive drive 0 v = v(filtered) * ({swing_start} + ({swing_end} - {swing_start}) * max(time - 1n, 0) / 26n) + v(dif)
edp sdp cm drive 0 0.5
edn cm sdn drive 0 0.5
rdp sdp inp 50
rdn sdn inn 50

* even summer at trim 32, tap 0 and h1 balanced
xsum inp inn h h sep sen 0 0 0 0 0 0 one 0 0 0 0 0 vbn vdd vddl 0 summer

* 5 GHz clock at clock level behind 50 ohm; clkp falls at every multiple of 200 ps
* The DC values hold the latches transparent for the threshold sweep.
vckp sckp 0 dc {vdd-0.85} pulse({vdd-1.15} {vdd-0.85} 87.5p 25p 25p 75p 200p)
vckn sckn 0 dc {vdd-1.15} pulse({vdd-0.85} {vdd-1.15} 87.5p 25p 25p 75p 200p)
rckp sckp ckp 50
rckn sckn ckn 50

* the even summer's loads in the lane: data latch, its flop and the error slicer
* error slicer at trim 29 and level 35, the lane's codes at fast
xlatch sep sen ckp ckn qp qn vbn vdd vddl 0 data_latch
xflop qp qn ckn ckp fp fn vbn vdd vddl 0 flop
xerror sep sen ckp ckn ep en 0 one one one 0 one one 0 0 0 one one vbn vdd vddl 0 error_slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* DC threshold: the summer output where the slicer's stage output passes zero, latches transparent
dc vdif -0.3 0.3 0.5m
let input = v(sep) - v(sen)
let stage = v(xerror.sp) - v(xerror.sn)
wrdata speed_dc.dat input stage

tran 1p 27.4n 0 2.5p
let data = v(sep) - v(sen)
let clock = v(ckp) - v(ckn)
let decision = v(ep) - v(en)
let latch = v(xerror.ap) - v(xerror.an)
let stage = v(xerror.sp) - v(xerror.sn)
let emitters = v(xerror.eip) - v(xerror.ein)
let data_latch = v(qp) - v(qn)
wrdata speed.dat data clock decision latch stage emitters data_latch
.endc

.end
