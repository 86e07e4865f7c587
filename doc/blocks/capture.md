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

The capture bench prints the time between each change at a flop's D input and the next clock edge at its clock net (setup side), and between each clock edge and the next change (hold side), measured at vddl/2 on the schematic with the worst of all flops of a kind. The table comes from runs of the bench at half its maximum step (20 ps, see Simulation cost), because the sign-off runs at 40 ps interpolate the crossings between coarser points.

| Corner | Chain clock delay | Chain setup / hold side | Word register setup / hold side | q, e to clk312 setup / hold side |
| --- | --- | --- | --- | --- |
| tt | 184 ps | 314 / 359 ps | 513 / 280 ps | 1317 / 1872 ps |
| slow | 252 ps | 349 / 325 ps | 585 / 206 ps | 1212 / 1976 ps |
| fast | 135 ps | 272 / 399 ps | 474 / 322 ps | 1401 / 1793 ps |

The kit's Liberty asks of sg13g2_dfrbpq_1 a setup time of 0.11 ns and a hold time of -0.06 ns at its typical corner (1.2 V, 25 C), 0.08 and -0.04 ns at its fast corner (1.32 V, -40 C) and 0.40 and -0.28 ns at its slow corner (1.08 V, 125 C). Every figure above clears the typical and fast values by 180 ps or more. At slow the chain's setup side (349 ps) is 51 ps short of the Liberty's 1.08 V figure, while the project's slow corner runs at 1.14 V and the bench captures every word there. The setup side at slow is the thinnest margin of the stage. Delaying the chain's clock by about 100 ps at slow would balance it, because the hold side has more than 500 ps to spare, and the word register's clock would have to move with it. This has not been done.

For the logic, q and e change once per word, 1.79 to 1.80 ns after the rising edge of clk312 at fast, 1.87 to 1.88 ns at tt and 1.98 to 1.99 ns at slow. Its first flops see 1.2 ns or more on the setup side and 1.8 ns or more on the hold side at every corner. The logic's clock tree may therefore add up to about 1.5 ns of insertion delay before the hold side runs out. The logic's flow can take these as input delays on clk312 (1.79 ns minimum and 1.99 ns maximum over the three corners).

## Testbench

The testbench drives the stage through ten cml2cmos converters, so every input edge has the converter's own slope and source impedance at the corner. The clock converter takes a 1.25 GHz CML clock at clock level (300 mV a side behind 50 ohm, then bench emitter followers at 0.5 mA, as the second divider drives it). The data converters take load-level CML, PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Every edge of the clock and the data is a tanh step as fast from 20 to 80 % as a 25 ps ramp (15 ps), written as a B source of time, so the sources set no breakpoints (see Simulation cost). Bit i of group g crosses its middle 150 ps after the CML clock edge when g + i is even and 260 ps after it when odd, so every bit meets both extremes. The lane prints 191 to 203 ps at tt, which leaves 41 ps of margin on the early side and 57 ps on the late side. At the converter outputs the skews read 146 to 153 ps early and 274 to 279 ps late at half the bench's step, because the data converters add their own spread. Each q and e is loaded with 13 fF (an sg13g2 scan flop's D input, 2.8 fF, rounded up, and a 10 fF route estimate) and clk312 with 125 fF (36 flop clocks at 2.9 fF and a 20 fF route estimate).

The run lasts 59.6 ns. From 6 ns on, the post script (kakrx/capture.py) decides q and e at every rising clk312 crossing and compares the words with the sent groups. It searches only the group offset of the first word, so a word with its bits or groups in the wrong order, or with e0 to e3 reversed, never matches. Its tests cover those cases, a known answer, and missing or garbled input, and they read the generated clock and data sources back for their edges and levels.

| Corner | Max step | Errors | Words | Skew early / late | clk1g25 rise / fall, high | Flop clocks rise / fall, high | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 40 ps | 0 | 17 | 130 / 289 ps | 76 / 78 ps, 1.214 V | 81 / 67 ps, 1.207 V | 3.01 mW |
| slow | 40 ps | 0 | 17 | 134 / 288 ps | 102 / 100 ps, 1.141 V | 99 / 84 ps, 1.152 V | 2.64 mW |
| fast | 40 ps | 0 | 17 | 135 / 294 ps | 64 / 67 ps, 1.270 V | 66 / 60 ps, 1.268 V | 3.44 mW |
| tt | 20 ps | 0 | 17 | 147 / 274 ps | 60 / 65 ps, 1.217 V | 67 / 54 ps, 1.217 V | 2.99 mW |
| slow | 20 ps | 0 | 17 | 153 / 279 ps | 84 / 89 ps, 1.149 V | 86 / 71 ps, 1.160 V | 2.62 mW |
| fast | 20 ps | 0 | 17 | 146 / 275 ps | 48 / 53 ps, 1.274 V | 52 / 45 ps, 1.273 V | 3.43 mW |

Rise and fall times are 20 to 80 % of vddl, the slowest edge of the run. The high level is the lowest peak of any cycle. At slow clk1g25 rises in 84 ps and reaches 1.149 V, against 211 ps and under 0.95 V with nine flops in the first lane. The 40 ps rows are the sign-off setting. They find the same errors and words as the 20 ps rows, but their crossings are interpolated over fewer points, so they read skews up to 20 ps wider, rise times up to 18 ps slower, setup and hold sides up to 33 ps shorter (the word register's hold side at slow, 173 against 206 ps) and power up to 0.7 % higher.

## Simulation cost

Almost all of the bench's time is device evaluation. Each Newton iteration loads the stage's 2388 PSP transistors and the converters, about 25 ms, and the count of iterations is what a setting can change. The old deck had PULSE and PWL sources, which put eight breakpoints in every clock cycle, and ran at the 20 ps maximum step that `tran 20p` implies, with the default tolerances. The bench now has breakpoint-free B sources with tanh edges and runs on KLU with reltol=3e-3 and a 40 ps maximum step. The failure notes on the capture bench's cost and on its straight-ramp B sources give the steps in between.

| Run | Time points (rejected) | Newton iterations | CPU |
| --- | --- | --- | --- |
| tt, old deck | 5010 (366) | 21,842 | 624 s |
| tt, sign-off setting | 1625 (277) | 10,536 | 299 s |
| slow, sign-off setting | 1517 (23) | 8887 | 305 s |
| fast, sign-off setting | 1811 (436) | 14,626 | 510 s |
| tt, half the step (20 ps) | 2989 (1) | 13,670 | 429 s |
| slow, half the step | 2988 (0) | 13,469 | 435 s |
| fast, half the step | 2997 (25) | 16,342 | 508 s |

The CPU column is user time of the run on a machine shared with seven other ngspice runs, which made every iteration 20 to 40 % dearer than on an idle one. The last CI sign-off spent 648, 578 and 818 s of ngspice time on the old deck at tt, slow and fast. At tt the sign-off setting takes 48 % of the old deck's iterations, and at slow 66 % of those at half its step, but at fast 89 %: with its sharper edges the 40 ps run has 436 steps rejected for truncation error and 8 iterations a point, and its operating point took 1011 iterations on KLU against 133 at tt. A 30 ps step at fast took 15,033 iterations, no fewer. The 150 s aimed at a corner is not met. It would need about 6000 iterations, and neither a looser reltol (1e-2) nor trapezoidal integration saved more than 16 % in a 10 ns deck.

## Power

The stage's vddl power, averaged over whole words in the testbench, is 2.99 mW at tt at half the bench's step (2.49 mA, or 0.30 pJ/bit), against a budget of 3 mA. For the lane's energy, `kakrx.capture.capture_power_w(header, netlist, folder, time, outputs, vddl, words)` drives the cell with the lane's own d0 to d7, err and clk1g25 waveforms and returns the vddl power averaged over the last words * 4 whole clock cycles of the waveforms (the lane asks for one word). The waveforms are replayed as B sources of time, which set no breakpoints, from two clock cycles before the averaged cycles to 50 ps after them. The replay runs on KLU with reltol=3e-3, a 40 ps maximum step and no direct Newton attempt at the operating point, which always ended in gmin stepping. It counts the stage's own supply only, because the converters' supply is in the lane's already. The kit cells are included from the PDK only when the netlist does not carry them.

| Replay of one tt lane run's waveforms | Simulated | Time points (rejected) | Newton iterations | CPU | Power |
| --- | --- | --- | --- | --- | --- |
| old: PWL sources, default settings | 6.39 ns | 2062 accepted | not recorded | 195 s | 3.009 mW |
| B sources, otherwise the same | 6.39 ns | 356 (54) | 1930 | 57 s | 3.010 mW |
| sign-off setting | 4.85 ns | 142 (27) | 1000 | 30 to 40 s | 3.081 mW |
| half the step (20 ps) | 4.85 ns | 251 | 1211 | 42 s | 3.043 mW |
| default reltol, 10 ps | 4.85 ns | 492 | 2067 | 63 s | 3.031 mW |

The sign-off setting reads 1.2 % above the run at half its step and 1.7 % above the tightest run, within the 2 % allowed. The old replay averaged the four cycles one clock cycle earlier in the same waveforms. Inside the lane bench at tt the replay took 40.2 CPU s in the -28 dB run and 30.0 s in the -22 dB run, and the lane printed energy_capture_pj = 0.308 and 0.309. About 13 s of each replay is ngspice reading and expanding the kit's models for 2388 transistors, which no setting changes.

## Runs

Every figure above comes from the schematic. The 40 ps rows are `signoff sim signoff/kakrx.toml capture --corner C -j 1` at tt, slow and fast (one sample, no mismatch), the sign-off setting. The 20 ps rows are the same decks, copied from those runs with only the maximum step halved and run by hand. The old deck's tt figures are a `signoff sim` run of the bench before this change, and the 30 ps run at fast is the fast deck with its maximum step changed. The 10 ns comparisons in the failure notes are hand runs of the tt deck cut at 10 ns. The replay figures come from `kakrx.lane.capture_stage_power` called by a short script on the folder of one `signoff sim signoff/kakrx.toml lane --corner tt -j 1` run, and from the deck it wrote with only the settings changed, and the lane figures from one more lane run at tt after the change. The replay was not run at slow or fast. The stage was not run at slow-cold or fast-hot, and nothing of it is drawn.
