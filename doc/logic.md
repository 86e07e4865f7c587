# Logic

The logic takes the capture stage's 32 data bits and 4 error bits once per clk312 cycle, folds two captures into a 64-bit word on a word clock of clk312 / 2 (156.25 MHz), and trains the lane from there. A sequencer calibrates the offsets of the three slicers, finds which data bit each error bit belongs to, adapts the DFE tap and the error level by sign-sign LMS, and waits for PRBS lock. Software drives it through the APB registers described in the Registers note, which run on the word clock too. The logic is synthesisable SystemVerilog in rtl/, one module a file.

| Module | Function |
| --- | --- |
| kakrx_logic | top: word clock, reset synchronisers, code output multiplexer, instances |
| kakrx_registers | APB register block, generated from rtl/kakrx.rdl |
| kakrx_word_fold | folds two captures into a word and keeps the history the partner search needs |
| kakrx_sequencer | training states, time-outs, status and code loads |
| kakrx_offset_sar | offset SAR of one slicer at a time |
| kakrx_partner_search | error partner search |
| kakrx_lms | sign-sign LMS of tap and level |
| kakrx_prbs_generator | PRBS7 or PRBS31 generator, prbs_word |
| kakrx_prbs_checker | self-synchronising checker with error and bit counters |
| kakrx_reset_sync | reset synchroniser |
| kakrx_logic_package | ones counts and the PRBS step shared by the modules |

## Clocks and reset

A flop on clk312 toggles to make word_clock, which drives everything except the first fold register. reset_n asserts the reset of every flop at once (the first fold register holds data only and has none). Its release is synchronised twice, once on clk312 for the word clock flop and once on the word clock for the rest, so the word clock starts two clk312 edges after release and the word domain leaves reset two word clock edges later.

The word register takes the later capture straight from q and e at the word clock edge. That edge comes from a flop on clk312, so q and e must not change at the clk312 rising edge itself. The capture stage changes them 1.8 to 2.0 ns after it, which leaves more than 1 ns on both sides. A testbench should do the same, because in simulation a change at the clk312 edge races the word clock.

## Word folding

The first fold register holds the capture on q and e at the clk312 edge where the word clock falls. At the next edge the word clock rises, and the word register takes that held capture as word[31:0] and the capture then on q as word[63:32]. So word[0] is q[0] of the earlier capture, bit 8j + i of the word is bit i of group j, and e_word[j] is the error bit of group j (groups 0 to 3 from the earlier capture). Which two captures pair up depends on the word clock's phase at reset, which does not matter because no rule of the logic depends on the alignment of groups to words.

Each word is judged one word after it arrives. The error bits of the held word may belong to a data bit anywhere from group -1 to group 8, and the LMS also needs the bit before each partner. The fold therefore provides the held word with its last nine bits before (bits -9 to -1, from the word before) and the first group of the word after (bits 64 to 71), as one 81-bit vector.

## Error partner

The error bit of group k is the error slicer's decision on data bit 8 * (k + shift) + bit, where shift is -1, 0 or +1 and bit is 0 to 7. Shift and bit depend on how the dividers and the capture counter started, and bit is odd when the groups begin with an odd bit of the stream. The partner search finds them from the data. With the tap and the level at 0, the error slicer decides the sign of the same summer output as the even data latch, so its bit agrees with its partner except where noise flips one of them, and agrees with any other data bit about half the time.

Over 32 words (256 error samples) the search counts, for each of the 24 candidates, how often the error bit equals the candidate data bit. A scan of one candidate a word then picks the partner. It must agree on at least 224 of the 256 samples (7/8) and strictly more often than every other candidate, otherwise adaptation fails with cause 4. A candidate that is not the partner agrees on 128 +/- 8 samples for random data, so it reaches 224 with a probability of about 1e-36, while the partner stays above 224 unless 1 in 8 of its decisions disagree. The data bits must vary independently: a stream in which two candidates always agree alike gives a tie and is refused. The link register shows the best candidate of the last search (partner_shift 0, 1, 2 for -1, 0, +1), also when it was refused.

For example, with partner_shift 2 and partner_bit 1, e_word[7] of a word belongs to bit 8 * 8 + 1 = 65, which is bit 1 of the next word.

## Sequencer

A write of 1 to control.start runs the states below in order, from idle, done or an error. Each running state counts its own words and fails with cause 1 at the limit-th word if it has not ended by then, so a state never runs longer than its limit. A failure holds the state that failed in status.state, sets status.error and clears busy, and nothing more is published. A write of 1 to control.abort does the same with cause 5 in any running state. The trim and code registers are loaded only when their own state ends well.

| State | Code | Ends when | Time-out | Words in a run |
| --- | --- | --- | --- | --- |
| idle | 0 | start | none | |
| settle | 1 | sar.settle words have passed and a word holds 3 or more ones and 3 or more zeros | settle_limit | 5 on a live lane |
| calibrate even | 2 | SAR of the even latch ends, trim_even loaded | calibration_limit | 50 |
| calibrate odd | 3 | SAR of the odd latch ends, trim_odd loaded | calibration_limit | 38 |
| calibrate error | 4 | SAR of the error slicer ends, trim_error loaded | calibration_limit | 74 |
| adaptation | 5 | sar.settle words, the partner search, then adaptation.words words of LMS, tap and level loaded | adaptation_limit | adaptation.words + 63 |
| lock | 6 | lock.words error-free words in a row from the checker, in sync | lock_limit | 16 |
| done | 7 | start | none | |

| Cause | Code | Meaning |
| --- | --- | --- |
| none | 0 | no error since the last start |
| time-out | 1 | the state reached its limit |
| end code | 2 | an offset calibration ended on code 0 or 63, or its probe found no latch following the trim |
| too few samples | 3 | adaptation saw fewer than adaptation.minimum qualified samples |
| no error partner | 4 | no candidate agreed on 7/8 of the samples and beat every other |
| aborted | 5 | software wrote control.abort |

The word counts in the table come from the top's training test below, at sar.settle 4. The calibration limit of 4096 words covers the longest calibration at any settle count (8 steps of 255 + 2 words for the even latch, 6 of 255 + 8 for the error slicer). The adaptation takes 59 words more than adaptation.words and the settle count (32 words of samples, 24 of the scan and three to hand over), so adaptation.words must stay that much below adaptation_limit.

While the sequencer calibrates, cal_zero is asserted, the tap and the level are driven to 0 and the trim under calibration comes from the SAR. While it adapts, cal_zero is released and the tap and the level come from the LMS. In every other state, and after an error, every code output comes from the registers. Boost always does. The outputs are decoded from word clock flops, so a code the logic changes at a word clock edge appears right after that edge.

## Offset SAR

With cal_zero asserted the slicers see no signal, and their decisions show the sign of their own offset. The SAR takes 6 steps from the MSB. Each step drives the trial code, waits sar.settle words, and then takes the majority of 64 decisions of the slicer it calibrates: 2 words of the even or odd latch's bits, or 8 words of error bits. While the majority is 0 the slicer's output is still low, so the bit is kept and the code rises. The result is the highest code at which the slicer still reads mostly 0, which lies up to one LSB below the code of zero net offset. A result of 0 or 63 means that the offset may lie beyond the trim range, and fails with cause 2.

The settle count must cover the code latency. A code reaches the first word made wholly of new decisions 2 to 3 words after the edge that changed it, and the reset value of 4 leaves one word to spare. A shorter count measures decisions of the previous trial and publishes a wrong code without any error.

The even latch decides the even bits of the stream, but those are the odd bits of a word when the dividers start in the other phase. Before its six steps the even calibration therefore probes with codes 0 and 63. The set of word bits whose count of ones rises by more than 32 of 64 between the two, and by more than the other set, belongs to the even latch, and the odd latch takes the other set. If neither set rises, the trim cannot move the latch's output across its range and the calibration fails with cause 2 at once. The other latch keeps its trim during the probe, so a latch sitting right at its threshold only adds a random count of about 32 +/- 4 to its own set.

Majority of 64 is the noise average. The majority is wrong only while the trial code lies within about a sixth of the noise rms of the threshold, because the count of 64 decisions spreads by 4.

## LMS

After the partner is found, each error sample whose partner data bit is 1 is a qualified sample. Every qualified sample adds +1 to the level accumulator when the error bit is 1 (the sample lies above the level, so the level must rise) and -1 when it is 0. It adds +1 to the tap accumulator when the error bit equals the data bit before the partner (the residual h1 has the sign of that bit times the error, so the tap must grow) and -1 otherwise. Both accumulators start at 0 at the start of adaptation and have 6 fraction bits below their 6-bit codes, and they are clamped to the code range. The tap settles where it cancels h1 and the level at the median of the data-1 samples.

One sample moves an accumulator by 1/64 of a code, and a word holds at most 8 qualified samples. Within the 3 to 4 words that pass before a new code shows in the words, the accumulator moves at most half a code, so the loop delay adds no more than the one code of dither that sign-sign LMS has anyway. A code of 40 takes about 640 words at 4 qualified samples a word, well inside the 2048 words of adaptation.words.

The sequencer counts the qualified samples (saturating at 65535). Fewer than adaptation.minimum of them fails with cause 3. An idle transmitter gives no data-1 samples, so it can never report done on codes the LMS has not adapted. An open channel gives data and error bits that are independent noise, and fails earlier in the partner search.

## PRBS generator and checker

The generator makes 64 bits of PRBS7 (r[n] = r[n-7] ^ r[n-6]) or PRBS31 (r[n] = r[n-31] ^ r[n-28]) a word, the polynomials of the bench transmitter, with prbs_word[0] the first bit. prbs_word reads all ones in reset, and the words after it continue from that state, which for PRBS7 is the victim line's seed 0x7F. A state that is all zero for the chosen order (possible after a switch from PRBS31) is restarted from all ones.

The checker follows control.prbs31. Out of sync it predicts every received bit from the received bits before it. A word whose state (the bits before it) is not all zero, which holds at least 3 ones and is predicted without an error, gives sync. In sync a reference runs on from the received state, so every wrong bit counts once. Each word is judged against these rules, and any one of them loses sync:

| Rule | Reason |
| --- | --- |
| the checker's state is all zero | a dead lane predicts itself without errors from that state |
| the word has fewer than 3 ones | PRBS31 has at least 3 ones in every 64 bits, so an error-free PRBS31 never trips it, while a stuck or idle slicer does |
| more than 8 bit errors in the word | a lost alignment gives about 32 errors a word and 8 or fewer with a probability of 3e-10, while at a bit error ratio of 1e-2 a word holds 9 errors about once in 6e7 words |
| control.prbs31 changed | the reference follows the other polynomial |

The minimum of 3 ones comes from a search over one whole period of PRBS31 (2^31 - 1 bits) by a short C program. Bits 262106 to 262169 of the sequence from all ones (kakrx.prbs, seed 0x7FFFFFFF) are the first 64 bits with exactly three ones, at 262108, 262111 and 262142. PRBS7 has 27 or more ones in every 64 bits.

While in sync at the start of a word, the bit counter adds 64 and the error counter the word's errors, so the word that loses sync is counted too. Both counters saturate at 2^32 - 1 and are cleared by control.clear_counters. The lock state counts words that were in sync, stayed in sync and had no error.

## Tests

`build/venv/bin/python -m pytest tests/test_logic_units.py` runs the unit tests (cocotb on Icarus, each in its own build folder, about 15 s) and a Yosys synthesis of kakrx_logic that must find no latch.

| Unit | Checks |
| --- | --- |
| fold | a known pair of captures gives the known word (word[0] = q[0] of the earlier capture), random captures fold in order, the bits around the held word |
| partner | each of the 24 places is found with 4 % of the error bits flipped, random error bits, 20 % flipped and a tie are refused |
| SAR | behavioural slicers with noise and latency: thresholds for the even and odd latch in both divider phases and for the error slicer, end codes at either end, a settle count below the latency gives a wrong code |
| LMS | exact codes for each sign of error and previous bit, partners at shifts -1, 0 and +1, clamping, enable and start |
| generator | the first 40 words of PRBS7 and PRBS31 against kakrx.prbs |
| checker | sync on PRBS7 and PRBS31 and not on the other order, injected errors counted exactly, 9 errors lose sync, all zeros and a word with two ones lose it, error-free PRBS31 keeps it through the word with three ones |
| sequencer | the whole run, each state's time-out at exactly its limit, causes 2 to 5, abort in every running state |
| top | no x or z on any output after reset, word_clock = clk312 / 2, a whole training on a behavioural lane whose groups begin with an odd bit and whose error partner is in the next group, an idle lane that fails in settle |

In the top's training the lane has offsets of 10, -20 and 15 mV with a 2 mV trim step, h1 of 50 mV with a 2.2 mV tap step and a main cursor of 200 mV with a 5 mV level step. The logic ended in done after 1782 words (adaptation.words 1536, minimum 256) with trims 27, 41 and 24 against 27, 42 and 24.5 for zero offset, tap 23 against 22.7 and level 39 against 39.8. Swapping the sign of either LMS update, the fold's halves, the partner index, the SAR's keep rule, the checker's ones or error rule, the checker's reference or the time-out's count each made the unit tests fail.
