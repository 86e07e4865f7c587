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

* 1.25 GHz CML clock at clock level, as the second divider gives it: 300 mV a side behind
* 50 ohm, 25 ps edges, then bench emitter followers at 0.5 mA
vclock clock 0 pulse(0 1 0.3875n 25p 25p 375p 800p)
bclockp clockp 0 v = {vdd} - 0.3 + 0.3*v(clock)
bclockn clockn 0 v = {vdd} - 0.3*v(clock)
rclockp clockp clockbp 50
rclockn clockn clockbn 50
xqclockp vdd clockbp clockcp 0 npn13G2 Nx=1 selft=0
xqclockn vdd clockbn clockcn 0 npn13G2 Nx=1 selft=0
iclockp clockcp 0 0.5m
iclockn clockcn 0 0.5m
xconverterclock clockcp clockcn clk1g25 vbn vdd vconverter 0 cml2cmos

* Data at load level, PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Bit i of
* group g changes 150 or 260 ps after the CML clock edge, alternating with g + i. The
* converters are alike, so the outputs keep that skew; the lane shows 191 to 203 ps at tt.
* The PWL lines are written by kakrx.capture.stimulus_lines, whose bits the check compares.
vbitd0 bitd0 0 pwl(0.0000n 0 3.0475n 0 3.0725n 1 3.7375n 1 3.7625n 0 4.6475n 0 4.6725n 1 5.3375n 1 5.3625n 0 7.8475n 0 7.8725n 1 11.0475n 1 11.0725n 0 12.6475n 0 12.6725n 1 13.3375n 1 13.3625n 0 15.8475n 0 15.8725n 1 16.5375n 1 16.5625n 0 17.4475n 0 17.4725n 1 19.0475n 1 19.0725n 0 20.6475n 0 20.6725n 1 22.9375n 1 22.9625n 0 23.8475n 0 23.8725n 1 24.5375n 1 24.5625n 0 25.4475n 0 25.4725n 1 26.1375n 1 26.1625n 0 27.7375n 0 27.7625n 1 31.8475n 1 31.8725n 0 32.5375n 0 32.5625n 1 33.4475n 1 33.4725n 0 36.6475n 0 36.6725n 1 38.9375n 1 38.9625n 0 41.4475n 0 41.4725n 1 42.1375n 1 42.1625n 0 43.7375n 0 43.7625n 1 44.6475n 1 44.6725n 0 46.2475n 0 46.2725n 1 47.8475n 1 47.8725n 0 48.5375n 0 48.5625n 1 50.1375n 1 50.1625n 0 51.0475n 0 51.0725n 1 51.7375n 1 51.7625n 0 52.6475n 0 52.6725n 1 54.2475n 1 54.2725n 0 54.9375n 0 54.9625n 1 58.1375n 1 58.1625n 0 59.0475n 0 59.0725n 1 60.6475n 1 60.6725n 0)
vbitd1 bitd1 0 pwl(0.0000n 0 2.9375n 0 2.9625n 1 3.8475n 1 3.8725n 0 4.5375n 0 4.5625n 1 6.1375n 1 6.1625n 0 7.7375n 0 7.7625n 1 10.2475n 1 10.2725n 0 10.9375n 0 10.9625n 1 11.8475n 1 11.8725n 0 12.5375n 0 12.5625n 1 13.4475n 1 13.4725n 0 15.0475n 0 15.0725n 1 18.9375n 1 18.9625n 0 19.8475n 0 19.8725n 1 20.5375n 1 20.5625n 0 23.7375n 0 23.7625n 1 26.2475n 1 26.2725n 0 28.5375n 0 28.5625n 1 29.4475n 1 29.4725n 0 31.0475n 0 31.0725n 1 31.7375n 1 31.7625n 0 33.3375n 0 33.3625n 1 34.9375n 1 34.9625n 0 35.8475n 0 35.8725n 1 37.4475n 1 37.4725n 0 38.1375n 0 38.1625n 1 39.0475n 1 39.0725n 0 39.7375n 0 39.7625n 1 41.3375n 1 41.3625n 0 42.2475n 0 42.2725n 1 45.4475n 1 45.4725n 0 46.1375n 0 46.1625n 1 47.7375n 1 47.7625n 0 50.2475n 0 50.2725n 1 51.8475n 1 51.8725n 0 52.5375n 0 52.5625n 1 53.4475n 1 53.4725n 0 55.0475n 0 55.0725n 1 55.7375n 1 55.7625n 0 56.6475n 0 56.6725n 1 58.9375n 1 58.9625n 0 59.8475n 0 59.8725n 1)
vbitd2 bitd2 0 pwl(0.0000n 0 2.1375n 0 2.1625n 1 6.2475n 1 6.2725n 0 6.9375n 0 6.9625n 1 7.8475n 1 7.8725n 0 11.0475n 0 11.0725n 1 13.3375n 1 13.3625n 0 15.8475n 0 15.8725n 1 16.5375n 1 16.5625n 0 18.1375n 0 18.1625n 1 19.0475n 1 19.0725n 0 20.6475n 0 20.6725n 1 22.2475n 1 22.2725n 0 22.9375n 0 22.9625n 1 24.5375n 1 24.5625n 0 25.4475n 0 25.4725n 1 26.1375n 1 26.1625n 0 27.0475n 0 27.0725n 1 28.6475n 1 28.6725n 0 29.3375n 0 29.3625n 1 32.5375n 1 32.5625n 0 33.4475n 0 33.4725n 1 35.0475n 1 35.0725n 0 37.3375n 0 37.3625n 1 38.9375n 1 38.9625n 0 39.8475n 0 39.8725n 1 40.5375n 1 40.5625n 0 42.1375n 0 42.1625n 1 43.0475n 1 43.0725n 0 43.7375n 0 43.7625n 1 46.2475n 1 46.2725n 0 46.9375n 0 46.9625n 1 49.4475n 1 49.4725n 0 51.0475n 0 51.0725n 1 52.6475n 1 52.6725n 0 54.2475n 0 54.2725n 1 54.9375n 1 54.9625n 0 55.8475n 0 55.8725n 1 56.5375n 1 56.5625n 0 57.4475n 0 57.4725n 1 58.1375n 1 58.1625n 0 59.0475n 0 59.0725n 1)
vbitd3 bitd3 0 pwl(0.0000n 0 2.9375n 0 2.9625n 1 3.8475n 1 3.8725n 0 5.4475n 0 5.4725n 1 6.1375n 1 6.1625n 0 7.7375n 0 7.7625n 1 9.3375n 1 9.3625n 0 10.2475n 0 10.2725n 1 11.8475n 1 11.8725n 0 12.5375n 0 12.5625n 1 13.4475n 1 13.4725n 0 14.1375n 0 14.1625n 1 15.7375n 1 15.7625n 0 16.6475n 0 16.6725n 1 19.8475n 1 19.8725n 0 20.5375n 0 20.5625n 1 22.1375n 1 22.1625n 0 24.6475n 0 24.6725n 1 26.2475n 1 26.2725n 0 26.9375n 0 26.9625n 1 27.8475n 1 27.8725n 0 29.4475n 0 29.4725n 1 30.1375n 1 30.1625n 0 31.0475n 0 31.0725n 1 33.3375n 1 33.3625n 0 34.2475n 0 34.2725n 1 36.5375n 1 36.5625n 0 38.1375n 0 38.1625n 1 39.7375n 1 39.7625n 0 41.3375n 0 41.3625n 1 42.2475n 1 42.2725n 0 42.9375n 0 42.9625n 1 43.8475n 1 43.8725n 0 44.5375n 0 44.5625n 1 45.4475n 1 45.4725n 0 46.1375n 0 46.1625n 1 51.8475n 1 51.8725n 0 56.6475n 0 56.6725n 1 57.3375n 1 57.3625n 0)
vbitd4 bitd4 0 pwl(0.0000n 0 1.4475n 0 1.4725n 1 3.0475n 1 3.0725n 0 3.7375n 0 3.7625n 1 6.9375n 1 6.9625n 0 7.8475n 0 7.8725n 1 9.4475n 1 9.4725n 0 11.7375n 0 11.7625n 1 13.3375n 1 13.3625n 0 14.2475n 0 14.2725n 1 14.9375n 1 14.9625n 0 16.5375n 0 16.5625n 1 17.4475n 1 17.4725n 0 18.1375n 0 18.1625n 1 20.6475n 1 20.6725n 0 21.3375n 0 21.3625n 1 23.8475n 1 23.8725n 0 25.4475n 0 25.4725n 1 27.0475n 1 27.0725n 0 28.6475n 0 28.6725n 1 29.3375n 1 29.3625n 0 30.2475n 0 30.2725n 1 30.9375n 1 30.9625n 0 31.8475n 0 31.8725n 1 32.5375n 1 32.5625n 0 33.4475n 0 33.4725n 1 38.9375n 1 38.9625n 0 43.7375n 0 43.7625n 1 44.6475n 1 44.6725n 0 48.5375n 0 48.5625n 1 50.1375n 1 50.1625n 0 53.3375n 0 53.3625n 1 54.2475n 1 54.2725n 0 54.9375n 0 54.9625n 1 55.8475n 1 55.8725n 0 58.1375n 0 58.1625n 1)
vbitd5 bitd5 0 pwl(0.0000n 0 1.3375n 0 1.3625n 1 2.2475n 1 2.2725n 0 3.8475n 0 3.8725n 1 4.5375n 1 4.5625n 0 5.4475n 0 5.4725n 1 7.7375n 1 7.7625n 0 8.6475n 0 8.6725n 1 10.9375n 1 10.9625n 0 12.5375n 0 12.5625n 1 14.1375n 1 14.1625n 0 15.7375n 0 15.7625n 1 16.6475n 1 16.6725n 0 17.3375n 0 17.3625n 1 18.2475n 1 18.2725n 0 18.9375n 0 18.9625n 1 19.8475n 1 19.8725n 0 20.5375n 0 20.5625n 1 26.2475n 1 26.2725n 0 31.0475n 0 31.0725n 1 31.7375n 1 31.7625n 0 35.8475n 0 35.8725n 1 37.4475n 1 37.4725n 0 40.6475n 0 40.6725n 1 41.3375n 1 41.3625n 0 42.2475n 0 42.2725n 1 42.9375n 1 42.9625n 0 45.4475n 0 45.4725n 1 48.6475n 1 48.6725n 0 50.2475n 0 50.2725n 1 50.9375n 1 50.9625n 0 53.4475n 0 53.4725n 1 54.1375n 1 54.1625n 0 55.0475n 0 55.0725n 1 56.6475n 1 56.6725n 0 58.2475n 0 58.2725n 1 60.5375n 1 60.5625n 0)
vbitd6 bitd6 0 pwl(0.0000n 0 0.5375n 0 0.5625n 1 1.4475n 1 1.4725n 0 3.0475n 0 3.0725n 1 3.7375n 1 3.7625n 0 4.6475n 0 4.6725n 1 5.3375n 1 5.3625n 0 6.2475n 0 6.2725n 1 6.9375n 1 6.9625n 0 7.8475n 0 7.8725n 1 13.3375n 1 13.3625n 0 18.1375n 0 18.1625n 1 19.0475n 1 19.0725n 0 22.9375n 0 22.9625n 1 24.5375n 1 24.5625n 0 27.7375n 0 27.7625n 1 28.6475n 1 28.6725n 0 29.3375n 0 29.3625n 1 30.2475n 1 30.2725n 0 32.5375n 0 32.5625n 1 35.7375n 1 35.7625n 0 37.3375n 0 37.3625n 1 38.2475n 1 38.2725n 0 40.5375n 0 40.5625n 1 41.4475n 1 41.4725n 0 42.1375n 0 42.1625n 1 43.7375n 1 43.7625n 0 45.3375n 0 45.3625n 1 47.8475n 1 47.8725n 0 48.5375n 0 48.5625n 1 49.4475n 1 49.4725n 0 50.1375n 0 50.1625n 1 51.0475n 1 51.0725n 0 52.6475n 0 52.6725n 1 56.5375n 1 56.5625n 0 57.4475n 0 57.4725n 1 58.1375n 1 58.1625n 0)
vbitd7 bitd7 0 pwl(0.0000n 0 5.4475n 0 5.4725n 1 6.1375n 1 6.1625n 0 10.2475n 0 10.2725n 1 11.8475n 1 11.8725n 0 15.0475n 0 15.0725n 1 15.7375n 1 15.7625n 0 16.6475n 0 16.6725n 1 17.3375n 1 17.3625n 0 19.8475n 0 19.8725n 1 23.0475n 1 23.0725n 0 24.6475n 0 24.6725n 1 25.3375n 1 25.3625n 0 27.8475n 0 27.8725n 1 28.5375n 1 28.5625n 0 29.4475n 0 29.4725n 1 31.0475n 1 31.0725n 0 32.6475n 0 32.6725n 1 34.9375n 1 34.9625n 0 35.8475n 0 35.8725n 1 36.5375n 1 36.5625n 0 37.4475n 0 37.4725n 1 38.1375n 1 38.1625n 0 39.7375n 0 39.7625n 1 43.8475n 1 43.8725n 0 44.5375n 0 44.5625n 1 45.4475n 1 45.4725n 0 48.6475n 0 48.6725n 1 50.9375n 1 50.9625n 0 53.4475n 0 53.4725n 1 54.1375n 1 54.1625n 0 55.7375n 0 55.7625n 1 56.6475n 1 56.6725n 0 58.2475n 0 58.2725n 1 59.8475n 1 59.8725n 0 60.5375n 0 60.5625n 1)
vbiterr biterr 0 pwl(0.0000n 0 0.5375n 0 0.5625n 1 2.1375n 1 2.1625n 0 3.0475n 0 3.0725n 1 3.7375n 1 3.7625n 0 4.6475n 0 4.6725n 1 5.3375n 1 5.3625n 0 7.8475n 0 7.8725n 1 8.5375n 1 8.5625n 0 10.1375n 0 10.1625n 1 11.0475n 1 11.0725n 0 14.2475n 0 14.2725n 1 15.8475n 1 15.8725n 0 17.4475n 0 17.4725n 1 19.7375n 1 19.7625n 0 22.9375n 0 22.9625n 1 23.8475n 1 23.8725n 0 24.5375n 0 24.5625n 1 27.7375n 1 27.7625n 0 28.6475n 0 28.6725n 1 30.2475n 1 30.2725n 0 30.9375n 0 30.9625n 1 32.5375n 1 32.5625n 0 34.1375n 0 34.1625n 1 35.7375n 1 35.7625n 0 36.6475n 0 36.6725n 1 37.3375n 1 37.3625n 0 40.5375n 0 40.5625n 1 43.0475n 1 43.0725n 0 43.7375n 0 43.7625n 1 46.9375n 1 46.9625n 0 50.1375n 0 50.1625n 1 57.4475n 1 57.4725n 0)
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

.option method=gear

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
tran 20p 59.6n
let ivddl = -i(vcapture)
wrdata capture.dat v(clk1g25) v(clk312) ivddl v(xcapture.clock_shift) v(xcapture.clock_word) v(xcapture.stage1_d0) v(xcapture.stage1_err) v(xcapture.stage2_d0) v(xcapture.stage2_err) v(xcapture.stage3_d0) v(xcapture.stage3_err) v(xcapture.stage4_d0) v(xcapture.stage4_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(e0) v(e1) v(e2) v(e3)
rusage all
.endc
.end
