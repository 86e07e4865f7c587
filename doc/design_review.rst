Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added the cases S1 to S5. The first landed lane was reviewed in turn (L1 to L11), on its netlists, benches, notes and the logs of a whole sign-off run, and so was the corners landing (C1 to C6). A review of the later work orders found M1 to M5. The table keeps each failing case, its severity, the fix and what now covers it. Severity high means a locked row or the lane would fail, medium means margin or schedule at risk.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slicer trim range of +-16 mV against the kit's HBT mismatch (10 % area spread per instance): 5 to 7 mV sigma at the latch input gives end codes in 12 to 98 % of 20-sample runs.
     - high
     - Trim into the summer's resistive loads, +-32 mV at 1 mV a step; every matched device of the summer main pairs, latch data pairs and error input stage is four separate instances; trim units share the loads' bias.
     - slicer_code and slicer_residual, 20 samples at each corner; offset budgets in the summer and error slicer notes
   * - R2
     - The cal_zero dummy pair puts its own offset on the summer inputs, and the search trims it in.
     - high
     - The dummy pair's collectors go to vdd, so both summer inputs sit at vdd with zero differential.
     - the slicer bench searches through cal_zero and takes the flip point with cal_zero released (slicer_residual)
   * - R3
     - Trim current at a latch load needs 0.3 to 0.6 of the latch tail and saturates the latch.
     - high
     - No trim at latch loads; Vbc at most 0.3 V and Vce 0.4 V or more at codes 1 and 62.
     - the summer and error slicer notes (stack at slow-cold and fast-hot); the operating-point run at crossed corners is pending (crossed_corners)
   * - R4
     - One divided clock phase leaves the retimer or a demux half on the edge of its window.
     - high
     - Each divider brings out both phases; each demux half and the retimer take the phase in the middle of its window; a second latch follows the error latch.
     - the lane bench prints setup and hold margins of each demux stage and the retimer
   * - R5
     - Return loss keeps under 1 dB of margin at slow.
     - medium
     - Legs about 46 ohm at 27 C, CTLE input and wiring at most 40 fF a side.
     - return_loss at every corner
   * - R6
     - The eye budget had no line for crosstalk, noise or jitter.
     - medium
     - The signal budget carries them, a 150 mV main cursor at slow and a 70 mV transient eye target at slow.
     - stat_eye at every corner in the model bench, with both aggressors folded into one distribution, 1.5 mV rms pad noise times the front end's noise gain, 1 ps rms jitter and twice the CTLE's three-sigma offset taken off: 159.4, 184.3 and 107.5 mV at tt, slow and fast in the CI run on commit afb0755 (model estimate); the lane's eye at each corner
   * - R7
     - The error slicer's input stage makes it sample 10 to 15 ps before the data latch, so SS-LMS settles h1 early.
     - medium
     - The error latch's clock passes through a replica of the input stage.
     - the error slicer's block bench prints the sampling-instant difference; the model bench takes both latches' instants from its own deck at each corner (-3.7 and -2.3 ps at tt); the lane runs on the logic's trained level, where its error decisions once fitted an instant 3 to 4 ps later than that deck gives; with the summer at half impedance error_threshold holds at 1.09, 2.77 and 3.57 mV at tt, slow and fast in the CI run on commit afb0755 (failure note on the error threshold at the trained level)
   * - R8
     - A self-synchronising PRBS checker locks on an all-zero stream.
     - medium
     - An all-zero checker state or a word below the density minimum is loss of sync; adaptation needs a minimum count of qualified error samples.
     - the logic bench's idle_transmitter and open_input cases, which must end in an error status (settle time-out and no error partner), never done; a checker that loses sync on an all-zero state or a word under three ones (unit tests); adaptation fails on too few qualified samples
   * - R9
     - A 10 ps ladder section does not hold to 20 GHz.
     - medium
     - The model cascades the ladder's own sections; the ladder is stated to hold to 10 GHz.
     - tests of the ladder's pulse against an FFT of the cascaded S21, and of the cascade against the distributed line to 10 GHz
   * - R10
     - The lane runs about ten times in CI.
     - medium
     - No planted fault aims at a lane row; the lane prints its CPU seconds per bit and carries a minutes limit.
     - the lane's cpu_s_per_bit and the wall time that CI prints
   * - B1
     - HBT breakdown on a 2.5 V supply: a follower or level shifter holding Vce above 1.4 V with its base behind a stage that is off at power-up.
     - high
     - Vce over 1.4 V only with a low-impedance base at all times, never over 2.0 V; reverse Vbe under 1.0 V.
     - each block note's worst Vce and reverse Vbe
   * - S1
     - CTLE offset is neither trimmed nor budgeted; at 125 C a single-instance pair gives about 10 mV sigma at the latch input.
     - medium
     - CTLE pairs from four instances (done); the model is to subtract twice the three-sigma CTLE offset at the latch input from the statistical eye.
     - the model bench's fixed-seed mismatch loop of the CTLE (64 operating points) at every corner, times the summer's gain: 9.9 mV sigma at the latch input at tt, and stat_eye takes twice three sigma off
   * - S2
     - Timing from the converters to the capture stage is undefined, so each bench passes alone while the joined circuit corrupts words.
     - medium
     - Capture on the rising edge of clk1g25; the lane prints the earliest and latest data change after that edge, and the capture bench is driven with them.
     - the lane's skew_early_ps and skew_late_ps (191 to 203 ps at typical); the capture bench, driven with data changing 150 to 260 ps after that edge, at every corner (capture_errors, capture_words). The stage samples on the falling edge through its inverting driver (L11).
   * - S3
     - Bit order from capture to logic is undefined.
     - medium
     - d0, q0, e0 and word bit 0 are the earliest received.
     - the slice's outputs are in that order, shown by the lane at typical and slow (rotation 0); the first lane runs found the odd second demux stages on the other 1.25 GHz phase, which put d1 and d3 a word behind, and all four now share one phase; the logic bench's capture_replay case drives the transistor capture bench's words into the logic, which must lock with zero errors, and fails with the words bit-reversed
   * - S4
     - A ones-density floor of eight in a 64-bit word declares loss of sync on error-free PRBS31.
     - medium
     - Density loss only below three ones in a word, the PRBS31 minimum.
     - the logic bench's prbs31_sparse_word case, error-free PRBS31 through a 64-bit word with three ones without a loss of sync, and the checker's unit test on the same word
   * - S5
     - All four 1.25 GHz phases land at the same place in a 200 ps error bit, so the retimer cannot be centred by choosing one.
     - medium
     - The second divider takes the 2.5 GHz phase that centres the retimer on the 1.25 GHz Q phase (100 ps steps); the lane compares the retimed error bits with the expected ones.
     - the lane's setup_retimer_ps, hold_retimer_ps, error_position and error_mismatches; the mismatches are printed apart from lane.errors for now
   * - L1
     - The lane does not run at the fast corner: the calibration search stops with 'timestep too small' naming the CTLE input pair xq1a, and one fast slicer sample ends at code 63.
     - high
     - Traced to Newton, not to the circuit: at -40 C ngspice's junction limiting of the kit's HBT model snaps a conducting junction to about 0.69 V after any step that lowers it by 40 mV, and no CTLE node moved more than 7 mV (note on the cold junction limit). The search now runs in one paused transient from a fresh operating point and changes sources only inside it, and the lane runs the search alone. The CTLE is unchanged.
     - prbs_errors and prbs_bits at fast: the lane runs there, 0 data errors in 144 bits at fast in the CI sign-off run; fast slicer sample 13 solves its flips' operating point with the bench clock in the other phase when the first one fails, and every gain point below 27 C is solved at 27 C and carried to the corner's temperature, which fast samples 12 and 16 needed (slicer bench note, failure note on the gain point at fast); the fast lane at -22 dB runs since its transmitter and clock ramp with the supplies
   * - L2
     - The error slicer's untrimmed offset (11.8 mV sigma at typical) outgrows its +-32 mV trim, its budget leaves out the latch pairs, and kickback gives about +-8.5 mV of hysteresis.
     - high
     - Trim and level DACs steered in the input stage's emitters, stage gain 0.61 and linear to the top level code, every error-latch pair four Nx=1 instances, tied-emitter copies cancel both kickback paths. The trim DAC is steered too, so no unit drain falls to ground when a bit clears (75 mV of wrong-way threshold 200 ps after a code step at slow before), and the unit bias line is a quarter of its gate area with four times the diode share (time constant 0.86 ns at slow, was 7.6 ns). Budget with every pair counted: 4.4 mV at 27 C, 5.7 mV at 125 C.
     - slicer_code, slicer_residual and slicer_hysteresis for the error slicer at every corner (20 samples); in the CI sign-off run the 60 samples of all three slicers gave codes 8 to 53, residuals -1.4 to 2.7 mV and hysteresis -0.69 to 1.24 mV
   * - L3
     - The slicer bench reads the flip on a rising ramp on a 2.65 mV grid, which biases the residual by about 3 mV, and 7 of 60 samples give no value.
     - high
     - Flip points by bisection of a DC level from both sides to 0.25 mV at the latch input, offset the midpoint and hysteresis half the difference; a flip not found fails the run. Three fresh operating points a sample after a reset, sources changed only in paused transients. The cal_zero check found the even slicer's zero input inside its hysteresis band (slicer bench note).
     - slicer_residual and slicer_hysteresis (project row, 2 mV), every one of the 60 samples with every flip found in the CI sign-off run; tests of the bisection on behavioural slicers of known offset and hysteresis, a slicer that never flips, and an unsolvable gain point at 27 C and at -40 C that must void the run
   * - L4
     - lv tail devices see up to 2.2 V before vbn is up, and the lane hides it behind an ideal switch on iref.
     - high
     - The bias block drives vbn from an npn13G2v follower with a start-up kick from vdd that a clamp stops short of the final value, so vbn rises with the supplies and settles within 3.13 ns of a 0.5 ns ramp at the slowest corner. The lane deck has no bench switch.
     - power_up bench and project row power_up_lv (1.32 V at every corner; 1.22 V at tt), with its measurement's tests; the bias note's power-up table at five corners
   * - L5
     - Retimed error bits are wrong at slow (3 of 17) and not counted in lane.errors.
     - high
     - lane.errors counts the data bits and every retimed error bit against the error slicer's own decision on its even sample (failure note on the expected error bits). The error slicer's unit bias settles within 1 mV by 4 ns at every corner and its trim DAC steers. Its decisions against its DC threshold became a figure of their own (C5).
     - prbs_errors at every corner (data_errors and error_bit_errors with their counts printed); in the CI sign-off run every retimed error bit equalled the slicer's decision at every corner; error_threshold (C5)
   * - L6
     - The comparison also accepts the outputs in reverse order.
     - medium
     - The comparison reads d0 as the earliest bit only; the rotation is still searched.
     - a test in which a reversed slice fails
   * - L7
     - The eye is read and the clock placed at the clock crossing, about 20 ps after the latch decides.
     - medium
     - A short deck in the lane script slides a data edge across the clock at the corner and finds the even latch's own instant (3.6 ps before the crossing at tt, 5.8 ps at slow); the eye and the bench clock use it. The block bench's 19.5 ps included the summer's delay.
     - eye_schematic_mv and the printed latch_instant_ps
   * - L8
     - CI costs about 16,100 CPU s, over the cap on a 2-core machine.
     - high
     - The channel enters the lane deck as its far-end Thevenin source, solved from the ladder's own sections (within 1.25 mV of the whole ladder at 0.5 ps), with no breakpoints and a 5 ps step confirmed by a half-step run; a shorter start and pulse run. The capture bench and the lane's capture power replay use B sources without breakpoints and KLU (replay 30 to 40 CPU s, was 195 s), the power-up bench runs at default tolerances (a third of the CPU time, same figures), and the sign-off runs at most four jobs. A slicer sample still costs about 120 CPU s, because its search steps are set by the trim DACs' settling and its flips by the 0.25 mV resolution; the tap step now comes from an operating point and the pulse run is two bits shorter. A 7 ps lane step, a bench clock without breakpoints, shorter search steps and a coarser capture step each failed their half-step or equal-code check (failure notes on the lane's CPU per bit and on the capture bench's step accuracy).
     - cpu_s_per_bit and cpu_s_total of the lane, and the sign-off CPU seconds that CI prints; 14,814 s before the work of C6, 5,661 s after it
   * - L9
     - Headroom outside the rules: summer h1 pair forward Vbc 0.39 to 0.43 V near tap 63, error latch Vce 0.34 V at slow-cold, converter tail 0.21 V at slow-cold, second divider 3.7 mA against 2 mA.
     - medium
     - h1 bases on an rppd divider 0.2 V below the latch output (0.21 V of Vbc at most); error latch Vce 0.61 V at slow-cold after its redesign; second divider at 1.87 mA from subcircuit parameters, with emitter keep-alive resistors that hold the idle pair's emitters (lowest Vce at clock edges 0.41 V at slow, was 0.31 V); the converter's cascode gate from a diode on a divider from vdd (tail 0.32 V at slow-cold, was 0.21 V); a tap common-mode return into the summer loads (main pair at tap 63 at fast-hot 0.292 V of Vbc and 0.415 V of Vce, was 0.33 V and 0.38 V).
     - the summer, error slicer, divider and converter notes at tt, slow, fast, slow-cold and fast-hot; crossed corners table (18 of 68 runs miss, listed in pending crossed_corners); pending headroom for the divider's output level while it holds and the converter's vddl current at fast-hot
   * - L10
     - The odd summer's dummy error slicer burns 3.5 mA to copy a capacitance.
     - low
     - A new leaf cell, error_replica, the input devices with no current and a MIM trim: 14.9 fF a side against 14.7 fF for the running slicer.
     - energy (lane.energy_pj)
   * - L11
     - The clk1g25 converter is too weak for the capture clock: 211 ps rise at slow and never above 0.95 V with nine loads.
     - medium
     - The capture stage (sg13g2_stdcell, 36-flop shift chain, word register, Johnson divide-by-4) drives its own clock through inv_2, inv_8 and inv_16, so the converter sees one inv_2. The chain samples 400 ps plus the driver's delay after the rising edge of clk1g25, on its falling edge, because a driver of that load delays the rising edge into the data edges.
     - capture_errors and capture_words at every corner (0 errors in 17 words, data driven 190 to 330 ps after the clk1g25 rise, which covers the lane's 216.7 to 302.3 ps with 27 ps to spare either side), the capture bench's clock edge and high level, and the lane's clock_rise_ps, clock_high_v and its skew from the fifth judged word (217.3 to 234.2 ps in the CI run); open: capture_timing for the chain's setup against the kit's Liberty at 1.08 V
   * - C1
     - The direct h1 tap does not settle inside one UI at slow at tap code 63: about 28 mV of wrong-sign h1 left at the odd latch's instant after a 10 mV even bit.
     - high
     - The cause was the summer output's time constant (300 ohm against about 90 fF), not the tap cascode's resistor or the h1 base divider, which took 1.3 and 1.6 mV off at slow. The summer runs at 150 ohm loads with every current doubled and 73 ohm of degeneration, its trim LSB, ranges and tap step within 2.1 % of before (summer note, failure note on the summer's h1 output pole).
     - the h1 loop bench and its project row h1_loop (10 mV at every corner): 3.06, 2.82 and 2.53 mV at tt, slow and fast in the CI run on commit afb0755, where the cell before the mend gave 7.81, 11.50 and 5.17 mV in the same bench (hand runs, schematic)
   * - C2
     - The bias block depends on a reference current that no vddl circuit can deliver, and without it the lv tails see up to 2.18 V.
     - high
     - The reference is a 50 uA sink through an sg13_hv output, which the bias block mirrors 1:2 from vdd, and every deck draws it through a model with its 0.3 V of compliance. Without the reference the first lv device passes 1.32 V at vdd = 1.675 V (slow, 125 C), so the slice needs vddl and the reference at value before vdd passes 1.5 V, stated in Block interfaces, section Bias, for the datasheet.
     - power_up_lv over the 0.5 ns ramp, the DC sweeps of vdd at -40 C and 125 C with the reference, and those without it up to 1.5 V, at every corner: 1.22, 1.16 and 1.28 V at tt, slow and fast in the CI run on commit afb0755 (set by the ramp; the sweeps with the reference reach vddl itself); a test fails any deck that feeds iref from a supply
   * - C3
     - Conducting npn13G2 pass the kit's vce_max of 1.6 V: CTLE stages 1 and 2 at fast and during power-up, and the clk1g25 converter's pair.
     - high
     - ngspice's safe-operating-area check is on in the lane and power-up decks, which print the worst npn13G2 Vce from the waveforms and the count of warning lines. CTLE stage 1 has a 120 ohm shared load, stage 2 and the cal_zero dummy are npn13G2V, and each boost code's caps meet at one switch; the converter takes the second divider's master at load level. The kit's rppd model has no vmax, so the resistor warnings come from Newton trial voltages (CTLE and error slicer notes).
     - project rows lane_vce and power_up_vce (1.6 V at every corner): lane 1.43, 1.35 and 1.49 V and power-up 1.27, 1.16 and 1.38 V at tt, slow and fast, 0 warning lines, in the CI run on commit afb0755; each block note's worst Vce in the lane at fast and in the power-up bench. Both decks hold the pads at the common mode as the supplies rise, the condition that the Termination note states
   * - C4
     - Self-heating is off in every transient, and the cells' claim of under 2 K is wrong: up to 11 K on the clock buffer's followers.
     - medium
     - Transients keep selft=0. Every npn13G2 that rises more than 2 K in an operating point of the whole slice at slow with selft=1 carries that rise as dtemp, rounded to 0.5 K, the largest over its uses and states (operation at tap code 63, the clock inverted, calibration). The hottest junction in operation is the clock buffer's follower, 11.0 K (136.0 C), and in calibration the CTLE's dummy pair, 12.9 K.
     - `make junction` (outside CI, about 260 CPU s), which also reruns the slice with selft=0 and the dtemp values (every node within 4.8 mV of the self-heated operating point, 13.0 mV without them); the rises in Block interfaces, section Self-heating, and in each block note
   * - C5
     - prbs_errors_tt, once met, went back to pending when lane.errors began to count the error slicer's decisions against its DC threshold (2 of 74 at tt), a figure the row does not mean.
     - high
     - lane.errors is data_errors plus error_bit_errors, each retimed error bit against the error slicer's own decision on its even sample. The slicer's decisions get their own figure, error_threshold_mv, the largest distance from the DC threshold of a decision that contradicts it, under the project row error_threshold (5 mV, one level-DAC step, every corner at -28 dB).
     - prbs_errors_tt and prbs_errors, met at every corner in the CI sign-off runs with every retimed error bit counted (0 of 17 or 18 wrong); the project row error_threshold, met at 0, 4.48 and 1.39 mV (tt, slow, fast), with the tests of its measurement
   * - C6
     - The sign-off cost 14,472 CPU s, two thirds of it in the slicer bench (about 165 s a sample), over what 2 cores allow in 100 minutes.
     - high
     - Slicer bench: the second bisection at code 32 is gone, and the untrimmed offset is the residual plus the trim's DC move from the found code to 32 in the same sample (within 1.24 mV of the bisection in the side-by-side runs, a printed stretch row); the gain points run at mid-scale. The flips started from the search's bracket were tried and dropped, because they took no fewer decisions and moved figures by up to 0.9 mV (failure note). Lane: the pulse from one AC run of the front end and an inverse FFT, the clock edge and latch levels from small decks, the sampling-instant sweep shortened, and the capture power only at typical with -28 dB. Capture bench: trapezoidal integration with looser Newton tolerances and a 56.4 ns run, 16 words, checked at half the step. Every bench reads its CPU time from the kernel, because ngspice's rusage gives elapsed time in this build.
     - the CPU seconds that each slicer sample, lane run and capture corner print, and the sign-off's CPU seconds, which .ci/run prints and fails above 9,000: 5,351 s and 992 s of wall time on 8 cores in the CI run on commit afb0755, with the model, the logic, the h1 loop bench and three faults (slicer 2,921 s, 33 to 65 s a sample; lane 1,382 s, 195 to 289 s a run; model 159 s; capture 341 s, 104 to 127 s a corner; power-up 234 s; h1 loop 57 s; logic 28 s); pending bench_budgets for the capture bench, which read 175 to 215 s a corner in a run of commit 59253d8 on a loaded machine
   * - M1
     - The extraction merges a four-instance matched pair of the drawn block into one device with one mismatch draw.
     - high
     - The drawn cell's schematic holds no npn13G2 above Nx=1, and a test counts the extracted instances against the schematic.
     - pending (layout)
   * - M2
     - The logic's plant has no link to the word path's alignment and latency: the retimed error bit belongs to an even bit of the next group, and a trim reaches a whole new word only some words later.
     - high
     - The lane prints the error bit's whole place and the code latency; the plant reproduces both per corner; the logic finds the partner among the neighbouring groups and both divider phases from the data, with one group of look-ahead.
     - the lane's error_group_shift, error_bit and code_latency_ui at every corner (+1, 0 and 78 to 89 UI, two words, Word path); the logic bench's partner_next_word, other_divider_phase and settle_below_latency cases (at a settle count of one word on a three-word latency the odd trim is 8 LSB off); at the lane's own latency a settle count of 0 or 1 word still gave trims within one LSB
   * - M3
     - Transient front-end pulses for every corner and lane run would cost 3,800 to 5,700 CPU s.
     - medium
     - All three pulses from one AC run and an inverse FFT, one transient victim pulse in the model bench only, every bench printing its CPU seconds.
     - the model bench's pulse_check_mv (2.3 to 2.8 mV, all in h1, behind the compressed main cursor) and its cpu_s figures, 54 to 61 CPU s a corner
   * - M4
     - Training at slow and fast parameters in the logic bench would need results from other corners, which the sign-off does not share.
     - medium
     - The logic bench's corner cases use the model bench's parameter sets committed with their script; training on CI's own sets is judged in the model bench.
     - the model bench's project rows training_done and training_code_distance at every corner (done, every code within one LSB of the model's optimum), and the logic bench's train_typical, train_slow and train_fast cases
   * - M5
     - A planted model fault could crash the bench instead of failing a row.
     - medium
     - The statistical eye uses the model's own optimum codes and prints a finite number, negative when closed; training is a figure, and the bench exits 0 when it fails.
     - the planted fault ctle_boost_density (boost capacitors ten times too large), which fails stat_eye (-236.8 mV at tt in a hand run) without a crash

