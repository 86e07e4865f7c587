capture bench: PRBS groups through ten converters into the capture stage, outputs on the logic's flop inputs
* the corner header supplies vdd, vddl and the temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/cml2cmos.spice
.include ../cells/capture.spice

* supplies; the capture stage has its own so that its power can be read
vdd vdd 0 {vdd}
vconverter vconverter 0 {vddl}
vcapture vcapture 0 {vddl}

* vbn as the bias block makes it
iref vconverter vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* 1.25 GHz CML clock at load level, as the second divider's master gives it: 300 mV a side
* behind 50 ohm, 25 ps edges.
* Clock and data are B sources of time with tanh edges, as fast from 20 to 80 % as a 25 ps
* ramp. A PULSE or PWL source puts a breakpoint on every corner, where ngspice cuts its step
* to a tenth, and a B source with corners made Newton fail near the end of the run.
bclock clock 0 v = 0+0.5*(1+tanh((time-0.4000n)*9.24196e+10))-0.5*(1+tanh((time-0.8000n)*9.24196e+10))+0.5*(1+tanh((time-1.2000n)*9.24196e+10))-0.5*(1+tanh((time-1.6000n)*9.24196e+10))+0.5*(1+tanh((time-2.0000n)*9.24196e+10))-0.5*(1+tanh((time-2.4000n)*9.24196e+10))+0.5*(1+tanh((time-2.8000n)*9.24196e+10))-0.5*(1+tanh((time-3.2000n)*9.24196e+10))+0.5*(1+tanh((time-3.6000n)*9.24196e+10))-0.5*(1+tanh((time-4.0000n)*9.24196e+10))+0.5*(1+tanh((time-4.4000n)*9.24196e+10))-0.5*(1+tanh((time-4.8000n)*9.24196e+10))+0.5*(1+tanh((time-5.2000n)*9.24196e+10))-0.5*(1+tanh((time-5.6000n)*9.24196e+10))+0.5*(1+tanh((time-6.0000n)*9.24196e+10))-0.5*(1+tanh((time-6.4000n)*9.24196e+10))+0.5*(1+tanh((time-6.8000n)*9.24196e+10))-0.5*(1+tanh((time-7.2000n)*9.24196e+10))+0.5*(1+tanh((time-7.6000n)*9.24196e+10))-0.5*(1+tanh((time-8.0000n)*9.24196e+10))+0.5*(1+tanh((time-8.4000n)*9.24196e+10))-0.5*(1+tanh((time-8.8000n)*9.24196e+10))+0.5*(1+tanh((time-9.2000n)*9.24196e+10))-0.5*(1+tanh((time-9.6000n)*9.24196e+10))+0.5*(1+tanh((time-10.0000n)*9.24196e+10))-0.5*(1+tanh((time-10.4000n)*9.24196e+10))+0.5*(1+tanh((time-10.8000n)*9.24196e+10))-0.5*(1+tanh((time-11.2000n)*9.24196e+10))+0.5*(1+tanh((time-11.6000n)*9.24196e+10))-0.5*(1+tanh((time-12.0000n)*9.24196e+10))+0.5*(1+tanh((time-12.4000n)*9.24196e+10))-0.5*(1+tanh((time-12.8000n)*9.24196e+10))+0.5*(1+tanh((time-13.2000n)*9.24196e+10))-0.5*(1+tanh((time-13.6000n)*9.24196e+10))+0.5*(1+tanh((time-14.0000n)*9.24196e+10))-0.5*(1+tanh((time-14.4000n)*9.24196e+10))+0.5*(1+tanh((time-14.8000n)*9.24196e+10))-0.5*(1+tanh((time-15.2000n)*9.24196e+10))+0.5*(1+tanh((time-15.6000n)*9.24196e+10))-0.5*(1+tanh((time-16.0000n)*9.24196e+10))+0.5*(1+tanh((time-16.4000n)*9.24196e+10))-0.5*(1+tanh((time-16.8000n)*9.24196e+10))+0.5*(1+tanh((time-17.2000n)*9.24196e+10))-0.5*(1+tanh((time-17.6000n)*9.24196e+10))+0.5*(1+tanh((time-18.0000n)*9.24196e+10))-0.5*(1+tanh((time-18.4000n)*9.24196e+10))+0.5*(1+tanh((time-18.8000n)*9.24196e+10))-0.5*(1+tanh((time-19.2000n)*9.24196e+10))+0.5*(1+tanh((time-19.6000n)*9.24196e+10))-0.5*(1+tanh((time-20.0000n)*9.24196e+10))+0.5*(1+tanh((time-20.4000n)*9.24196e+10))-0.5*(1+tanh((time-20.8000n)*9.24196e+10))+0.5*(1+tanh((time-21.2000n)*9.24196e+10))-0.5*(1+tanh((time-21.6000n)*9.24196e+10))+0.5*(1+tanh((time-22.0000n)*9.24196e+10))-0.5*(1+tanh((time-22.4000n)*9.24196e+10))+0.5*(1+tanh((time-22.8000n)*9.24196e+10))-0.5*(1+tanh((time-23.2000n)*9.24196e+10))+0.5*(1+tanh((time-23.6000n)*9.24196e+10))-0.5*(1+tanh((time-24.0000n)*9.24196e+10))+0.5*(1+tanh((time-24.4000n)*9.24196e+10))-0.5*(1+tanh((time-24.8000n)*9.24196e+10))+0.5*(1+tanh((time-25.2000n)*9.24196e+10))-0.5*(1+tanh((time-25.6000n)*9.24196e+10))+0.5*(1+tanh((time-26.0000n)*9.24196e+10))-0.5*(1+tanh((time-26.4000n)*9.24196e+10))+0.5*(1+tanh((time-26.8000n)*9.24196e+10))-0.5*(1+tanh((time-27.2000n)*9.24196e+10))+0.5*(1+tanh((time-27.6000n)*9.24196e+10))-0.5*(1+tanh((time-28.0000n)*9.24196e+10))+0.5*(1+tanh((time-28.4000n)*9.24196e+10))-0.5*(1+tanh((time-28.8000n)*9.24196e+10))+0.5*(1+tanh((time-29.2000n)*9.24196e+10))-0.5*(1+tanh((time-29.6000n)*9.24196e+10))+0.5*(1+tanh((time-30.0000n)*9.24196e+10))-0.5*(1+tanh((time-30.4000n)*9.24196e+10))+0.5*(1+tanh((time-30.8000n)*9.24196e+10))-0.5*(1+tanh((time-31.2000n)*9.24196e+10))+0.5*(1+tanh((time-31.6000n)*9.24196e+10))-0.5*(1+tanh((time-32.0000n)*9.24196e+10))+0.5*(1+tanh((time-32.4000n)*9.24196e+10))-0.5*(1+tanh((time-32.8000n)*9.24196e+10))+0.5*(1+tanh((time-33.2000n)*9.24196e+10))-0.5*(1+tanh((time-33.6000n)*9.24196e+10))+0.5*(1+tanh((time-34.0000n)*9.24196e+10))-0.5*(1+tanh((time-34.4000n)*9.24196e+10))+0.5*(1+tanh((time-34.8000n)*9.24196e+10))-0.5*(1+tanh((time-35.2000n)*9.24196e+10))+0.5*(1+tanh((time-35.6000n)*9.24196e+10))-0.5*(1+tanh((time-36.0000n)*9.24196e+10))+0.5*(1+tanh((time-36.4000n)*9.24196e+10))-0.5*(1+tanh((time-36.8000n)*9.24196e+10))+0.5*(1+tanh((time-37.2000n)*9.24196e+10))-0.5*(1+tanh((time-37.6000n)*9.24196e+10))+0.5*(1+tanh((time-38.0000n)*9.24196e+10))-0.5*(1+tanh((time-38.4000n)*9.24196e+10))+0.5*(1+tanh((time-38.8000n)*9.24196e+10))-0.5*(1+tanh((time-39.2000n)*9.24196e+10))+0.5*(1+tanh((time-39.6000n)*9.24196e+10))-0.5*(1+tanh((time-40.0000n)*9.24196e+10))+0.5*(1+tanh((time-40.4000n)*9.24196e+10))-0.5*(1+tanh((time-40.8000n)*9.24196e+10))+0.5*(1+tanh((time-41.2000n)*9.24196e+10))-0.5*(1+tanh((time-41.6000n)*9.24196e+10))+0.5*(1+tanh((time-42.0000n)*9.24196e+10))-0.5*(1+tanh((time-42.4000n)*9.24196e+10))+0.5*(1+tanh((time-42.8000n)*9.24196e+10))-0.5*(1+tanh((time-43.2000n)*9.24196e+10))+0.5*(1+tanh((time-43.6000n)*9.24196e+10))-0.5*(1+tanh((time-44.0000n)*9.24196e+10))+0.5*(1+tanh((time-44.4000n)*9.24196e+10))-0.5*(1+tanh((time-44.8000n)*9.24196e+10))+0.5*(1+tanh((time-45.2000n)*9.24196e+10))-0.5*(1+tanh((time-45.6000n)*9.24196e+10))+0.5*(1+tanh((time-46.0000n)*9.24196e+10))-0.5*(1+tanh((time-46.4000n)*9.24196e+10))+0.5*(1+tanh((time-46.8000n)*9.24196e+10))-0.5*(1+tanh((time-47.2000n)*9.24196e+10))+0.5*(1+tanh((time-47.6000n)*9.24196e+10))-0.5*(1+tanh((time-48.0000n)*9.24196e+10))+0.5*(1+tanh((time-48.4000n)*9.24196e+10))-0.5*(1+tanh((time-48.8000n)*9.24196e+10))+0.5*(1+tanh((time-49.2000n)*9.24196e+10))-0.5*(1+tanh((time-49.6000n)*9.24196e+10))+0.5*(1+tanh((time-50.0000n)*9.24196e+10))-0.5*(1+tanh((time-50.4000n)*9.24196e+10))+0.5*(1+tanh((time-50.8000n)*9.24196e+10))-0.5*(1+tanh((time-51.2000n)*9.24196e+10))+0.5*(1+tanh((time-51.6000n)*9.24196e+10))-0.5*(1+tanh((time-52.0000n)*9.24196e+10))+0.5*(1+tanh((time-52.4000n)*9.24196e+10))-0.5*(1+tanh((time-52.8000n)*9.24196e+10))+0.5*(1+tanh((time-53.2000n)*9.24196e+10))-0.5*(1+tanh((time-53.6000n)*9.24196e+10))+0.5*(1+tanh((time-54.0000n)*9.24196e+10))-0.5*(1+tanh((time-54.4000n)*9.24196e+10))+0.5*(1+tanh((time-54.8000n)*9.24196e+10))-0.5*(1+tanh((time-55.2000n)*9.24196e+10))+0.5*(1+tanh((time-55.6000n)*9.24196e+10))-0.5*(1+tanh((time-56.0000n)*9.24196e+10))+0.5*(1+tanh((time-56.4000n)*9.24196e+10))-0.5*(1+tanh((time-56.8000n)*9.24196e+10))
bclockp clockp 0 v = {vdd} - 0.3 + 0.3*v(clock)
bclockn clockn 0 v = {vdd} - 0.3*v(clock)
rclockp clockp clockcp 50
rclockn clockn clockcn 50
xconverterclock clockcp clockcn clk1g25 vbn vdd vconverter 0 cml2cmos

* Data at load level, PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Bit i of
* group g changes 190 or 330 ps after the CML clock edge, alternating with g + i. The lane
* prints 216.7 to 302.3 ps over its corners, so one window covers every corner with more
* than 25 ps to spare at each end.
* The clock and bit source lines are written by `python3 -m kakrx.capture --stimulus benches/capture.sp`
* from kakrx.capture.stimulus_lines, whose bits the check compares.
bbitd0 bitd0 0 v = 0+0.5*(1+tanh((time-3.1300n)*9.24196e+10))-0.5*(1+tanh((time-3.7900n)*9.24196e+10))+0.5*(1+tanh((time-4.7300n)*9.24196e+10))-0.5*(1+tanh((time-5.3900n)*9.24196e+10))+0.5*(1+tanh((time-7.9300n)*9.24196e+10))-0.5*(1+tanh((time-11.1300n)*9.24196e+10))+0.5*(1+tanh((time-12.7300n)*9.24196e+10))-0.5*(1+tanh((time-13.3900n)*9.24196e+10))+0.5*(1+tanh((time-15.9300n)*9.24196e+10))-0.5*(1+tanh((time-16.5900n)*9.24196e+10))+0.5*(1+tanh((time-17.5300n)*9.24196e+10))-0.5*(1+tanh((time-19.1300n)*9.24196e+10))+0.5*(1+tanh((time-20.7300n)*9.24196e+10))-0.5*(1+tanh((time-22.9900n)*9.24196e+10))+0.5*(1+tanh((time-23.9300n)*9.24196e+10))-0.5*(1+tanh((time-24.5900n)*9.24196e+10))+0.5*(1+tanh((time-25.5300n)*9.24196e+10))-0.5*(1+tanh((time-26.1900n)*9.24196e+10))+0.5*(1+tanh((time-27.7900n)*9.24196e+10))-0.5*(1+tanh((time-31.9300n)*9.24196e+10))+0.5*(1+tanh((time-32.5900n)*9.24196e+10))-0.5*(1+tanh((time-33.5300n)*9.24196e+10))+0.5*(1+tanh((time-36.7300n)*9.24196e+10))-0.5*(1+tanh((time-38.9900n)*9.24196e+10))+0.5*(1+tanh((time-41.5300n)*9.24196e+10))-0.5*(1+tanh((time-42.1900n)*9.24196e+10))+0.5*(1+tanh((time-43.7900n)*9.24196e+10))-0.5*(1+tanh((time-44.7300n)*9.24196e+10))+0.5*(1+tanh((time-46.3300n)*9.24196e+10))-0.5*(1+tanh((time-47.9300n)*9.24196e+10))+0.5*(1+tanh((time-48.5900n)*9.24196e+10))-0.5*(1+tanh((time-50.1900n)*9.24196e+10))+0.5*(1+tanh((time-51.1300n)*9.24196e+10))-0.5*(1+tanh((time-51.7900n)*9.24196e+10))+0.5*(1+tanh((time-52.7300n)*9.24196e+10))-0.5*(1+tanh((time-54.3300n)*9.24196e+10))+0.5*(1+tanh((time-54.9900n)*9.24196e+10))-0.5*(1+tanh((time-58.1900n)*9.24196e+10))+0.5*(1+tanh((time-59.1300n)*9.24196e+10))-0.5*(1+tanh((time-60.7300n)*9.24196e+10))
bbitd1 bitd1 0 v = 0+0.5*(1+tanh((time-2.9900n)*9.24196e+10))-0.5*(1+tanh((time-3.9300n)*9.24196e+10))+0.5*(1+tanh((time-4.5900n)*9.24196e+10))-0.5*(1+tanh((time-6.1900n)*9.24196e+10))+0.5*(1+tanh((time-7.7900n)*9.24196e+10))-0.5*(1+tanh((time-10.3300n)*9.24196e+10))+0.5*(1+tanh((time-10.9900n)*9.24196e+10))-0.5*(1+tanh((time-11.9300n)*9.24196e+10))+0.5*(1+tanh((time-12.5900n)*9.24196e+10))-0.5*(1+tanh((time-13.5300n)*9.24196e+10))+0.5*(1+tanh((time-15.1300n)*9.24196e+10))-0.5*(1+tanh((time-18.9900n)*9.24196e+10))+0.5*(1+tanh((time-19.9300n)*9.24196e+10))-0.5*(1+tanh((time-20.5900n)*9.24196e+10))+0.5*(1+tanh((time-23.7900n)*9.24196e+10))-0.5*(1+tanh((time-26.3300n)*9.24196e+10))+0.5*(1+tanh((time-28.5900n)*9.24196e+10))-0.5*(1+tanh((time-29.5300n)*9.24196e+10))+0.5*(1+tanh((time-31.1300n)*9.24196e+10))-0.5*(1+tanh((time-31.7900n)*9.24196e+10))+0.5*(1+tanh((time-33.3900n)*9.24196e+10))-0.5*(1+tanh((time-34.9900n)*9.24196e+10))+0.5*(1+tanh((time-35.9300n)*9.24196e+10))-0.5*(1+tanh((time-37.5300n)*9.24196e+10))+0.5*(1+tanh((time-38.1900n)*9.24196e+10))-0.5*(1+tanh((time-39.1300n)*9.24196e+10))+0.5*(1+tanh((time-39.7900n)*9.24196e+10))-0.5*(1+tanh((time-41.3900n)*9.24196e+10))+0.5*(1+tanh((time-42.3300n)*9.24196e+10))-0.5*(1+tanh((time-45.5300n)*9.24196e+10))+0.5*(1+tanh((time-46.1900n)*9.24196e+10))-0.5*(1+tanh((time-47.7900n)*9.24196e+10))+0.5*(1+tanh((time-50.3300n)*9.24196e+10))-0.5*(1+tanh((time-51.9300n)*9.24196e+10))+0.5*(1+tanh((time-52.5900n)*9.24196e+10))-0.5*(1+tanh((time-53.5300n)*9.24196e+10))+0.5*(1+tanh((time-55.1300n)*9.24196e+10))-0.5*(1+tanh((time-55.7900n)*9.24196e+10))+0.5*(1+tanh((time-56.7300n)*9.24196e+10))-0.5*(1+tanh((time-58.9900n)*9.24196e+10))+0.5*(1+tanh((time-59.9300n)*9.24196e+10))
bbitd2 bitd2 0 v = 0+0.5*(1+tanh((time-2.1900n)*9.24196e+10))-0.5*(1+tanh((time-6.3300n)*9.24196e+10))+0.5*(1+tanh((time-6.9900n)*9.24196e+10))-0.5*(1+tanh((time-7.9300n)*9.24196e+10))+0.5*(1+tanh((time-11.1300n)*9.24196e+10))-0.5*(1+tanh((time-13.3900n)*9.24196e+10))+0.5*(1+tanh((time-15.9300n)*9.24196e+10))-0.5*(1+tanh((time-16.5900n)*9.24196e+10))+0.5*(1+tanh((time-18.1900n)*9.24196e+10))-0.5*(1+tanh((time-19.1300n)*9.24196e+10))+0.5*(1+tanh((time-20.7300n)*9.24196e+10))-0.5*(1+tanh((time-22.3300n)*9.24196e+10))+0.5*(1+tanh((time-22.9900n)*9.24196e+10))-0.5*(1+tanh((time-24.5900n)*9.24196e+10))+0.5*(1+tanh((time-25.5300n)*9.24196e+10))-0.5*(1+tanh((time-26.1900n)*9.24196e+10))+0.5*(1+tanh((time-27.1300n)*9.24196e+10))-0.5*(1+tanh((time-28.7300n)*9.24196e+10))+0.5*(1+tanh((time-29.3900n)*9.24196e+10))-0.5*(1+tanh((time-32.5900n)*9.24196e+10))+0.5*(1+tanh((time-33.5300n)*9.24196e+10))-0.5*(1+tanh((time-35.1300n)*9.24196e+10))+0.5*(1+tanh((time-37.3900n)*9.24196e+10))-0.5*(1+tanh((time-38.9900n)*9.24196e+10))+0.5*(1+tanh((time-39.9300n)*9.24196e+10))-0.5*(1+tanh((time-40.5900n)*9.24196e+10))+0.5*(1+tanh((time-42.1900n)*9.24196e+10))-0.5*(1+tanh((time-43.1300n)*9.24196e+10))+0.5*(1+tanh((time-43.7900n)*9.24196e+10))-0.5*(1+tanh((time-46.3300n)*9.24196e+10))+0.5*(1+tanh((time-46.9900n)*9.24196e+10))-0.5*(1+tanh((time-49.5300n)*9.24196e+10))+0.5*(1+tanh((time-51.1300n)*9.24196e+10))-0.5*(1+tanh((time-52.7300n)*9.24196e+10))+0.5*(1+tanh((time-54.3300n)*9.24196e+10))-0.5*(1+tanh((time-54.9900n)*9.24196e+10))+0.5*(1+tanh((time-55.9300n)*9.24196e+10))-0.5*(1+tanh((time-56.5900n)*9.24196e+10))+0.5*(1+tanh((time-57.5300n)*9.24196e+10))-0.5*(1+tanh((time-58.1900n)*9.24196e+10))+0.5*(1+tanh((time-59.1300n)*9.24196e+10))
bbitd3 bitd3 0 v = 0+0.5*(1+tanh((time-2.9900n)*9.24196e+10))-0.5*(1+tanh((time-3.9300n)*9.24196e+10))+0.5*(1+tanh((time-5.5300n)*9.24196e+10))-0.5*(1+tanh((time-6.1900n)*9.24196e+10))+0.5*(1+tanh((time-7.7900n)*9.24196e+10))-0.5*(1+tanh((time-9.3900n)*9.24196e+10))+0.5*(1+tanh((time-10.3300n)*9.24196e+10))-0.5*(1+tanh((time-11.9300n)*9.24196e+10))+0.5*(1+tanh((time-12.5900n)*9.24196e+10))-0.5*(1+tanh((time-13.5300n)*9.24196e+10))+0.5*(1+tanh((time-14.1900n)*9.24196e+10))-0.5*(1+tanh((time-15.7900n)*9.24196e+10))+0.5*(1+tanh((time-16.7300n)*9.24196e+10))-0.5*(1+tanh((time-19.9300n)*9.24196e+10))+0.5*(1+tanh((time-20.5900n)*9.24196e+10))-0.5*(1+tanh((time-22.1900n)*9.24196e+10))+0.5*(1+tanh((time-24.7300n)*9.24196e+10))-0.5*(1+tanh((time-26.3300n)*9.24196e+10))+0.5*(1+tanh((time-26.9900n)*9.24196e+10))-0.5*(1+tanh((time-27.9300n)*9.24196e+10))+0.5*(1+tanh((time-29.5300n)*9.24196e+10))-0.5*(1+tanh((time-30.1900n)*9.24196e+10))+0.5*(1+tanh((time-31.1300n)*9.24196e+10))-0.5*(1+tanh((time-33.3900n)*9.24196e+10))+0.5*(1+tanh((time-34.3300n)*9.24196e+10))-0.5*(1+tanh((time-36.5900n)*9.24196e+10))+0.5*(1+tanh((time-38.1900n)*9.24196e+10))-0.5*(1+tanh((time-39.7900n)*9.24196e+10))+0.5*(1+tanh((time-41.3900n)*9.24196e+10))-0.5*(1+tanh((time-42.3300n)*9.24196e+10))+0.5*(1+tanh((time-42.9900n)*9.24196e+10))-0.5*(1+tanh((time-43.9300n)*9.24196e+10))+0.5*(1+tanh((time-44.5900n)*9.24196e+10))-0.5*(1+tanh((time-45.5300n)*9.24196e+10))+0.5*(1+tanh((time-46.1900n)*9.24196e+10))-0.5*(1+tanh((time-51.9300n)*9.24196e+10))+0.5*(1+tanh((time-56.7300n)*9.24196e+10))-0.5*(1+tanh((time-57.3900n)*9.24196e+10))
bbitd4 bitd4 0 v = 0+0.5*(1+tanh((time-1.5300n)*9.24196e+10))-0.5*(1+tanh((time-3.1300n)*9.24196e+10))+0.5*(1+tanh((time-3.7900n)*9.24196e+10))-0.5*(1+tanh((time-6.9900n)*9.24196e+10))+0.5*(1+tanh((time-7.9300n)*9.24196e+10))-0.5*(1+tanh((time-9.5300n)*9.24196e+10))+0.5*(1+tanh((time-11.7900n)*9.24196e+10))-0.5*(1+tanh((time-13.3900n)*9.24196e+10))+0.5*(1+tanh((time-14.3300n)*9.24196e+10))-0.5*(1+tanh((time-14.9900n)*9.24196e+10))+0.5*(1+tanh((time-16.5900n)*9.24196e+10))-0.5*(1+tanh((time-17.5300n)*9.24196e+10))+0.5*(1+tanh((time-18.1900n)*9.24196e+10))-0.5*(1+tanh((time-20.7300n)*9.24196e+10))+0.5*(1+tanh((time-21.3900n)*9.24196e+10))-0.5*(1+tanh((time-23.9300n)*9.24196e+10))+0.5*(1+tanh((time-25.5300n)*9.24196e+10))-0.5*(1+tanh((time-27.1300n)*9.24196e+10))+0.5*(1+tanh((time-28.7300n)*9.24196e+10))-0.5*(1+tanh((time-29.3900n)*9.24196e+10))+0.5*(1+tanh((time-30.3300n)*9.24196e+10))-0.5*(1+tanh((time-30.9900n)*9.24196e+10))+0.5*(1+tanh((time-31.9300n)*9.24196e+10))-0.5*(1+tanh((time-32.5900n)*9.24196e+10))+0.5*(1+tanh((time-33.5300n)*9.24196e+10))-0.5*(1+tanh((time-38.9900n)*9.24196e+10))+0.5*(1+tanh((time-43.7900n)*9.24196e+10))-0.5*(1+tanh((time-44.7300n)*9.24196e+10))+0.5*(1+tanh((time-48.5900n)*9.24196e+10))-0.5*(1+tanh((time-50.1900n)*9.24196e+10))+0.5*(1+tanh((time-53.3900n)*9.24196e+10))-0.5*(1+tanh((time-54.3300n)*9.24196e+10))+0.5*(1+tanh((time-54.9900n)*9.24196e+10))-0.5*(1+tanh((time-55.9300n)*9.24196e+10))+0.5*(1+tanh((time-58.1900n)*9.24196e+10))
bbitd5 bitd5 0 v = 0+0.5*(1+tanh((time-1.3900n)*9.24196e+10))-0.5*(1+tanh((time-2.3300n)*9.24196e+10))+0.5*(1+tanh((time-3.9300n)*9.24196e+10))-0.5*(1+tanh((time-4.5900n)*9.24196e+10))+0.5*(1+tanh((time-5.5300n)*9.24196e+10))-0.5*(1+tanh((time-7.7900n)*9.24196e+10))+0.5*(1+tanh((time-8.7300n)*9.24196e+10))-0.5*(1+tanh((time-10.9900n)*9.24196e+10))+0.5*(1+tanh((time-12.5900n)*9.24196e+10))-0.5*(1+tanh((time-14.1900n)*9.24196e+10))+0.5*(1+tanh((time-15.7900n)*9.24196e+10))-0.5*(1+tanh((time-16.7300n)*9.24196e+10))+0.5*(1+tanh((time-17.3900n)*9.24196e+10))-0.5*(1+tanh((time-18.3300n)*9.24196e+10))+0.5*(1+tanh((time-18.9900n)*9.24196e+10))-0.5*(1+tanh((time-19.9300n)*9.24196e+10))+0.5*(1+tanh((time-20.5900n)*9.24196e+10))-0.5*(1+tanh((time-26.3300n)*9.24196e+10))+0.5*(1+tanh((time-31.1300n)*9.24196e+10))-0.5*(1+tanh((time-31.7900n)*9.24196e+10))+0.5*(1+tanh((time-35.9300n)*9.24196e+10))-0.5*(1+tanh((time-37.5300n)*9.24196e+10))+0.5*(1+tanh((time-40.7300n)*9.24196e+10))-0.5*(1+tanh((time-41.3900n)*9.24196e+10))+0.5*(1+tanh((time-42.3300n)*9.24196e+10))-0.5*(1+tanh((time-42.9900n)*9.24196e+10))+0.5*(1+tanh((time-45.5300n)*9.24196e+10))-0.5*(1+tanh((time-48.7300n)*9.24196e+10))+0.5*(1+tanh((time-50.3300n)*9.24196e+10))-0.5*(1+tanh((time-50.9900n)*9.24196e+10))+0.5*(1+tanh((time-53.5300n)*9.24196e+10))-0.5*(1+tanh((time-54.1900n)*9.24196e+10))+0.5*(1+tanh((time-55.1300n)*9.24196e+10))-0.5*(1+tanh((time-56.7300n)*9.24196e+10))+0.5*(1+tanh((time-58.3300n)*9.24196e+10))-0.5*(1+tanh((time-60.5900n)*9.24196e+10))
bbitd6 bitd6 0 v = 0+0.5*(1+tanh((time-0.5900n)*9.24196e+10))-0.5*(1+tanh((time-1.5300n)*9.24196e+10))+0.5*(1+tanh((time-3.1300n)*9.24196e+10))-0.5*(1+tanh((time-3.7900n)*9.24196e+10))+0.5*(1+tanh((time-4.7300n)*9.24196e+10))-0.5*(1+tanh((time-5.3900n)*9.24196e+10))+0.5*(1+tanh((time-6.3300n)*9.24196e+10))-0.5*(1+tanh((time-6.9900n)*9.24196e+10))+0.5*(1+tanh((time-7.9300n)*9.24196e+10))-0.5*(1+tanh((time-13.3900n)*9.24196e+10))+0.5*(1+tanh((time-18.1900n)*9.24196e+10))-0.5*(1+tanh((time-19.1300n)*9.24196e+10))+0.5*(1+tanh((time-22.9900n)*9.24196e+10))-0.5*(1+tanh((time-24.5900n)*9.24196e+10))+0.5*(1+tanh((time-27.7900n)*9.24196e+10))-0.5*(1+tanh((time-28.7300n)*9.24196e+10))+0.5*(1+tanh((time-29.3900n)*9.24196e+10))-0.5*(1+tanh((time-30.3300n)*9.24196e+10))+0.5*(1+tanh((time-32.5900n)*9.24196e+10))-0.5*(1+tanh((time-35.7900n)*9.24196e+10))+0.5*(1+tanh((time-37.3900n)*9.24196e+10))-0.5*(1+tanh((time-38.3300n)*9.24196e+10))+0.5*(1+tanh((time-40.5900n)*9.24196e+10))-0.5*(1+tanh((time-41.5300n)*9.24196e+10))+0.5*(1+tanh((time-42.1900n)*9.24196e+10))-0.5*(1+tanh((time-43.7900n)*9.24196e+10))+0.5*(1+tanh((time-45.3900n)*9.24196e+10))-0.5*(1+tanh((time-47.9300n)*9.24196e+10))+0.5*(1+tanh((time-48.5900n)*9.24196e+10))-0.5*(1+tanh((time-49.5300n)*9.24196e+10))+0.5*(1+tanh((time-50.1900n)*9.24196e+10))-0.5*(1+tanh((time-51.1300n)*9.24196e+10))+0.5*(1+tanh((time-52.7300n)*9.24196e+10))-0.5*(1+tanh((time-56.5900n)*9.24196e+10))+0.5*(1+tanh((time-57.5300n)*9.24196e+10))-0.5*(1+tanh((time-58.1900n)*9.24196e+10))
bbitd7 bitd7 0 v = 0+0.5*(1+tanh((time-5.5300n)*9.24196e+10))-0.5*(1+tanh((time-6.1900n)*9.24196e+10))+0.5*(1+tanh((time-10.3300n)*9.24196e+10))-0.5*(1+tanh((time-11.9300n)*9.24196e+10))+0.5*(1+tanh((time-15.1300n)*9.24196e+10))-0.5*(1+tanh((time-15.7900n)*9.24196e+10))+0.5*(1+tanh((time-16.7300n)*9.24196e+10))-0.5*(1+tanh((time-17.3900n)*9.24196e+10))+0.5*(1+tanh((time-19.9300n)*9.24196e+10))-0.5*(1+tanh((time-23.1300n)*9.24196e+10))+0.5*(1+tanh((time-24.7300n)*9.24196e+10))-0.5*(1+tanh((time-25.3900n)*9.24196e+10))+0.5*(1+tanh((time-27.9300n)*9.24196e+10))-0.5*(1+tanh((time-28.5900n)*9.24196e+10))+0.5*(1+tanh((time-29.5300n)*9.24196e+10))-0.5*(1+tanh((time-31.1300n)*9.24196e+10))+0.5*(1+tanh((time-32.7300n)*9.24196e+10))-0.5*(1+tanh((time-34.9900n)*9.24196e+10))+0.5*(1+tanh((time-35.9300n)*9.24196e+10))-0.5*(1+tanh((time-36.5900n)*9.24196e+10))+0.5*(1+tanh((time-37.5300n)*9.24196e+10))-0.5*(1+tanh((time-38.1900n)*9.24196e+10))+0.5*(1+tanh((time-39.7900n)*9.24196e+10))-0.5*(1+tanh((time-43.9300n)*9.24196e+10))+0.5*(1+tanh((time-44.5900n)*9.24196e+10))-0.5*(1+tanh((time-45.5300n)*9.24196e+10))+0.5*(1+tanh((time-48.7300n)*9.24196e+10))-0.5*(1+tanh((time-50.9900n)*9.24196e+10))+0.5*(1+tanh((time-53.5300n)*9.24196e+10))-0.5*(1+tanh((time-54.1900n)*9.24196e+10))+0.5*(1+tanh((time-55.7900n)*9.24196e+10))-0.5*(1+tanh((time-56.7300n)*9.24196e+10))+0.5*(1+tanh((time-58.3300n)*9.24196e+10))-0.5*(1+tanh((time-59.9300n)*9.24196e+10))+0.5*(1+tanh((time-60.5900n)*9.24196e+10))
bbiterr biterr 0 v = 0+0.5*(1+tanh((time-0.5900n)*9.24196e+10))-0.5*(1+tanh((time-2.1900n)*9.24196e+10))+0.5*(1+tanh((time-3.1300n)*9.24196e+10))-0.5*(1+tanh((time-3.7900n)*9.24196e+10))+0.5*(1+tanh((time-4.7300n)*9.24196e+10))-0.5*(1+tanh((time-5.3900n)*9.24196e+10))+0.5*(1+tanh((time-7.9300n)*9.24196e+10))-0.5*(1+tanh((time-8.5900n)*9.24196e+10))+0.5*(1+tanh((time-10.1900n)*9.24196e+10))-0.5*(1+tanh((time-11.1300n)*9.24196e+10))+0.5*(1+tanh((time-14.3300n)*9.24196e+10))-0.5*(1+tanh((time-15.9300n)*9.24196e+10))+0.5*(1+tanh((time-17.5300n)*9.24196e+10))-0.5*(1+tanh((time-19.7900n)*9.24196e+10))+0.5*(1+tanh((time-22.9900n)*9.24196e+10))-0.5*(1+tanh((time-23.9300n)*9.24196e+10))+0.5*(1+tanh((time-24.5900n)*9.24196e+10))-0.5*(1+tanh((time-27.7900n)*9.24196e+10))+0.5*(1+tanh((time-28.7300n)*9.24196e+10))-0.5*(1+tanh((time-30.3300n)*9.24196e+10))+0.5*(1+tanh((time-30.9900n)*9.24196e+10))-0.5*(1+tanh((time-32.5900n)*9.24196e+10))+0.5*(1+tanh((time-34.1900n)*9.24196e+10))-0.5*(1+tanh((time-35.7900n)*9.24196e+10))+0.5*(1+tanh((time-36.7300n)*9.24196e+10))-0.5*(1+tanh((time-37.3900n)*9.24196e+10))+0.5*(1+tanh((time-40.5900n)*9.24196e+10))-0.5*(1+tanh((time-43.1300n)*9.24196e+10))+0.5*(1+tanh((time-43.7900n)*9.24196e+10))-0.5*(1+tanh((time-46.9900n)*9.24196e+10))+0.5*(1+tanh((time-50.1900n)*9.24196e+10))-0.5*(1+tanh((time-57.5300n)*9.24196e+10))
bd0p d0sp 0 v = {vdd} - 0.3 + 0.3*v(bitd0)
bd0n d0sn 0 v = {vdd} - 0.3*v(bitd0)
rd0p d0sp d0ip 50
rd0n d0sn d0in 50
xconverterd0 d0ip d0in d0 vbn vdd vconverter 0 cml2cmos
bd1p d1sp 0 v = {vdd} - 0.3 + 0.3*v(bitd1)
bd1n d1sn 0 v = {vdd} - 0.3*v(bitd1)
rd1p d1sp d1ip 50
rd1n d1sn d1in 50
xconverterd1 d1ip d1in d1 vbn vdd vconverter 0 cml2cmos
bd2p d2sp 0 v = {vdd} - 0.3 + 0.3*v(bitd2)
bd2n d2sn 0 v = {vdd} - 0.3*v(bitd2)
rd2p d2sp d2ip 50
rd2n d2sn d2in 50
xconverterd2 d2ip d2in d2 vbn vdd vconverter 0 cml2cmos
bd3p d3sp 0 v = {vdd} - 0.3 + 0.3*v(bitd3)
bd3n d3sn 0 v = {vdd} - 0.3*v(bitd3)
rd3p d3sp d3ip 50
rd3n d3sn d3in 50
xconverterd3 d3ip d3in d3 vbn vdd vconverter 0 cml2cmos
bd4p d4sp 0 v = {vdd} - 0.3 + 0.3*v(bitd4)
bd4n d4sn 0 v = {vdd} - 0.3*v(bitd4)
rd4p d4sp d4ip 50
rd4n d4sn d4in 50
xconverterd4 d4ip d4in d4 vbn vdd vconverter 0 cml2cmos
bd5p d5sp 0 v = {vdd} - 0.3 + 0.3*v(bitd5)
bd5n d5sn 0 v = {vdd} - 0.3*v(bitd5)
rd5p d5sp d5ip 50
rd5n d5sn d5in 50
xconverterd5 d5ip d5in d5 vbn vdd vconverter 0 cml2cmos
bd6p d6sp 0 v = {vdd} - 0.3 + 0.3*v(bitd6)
bd6n d6sn 0 v = {vdd} - 0.3*v(bitd6)
rd6p d6sp d6ip 50
rd6n d6sn d6in 50
xconverterd6 d6ip d6in d6 vbn vdd vconverter 0 cml2cmos
bd7p d7sp 0 v = {vdd} - 0.3 + 0.3*v(bitd7)
bd7n d7sn 0 v = {vdd} - 0.3*v(bitd7)
rd7p d7sp d7ip 50
rd7n d7sn d7in 50
xconverterd7 d7ip d7in d7 vbn vdd vconverter 0 cml2cmos
berrp errsp 0 v = {vdd} - 0.3 + 0.3*v(biterr)
berrn errsn 0 v = {vdd} - 0.3*v(biterr)
rerrp errsp errip 50
rerrn errsn errin 50
xconvertererr errip errin err vbn vdd vconverter 0 cml2cmos

* capture stage
xcapture d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ e0 e1 e2 e3 clk312 vdd vcapture 0 capture

* logic's first flops: 3 fF of flop input (a scan flop D, 2.8 fF, rounded up) and a 10 fF route estimate a bit,
* and 36 flop clocks (2.9 fF each) with a 20 fF route estimate on clk312
cloadq0 q0 0 13f
cloadq1 q1 0 13f
cloadq2 q2 0 13f
cloadq3 q3 0 13f
cloadq4 q4 0 13f
cloadq5 q5 0 13f
cloadq6 q6 0 13f
cloadq7 q7 0 13f
cloadq8 q8 0 13f
cloadq9 q9 0 13f
cloadq10 q10 0 13f
cloadq11 q11 0 13f
cloadq12 q12 0 13f
cloadq13 q13 0 13f
cloadq14 q14 0 13f
cloadq15 q15 0 13f
cloadq16 q16 0 13f
cloadq17 q17 0 13f
cloadq18 q18 0 13f
cloadq19 q19 0 13f
cloadq20 q20 0 13f
cloadq21 q21 0 13f
cloadq22 q22 0 13f
cloadq23 q23 0 13f
cloadq24 q24 0 13f
cloadq25 q25 0 13f
cloadq26 q26 0 13f
cloadq27 q27 0 13f
cloadq28 q28 0 13f
cloadq29 q29 0 13f
cloadq30 q30 0 13f
cloadq31 q31 0 13f
cloade0 e0 0 13f
cloade1 e1 0 13f
cloade2 e2 0 13f
cloade3 e3 0 13f
cloadclk312 clk312 0 125f

* Operating-point hints for the converters' analog nodes, at their typical values. Without
* them the operating point at fast fails direct Newton and both gmin steppings, and source
* stepping takes about 3300 iterations, a fifth of the run.
.nodeset v(xconverterclock.xa)={vdd-0.19} v(xconverterclock.e1)={vdd-0.79} v(xconverterclock.xb)={vdd-0.27} v(xconverterclock.t1)=0.41 v(xconverterclock.vcg)=1.28 v(xconverterclock.vcgx)=0.41 v(xconverterclock.da)=0.55 v(xconverterclock.vg)=1.13 v(xconverterclock.db)=0.41 v(xconverterclock.xr)={vdd-0.20} v(xconverterclock.t2)=0.44
.nodeset v(xconverterd0.xa)={vdd-0.19} v(xconverterd0.e1)={vdd-0.79} v(xconverterd0.xb)={vdd-0.27} v(xconverterd0.t1)=0.41 v(xconverterd0.vcg)=1.28 v(xconverterd0.vcgx)=0.41 v(xconverterd0.da)=0.55 v(xconverterd0.vg)=1.13 v(xconverterd0.db)=0.41 v(xconverterd0.xr)={vdd-0.20} v(xconverterd0.t2)=0.44
.nodeset v(xconverterd1.xa)={vdd-0.19} v(xconverterd1.e1)={vdd-0.79} v(xconverterd1.xb)={vdd-0.27} v(xconverterd1.t1)=0.41 v(xconverterd1.vcg)=1.28 v(xconverterd1.vcgx)=0.41 v(xconverterd1.da)=0.55 v(xconverterd1.vg)=1.13 v(xconverterd1.db)=0.41 v(xconverterd1.xr)={vdd-0.20} v(xconverterd1.t2)=0.44
.nodeset v(xconverterd2.xa)={vdd-0.19} v(xconverterd2.e1)={vdd-0.79} v(xconverterd2.xb)={vdd-0.27} v(xconverterd2.t1)=0.41 v(xconverterd2.vcg)=1.28 v(xconverterd2.vcgx)=0.41 v(xconverterd2.da)=0.55 v(xconverterd2.vg)=1.13 v(xconverterd2.db)=0.41 v(xconverterd2.xr)={vdd-0.20} v(xconverterd2.t2)=0.44
.nodeset v(xconverterd3.xa)={vdd-0.19} v(xconverterd3.e1)={vdd-0.79} v(xconverterd3.xb)={vdd-0.27} v(xconverterd3.t1)=0.41 v(xconverterd3.vcg)=1.28 v(xconverterd3.vcgx)=0.41 v(xconverterd3.da)=0.55 v(xconverterd3.vg)=1.13 v(xconverterd3.db)=0.41 v(xconverterd3.xr)={vdd-0.20} v(xconverterd3.t2)=0.44
.nodeset v(xconverterd4.xa)={vdd-0.19} v(xconverterd4.e1)={vdd-0.79} v(xconverterd4.xb)={vdd-0.27} v(xconverterd4.t1)=0.41 v(xconverterd4.vcg)=1.28 v(xconverterd4.vcgx)=0.41 v(xconverterd4.da)=0.55 v(xconverterd4.vg)=1.13 v(xconverterd4.db)=0.41 v(xconverterd4.xr)={vdd-0.20} v(xconverterd4.t2)=0.44
.nodeset v(xconverterd5.xa)={vdd-0.19} v(xconverterd5.e1)={vdd-0.79} v(xconverterd5.xb)={vdd-0.27} v(xconverterd5.t1)=0.41 v(xconverterd5.vcg)=1.28 v(xconverterd5.vcgx)=0.41 v(xconverterd5.da)=0.55 v(xconverterd5.vg)=1.13 v(xconverterd5.db)=0.41 v(xconverterd5.xr)={vdd-0.20} v(xconverterd5.t2)=0.44
.nodeset v(xconverterd6.xa)={vdd-0.19} v(xconverterd6.e1)={vdd-0.79} v(xconverterd6.xb)={vdd-0.27} v(xconverterd6.t1)=0.41 v(xconverterd6.vcg)=1.28 v(xconverterd6.vcgx)=0.41 v(xconverterd6.da)=0.55 v(xconverterd6.vg)=1.13 v(xconverterd6.db)=0.41 v(xconverterd6.xr)={vdd-0.20} v(xconverterd6.t2)=0.44
.nodeset v(xconverterd7.xa)={vdd-0.19} v(xconverterd7.e1)={vdd-0.79} v(xconverterd7.xb)={vdd-0.27} v(xconverterd7.t1)=0.41 v(xconverterd7.vcg)=1.28 v(xconverterd7.vcgx)=0.41 v(xconverterd7.da)=0.55 v(xconverterd7.vg)=1.13 v(xconverterd7.db)=0.41 v(xconverterd7.xr)={vdd-0.20} v(xconverterd7.t2)=0.44
.nodeset v(xconvertererr.xa)={vdd-0.19} v(xconvertererr.e1)={vdd-0.79} v(xconvertererr.xb)={vdd-0.27} v(xconvertererr.t1)=0.41 v(xconvertererr.vcg)=1.28 v(xconvertererr.vcgx)=0.41 v(xconvertererr.da)=0.55 v(xconvertererr.vg)=1.13 v(xconvertererr.db)=0.41 v(xconvertererr.xr)={vdd-0.20} v(xconvertererr.t2)=0.44

* Trapezoidal rule with loose Newton tolerances at a 40 ps maximum step. The capture note's
* Simulation cost section compares it with runs at half the step.
* The run ends 0.49 ns after the 16th judged clk312 edge at slow plus the 0.8 ns the check
* keeps clear. A counter that started one cycle later would leave 15 words.
.option method=trap klu reltol=1e-2 vntol=1e-3 abstol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk1g25) v(clk312) v(xcapture.clock_shift) v(xcapture.clock_word) v(xcapture.stage1_d0) v(xcapture.stage1_err) v(xcapture.stage2_d0) v(xcapture.stage2_err) v(xcapture.stage3_d0) v(xcapture.stage3_err) v(xcapture.stage4_d0) v(xcapture.stage4_err)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err) v(q0) v(q1) v(q2)
save v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
save v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26)
save v(q27) v(q28) v(q29) v(q30) v(q31) v(e0) v(e1) v(e2) v(e3) i(vcapture)
tran 20p 56.4n 0 40p
let ivddl = -i(vcapture)
wrdata capture.dat v(clk1g25) v(clk312) ivddl v(xcapture.clock_shift) v(xcapture.clock_word) v(xcapture.stage1_d0) v(xcapture.stage1_err) v(xcapture.stage2_d0) v(xcapture.stage2_err) v(xcapture.stage3_d0) v(xcapture.stage3_err) v(xcapture.stage4_d0) v(xcapture.stage4_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(e0) v(e1) v(e2) v(e3)
rusage all
* ngspice's own timers read the wall clock, so print the process's CPU ticks from /proc for the
* post script. ngspice expands $ itself, so the shell's $PPID is spelled through a variable.
set dollar = "$"
shell cat /proc/{$dollar}PPID/stat
.endc
.end
