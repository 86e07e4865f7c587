# kakrx

kakrx is a 10 Gb/s NRZ receiver lane for the SerDes ports of a network switch or retimer, in IHP SG13G2. It takes one lane from the pads to eight bits at 1.25 Gb/s at half rate: npn13G2 current-mode logic on 2.5 V carries the data path, and sg13_lv CMOS on 1.2 V carries bias, trims and control. Its technique is slicer offset calibration: every slicer has a 6-bit binary current trim into one load of its input pair against a fixed 32-unit branch in the other, and a successive-approximation search with the inputs held at common mode finds the code.

```
 pads+ESD   100R rsil     CTLE        summer(even)+h1 --> data latch E --> flop --> 1:2 --> 2x 1:2 --> 4 bits
 padp/n --> termination --> 2 stages --+                 |  ^                                               \
                                       |                 |  +--- h1 from latch O                             10x CML->CMOS --> capture --> q0..q31, e0..e3, clk312
                                       +-> summer(odd)+h1 --> data latch O --> flop --> 1:2 --> 2x 1:2 --> 4 bits /
                                       even summer --> error slicer (trim, level) --> retimer @1.25 GHz --> err
 clk5p/n --> clock buffer --> latches (5 GHz); divider /2 --> 2.5 GHz demux; divider /2 --> 1.25 GHz demux, retimer
```

The odd summer carries a replica of the error slicer's input capacitance, which draws no current. The bias block brings vbn up with the supplies through a follower and a start-up kick, so no lv device sees more than its rating while the supplies ramp. The capture stage (sg13g2_stdcell) shifts the eight bits and the error bit through four stages on the falling edge of clk1g25 and loads a 36-bit word register every fourth clock.

The logic (SystemVerilog in rtl/, on the 156.25 MHz word clock) folds two captures into word[63:0] and trains the slice: a sequencer with a time-out in every state, the offset SAR of each slicer through cal_zero, sign-sign LMS for the tap and the error level on the error samples, whose place among the neighbouring groups it finds from the data, and a PRBS7/31 generator and self-synchronising checker. Its registers are written once in SystemRDL, from which a project generator makes the APB register block, the C header and the Python constants. The lane model (kakrx/model) builds the statistical eye at 1e-12 from pulse responses, steps, offsets and noise that the model bench simulates at each corner, and answers the logic's codes with decisions as the slice would, so the logic trains on it in Icarus. The transistor lane runs on the codes that the logic trained on the model at its corner. The drawn block and the bring-up code are not built yet (see Open items).

## Results

The figures come from the whole `signoff run signoff/kakrx.toml` of CI on a clean clone on 2026-12-21 (commit afb0755, SIGNOFF OPEN, 878 tests passed, all three planted faults caught), on the schematic (no block is drawn yet). The lane figures are transistor-level transients of the whole slice with both aggressors switching, 136 or 144 compared data bits and 17 or 18 retimed error bits a corner, so they prove no low error rate. The model figures are estimates of the lane model from the parameters that the model bench simulated at each corner, with 1.5 mV rms of pad-referred noise over 0 to 10 GHz, 1 ps rms of random jitter, and twice the CTLE's three-sigma offset taken off the eye. The logic figures come from Icarus.

| Row | Limit | Result | Status |
| --- | --- | --- | --- |
| prbs_errors_tt, prbs_errors | 0 errors (data bits and retimed error bits) | 0 data errors and 0 retimed error bits wrong at every corner | met |
| prbs_bits_tt, prbs_bits | 127 bits or more | 144 at tt and slow, 136 at fast | met |
| error_threshold (project row) | a contradicting error slicer decision within 5 mV of its DC threshold, -28 dB | 1.09 mV at tt, 2.77 mV at slow, 3.57 mV at fast, on the logic's codes | met |
| prbs_errors_xt22 (stretch) | 0 errors with -22 dB crosstalk | 0 at every corner (error_threshold_mv 1.05, 0 and 0.7 mV, printed only) | met |
| stat_eye | 20 mV or more at 1e-12, both aggressors (model estimate) | 159.4 mV at tt, 184.3 mV at slow, 107.5 mV at fast | met |
| timing_margin (stretch) | 0.3 UI at 1e-12 (model estimate) | 0.44, 0.45 and 0.39 UI | met |
| model_agreement | model's bit-by-bit eye within 20 % of the schematic eye, same bits, codes and instant | -1.61 % at tt, 2.22 % at slow, -1.10 % at fast (1.33 to 8.76 % at -22 dB, printed only) | met |
| training_done, training_code_distance (project rows) | the logic trains to done on the model at the corner, every code within 1 LSB of the model's optimum | done at every corner; the error trim 1 LSB under its optimum at every corner, the level 1 under at tt and slow, the tap 1 over at slow and 1 under at fast, the rest on it | met |
| logic_failures, logic_cases, logic_reset_unknown | 0 failures in 6 or more cases, no unknown output after reset | 0 failures in 19 cases, 0 unknown outputs | met |
| return_loss | 10 dB or better, DC to 5 GHz | 14.86 dB tt, 11.29 dB slow, 11.80 dB fast | met |
| ctle_peaking_slow | 6 dB or more at top boost, slow | 10.01 dB | met |
| slicer_code | 1 to 62, 20 samples a corner | 7 to 53 in all 60 samples | met |
| slicer_residual | within 8 mV | -1.02 to 2.68 mV in all 60 samples | met |
| slicer_hysteresis (project row) | within 2 mV either sign | -0.67 to 0.69 mV in all 60 samples | met |
| slicer_untrimmed (stretch) | printed | -23.5 to 20.3 mV (residual plus the trim's DC move to mid-scale, see Slicer calibration bench) | printed |
| energy | 25 pJ/bit at tt, capture stage included | 15.91 pJ/bit (15.60 analog, 0.31 capture) | met |
| capture_errors, capture_words | 0 errors in 16 words or more | 0 in 16 at every corner, data 190 to 330 ps after the clk1g25 rise | met |
| power_up_lv (project row) | no sg13_lv device above 1.32 V: 0.5 ns supply ramp, DC sweeps of vdd at -40 and 125 C with the reference, and without it up to 1.5 V | 1.16 V slow to 1.28 V fast, set by the ramp | met |
| lane_vce, power_up_vce (project rows) | no npn13G2 above the kit's vce_max of 1.6 V, ngspice's safe-operating-area check on | lane 1.43, 1.35 and 1.49 V, power-up 1.27, 1.16 and 1.38 V at tt, slow and fast, with the pads at the common mode as the supplies rise (Termination); 0 warning lines. Where the pads are still low as vdd rises, the CTLE's stage 1 pair passes 1.6 V and the check fails | met |
| h1_loop (project row) | wrong-sign h1 left at the odd latch's instant after a 10 mV even bit, tap code 63, within 10 mV | 3.06 mV at tt, 2.82 mV at slow, 2.53 mV at fast | met |
| eye_height_extracted_slow | 50 mV, extracted | not drawn yet; schematic eye 365 mV at slow, 373 mV at tt, 318 mV at fast | open |
| flow rows | | not built | open |

The lane runs on the codes that the logic trained on the model at its corner: tap 3, level 44 and trims 32, 32 and 31 at typical, where the model's optimum is 3, 45, 32, 32 and 32. Other lane figures at typical: main cursor 250 mV at the even latch input in the linear AC pulse, the even latch sampling 3.2 ps before its clock crossing, the error bit of each group the decision on d0 of the next group and a code change reaching the decisions 82 UI after the clk312 edge that made it (two words, Word path), clk1g25 at the capture stage rising in 44 ps to 1.22 V, output skew 226.1 to 233.9 ps after its rise. The safe-operating-area check prints no warning line in any lane or power-up run. The summer runs at half its former impedance with twice its current, which the h1 loop at tap code 63 needed (summer note), and the reference is a 50 uA sink that the bias block mirrors from vdd, with vddl and the reference at value before vdd passes 1.5 V (Block interfaces, section Bias). Every npn13G2 that rises more than 2 K at slow with the kit's self-heating on carries that rise as dtemp (Block interfaces, section Self-heating).

The sign-off used 5,351 CPU s (CI wall time 992 s on 8 cores), inside the 9,000 s that .ci/run allows it. A run's CPU time moves with the machine's load by 15 to 40 %, as two runs of one commit showed before. Each bench's share, from the CPU seconds that its runs print:

| Bench | Runs | CPU s | A run |
| --- | --- | --- | --- |
| slicer | 60 samples | 2,921 | 33.1 to 53.6 at tt, 41.6 to 65.0 at slow, 44.4 to 59.2 at fast |
| lane | 6 (three corners at -28 and -22 dB) | 1,382 | 194.7 to 289.4 |
| model | 3 | 159 | 49.9 at tt, 48.7 at slow, 60.3 at fast |
| capture | 3 | 341 | 109.8 at tt, 104.4 at slow, 127.0 at fast |
| power_up | 3 | 234 | 65.1 at tt, 63.9 at slow, 104.5 at fast, the DC sweeps included |
| h1_loop | 3 | 57 | 18.2 at tt, 16.7 at slow, 22.5 at fast |
| logic, return_loss, ctle | 5 | 31 | logic 27.5, the others about 1 |
| faults (three) and the sign-off's own work | | about 230 | not printed separately |

![Eye at the even data latch input, typical](doc/eye_tt.png)

![Statistical eye at slow with its 1e-12 contour (model estimate)](doc/stat_eye_slow.png)

![Bathtub at slow (model estimate)](doc/bathtub_slow.png)

![Training of the logic on the typical plant set (Icarus)](doc/training_trace.png)

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
| --- | --- |
| `make lane` | the whole transistor lane at typical, through the sign-off command (`signoff sim signoff/kakrx.toml lane --corner tt`), then a one-line summary |
| `make check` | what CI runs: the Python tests, then `signoff run signoff/kakrx.toml`; CI prints its wall time and the sign-off's CPU seconds, and fails when those pass 9,000 |

Other targets: `make registers` regenerates the register block, header, constants and register table from rtl/kakrx.rdl, `make plots` the training trace and the model's eye and bathtub (from `MODEL_RUN`, a folder that signoff wrote, build/signoff/kakrx by default), `make channel` the channel netlist and its plot, `make crossed` the block benches at crossed corners, and `make junction` the junction rises of every npn13G2 at slow with the kit's self-heating on (outside CI).

`make lane` runs the lane at typical twice, with -28 dB of crosstalk and with the -22 dB of the stretch row, and ends with one line that gives each run's errors, bits and eye, the energy, and the rows met, missed and not measured yet (the extracted eye, until the layout exists). Its status is 0 when the lane ran and printed its figures, whatever the rows say, and non-zero when the lane did not run or printed none. It signs nothing off: only CI's `signoff run` does, and only with a last line of SIGNOFF PASS.

Both make a Python virtual environment in `build/venv` on first use, with numpy, scipy, scikit-rf, matplotlib, pytest, cocotb, systemrdl-compiler and peakrdl-cheader.

The project needs these tools on the path:

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models and the standard cells of the capture stage |
| Python 3.11 or later with venv, GNU make | model, scripts, tests |
| Icarus Verilog 13 (`iverilog`) | the logic's simulations under cocotb |
| Yosys with read_slang | the logic's synthesis check in the tests |
| gcc | the register header's compile test |

## How the lane bench runs

The bench `lane` is one script (`python3 -m kakrx.lane`) that the sign-off command runs at each corner. It first runs the model bench's decks (below) without the transient pulse check, writes the parameter set and trains the logic on it, then works in this order:

1. A single-bit pulse of the victim at the even data latch input gives the cursors. One AC run of the front end (termination, CTLE at its top setting, both summers with their data latches, the error slicer and its replica, the bias block), driven differentially behind 50 ohm a side, gives the front end's transfer, and the pulse is the inverse FFT of the channel's far-end spectrum of one victim bit times that transfer. The same deck sweeps its source at DC, and the point at zero input gives the summer output's common mode. A 1 ns transient of the clock buffer with the cells on its outputs, started from its operating point, gives the even latch's clock edge for the bench clock at phase 0. The channel enters every lane deck as the Thevenin source that it presents at the victim's far end, solved from its own sections with both aggressors switching, and the pulse takes the victim's part of the same solution. The lane pulse note compares this pulse with the transient pulse of the whole lane that it replaces.
2. The lane's codes are those that the logic trained on the model at this corner, read back over APB: the tap, the error level and the three trims, with the CTLE at its top setting. They are printed as `tap_code`, `level_code`, `trim_even`, `trim_odd` and `trim_error`, beside the model's optimum (`optimum_tap_code` and so on). A training that does not reach done stops the lane with an error, since there are then no codes to run on. The tap step for the model comes from a small deck of two summers at their operating point, their h inputs driven by a data latch holding a decision.
3. A DC deck gives the error slicer's threshold at the lane's codes, its latch transparent, and the summer input that reaches it. A front-end deck then measures the sampling instants of the even data latch and the error latch against the clkp fall at their pins, from a data change that slides 2 ps a period across it: around zero for the data latch, around the threshold for an error slicer at the lane's codes. Rising and falling changes give an instant each and the latch's instant is their mean, because an offset at speed moves them apart.
4. The bench clock is moved so that the even latch samples at the pulse peak, and the whole lane deck runs PRBS7 on the victim.
5. The eight converter outputs are sampled in the middle of their word windows, joined into one stream at the rotation that the data shows, and compared with the bits sent. Only d0 as the earliest bit is accepted. Every retimed error bit must equal the error slicer's own decision on its even sample (`error_bit_errors`), so the retimer, its converter and its place in the word are judged exactly. `errors` is the sum of `data_errors` and `error_bit_errors`, and `bits` is the data bits compared. How well the error slicer decides is a figure of its own, `error_threshold_mv`: the largest distance from its DC threshold of a decision that contradicts it, 0 when none does, held to one level-DAC step (5 mV) by a project row. The decisions that contradict it by more than 2 mV, the hysteresis that the project allows a slicer, are counted in `error_decision_errors`, and the samples inside that band in `error_decisions_in_band`.
   The output skew against the clk1g25 rise (`skew_early_ps`, `skew_late_ps`) is read from about the fifth judged word on, because at slow the converters' first edges after start-up come up to 70 ps late. The capture bench drives its data 190 to 330 ps after that rise at every corner.
6. The model's bit-by-bit eye on the lane's own bits, codes and sampling instant, with noise and jitter off (`eye_model_mv`), is compared with `eye_schematic_mv` as `model_error_pct`, the model_agreement row.
7. At typical with -28 dB of crosstalk, the one run that the energy row judges, the capture stage is simulated on the lane's own converter waveforms over one word, and its vddl power is added to the slice's for `energy_pj`. The other runs print the slice's own energy as `energy_analog_pj` and no `energy_pj`. Inside the lane deck the converters carry the capture stage's input load (one inv_2 on clk1g25 and the first flop of each bit), because the whole stage would double the deck's cost.

Every npn13G2 instance runs with the kit's self-heating switched off (`selft=0`), because its thermal node made ngspice stop with 'timestep too small' (Block interfaces, section Self-heating). The lane deck starts from a 0.5 ns supply ramp with no bench switch, the transmitter's common mode, the bench clock's and the reference sink (50 uA, Block interfaces, section Bias) ramping with the supplies, and nothing is judged before 5 ns. The channel ladder needs steps under 1 ps, which is why it enters as a source solved from its own sections (within 1.25 mV of the whole ladder run at 0.5 ps); the slice then runs at a 5 ps maximum step, confirmed against a 2.5 ps run (same errors, latch-input samples within 0.77 mV); a 7 ps step failed the same check (the eye at tt with -22 dB moved 2.4 mV against a 3.5 ps run). The script prints the CPU seconds of each deck as `cpu_s_<deck>` (front_end_ac, tap_step, slicer_offsets, ctle_mismatch, front_end_dc and front_end of the model decks, clock_edge, training, the lane's device listing, lane, and capture_power where it runs), `cpu_s_per_bit` of the lane deck and `cpu_s_total`. Where a deck runs twice (the threshold and instant decks, once at the model's optimum codes and once at the lane's), its figure is the sum. In the lane pulse note's runs at tt, slow and fast with -28 dB on one shared machine (schematic), the decks before the lane deck and the capture replay took 65 to 84 CPU s a run, where the script before the change took 117 to 155 s, and whole runs took 234 to 292 s against 282 to 386 s.

## How the model bench runs

The bench `model` is the same script (`python3 -m kakrx.lane --model`) at each corner. From decks of its own at the corner it takes the single-bit pulses at the even latch input of the victim and both aggressors (one AC run of the front end and an inverse FFT, checked once against a transient victim pulse), the noise gain over 0 to 10 GHz from the same run, the tap and level steps, each slicer's trim step and offset through cal_zero, the CTLE's offset sigma at the latch input from a fixed-seed mismatch loop of 64 operating points, the front end's DC curve, the clock edge and both latches' sampling instants (Model decks). The word path (error place and code latency) comes from the lane's figures at the corner, committed in tests/cases/word_path.json with the script that made them. It writes the parameter set, prints the statistical eye at 1e-12 with the model's own optimum codes (`stat_eye_mv`, negative when closed) and the timing margin from the bathtub (`timing_margin_ui`), then trains the logic on the model in Icarus and prints `training_done`, each trained code and its distance from the optimum, and `code_distance_lsb`. A training that fails is a figure (`training_done = 0`, `code_distance_lsb = 64`), and the bench still exits 0, so a planted fault fails a row rather than the bench. Lane model has the equations.

## How the logic bench runs

The bench `logic` (`python3 -m kakrx.logic_bench`, no corners) builds the logic with Icarus through cocotb and runs 19 self-checking cases around the model's plant, with the model's reference of the training sequence as the scoreboard: training to done on the typical, slow and fast parameter sets (the model bench's own, committed in tests/cases/plant with their script), the error partner in the next word and in the dividers' other phase, a settle count below the code latency, an offset beyond the trim range, an idle transmitter and an open input, a replay of the capture bench's words, error-free PRBS31 through a word with three ones, every state's time-out, an abort, and the reset test. It prints `failures`, `cases` and `reset_unknown` (Logic bench).

## Documents

The documents are in doc/.

| Title | Contents |
| --- | --- |
| Block interfaces | supplies, levels, ports and behaviour of every block |
| one note per block | design, stack at the crossed corners, breakdown, current |
| Slicer calibration bench | the search, the flip-point bisection from both sides, the cal_zero check |
| Lane model | the statistical and bit-by-bit eyes, the optimum codes, the plant and the reference of the training sequence |
| Model decks | which deck of the model bench gives which parameter, and their cost |
| Logic | the word folding, error partner, sequencer, SAR, LMS and PRBS checker |
| Registers | the register map (generated from rtl/kakrx.rdl) |
| Logic bench | the plant loop, the cases and the planted logic fault |
| Word path | the error bit's place among the groups and the latency of a code change |
| h1 loop bench | the marginal even bit through the direct h1 tap at tap code 63, the odd latch's instant and the h1 left there |
| Lane pulse | the lane bench's pulse from the front end's AC run against the transient pulse of the whole lane, and what the lane gives with it |
| Crossed corners | every block bench at slow-cold, fast-hot at low supply and passives against transistors (generated by `make crossed`, outside CI) |
| Channel and bench transmitter | the channel ladder and the bench transmitter |
| Design review | the review of the plan and what covers each finding |
| design failures | one short note per failure met on the way, with cause and fix |

## Open items

`signoff/pending` lists every locked row not met yet and every part of the specification not built, with its reason. CI prints it.
