h1 loop bench: a marginal even bit through the even latch into the odd summer's h1 pair at tap code 63

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/data_latch.spice
.include ../cells/flop.spice
.include ../cells/error_slicer.spice
.include ../cells/error_replica.spice
.include ../cells/demux2.spice
.include ../cells/divider.spice
.include ../cells/clock_buffer.spice

.param vdd=2.5 vddl=1.2
.param swing=0.15 marginal=0.01

* Some latch states leave the operating point without a solution under gmin stepping alone.
.options rshunt=1e12

* supplies and bias
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
biref iref 0 i=50u*tanh(v(iref)/0.1)
xbias iref vbn vdd vddl 0 bias
vcm cm 0 {vdd-0.15}

* bench clock: 5 GHz, 600 mVppd, 25 ps edges behind 50 ohm a side, clkinp high at the start
vclockcm clockcm 0 {0.84*vdd}
vclockp sckp clockcm PULSE(0.3 -0.3 50p 25p 25p 75p 200p)
vclockn sckn clockcm PULSE(-0.3 0.3 50p 25p 25p 75p 200p)
rclockp sckp clkinp 50
rclockn sckn clkinn 50
xclock clkinp clkinn ck5p ck5n vbn vdd vddl 0 clock_buffer

* marginal level
* At the operating point this servo sets the even summer input that puts the marginal level
* at the even latch input once settled. In the transient it follows the capacitor, which
* then holds that input. It is clamped to 50 mV, because the summer's output passes the
* level again far outside it.
bservo servo 0 v = time > 0 ? v(level) : max(-0.05, min(0.05, v(level) + 100*({marginal} - v(sep) + v(sen))))
rservo servo level 1meg
cservo level 0 1p

* even data against the bench clock, whose falls cross at 62.5 ps and every 200 ps after
* Each marginal bit starts 45 ps before a fall, right after an opposite bit, so it has not
* settled at the latch input when the latch samples it. vgain scales it: a first guess for the
* trial bit after the third fall, and the value the post's calibration finds from that trial
* for the measured bit after the twentieth fall. 25 ps edges.
vstart start 0 PWL(0 1 8p 1 33p 0)
vfull full 0 PWL(0 0 8p 0 33p -1 405p -1 430p 0 3330p 0 3355p -1 3805p -1 3830p 0 3905p 0 3930p 1)
vweight weight 0 PWL(0 0 405p 0 430p 1 505p 1 530p 0 3805p 0 3830p 1 3905p 1 3930p 0)
vgain gain 0 5

* sampling instant sweep, as the lane finds a latch's instant
* Between the two marginal bits the data alternates between +-100 mV through 20 ps edges,
* once a period and 2 ps later against the bench clock each time, from 26 ps before its
* fall at 662.5 ps to its fall at 3262.5 ps.
vsweep sweep 0 PULSE(1 -1 626.5p 20p 20p 182p 404p)
vwindow sweepon 0 PWL(0 0 505p 0 530p 1 3330p 1 3355p 0)

bdatap sdp 0 v = v(cm) + 0.5*(v(level)*(v(start) + v(gain)*v(weight)) + {swing}*v(full) + 0.1*v(sweep)*v(sweepon))
bdatan sdn 0 v = v(cm) - 0.5*(v(level)*(v(start) + v(gain)*v(weight)) + {swing}*v(full) + 0.1*v(sweep)*v(sweepon))
rdatap sdp inep 50
rdatan sdn inen 50

* odd summer input held at common mode behind 50 ohm, so its output carries h1 alone
rholdp cm inop 50
rholdn cm inon 50

* codes: even tap 0, odd tap 63, every trim at mid-scale, level 0
xsume inep inen qop qon sep sen 0 0 0 0 0 0 vddl 0 0 0 0 0 vbn vdd vddl 0 summer
xsumo inop inon qep qen sop son vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 vbn vdd vddl 0 summer

* latches and flops as in the slice
xlate sep sen ck5p ck5n qep qen vbn vdd vddl 0 data_latch
xlato sop son ck5n ck5p qop qon vbn vdd vddl 0 data_latch
xflope qep qen ck5n ck5p fep fen vbn vdd vddl 0 flop
xflopo qop qon ck5p ck5n fop fon vbn vdd vddl 0 flop

* error slicer on the even summer, its replica on the odd one
xerror sep sen ck5p ck5n xep xen vddl 0 0 0 0 0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer
xdummy sop son vdd 0 error_replica

* first divider on the clock, the first demux stages on the flops
xdiv1 ck5p ck5n c2ip c2in c2qp c2qn c2mp c2mn vbn vdd vddl 0 divider
xdm1e fep fen c2ip c2in ae0p ae0n ae1p ae1n vbn vdd vddl 0 demux2
xdm1o fop fon c2qp c2qn ao0p ao0n ao1p ao1n vbn vdd vddl 0 demux2
* the second divider's clock input (estimate)
cc2ip c2ip 0 45f
cc2in c2in 0 45f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option method=gear
* The direct Newton attempt at the operating point fails into gmin stepping.
option noopiter

* up to the end of the sweep, then the gain of the measured bit from the trial bit
stop when time = 3.36n
tran 1p 4.6n 0 4p
let clock = v(ck5p) - v(ck5n)
let even = v(sep) - v(sen)
let odd = v(sop) - v(son)
let evenq = v(qep) - v(qen)
let weight = v(weight)
let window = v(sweepon)
let gain = v(gain)
wrdata h1_loop_trial.dat clock even odd evenq weight window gain
* The post's own code finds the gain. When it fails it leaves no file, and the load voids the run.
shell PYTHONPATH=$ROOT python3 -m kakrx.h1_loop --gain h1_loop_trial.dat h1_loop_gain.raw
load h1_loop_gain.raw
set gainvalue = "$&gain"
setplot tran1
alter vgain dc = $gainvalue
resume

let clock = v(ck5p) - v(ck5n)
let even = v(sep) - v(sen)
let odd = v(sop) - v(son)
let evenq = v(qep) - v(qen)
let weight = v(weight)
let window = v(sweepon)
let gain = v(gain)
wrdata h1_loop.dat clock even odd evenq weight window gain
* CPU seconds of this run from the kernel's record, since ngspice's rusage gives elapsed time
shell python3 -c "import sys; f = open(sys.argv[1]).read().rsplit(chr(41), 1)[1].split(); print(sys.argv[2], chr(61), round((int(f[11]) + int(f[12])) / 100, 1))" /proc/$$/stat cpu_s
.endc
.end
