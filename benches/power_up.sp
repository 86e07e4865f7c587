power-up bench: the whole slice from a supply ramp, no bench switch on iref

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=2.5 vddl=1.2
.param ramp=0.5n stop=8n

.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/ctle.spice
.include ../cells/summer.spice
.include ../cells/data_latch.spice
.include ../cells/flop.spice
.include ../cells/error_slicer.spice
.include ../cells/error_replica.spice
.include ../cells/retimer.spice
.include ../cells/demux2.spice
.include ../cells/divider.spice
.include ../cells/clock_buffer.spice
.include ../cells/cml2cmos.spice
.include rx_slice.spice

* supplies and reference, all from zero over the same ramp
* The reference is a 50 uA sink through an sg13_hv output, within 1 % from 0.3 V on iref up.
* refon scales it, ramping with the supplies here and set to 1 or 0 for the DC sweeps.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})
vrefon refon 0 pwl(0 0 {ramp} 1)
biref iref 0 i=50u*v(refon)*tanh(v(iref)/0.1)

* pads: a quiet transmitter, 50 ohm a side at the centre tap level
* The transmitter level and the clock's common mode follow vdd, in the DC sweeps as well.
etx tx 0 vdd 0 0.636
rtxp tx padp 50
rtxn tx padn 50

* bench clock: 5 GHz, 600 mVppd, 25 ps edges, behind 50 ohm a side, common mode with the supply
eclockcm clockcm 0 vdd 0 0.84
vclockp sckp clockcm pulse(-0.3 0.3 200p 25p 25p 75p 200p)
vclockn sckn clockcm pulse(0.3 -0.3 200p 25p 25p 75p 200p)
rclockp sckp clkinp 50
rclockn sckn clkinn 50

* codes as in the lane: top boost, tap 0, trims at mid-scale, level 0, calibration off
xrx padp padn clkinp clkinn iref d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25
+ vddl vddl vddl 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ vddl 0 0 0 0 0 vddl 0 0 0 0 0
+ vddl 0 0 0 0 0 0 0 0 0 0 0
+ vdd vddl 0 rx_slice

* capture loads: a flop's D input and wire on each bit, nine clock inputs on clk1g25 (estimates)
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cerr err 0 5f
cclk clk1g25 0 30f

* every node is saved, because the measurement needs each terminal of every sg13_lv device

* safe-operating-area check; maxwarns caps its lines, so the post reads Vce from the waveforms
.option warn=1 maxwarns=50

.tran 1p {stop} 0 5p uic
.control
set num_threads=1
option klu
* A 20 ns ramp needs reltol=1e-4 trtol=1 and a 2 ps step, or it stops with 'timestep too small'
* on a converter HBT. The 0.5 ns ramp gives the same figures without them at a third of the cost.
option method=gear
run
set filetype=binary
write power_up.raw
listing e > power_up.lst

* DC sweeps of vdd at -40 C and 125 C, with the reference at value and without it
* vddl stays at its value, because the supply order puts vddl and the reference first. The
* sweeps start at 1 V, below which no node can rise above vddl. Without the reset they start
* from the transient's state and give wrong answers or none. The bench transmitter gets 20 ohm
* more on padn, which gives the data path a sign: with every pair balanced, the sweep with the
* reference stopped at 125 C near vdd = 1.7 V. KLU stops there as well. The post reads the
* safe-operating-area warnings of the transient only, up to the echo.
let vdd_end = v(vdd)[length(v(vdd)) - 1] + 1e-3
let vddl_value = v(vddl)[length(v(vddl)) - 1]
set vdd_end = $&vdd_end
set vddl_value = $&vddl_value
echo "power_up: DC sweeps of vdd follow"
reset
option sparse
option rshunt=1e12
option warn=0
alter vvddl dc=$vddl_value
alter rtxn = 70
option temp=-40
alter vrefon dc=1
dc vvdd 1 $vdd_end 0.025
write power_up_dc_m40_iref.raw
alter vrefon dc=0
dc vvdd 1 $vdd_end 0.025
write power_up_dc_m40_no_iref.raw
option temp=125
alter vrefon dc=1
dc vvdd 1 $vdd_end 0.025
write power_up_dc_125_iref.raw
alter vrefon dc=0
dc vvdd 1 $vdd_end 0.025
write power_up_dc_125_no_iref.raw
* CPU seconds of this run from the kernel's record, since ngspice's rusage gives elapsed time
shell python3 -c "import sys; f = open(sys.argv[1]).read().rsplit(chr(41), 1)[1].split(); print(sys.argv[2], chr(61), round((int(f[11]) + int(f[12])) / 100, 1))" /proc/$$/stat cpu_s
.endc
.end
