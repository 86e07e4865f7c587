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

The capture bench prints the time between each change at a flop's D input and the next clock edge at its clock net (setup side), and between each clock edge and the next change (hold side), measured at vddl/2 on the schematic with the worst of all flops of a kind. The table comes from runs at half the sign-off step (20 ps), because the sign-off runs at 40 ps move the edges by up to 47 ps (see Simulation cost). A 20 ps run is itself within 14 ps of a 10 ps run, over the first 10 ns at tt and over the whole run at slow, where the 10 ps run reads the chain's setup and hold sides as 292 and 360 ps.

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

The testbench drives the stage through ten cml2cmos converters, so every input edge has the converter's own slope and source impedance at the corner. The clock converter takes a 1.25 GHz CML clock at clock level (300 mV a side behind 50 ohm, then bench emitter followers at 0.5 mA, as the second divider drives it). The data converters take load-level CML, PRBS7 in groups of eight (d0 earliest) and PRBS9 on err. Every edge of the clock and the data is a tanh step as fast from 20 to 80 % as a 25 ps ramp (15 ps), written as a B source of time, so the sources set no breakpoints (see Simulation cost). Bit i of group g crosses its middle 190 ps after the CML clock edge when g + i is even and 330 ps after it when odd, so every bit meets both ends of the window. Each q and e is loaded with 13 fF (an sg13g2 scan flop's D input, 2.8 fF, rounded up, and a 10 fF route estimate) and clk312 with 125 fF (36 flop clocks at 2.9 fF and a 20 fF route estimate).

The window covers what the lane prints in the last CI sign-off, 216.7 to 241.8 ps after the clk1g25 rise at tt and fast and 224.0 to 302.3 ps at slow, with 26.7 ps to spare below the earliest change (fast) and 27.7 ps beyond the latest (slow). We use one window at every corner rather than one per corner. The deck is the same at every corner, and a window that spans all of them also tries the slow corner's late data at fast, where the chain's clock comes earliest, and the early data at slow, where it comes latest. The margins are set at the sources. At the converter outputs the bench's own skews spread further (table below), because the data converters add their own delay spread.

The run lasts 59.6 ns. From 6 ns on, the post script (kakrx/capture.py) decides q and e at every rising clk312 crossing and compares the words with the sent groups. It searches only the group offset of the first word, so a word with its bits or groups in the wrong order, or with e0 to e3 reversed, never matches. Its tests cover those cases, a known answer, and missing or garbled input, and they read the generated clock and data sources back for their edges and levels.

| Corner | Max step | Errors | Words | Skew early / late | clk1g25 rise / fall, high | Flop clocks rise / fall, high | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 40 ps | 0 | 17 | 177 / 358 ps | 76 / 78 ps, 1.214 V | 81 / 66 ps, 1.206 V | 3.00 mW |
| slow | 40 ps | 0 | 17 | 167 / 345 ps | 98 / 98 ps, 1.146 V | 98 / 85 ps, 1.152 V | 2.64 mW |
| fast | 40 ps | 0 | 17 | 174 / 364 ps | 64 / 67 ps, 1.269 V | 66 / 60 ps, 1.269 V | 3.44 mW |
| tt | 20 ps | 0 | 17 | 186 / 341 ps | 60 / 64 ps, 1.217 V | 67 / 54 ps, 1.218 V | 2.98 mW |
| slow | 20 ps | 0 | 17 | 184 / 332 ps | 78 / 88 ps, 1.153 V | 85 / 72 ps, 1.161 V | 2.62 mW |
| fast | 20 ps | 0 | 17 | 185 / 346 ps | 48 / 52 ps, 1.274 V | 52 / 45 ps, 1.272 V | 3.43 mW |

Rise and fall times are 20 to 80 % of vddl, the slowest edge of the run. The high level is the lowest peak of any cycle. At slow clk1g25 rises in 78 ps and reaches 1.153 V, against 211 ps and under 0.95 V with nine flops in the first lane. The 40 ps rows are the sign-off setting. They find the same words as the 20 ps rows, from the same first group, but their edges move by up to 47 ps, so their skews read up to 18 ps wider and their setup and hold sides differ by up to 30 ps (see Simulation cost).

### Late data at slow in the lane

The late end of the lane's window at slow, 302.3 ps, is not a steady skew. It is d4 falling at 6.115 ns, after the first rising clk1g25 edge that the lane judges (5.813 ns, its judging starts at 5 ns). In the same cycle err follows at 293.1 ps and d0, d1, d3 and d6 at 280.6 to 282.2 ps, in the next cycle the latest is 254.1 ps, and from the fifth cycle (8.978 ns) to the end of the run every change lies within 224.0 to 234.2 ps. d4 is the second output of the even 1.25 GHz demux (be2 of dm2e0). Like every data bit and the retimed error bit it is clocked by the Q phase of the second divider (c1q), while clk1g25 comes from its I phase (c1i) through the clock converter.

The cause is the converters' start-up at slow. The divider's c1i toggles from 1.28 ns, but every converter output rises at about 1.33 ns and stays high, until 4.43 ns for the first data lines and 5.52 ns for clk1g25. At the first judged edge the clock converter's delay from c1i is 530 ps, and it settles to 492 ps by 10 ns, while d4 follows its c1q crossing by 213 ps against 105 ps later on. The clk1g25 period reads 789, 787 and 793 ps over the first judged cycles and stays within 1 ps of 800 ps from 9.8 ns on. At tt the same start shows less: the first two judged cycles read 238.9 and 238.5 ps, and every later one 223.6 to 233.0 ps. The bench window still covers the printed 302.3 ps with its margin, because the lane prints it.

## Simulation cost

Almost all of the bench's time is Newton iterations of the capture stage. The profile below is the tt run of the last CI sign-off, with the cost of each part measured in short decks of the same circuit.

| Part | tt | Note |
| --- | --- | --- |
| reading and expanding the netlist | 9 s | every kit MOSFET instance carries its own copy of the model cards (335,795 lines) |
| operating point | 241 iterations | 479 at slow, 3298 at fast (about 100 s), see below |
| transient | 10,587 iterations | 1637 accepted and 333 rejected points, 6.5 iterations an accepted point |
| one iteration | 32 ms | 29 ms of it device loads, 1.5 ms factor and solve |
| converters' share of a load | 2 ms | the ten converters alone, inputs held still |
| tanh B sources' share | 0.06 ms | the ten sources alone, 0.2 % |

So about 27 ms of every iteration is the 2388 PSP transistors of the capture stage, and the cost is their count times the iterations. The sources are cheap, and the flops' models are the kit's own. With the sources held still the deck still takes 2.9 iterations a point at the 40 ps step, 832 in 10 ns, so a 59.6 ns run costs about 5000 iterations (150 s) before any edge is simulated. Edges add about 60 iterations to every 800 ps clock cycle.

The operating point at fast failed direct Newton and both gmin steppings, and source stepping took 3298 iterations. The bench now gives .nodeset hints for the converters' analog nodes (failure note on the fast operating point), and the operating point takes 245, 374 and 254 iterations at tt, slow and fast.

The step and the tolerances are unchanged, because no setting that saves iterations keeps the edges within 2 ps of a run at half its step, and the sign-off setting itself does not (failure note on the step accuracy). The first 10 ns of the tt deck, started without an operating point (uic) and compared over 6.1 to 9.9 ns with the same deck at a 10 ps step, give:

| Maximum step, settings | Iterations in 10 ns | Worst edge shift | clk1g25 shift |
| --- | --- | --- | --- |
| 10 ps, Gear, reltol 3e-3 | 3598 | reference | reference |
| 20 ps, Gear, reltol 3e-3 | 2165 | 13.8 ps (q28) | 2.0 ps |
| 40 ps, Gear, reltol 3e-3 (sign-off) | 1562 | 45.8 ps (q28) | 18.7 ps |
| 40 ps, trapezoidal, reltol 3e-3 | 1439 | 31.3 ps | 15.9 ps |
| 40 ps, Gear, reltol 1e-2 | 1317 | 48.9 ps | 15.2 ps |
| 40 ps, Gear, reltol 3e-3, trtol 1 | 3182 | 16.2 ps | 9.0 ps |
| 80 ps, Gear, reltol 3e-3 | 1523 | 92.8 ps | 54.3 ps |
| 80 ps, Gear, reltol 1e-2 | 1123 | 76.8 ps | 54.8 ps |

The whole runs at 40 and 20 ps find the same words from the same first group at every corner, but their edges differ by up to 46.9 ps, those of clk1g25 by 14 to 23 ps (table below). The slow deck at 10 ps took 21,585 iterations (695 s) and differs from the 20 ps run by up to 14.1 ps (q7) and from the 40 ps run by up to 60.9 ps (q29). The comparison is `kakrx.capture.edge_shift`, which matches every threshold crossing of the saved nodes between two runs and fails if their counts or directions differ.

| Corner | Old deck: iterations (operating point), CPU | Now: iterations (operating point), CPU | 20 ps run: iterations, CPU | 40 against 20 ps: worst edge shift |
| --- | --- | --- | --- | --- |
| tt | 10,828 (241), 351 s | 10,838 (245), 310 s | 13,934, 389 s | 34.8 ps (q1), clk1g25 17.2 ps |
| slow | 8970 (479), 284 s | 8894 (374), 269 s | 13,486, 385 s | 46.9 ps (q29), clk1g25 22.9 ps |
| fast | 16,811 (3298), 583 s | 13,863 (254), 400 s | 15,687, 393 s | 23.7 ps (stage4_d0), clk1g25 14.3 ps |

The old figures are the last CI sign-off and the new ones runs on this machine while other sessions ran six to eight ngspice processes. CPU is ngspice's own figure for a one-thread run. The iterations do not depend on the load, and they show the gain: the operating point at fast takes 3044 fewer iterations, about 90 s, and tt and slow stay where they were. The 150 s aimed at a corner is not met. It would need about 5000 iterations, which is the floor of the deck at 40 ps with no edge in it, and every way to fewer iterations found here moves the edges by tens of ps.

## Power

The stage's vddl power, averaged over whole words in the testbench, is 2.98 mW at tt at half the bench's step (2.49 mA, or 0.30 pJ/bit), against a budget of 3 mA. For the lane's energy, `kakrx.capture.capture_power_w(header, netlist, folder, time, outputs, vddl, words)` drives the cell with the lane's own d0 to d7, err and clk1g25 waveforms and returns the vddl power averaged over the last words * 4 whole clock cycles of the waveforms (the lane asks for one word). The waveforms are replayed as B sources of time, which set no breakpoints, from two clock cycles before the averaged cycles to 50 ps after them. The replay runs on KLU with reltol=3e-3, a 40 ps maximum step and no direct Newton attempt at the operating point, which always ended in gmin stepping. It counts the stage's own supply only, because the converters' supply is in the lane's already. The kit cells are included from the PDK only when the netlist does not carry them.

| Replay of one tt lane run's waveforms | Simulated | Time points (rejected) | Newton iterations | CPU | Power |
| --- | --- | --- | --- | --- | --- |
| old: PWL sources, default settings | 6.39 ns | 2062 accepted | not recorded | 195 s | 3.009 mW |
| B sources, otherwise the same | 6.39 ns | 356 (54) | 1930 | 57 s | 3.010 mW |
| sign-off setting | 4.85 ns | 142 (27) | 1000 | 30 to 40 s | 3.081 mW |
| half the step (20 ps) | 4.85 ns | 251 | 1211 | 42 s | 3.043 mW |
| default reltol, 10 ps | 4.85 ns | 492 | 2067 | 63 s | 3.031 mW |

The sign-off setting reads 1.2 % above the run at half its step and 1.7 % above the tightest run, within the 2 % allowed. The old replay averaged the four cycles one clock cycle earlier in the same waveforms. Inside the lane bench at tt the replay took 40.2 CPU s in the -28 dB run and 30.0 s in the -22 dB run, and the lane printed energy_capture_pj = 0.308 and 0.309. About 13 s of each replay is ngspice reading and expanding the kit's models for 2388 transistors, which no setting changes.

## Runs

Every figure above comes from the schematic. The 40 ps rows are `signoff sim signoff/kakrx.toml capture --corner C -j 1` at tt, slow and fast (one sample, no mismatch), the sign-off setting, and the tt row's iterations and CPU come from the same deck run by hand, which printed the same figures. The 20 ps rows and the 10 ps run at slow are the same decks with only the maximum step changed, run by hand. The old deck's figures are the capture runs of the last CI sign-off. The 10 ns decks of the cost study and of the failure notes are the tt deck of that sign-off cut at 10 ns, started from uic and changed only as their rows say, and the operating-point tries are the fast deck stopped after its first 20 ps. The lane's skews and their cause come from the lane logs and waveforms of the same CI sign-off (-28 dB runs at tt, slow and fast, and the -22 dB runs for the printed extremes). The replay figures come from `kakrx.lane.capture_stage_power` called by a short script on the folder of one `signoff sim signoff/kakrx.toml lane --corner tt -j 1` run, and from the deck it wrote with only the settings changed, and the lane figures from one more lane run at tt after that change. The replay was not run at slow or fast. At slow-cold and fast-hot only the bench's operating point was run (the slow and fast decks at -40 and 125 C, stopped after 20 ps), and it took 317 and 342 iterations. The stage was not simulated further there, and nothing of it is drawn.
