return loss bench: differential input impedance at the pads, termination and ctle at top boost

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../cells/termination.spice
.include ../cells/ctle.spice
.include ../cells/summer.spice

.param vdd=2.5 vddl=1.2

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* boost code 7, cal_zero released
vboost2 boost2 0 {vddl}
vboost1 boost1 0 {vddl}
vboost0 boost0 0 {vddl}
vcal cal_zero 0 0

* bias, one unit as in the bias block
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* 100 ohm differential source, AC coupled so the centre tap keeps its own level
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp ap 50
rsrcn srcn an 50
cblockp ap padp 1u
cblockn an padn 1u

xterm padp padn vcm vdd vddl 0 termination
xctle padp padn outp outn boost2 boost1 boost0 cal_zero vbn vdd vddl 0 ctle

* lane load: the even and odd summers, tap code 0, trim at mid-scale, h1 inputs at load level
vhold hold 0 {vdd-0.15}
xsume outp outn hold hold sep sen 0 0 0 0 0 0 vddl 0 0 0 0 0 vbn vdd vddl 0 summer
xsumo outp outn hold hold sop son 0 0 0 0 0 0 vddl 0 0 0 0 0 vbn vdd vddl 0 summer

* error slicer input and its dummy on the summer outputs (estimate)
csep sep 0 30f
csen sen 0 30f
csop sop 0 30f
cson son 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 5e6 50e9
let vpad = v(padp) - v(padn)
let ipad = -i(vsrcp)
wrdata return_loss_ac.txt vpad ipad
* CPU seconds of this run from the kernel's record, since ngspice's rusage gives elapsed time
shell python3 -c "import sys; f = open(sys.argv[1]).read().rsplit(chr(41), 1)[1].split(); print(sys.argv[2], chr(61), round((int(f[11]) + int(f[12])) / 100, 1))" /proc/$$/stat cpu_s
.endc
.end
