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

The driver inverts, so the chain samples on the falling edge of clk1g25. That is deliberate. In the lane the data change 217 to 302 ps after the rising edge, and the driver's own delay is 135 to 260 ps over the corners, so with a non-inverting driver the flops' clock edge would fall among the data edges. From the falling edge the chain's clock rises 535 to 660 ps after the rising edge, in the open part of the eye. The chain stores the same groups as a rising-edge capture without driver delay would, each sampled 400 ps later.

The counter runs on the rising edge of clk1g25. So count1, and with it the word register's clock, rises about half a clock away from the chain's own edges, and the chain's outputs are stable for several hundred ps on either side of each load.

## Timing

The capture bench prints the time between each change at a flop's D input and the next clock edge at its clock net (setup side), and between each clock edge and the next change (hold side), measured at vddl/2 on the schematic with the worst of all flops of a kind. The table comes from Gear runs at a 20 ps step of the bench before its present setting, because that setting at 40 ps moved the edges by up to 47 ps. A 20 ps Gear run is itself within 14 ps of a 10 ps run, over the first 10 ns at tt and over the whole run at slow, where the 10 ps run reads the chain's setup and hold sides as 292 and 360 ps. The present deck at half its step (trapezoidal rule, 20 ps) reads every figure of the table within 5 ps (see Simulation cost).

| Corner | Chain clock delay | Chain setup / hold side | Word register setup / hold side | q, e to clk312 setup / hold side |
| --- | --- | --- | --- | --- |
| tt | 184 ps | 244 / 401 ps | 515 / 277 ps | 1317 / 1872 ps |
| slow | 252 ps | 296 / 357 ps | 583 / 207 ps | 1212 / 1976 ps |
| fast | 135 ps | 199 / 438 ps | 475 / 322 ps | 1398 / 1792 ps |

The kit's Liberty asks of sg13g2_dfrbpq_1 a setup time of 0.11 ns and a hold time of -0.06 ns at its typical corner (1.2 V, 25 C), 0.08 and -0.04 ns at its fast corner (1.32 V, -40 C) and 0.40 and -0.28 ns at its slow corner (1.08 V, 125 C). Against the nearest of them the chain has these margins:

| Corner | Liberty corner | Chain setup side against Liberty setup | Chain hold side against Liberty hold |
| --- | --- | --- | --- |
| tt | typical | 244 - 110 = 134 ps | 401 + 60 = 461 ps |
| slow | slow (1.08 V) | 296 - 400 = -104 ps | 357 + 280 = 637 ps |
| fast | fast | 199 - 80 = 119 ps | 438 + 40 = 478 ps |

At slow the chain's setup side is 104 ps short of the Liberty's 1.08 V figure (108 ps in the 10 ps run), against 51 ps with the old window, because the latest data now come 330 ps after the clock edge instead of 260 ps. The project's slow corner runs at 1.14 V, and the bench captures every word there, but the setup side at slow is the thinnest margin of the stage. Delaying the chain's clock by about 100 ps at slow, with two more inverters ahead of the inv_16, would balance it, because the hold side has over 600 ps to spare. The word register's sides would move by the same amount, to about 480 ps on the setup side and 310 ps on the hold side at slow, so its clock could stay. This has not been done.

For the logic, q and e change once per word, 1.79 to 1.80 ns at fast, 1.87 to 1.88 ns at tt and 1.98 to 1.99 ns at slow after the rising edge of clk312. Its first flops see 1.21 ns or more on the setup side and 1.79 ns or more on the hold side at every corner. The logic's clock tree may therefore add up to about 1.5 ns of insertion delay before the hold side runs out. The logic's flow can take these as input delays on clk312 (1.79 ns minimum and 1.99 ns maximum over the three corners).

## Testbench

The testbench drives the stage through ten cml2cmos converters, so every input edge has the converter's own slope and source impedance at the corner. The clock converter takes a 1.25 GHz CML clock at load level (300 mV a side behind 50 ohm), as the second divider's master collectors drive it in the slice. The data converters take load-level CML, PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Every edge of the clock and the data is a tanh step as fast from 20 to 80 % as a 25 ps ramp (15 ps), written as a B source of time, so the sources set no breakpoints (see Simulation cost). Bit i of group g crosses its middle 190 ps after the CML clock edge when g + i is even and 330 ps after it when odd, so every bit meets both ends of the window. Each q and e is loaded with 13 fF (an sg13g2 scan flop's D input, 2.8 fF, rounded up, and a 10 fF route estimate) and clk312 with 125 fF (36 flop clocks at 2.9 fF and a 20 fF route estimate).

The window covers what the lane prints in the last CI sign-off, 216.7 to 241.8 ps after the clk1g25 rise at tt and fast and 224.0 to 302.3 ps at slow, with 26.7 ps to spare below the earliest change (fast) and 27.7 ps beyond the latest (slow). We use one window at every corner rather than one per corner. The deck is the same at every corner, and a window that spans all of them also tries the slow corner's late data at fast, where the chain's clock comes earliest, and the early data at slow, where it comes latest. The margins are set at the sources. At the converter outputs the bench's own skews spread further (table below), because the data converters add their own delay spread.

The run lasts 56.4 ns, which leaves 16 words at every corner (see Simulation cost). From 6 ns on, the post script (kakrx/capture.py) decides q and e at every rising clk312 crossing and compares the words with the sent groups. It searches only the group offset of the first word, so a word with its bits or groups in the wrong order, or with e0 to e3 reversed, never matches. Its tests cover those cases, a known answer, and missing or garbled input, and they read the generated clock and data sources back for their edges and levels.

| Corner | Max step | Errors | Words | Skew early / late | clk1g25 rise / fall, high | Flop clocks rise / fall, high | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 40 ps | 0 | 16 | 194 / 328 ps | 63 / 67 ps, 1.2165 V | 71 / 59 ps, 1.2110 V | 2.967 mW |
| slow | 40 ps | 0 | 16 | 191 / 324 ps | 84 / 91 ps, 1.1511 V | 89 / 73 ps, 1.1602 V | 2.632 mW |
| fast | 40 ps | 0 | 16 | 191 / 332 ps | 57 / 57 ps, 1.2743 V | 58 / 53 ps, 1.2696 V | 3.387 mW |
| tt | 20 ps | 0 | 16 | 188 / 337 ps | 55 / 62 ps, 1.2192 V | 63 / 50 ps, 1.2237 V | 2.968 mW |
| slow | 20 ps | 0 | 16 | 184 / 333 ps | 75 / 86 ps, 1.1530 V | 83 / 69 ps, 1.1620 V | 2.617 mW |
| fast | 20 ps | 0 | 16 | 186 / 341 ps | 44 / 49 ps, 1.2760 V | 47 / 41 ps, 1.2825 V | 3.378 mW |

The table's runs drove the clock converter at clock level, through bench emitter followers, as the second divider's followers did then. With the clock at load level the 40 ps runs find the same words, 16 a corner with no error, with skews of 194.9 / 328.8 ps at tt, 192.0 / 325.1 ps at slow and 191.5 / 332.6 ps at fast and the same clock edges within 1 ps (`signoff sim signoff/kakrx.toml capture --corner tt`, `slow`, `fast`, 141.7, 139.3 and 169.5 CPU s on a shared machine).

Rise and fall times are 20 to 80 % of vddl, the slowest edge of the run. The high level is the lowest peak of any cycle. At slow clk1g25 rises in 75 ps and reaches 1.153 V in the 20 ps run, against 211 ps and under 0.95 V with nine flops in the first lane. The 40 ps rows are the sign-off setting (trapezoidal rule, reltol 1e-2). They find the same words as the 20 ps rows, from the same first group, and their skews read up to 9 ps wider, their rise and fall times up to 13 ps longer and their setup and hold sides differ by up to 17 ps (half-step check under Simulation cost).

### Late data at slow in the lane

The late end of the lane's window at slow, 302.3 ps, is not a steady skew. It is d4 falling at 6.115 ns, after the first rising clk1g25 edge that the lane judges (5.813 ns, its judging starts at 5 ns). In the same cycle err follows at 293.1 ps and d0, d1, d3 and d6 at 280.6 to 282.2 ps, in the next cycle the latest is 254.1 ps, and from the fifth cycle (8.978 ns) to the end of the run every change lies within 224.0 to 234.2 ps. d4 is the second output of the even 1.25 GHz demux (be2 of dm2e0). Like every data bit and the retimed error bit it is clocked by the Q phase of the second divider (c1q), while clk1g25 comes from its I phase (c1i) through the clock converter.

The cause is the converters' start-up at slow. The divider's c1i toggles from 1.28 ns, but every converter output rises at about 1.33 ns and stays high, until 4.43 ns for the first data lines and 5.52 ns for clk1g25. At the first judged edge the clock converter's delay from c1i is 530 ps, and it settles to 492 ps by 10 ns, while d4 follows its c1q crossing by 213 ps against 105 ps later on. The clk1g25 period reads 789, 787 and 793 ps over the first judged cycles and stays within 1 ps of 800 ps from 9.8 ns on. At tt the same start shows less: the first two judged cycles read 238.9 and 238.5 ps, and every later one 223.6 to 233.0 ps. The bench window still covers the printed 302.3 ps with its margin, because the lane prints it.

## Simulation cost

Almost all of the bench's time is Newton iterations of the capture stage. The profile below is the tt run of the CI sign-off before the present setting (Gear, reltol 3e-3, 40 ps, 59.6 ns), with the cost of each part measured in short decks of the same circuit.

| Part | tt | Note |
| --- | --- | --- |
| reading and expanding the netlist | 9 s | every kit MOSFET instance carries its own copy of the model cards (335,795 lines) |
| operating point | 241 iterations | 479 at slow, 3298 at fast (about 100 s), see below |
| transient | 10,587 iterations | 1637 accepted and 333 rejected points, 6.5 iterations an accepted point |
| one iteration | 32 ms | 29 ms of it device loads, 1.5 ms factor and solve |
| converters' share of a load | 2 ms | the ten converters alone, inputs held still |
| tanh B sources' share | 0.06 ms | the ten sources alone, 0.2 % |

So about 27 ms of every iteration is the 2388 PSP transistors of the capture stage, and the cost is their count times the iterations. The sources are cheap, and the flops' models are the kit's own. With the sources held still that deck still took 2.9 iterations a point at the 40 ps step, 832 in 10 ns, and edges added about 60 iterations to every 800 ps clock cycle.

The operating point at fast failed direct Newton and both gmin steppings, and source stepping took 3298 iterations. The bench now gives .nodeset hints for the converters' analog nodes (failure note on the fast operating point), and the operating point took 245, 374 and 254 iterations at tt, slow and fast under the old tolerances and takes 215, 473 and 245 under the present ones.

The bench integrates with the trapezoidal rule at a 40 ps maximum step, with reltol 1e-2, vntol 1 mV and abstol 10 nA, and stops at 56.4 ns. Under Gear at the same step the edges came out up to 47 ps late, because nearly every step sits at the maximum and Gear integrates straight through the 15 to 80 ps edges (failure note on the step accuracy). The trapezoidal rule has the smaller error at a given step and needs fewer Newton iterations a point here. The looser tolerances end Newton sooner, and at reltol 1e-2 no time point is rejected, which keeps the trapezoidal rule's ringing to 49 mV or less, next to the rails (failure note on the trapezoidal ringing). The first 10 ns of the tt deck, started from its operating point and compared over 6.1 to 9.9 ns with the Gear deck at a 10 ps step, give:

| Method, maximum step, tolerances | Time points (rejected) | Transient iterations in 10 ns | Worst edge shift | clk1g25 shift |
| --- | --- | --- | --- | --- |
| Gear, 10 ps, reltol 3e-3 | 1008 (0) | 3784 | reference | reference |
| Gear, 40 ps, reltol 3e-3 (old setting) | 279 (48) | 1730 | 35.1 ps | 19.1 ps |
| trapezoidal, 20 ps, reltol 3e-3 | 508 (0) | 2247 | 2.1 ps | 1.5 ps |
| trapezoidal, 40 ps, reltol 3e-3 | 261 (5) | 1479 | 31.5 ps | 14.7 ps |
| trapezoidal, 40 ps, reltol 3e-3, vntol 1 mV, abstol 10 nA | 261 (5) | 1325 | 23.0 ps | 12.0 ps |
| trapezoidal, 40 ps, reltol 1e-2 | 259 (0) | 1413 | 26.0 ps | 4.4 ps |
| trapezoidal, 40 ps, reltol 1e-2, vntol 1 mV, abstol 10 nA (sign-off) | 259 (0) | 1276 | 26.3 ps | 4.6 ps |
| the same with xmu 0.4 | 259 (0) | 1338 | 9.9 ps | 3.2 ps |
| trapezoidal, 40 ps, reltol 2e-2, vntol 3 mV, abstol 100 nA | 259 (0) | 1215 | 27.8 ps | 4.7 ps |
| trapezoidal, 50 ps, reltol 3e-3 | 215 (10) | 1359 | 47.7 ps | 17.2 ps |
| trapezoidal, 50 ps, reltol 3e-3, vntol 1 mV, abstol 10 nA | 215 (11) | 1255 | 39.0 ps | 17.6 ps |

In the same 10 ns at fast the sign-off setting takes 1490 transient iterations and the reltol 2e-2 row 1415. `.option bypass=1` left the Gear deck's iterations unchanged. The Gear rows of the old study, started from uic, are in the failure note on the step accuracy.

The run stops at 56.4 ns instead of 59.6 ns. Judging still starts at 6 ns. At all three corners the first judged word holds groups 1 to 4, and the clk312 edge before it (3.5 to 3.9 ns) carries a word that begins before the first sent group, so the start-up cannot be shortened without moving the stimulus. The 16th judged clk312 edge comes at 54.84 ns at tt, 55.11 ns at slow and 54.67 ns at fast, and the check keeps the last 0.8 ns of the run clear, so slow has 0.49 ns to spare. The counter's phase is set by the operating point and is the same at the three corners. A counter that started one cycle later would leave 15 words, and the words row would fail.

### Half-step check

Each corner of the present deck was run again with only the maximum step halved (`tran 10p 56.4n 0 20p`). All six runs find 16 words with no error from the same first group (1). The edge shifts are `kakrx.capture.edge_shift` between the two runs of a corner over 6 to 55.6 ns, which matches every vddl/2 crossing of the saved nodes and fails if their counts or directions differ.

| Figure | tt 40 / 20 ps | slow 40 / 20 ps | fast 40 / 20 ps | Largest difference |
| --- | --- | --- | --- | --- |
| skew early | 194.3 / 187.5 ps | 190.8 / 184.4 ps | 190.9 / 185.5 ps | 6.8 ps |
| skew late | 328.2 / 336.7 ps | 323.9 / 332.6 ps | 332.0 / 341.2 ps | 9.2 ps |
| clk1g25 rise / fall | 63.3 / 66.9, 54.9 / 61.6 ps | 84.4 / 91.2, 75.1 / 86.0 ps | 56.5 / 56.9, 43.5 / 48.5 ps | 13.0 ps |
| clk1g25 high | 1.2165 / 1.2192 V | 1.1511 / 1.1530 V | 1.2743 / 1.2760 V | 2.7 mV |
| flop clocks rise / fall | 71.1 / 58.5, 63.1 / 50.3 ps | 88.9 / 73.1, 82.6 / 68.5 ps | 57.5 / 52.9, 46.8 / 40.8 ps | 12.1 ps |
| flop clocks high | 1.2110 / 1.2237 V | 1.1602 / 1.1620 V | 1.2696 / 1.2825 V | 12.9 mV |
| chain clock delay | 189.1 / 180.9 ps | 253.3 / 249.1 ps | 135.5 / 132.2 ps | 8.2 ps |
| chain setup / hold side | 261.9 / 404.4, 245.3 / 405.5 ps | 303.9 / 362.9, 292.6 / 358.9 ps | 215.3 / 443.6, 202.2 / 442.2 ps | 16.6 ps |
| word register setup / hold side | 513.8 / 280.1, 513.4 / 277.3 ps | 583.2 / 209.6, 581.1 / 208.5 ps | 474.8 / 314.8, 473.2 / 323.3 ps | 8.5 ps |
| q, e to clk312 setup / hold side | 1314.9 / 1876.1, 1319.2 / 1868.6 ps | 1212.8 / 1977.0, 1213.5 / 1972.8 ps | 1397.3 / 1802.3, 1402.9 / 1792.2 ps | 10.1 ps |
| power | 2.967 / 2.968 mW | 2.632 / 2.617 mW | 3.387 / 3.378 mW | 0.6 % |
| worst edge shift | 24.4 ps (q5) | 16.9 ps (q4) | 35.2 ps (e3) | |
| clk1g25 edge shift | 3.2 ps | 3.9 ps | 4.8 ps | |

Under the old setting the same check moved the edges by up to 46.9 ps, those of clk1g25 by 14 to 23 ps, the skews by up to 18 ps and the clock edges' rise and fall by up to 20 ps. The present setting moves clk1g25 by 5 ps or less. Its worst shifts are the falling edges of q and e, which fall within about 50 ps at fast and come out 30 to 35 ps late at the 40 ps step, more than 1.2 ns away from any rising clk312 edge. The 20 ps runs of the present deck read every figure of the Timing table within 5 ps, and the chain's sides at slow within 1.1 ps of the Gear run at 10 ps.

### Cost

| Corner | Old deck: iterations (operating point), CPU | Present deck: iterations (operating point), CPU | Half step: iterations, CPU |
| --- | --- | --- | --- |
| tt | 10,838 (245), 210.0 and 230.5 s | 7620 (215), 150.1 and 170.8 s | 11,469, 234.2 s |
| slow | 8894 (374), 139.6 s | 7242 (473), 115.3 s | 10,734, 186.7 s |
| fast | 13,863 (254), 275.3 and 262.6 s | 8885 (245), 159.4 and 159.9 s | 12,850, 247.4 s |

The old deck is the bench before this setting (Gear, reltol 3e-3, 40 ps, 59.6 ns) with the CPU line added, and both decks of a corner ran side by side on this machine while two to five more ngspice processes ran beside them. CPU is the ngspice process's own user and system time (failure note on the wall clock), and every run prints it as cpu_s with its Newton iterations as iterations. tt and fast were run as two pairs at different times, and each cell lists the two pairs in the same order. The load changed between the pairs, so an iteration cost 16 to 22 ms. The iterations fall by 30 % at tt, 19 % at slow and 36 % at fast, and the operating point at slow takes 99 more of them under the looser tolerances.

The 150 s aimed at a corner is met at slow (115.3 s) and missed at fast (159.4 and 159.9 s). At tt the present deck took 150.1 s on the quieter machine and 170.8 s on the busier one. At about 18 ms an iteration the aim leaves room for about 7700 iterations after the 11 s of reading and expanding the netlist, and fast takes 8885, with 6.1 transient iterations for each of its 1419 time points. Three tries toward the aim were measured:

| Try | tt: iterations, CPU | slow | fast | Taken |
| --- | --- | --- | --- | --- |
| trapezoidal, 40 ps, reltol 1e-2, vntol 1 mV, abstol 10 nA, 56.4 ns (present setting) | 7620, 150.1 s | 7242, 115.3 s | 8885, 159.4 s | yes |
| the same with reltol 2e-2, vntol 3 mV, abstol 100 nA | 7251, 129.3 s | not run | 8434, 151.0 s | no |
| trapezoidal, 50 ps, reltol 3e-3, vntol 1 mV, abstol 10 nA | 1255 in the first 10 ns against 1325 at 40 ps | not run | not run | no |

The second try ran after the pairs, beside one old deck or alone, so its iterations compare better than its CPU. It finds the same 16 words, and at fast its figures lie within 0.6 ps and 0.1 % of the present run's. It saves 5 % of the iterations, which still leaves fast above the aim, and it stops Newton at a 2 % change on nodes that carry 300 mV CML swings, so it was not taken. The 50 ps step saves 5 % of the iterations and moves the edges by 39 ps, those of clk1g25 by 18 ps, so it was not taken either.

## Power

The stage's vddl power, averaged over whole words in the testbench, is 2.97 mW at tt at half the bench's step (2.47 mA, or 0.30 pJ/bit), against a budget of 3 mA. For the lane's energy, `kakrx.capture.capture_power_w(header, netlist, folder, time, outputs, vddl, words)` drives the cell with the lane's own d0 to d7, err and clk1g25 waveforms and returns the vddl power averaged over the last words * 4 whole clock cycles of the waveforms (the lane asks for one word). The waveforms are replayed as B sources of time, which set no breakpoints, from two clock cycles before the averaged cycles to 50 ps after them. The replay runs on KLU with reltol=3e-3, a 40 ps maximum step and no direct Newton attempt at the operating point, which always ended in gmin stepping. It counts the stage's own supply only, because the converters' supply is in the lane's already. The kit cells are included from the PDK only when the netlist does not carry them.

| Replay of one tt lane run's waveforms | Simulated | Time points (rejected) | Newton iterations | CPU | Power |
| --- | --- | --- | --- | --- | --- |
| old: PWL sources, default settings | 6.39 ns | 2062 accepted | not recorded | 195 s | 3.009 mW |
| B sources, otherwise the same | 6.39 ns | 356 (54) | 1930 | 57 s | 3.010 mW |
| sign-off setting | 4.85 ns | 142 (27) | 1000 | 30 to 40 s | 3.081 mW |
| half the step (20 ps) | 4.85 ns | 251 | 1211 | 42 s | 3.043 mW |
| default reltol, 10 ps | 4.85 ns | 492 | 2067 | 63 s | 3.031 mW |

The sign-off setting reads 1.2 % above the run at half its step and 1.7 % above the tightest run, within the 2 % allowed. The old replay averaged the four cycles one clock cycle earlier in the same waveforms. Inside the lane bench at tt the replay took 40.2 CPU s in the -28 dB run and 30.0 s in the -22 dB run, and the lane printed energy_capture_pj = 0.308 and 0.309. About 13 s of each replay is ngspice reading and expanding the kit's models for 2388 transistors, which no setting changes.

## Runs

Every figure above comes from the schematic. The 40 ps rows of the Testbench table and of the half-step check are `signoff sim signoff/kakrx.toml capture --corner C -j 1` at tt, slow and fast (one sample, no mismatch) on the present deck, and the 20 ps rows are the decks those runs wrote with only the maximum step halved, run by hand with ngspice. In the cost table each present run is paired with the deck that the same command wrote before this setting (Gear, reltol 3e-3, 59.6 ns), with the CPU line added and run by hand beside it. The Timing table and the 10 ps run at slow come from Gear runs of that older deck at 20 and 10 ps, run by hand. The 10 ns decks of the setting study are the older tt and fast decks cut at 10 ns, started from their operating point and changed only as their rows say. The Gear study in the failure notes used the tt deck of the CI sign-off before it, cut at 10 ns and started from uic, and the operating-point tries are the fast deck stopped after its first 20 ps. The lane's skews and their cause come from the lane logs and waveforms of the same CI sign-off (-28 dB runs at tt, slow and fast, and the -22 dB runs for the printed extremes). The replay figures come from `kakrx.lane.capture_stage_power` called by a short script on the folder of one `signoff sim signoff/kakrx.toml lane --corner tt -j 1` run, and from the deck it wrote with only the settings changed, and the lane figures from one more lane run at tt after that change. The replay was not run at slow or fast. At slow-cold and fast-hot only the bench's operating point was run (the slow and fast decks at -40 and 125 C, stopped after 20 ps), and it took 317 and 342 iterations. The stage was not simulated further there, and nothing of it is drawn.
