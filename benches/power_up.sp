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
* The reference follows its supply, as a real one would.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})
iiref vddl iref pwl(0 0 {ramp} 100u)

* pads: a quiet transmitter, 50 ohm a side at the centre tap level
vtx tx 0 pwl(0 0 {ramp} {0.636*vdd})
rtxp tx padp 50
rtxn tx padn 50

* bench clock: 5 GHz, 600 mVppd, 25 ps edges, behind 50 ohm a side, common mode with the supply
vclockcm clockcm 0 pwl(0 0 {ramp} {0.84*vdd})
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
* CPU seconds of this run from the kernel's record, since ngspice's rusage gives elapsed time
shell python3 -c "import sys; f = open(sys.argv[1]).read().rsplit(chr(41), 1)[1].split(); print(sys.argv[2], chr(61), round((int(f[11]) + int(f[12])) / 100, 1))" /proc/$$/stat cpu_s
.endc
.end
