* capture: eight data bits and the error bit at 1.25 GHz to a 32-bit word and four error bits at 312.5 MHz

.subckt capture d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ e0 e1 e2 e3 clk312 vdd vddl vss

* clock driver, three inverting stages at a fanout near 4
* The chain takes the falling edge of clk1g25, 400 ps after the rising edge from which the
* data change (150 to 260 ps), so it samples near the middle of the data eye at every corner.
* On the rising edge the driver's own delay (150 to 300 ps) would land in the data edges.
xdrive clock_drive_n clk1g25 vddl vss sg13g2_inv_2
xdrive2 clock_drive clock_drive_n vddl vss sg13g2_inv_8
xclockshift clock_shift clock_drive vddl vss sg13g2_inv_16

* reset held off; the divider needs no reset
xtie reset_off vddl vss sg13g2_tiehi

* Divide by 4: a two-bit Johnson counter on the rising edge, whose four states all lie on
* its cycle, so it starts in any phase. The logic finds the word alignment from the data.
xcount0 count0 clock_drive count1_n reset_off vddl vss sg13g2_dfrbpq_1
xcount1 count1 count1_n clock_drive count0 reset_off vddl vss sg13g2_dfrbp_1

* The word register loads when count1 rises, half a clock away from the chain's own edges,
* and clk312 rises 1.6 ns later from the other output of the same flop.
xclockword clock_word count1 vddl vss sg13g2_buf_16
xclock312 clk312 count1_n vddl vss sg13g2_buf_8

* shift chain: stage 1 holds the newest group, stage 4 the earliest
xs1d0 stage1_d0 clock_shift d0 reset_off vddl vss sg13g2_dfrbpq_1
xs1d1 stage1_d1 clock_shift d1 reset_off vddl vss sg13g2_dfrbpq_1
xs1d2 stage1_d2 clock_shift d2 reset_off vddl vss sg13g2_dfrbpq_1
xs1d3 stage1_d3 clock_shift d3 reset_off vddl vss sg13g2_dfrbpq_1
xs1d4 stage1_d4 clock_shift d4 reset_off vddl vss sg13g2_dfrbpq_1
xs1d5 stage1_d5 clock_shift d5 reset_off vddl vss sg13g2_dfrbpq_1
xs1d6 stage1_d6 clock_shift d6 reset_off vddl vss sg13g2_dfrbpq_1
xs1d7 stage1_d7 clock_shift d7 reset_off vddl vss sg13g2_dfrbpq_1
xs1err stage1_err clock_shift err reset_off vddl vss sg13g2_dfrbpq_1
xs2d0 stage2_d0 clock_shift stage1_d0 reset_off vddl vss sg13g2_dfrbpq_1
xs2d1 stage2_d1 clock_shift stage1_d1 reset_off vddl vss sg13g2_dfrbpq_1
xs2d2 stage2_d2 clock_shift stage1_d2 reset_off vddl vss sg13g2_dfrbpq_1
xs2d3 stage2_d3 clock_shift stage1_d3 reset_off vddl vss sg13g2_dfrbpq_1
xs2d4 stage2_d4 clock_shift stage1_d4 reset_off vddl vss sg13g2_dfrbpq_1
xs2d5 stage2_d5 clock_shift stage1_d5 reset_off vddl vss sg13g2_dfrbpq_1
xs2d6 stage2_d6 clock_shift stage1_d6 reset_off vddl vss sg13g2_dfrbpq_1
xs2d7 stage2_d7 clock_shift stage1_d7 reset_off vddl vss sg13g2_dfrbpq_1
xs2err stage2_err clock_shift stage1_err reset_off vddl vss sg13g2_dfrbpq_1
xs3d0 stage3_d0 clock_shift stage2_d0 reset_off vddl vss sg13g2_dfrbpq_1
xs3d1 stage3_d1 clock_shift stage2_d1 reset_off vddl vss sg13g2_dfrbpq_1
xs3d2 stage3_d2 clock_shift stage2_d2 reset_off vddl vss sg13g2_dfrbpq_1
xs3d3 stage3_d3 clock_shift stage2_d3 reset_off vddl vss sg13g2_dfrbpq_1
xs3d4 stage3_d4 clock_shift stage2_d4 reset_off vddl vss sg13g2_dfrbpq_1
xs3d5 stage3_d5 clock_shift stage2_d5 reset_off vddl vss sg13g2_dfrbpq_1
xs3d6 stage3_d6 clock_shift stage2_d6 reset_off vddl vss sg13g2_dfrbpq_1
xs3d7 stage3_d7 clock_shift stage2_d7 reset_off vddl vss sg13g2_dfrbpq_1
xs3err stage3_err clock_shift stage2_err reset_off vddl vss sg13g2_dfrbpq_1
xs4d0 stage4_d0 clock_shift stage3_d0 reset_off vddl vss sg13g2_dfrbpq_1
xs4d1 stage4_d1 clock_shift stage3_d1 reset_off vddl vss sg13g2_dfrbpq_1
xs4d2 stage4_d2 clock_shift stage3_d2 reset_off vddl vss sg13g2_dfrbpq_1
xs4d3 stage4_d3 clock_shift stage3_d3 reset_off vddl vss sg13g2_dfrbpq_1
xs4d4 stage4_d4 clock_shift stage3_d4 reset_off vddl vss sg13g2_dfrbpq_1
xs4d5 stage4_d5 clock_shift stage3_d5 reset_off vddl vss sg13g2_dfrbpq_1
xs4d6 stage4_d6 clock_shift stage3_d6 reset_off vddl vss sg13g2_dfrbpq_1
xs4d7 stage4_d7 clock_shift stage3_d7 reset_off vddl vss sg13g2_dfrbpq_1
xs4err stage4_err clock_shift stage3_err reset_off vddl vss sg13g2_dfrbpq_1

* word register
xwq0 q0 clock_word stage4_d0 reset_off vddl vss sg13g2_dfrbpq_1
xwq1 q1 clock_word stage4_d1 reset_off vddl vss sg13g2_dfrbpq_1
xwq2 q2 clock_word stage4_d2 reset_off vddl vss sg13g2_dfrbpq_1
xwq3 q3 clock_word stage4_d3 reset_off vddl vss sg13g2_dfrbpq_1
xwq4 q4 clock_word stage4_d4 reset_off vddl vss sg13g2_dfrbpq_1
xwq5 q5 clock_word stage4_d5 reset_off vddl vss sg13g2_dfrbpq_1
xwq6 q6 clock_word stage4_d6 reset_off vddl vss sg13g2_dfrbpq_1
xwq7 q7 clock_word stage4_d7 reset_off vddl vss sg13g2_dfrbpq_1
xwe0 e0 clock_word stage4_err reset_off vddl vss sg13g2_dfrbpq_1
xwq8 q8 clock_word stage3_d0 reset_off vddl vss sg13g2_dfrbpq_1
xwq9 q9 clock_word stage3_d1 reset_off vddl vss sg13g2_dfrbpq_1
xwq10 q10 clock_word stage3_d2 reset_off vddl vss sg13g2_dfrbpq_1
xwq11 q11 clock_word stage3_d3 reset_off vddl vss sg13g2_dfrbpq_1
xwq12 q12 clock_word stage3_d4 reset_off vddl vss sg13g2_dfrbpq_1
xwq13 q13 clock_word stage3_d5 reset_off vddl vss sg13g2_dfrbpq_1
xwq14 q14 clock_word stage3_d6 reset_off vddl vss sg13g2_dfrbpq_1
xwq15 q15 clock_word stage3_d7 reset_off vddl vss sg13g2_dfrbpq_1
xwe1 e1 clock_word stage3_err reset_off vddl vss sg13g2_dfrbpq_1
xwq16 q16 clock_word stage2_d0 reset_off vddl vss sg13g2_dfrbpq_1
xwq17 q17 clock_word stage2_d1 reset_off vddl vss sg13g2_dfrbpq_1
xwq18 q18 clock_word stage2_d2 reset_off vddl vss sg13g2_dfrbpq_1
xwq19 q19 clock_word stage2_d3 reset_off vddl vss sg13g2_dfrbpq_1
xwq20 q20 clock_word stage2_d4 reset_off vddl vss sg13g2_dfrbpq_1
xwq21 q21 clock_word stage2_d5 reset_off vddl vss sg13g2_dfrbpq_1
xwq22 q22 clock_word stage2_d6 reset_off vddl vss sg13g2_dfrbpq_1
xwq23 q23 clock_word stage2_d7 reset_off vddl vss sg13g2_dfrbpq_1
xwe2 e2 clock_word stage2_err reset_off vddl vss sg13g2_dfrbpq_1
xwq24 q24 clock_word stage1_d0 reset_off vddl vss sg13g2_dfrbpq_1
xwq25 q25 clock_word stage1_d1 reset_off vddl vss sg13g2_dfrbpq_1
xwq26 q26 clock_word stage1_d2 reset_off vddl vss sg13g2_dfrbpq_1
xwq27 q27 clock_word stage1_d3 reset_off vddl vss sg13g2_dfrbpq_1
xwq28 q28 clock_word stage1_d4 reset_off vddl vss sg13g2_dfrbpq_1
xwq29 q29 clock_word stage1_d5 reset_off vddl vss sg13g2_dfrbpq_1
xwq30 q30 clock_word stage1_d6 reset_off vddl vss sg13g2_dfrbpq_1
xwq31 q31 clock_word stage1_d7 reset_off vddl vss sg13g2_dfrbpq_1
xwe3 e3 clock_word stage1_err reset_off vddl vss sg13g2_dfrbpq_1

* wire-load estimates: the clock nets reach 36 flops each over about 60 by 60 um,
* about 600 um of route each
cwdriven clock_drive_n vss 5f
cwdrive clock_drive vss 10f
cwshift clock_shift vss 75f
cwword clock_word vss 75f
cwcount0 count0 vss 3f
cwcount1 count1 vss 5f
cwcount1n count1_n vss 3f
cwreset reset_off vss 30f
cwd0 d0 vss 5f
cwd1 d1 vss 5f
cwd2 d2 vss 5f
cwd3 d3 vss 5f
cwd4 d4 vss 5f
cwd5 d5 vss 5f
cwd6 d6 vss 5f
cwd7 d7 vss 5f
cwerr err vss 5f
cwclk1g25 clk1g25 vss 5f
cws1d0 stage1_d0 vss 2f
cws1d1 stage1_d1 vss 2f
cws1d2 stage1_d2 vss 2f
cws1d3 stage1_d3 vss 2f
cws1d4 stage1_d4 vss 2f
cws1d5 stage1_d5 vss 2f
cws1d6 stage1_d6 vss 2f
cws1d7 stage1_d7 vss 2f
cws1err stage1_err vss 2f
cws2d0 stage2_d0 vss 2f
cws2d1 stage2_d1 vss 2f
cws2d2 stage2_d2 vss 2f
cws2d3 stage2_d3 vss 2f
cws2d4 stage2_d4 vss 2f
cws2d5 stage2_d5 vss 2f
cws2d6 stage2_d6 vss 2f
cws2d7 stage2_d7 vss 2f
cws2err stage2_err vss 2f
cws3d0 stage3_d0 vss 2f
cws3d1 stage3_d1 vss 2f
cws3d2 stage3_d2 vss 2f
cws3d3 stage3_d3 vss 2f
cws3d4 stage3_d4 vss 2f
cws3d5 stage3_d5 vss 2f
cws3d6 stage3_d6 vss 2f
cws3d7 stage3_d7 vss 2f
cws3err stage3_err vss 2f
cws4d0 stage4_d0 vss 2f
cws4d1 stage4_d1 vss 2f
cws4d2 stage4_d2 vss 2f
cws4d3 stage4_d3 vss 2f
cws4d4 stage4_d4 vss 2f
cws4d5 stage4_d5 vss 2f
cws4d6 stage4_d6 vss 2f
cws4d7 stage4_d7 vss 2f
cws4err stage4_err vss 2f
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f
cwq4 q4 vss 5f
cwq5 q5 vss 5f
cwq6 q6 vss 5f
cwq7 q7 vss 5f
cwq8 q8 vss 5f
cwq9 q9 vss 5f
cwq10 q10 vss 5f
cwq11 q11 vss 5f
cwq12 q12 vss 5f
cwq13 q13 vss 5f
cwq14 q14 vss 5f
cwq15 q15 vss 5f
cwq16 q16 vss 5f
cwq17 q17 vss 5f
cwq18 q18 vss 5f
cwq19 q19 vss 5f
cwq20 q20 vss 5f
cwq21 q21 vss 5f
cwq22 q22 vss 5f
cwq23 q23 vss 5f
cwq24 q24 vss 5f
cwq25 q25 vss 5f
cwq26 q26 vss 5f
cwq27 q27 vss 5f
cwq28 q28 vss 5f
cwq29 q29 vss 5f
cwq30 q30 vss 5f
cwq31 q31 vss 5f
cwe0 e0 vss 5f
cwe1 e1 vss 5f
cwe2 e2 vss 5f
cwe3 e3 vss 5f
cwclk312 clk312 vss 5f

.ends capture
