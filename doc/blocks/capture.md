# Capture stage

The capture stage turns the slice's eight data bits and its error bit, which change together once per 1.25 GHz clock, into a 32-bit word and four error bits that change once per 312.5 MHz clock, and gives the logic that clock as clk312. It is built from sg13g2_stdcell cells on vddl: 72 flops in the data path, two in the divider and five buffers and inverters.

Each input feeds a shift chain of four sg13g2_dfrbpq_1 on the 1.25 GHz clock, so stage 1 holds the newest of the last four groups and stage 4 the earliest. A two-bit Johnson counter divides the clock by four, and its output count1 clocks a word register of 36 more flops that copies all four stages at once. q0 to q7 take stage 4 (q0 is d0 of the earliest group), q24 to q31 take stage 1, and e0 to e3 take the error bits in the same order. clk312 is the counter flop's inverted output, buffered, so it rises 1.6 ns after every load.

All four states of the counter lie on its cycle, so it needs no reset and starts in any phase. Which received group lands in q0 is then decided at power-up. The logic finds the word alignment from the data, as it must anyway because the slice's own dividers also start in either phase. RESET_B of every flop is tied off through an sg13g2_tiehi.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| d0 ... d7 | in | data bits from the converters, d0 the earliest received; each loads one flop D (1.4 fF) and 5 fF of estimated wiring |
| err | in | retimed error bit, loaded like a data bit |
| clk1g25 | in | 1.25 GHz clock from its converter; loads one sg13g2_inv_2 (5.7 fF) and 5 fF of wiring |
| q0 ... q31 | out | word; q(8k+i) is d(i) of group k, group 0 the earliest |
| e0 ... e3 | out | error bits of groups 0 to 3 |
| clk312 | out | word clock, 50 % duty; q and e change 1.2 to 1.4 ns before its rising edge |
| vdd | | not used, kept for the project's port order |
| vddl, vss | | supply |

## Clock driver

In the first lane the converter drove the capture flops' clocks itself, and with nine flops it reached only 0.95 V at slow with a 211 ps rise. In this cell the converter drives a single inv_2. Three inverters at a fanout near 4 (inv_2, inv_8, inv_16) drive the chain's clock net, 36 flop clocks and an estimated 75 fF of wiring, about 175 fF in all. The inv_8 output also clocks the counter, and count1 drives the word register's clock net through a buf_16.

The driver inverts, so the chain samples on the falling edge of clk1g25. That is deliberate. The data change 150 to 280 ps after the rising edge, and the driver's own delay is 130 to 250 ps over the corners, so with a non-inverting driver the flops' clock edge would fall among the data edges. From the falling edge the chain's clock rises 530 to 650 ps after the rising edge, in the open part of the eye. The chain stores the same groups as a rising-edge capture without driver delay would, each sampled 400 ps later.

The counter runs on the rising edge of clk1g25. So count1, and with it the word register's clock, rises about half a clock away from the chain's own edges, and the chain's outputs are stable for several hundred ps on either side of each load.

## Timing

The capture bench prints the time between each change at a flop's D input and the next clock edge at its clock net (setup side), and between each clock edge and the next change (hold side), measured at vddl/2 on the schematic with the worst of all flops of a kind.

| Corner | Chain clock delay | Chain setup / hold side | Word register setup / hold side | q, e to clk312 setup / hold side |
| --- | --- | --- | --- | --- |
| tt | 183 ps | 312 / 364 ps | 516 / 275 ps | 1317 / 1870 ps |
| slow | 252 ps | 348 / 327 ps | 578 / 210 ps | 1212 / 1975 ps |
| fast | 132 ps | 269 / 404 ps | 475 / 318 ps | 1402 / 1794 ps |

The kit's Liberty asks of sg13g2_dfrbpq_1 a setup time of 0.11 ns and a hold time of -0.06 ns at its typical corner (1.2 V, 25 C), 0.08 and -0.04 ns at its fast corner (1.32 V, -40 C) and 0.40 and -0.28 ns at its slow corner (1.08 V, 125 C). Every figure above clears the typical and fast values by 180 ps or more. At slow the chain's setup side (348 ps) is 52 ps short of the Liberty's 1.08 V figure, while the project's slow corner runs at 1.14 V and the bench captures every word there. The setup side at slow is the thinnest margin of the stage. Delaying the chain's clock by about 100 ps at slow would balance it, because the hold side has more than 500 ps to spare, and the word register's clock would have to move with it. This has not been done.

For the logic, q and e change once per word, 1.79 to 1.80 ns after the rising edge of clk312 at fast, 1.87 to 1.88 ns at tt and 1.98 to 1.99 ns at slow. Its first flops see 1.2 ns or more on the setup side and 1.8 ns or more on the hold side at every corner. The logic's clock tree may therefore add up to about 1.5 ns of insertion delay before the hold side runs out. The logic's flow can take these as input delays on clk312 (1.79 ns minimum and 1.99 ns maximum over the three corners).

## Testbench

The testbench drives the stage through ten cml2cmos converters, so every input edge has the converter's own slope and source impedance at the corner. The clock converter takes a 1.25 GHz CML clock at clock level (300 mV a side behind 50 ohm with 25 ps edges, then bench emitter followers at 0.5 mA, as the second divider drives it). The data converters take load-level CML from PWL sources: PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Bit i of group g changes 150 ps after the CML clock edge when g + i is even and 260 ps after it when odd, so every bit meets both extremes. The lane prints 191 to 203 ps at tt, which leaves 41 ps of margin on the early side and 57 ps on the late side. At the converter outputs the skews read 147 to 155 ps early and 273 to 280 ps late, because the data converters add their own spread. Each q and e is loaded with 13 fF (an sg13g2 scan flop's D input, 2.8 fF, rounded up, and a 10 fF route estimate) and clk312 with 125 fF (36 flop clocks at 2.9 fF and a 20 fF route estimate).

The run lasts 59.6 ns. From 6 ns on, the post script (kakrx/capture.py) decides q and e at every rising clk312 crossing and compares the words with the sent groups. It searches only the group offset of the first word, so a word with its bits or groups in the wrong order, or with e0 to e3 reversed, never matches. Its tests cover those cases, a known answer, and missing or garbled input.

| Corner | Errors | Words | Skew early / late | clk1g25 rise / fall, high | Flop clocks rise / fall, high | Power | ngspice time |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 17 | 151 / 273 ps | 55 / 63 ps, 1.218 V | 66 / 52 ps, 1.225 V | 2.95 mW | 606 s |
| slow | 0 | 17 | 155 / 280 ps | 82 / 88 ps, 1.150 V | 83 / 70 ps, 1.161 V | 2.63 mW | 588 s |
| fast | 0 | 17 | 147 / 274 ps | 48 / 52 ps, 1.274 V | 47 / 40 ps, 1.284 V | 3.39 mW | 779 s |

Rise and fall times are 20 to 80 % of vddl, the slowest edge of the run. The high level is the lowest peak of any cycle. At slow clk1g25 now rises in 82 ps and reaches 1.150 V, against 211 ps and under 0.95 V with nine flops in the first lane. The ngspice time is the simulator's own elapsed time for the run, one thread on a shared machine, and it is four to five times the 150 s aimed at. Almost all of it is the evaluation of the stage's 2,388 transistors at some 80 time points a nanosecond, and 16 compared words need at least 51 ns of simulated time.

## Power

The stage's vddl power, averaged over whole words in the testbench, is 2.95 mW at tt (2.46 mA, or 0.30 pJ/bit), against a budget of 3 mA. For the lane's energy, `kakrx.capture.capture_power_w(header, netlist, folder, time, outputs, vddl)` drives the cell with the lane's own d0 to d7, err and clk1g25 waveforms replayed as PWL sources over the last two words and returns the vddl power averaged over eight whole clock cycles. It counts the stage's own supply only, because the converters' supply is in the lane's already.

## Runs

Every figure above comes from the schematic, through `signoff sim signoff/kakrx.toml capture --corner C -j 1` at tt, slow and fast (one sample, no mismatch). The power function was run once by hand on the slow testbench's own converter waveforms, where it gave 2.61 mW against the testbench's 2.63 mW, and took about 240 CPU s. Most of that goes into the breakpoints of the replayed waveforms. It has not yet been run inside the lane. The stage was not run at slow-cold or fast-hot, and nothing of it is drawn.
