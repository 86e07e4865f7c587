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

* pattern amplitude at the summer input against the input that meets the threshold, ramped
* over the pattern, and its first-order filter
.param swing_start=0.9 swing_end=1.15 tau=25p

* Some latch states leave the operating point without a solution under gmin stepping alone.
.options rshunt=1e12

* supplies and bias, as in the lane script's latch deck
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vone one 0 {vddl}
biref iref 0 i=50u*tanh(v(iref)/0.1)
xbias iref vbn vdd vddl 0 bias
vcm cm 0 {vdd-0.15}
vh h 0 {vdd-0.135}

* Until 9.4 ns, steps of +-0.1 V around the summer input that meets the threshold, sliding
* 2 ps a clock period across the clkp fall, as the lane script finds the error latch's
* instant. The control block sets vlevel to that input after the DC sweep.
vsteps steps 0 pwl(
+ 0p -0.05 920p -0.05 940p 0.05 1122p 0.05 1142p -0.05 1324p -0.05
+ 1344p 0.05 1526p 0.05 1546p -0.05 1728p -0.05 1748p 0.05 1930p 0.05
+ 1950p -0.05 2132p -0.05 2152p 0.05 2334p 0.05 2354p -0.05 2536p -0.05
+ 2556p 0.05 2738p 0.05 2758p -0.05 2940p -0.05 2960p 0.05 3142p 0.05
+ 3162p -0.05 3344p -0.05 3364p 0.05 3546p 0.05 3566p -0.05 3748p -0.05
+ 3768p 0.05 3950p 0.05 3970p -0.05 4152p -0.05 4172p 0.05 4354p 0.05
+ 4374p -0.05 4556p -0.05 4576p 0.05 4758p 0.05 4778p -0.05 4960p -0.05
+ 4980p 0.05 5162p 0.05 5182p -0.05 5364p -0.05 5384p 0.05 5566p 0.05
+ 5586p -0.05 5768p -0.05 5788p 0.05 5970p 0.05 5990p -0.05 6172p -0.05
+ 6192p 0.05 6374p 0.05 6394p -0.05 6576p -0.05 6596p 0.05 6778p 0.05
+ 6798p -0.05 6980p -0.05 7000p 0.05 7182p 0.05 7202p -0.05 7384p -0.05
+ 7404p 0.05 7586p 0.05 7606p -0.05 7788p -0.05 7808p 0.05 7990p 0.05
+ 8010p -0.05 8192p -0.05 8212p 0.05 8394p 0.05 8414p -0.05 8596p -0.05
+ 8616p 0.05 8798p 0.05 8818p -0.05 9400p -0.05 9500p 0
+ )
vlevel level 0 0
vwindow window 0 pwl(0 1 9.4n 1 9.5n 0)

* PRBS7 (x^7 + x^6 + 1, seed 0x7f), two periods from 10 ns, 100 ps bits with 20 ps edges.
* The RC gives the summer output some ISI, and the ramp moves every pattern's samples across
* the threshold, whatever the corner.
vprbs pattern 0 pwl(
+ 0p 0 9980p 0 10000p -1 10590p -1 10610p 1 10690p 1 10710p -1 11190p -1
+ 11210p 1 11390p 1 11410p -1 11790p -1 11810p 1 11890p 1 11910p -1 11990p -1
+ 12010p 1 12090p 1 12110p -1 12390p -1 12410p 1 12790p 1 12810p -1 12990p -1
+ 13010p 1 13090p 1 13110p -1 13390p -1 13410p 1 13490p 1 13510p -1 13590p -1
+ 13610p 1 13790p 1 13810p -1 13990p -1 14010p 1 14290p 1 14310p -1 14390p -1
+ 14410p 1 14490p 1 14510p -1 14590p -1 14610p 1 14690p 1 14710p -1 14890p -1
+ 14910p 1 15390p 1 15410p -1 15490p -1 15510p 1 15590p 1 15610p -1 15990p -1
+ 16010p 1 16290p 1 16310p -1 16590p -1 16610p 1 16690p 1 16710p -1 16890p -1
+ 16910p 1 16990p 1 17010p -1 17190p -1 17210p 1 17390p 1 17410p -1 17490p -1
+ 17510p 1 17690p 1 17710p -1 17790p -1 17810p 1 17890p 1 17910p -1 17990p -1
+ 18010p 1 18190p 1 18210p -1 18290p -1 18310p 1 18690p 1 18710p -1 18790p -1
+ 18810p 1 18990p 1 19010p -1 19290p -1 19310p 1 19490p 1 19510p -1 19590p -1
+ 19610p 1 19690p 1 19710p -1 19890p -1 19910p 1 19990p 1 20010p -1 20090p -1
+ 20110p 1 20390p 1 20410p -1 20490p -1 20510p 1 20790p 1 20810p -1 20990p -1
+ 21010p 1 21190p 1 21210p -1 21390p -1 21410p 1 21490p 1 21510p -1 21590p -1
+ 21610p 1 21690p 1 21710p -1 21790p -1 21810p 1 21890p 1 21910p -1 21990p -1
+ 22010p 1 22690p 1 22710p -1 23290p -1 23310p 1 23390p 1 23410p -1 23890p -1
+ 23910p 1 24090p 1 24110p -1 24490p -1 24510p 1 24590p 1 24610p -1 24690p -1
+ 24710p 1 24790p 1 24810p -1 25090p -1 25110p 1 25490p 1 25510p -1 25690p -1
+ 25710p 1 25790p 1 25810p -1 26090p -1 26110p 1 26190p 1 26210p -1 26290p -1
+ 26310p 1 26490p 1 26510p -1 26690p -1 26710p 1 26990p 1 27010p -1 27090p -1
+ 27110p 1 27190p 1 27210p -1 27290p -1 27310p 1 27390p 1 27410p -1 27590p -1
+ 27610p 1 28090p 1 28110p -1 28190p -1 28210p 1 28290p 1 28310p -1 28690p -1
+ 28710p 1 28990p 1 29010p -1 29290p -1 29310p 1 29390p 1 29410p -1 29590p -1
+ 29610p 1 29690p 1 29710p -1 29890p -1 29910p 1 30090p 1 30110p -1 30190p -1
+ 30210p 1 30390p 1 30410p -1 30490p -1 30510p 1 30590p 1 30610p -1 30690p -1
+ 30710p 1 30890p 1 30910p -1 30990p -1 31010p 1 31390p 1 31410p -1 31490p -1
+ 31510p 1 31690p 1 31710p -1 31990p -1 32010p 1 32190p 1 32210p -1 32290p -1
+ 32310p 1 32390p 1 32410p -1 32590p -1 32610p 1 32690p 1 32710p -1 32790p -1
+ 32810p 1 33090p 1 33110p -1 33190p -1 33210p 1 33490p 1 33510p -1 33690p -1
+ 33710p 1 33890p 1 33910p -1 34090p -1 34110p 1 34190p 1 34210p -1 34290p -1
+ 34310p 1 34390p 1 34410p -1 34490p -1 34510p 1 34590p 1 34610p -1 34690p -1
+ 34710p 1 35390p 1 35410p -1 35990p -1 36010p 1 36090p 1 36110p -1 36200p -1
+ )
rfilter pattern filtered 1k
cfilter filtered 0 {tau/1k}

* summer input; vdif carries the DC sweep
vdif dif 0 0
bdrive drive 0 v = v(filtered) * v(level) * ({swing_start} + ({swing_end} - {swing_start}) * max(time - 10n, 0) / 26n)
+ + v(window) * (2 * v(steps) + v(level)) + v(dif)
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

* DC threshold: the summer output where the slicer's stage output passes zero, latches
* transparent, and the summer input that reaches it
dc vdif -0.3 0.3 0.5m
let input = v(sep) - v(sen)
let stage = v(xerror.sp) - v(xerror.sn)
let drive = v(drive)
wrdata speed_dc.dat input stage drive
let reach = 999
meas dc reach find v(drive) when v(xerror.sp)=v(xerror.sn)
if reach = 999
  echo "threshold_sweep = failed: the stage output does not pass zero"
  quit 1
end
alter vlevel dc = $&reach

tran 1p 36.4n 0 2.5p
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
