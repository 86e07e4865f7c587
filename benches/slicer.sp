slicer calibration bench: trim search through cal_zero, then flip points by DC bisection

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/ctle.spice
.include ../cells/summer.spice
.include ../cells/data_latch.spice
.include ../cells/flop.spice
.include ../cells/error_slicer.spice
.include ../cells/error_replica.spice

.include slicer_circuit.sp
.include slicer_gains.sp
.include slicer_search.sp
.include slicer_flips.sp

* CPU seconds of this run, user and system, as a figure
* ngspice's rusage gives elapsed time in this OpenMP build, so the count is read from the
* kernel's record of the process, the same one that getrusage returns.
.control
shell python3 -c "import sys; f = open(sys.argv[1]).read().rsplit(chr(41), 1)[1].split(); print(sys.argv[2], chr(61), round((int(f[11]) + int(f[12])) / 100, 1))" /proc/$$/stat cpu_s
.endc

.end
