# Lane model

The model (`kakrx.model`) judges the lane at one corner from a small parameter set: the single-bit pulses of the victim and both aggressors at the even latch input, the DAC and trim steps, the slicer offsets, the noise and jitter, and the word path's alignment and latency. From them it builds the statistical eye at 1e-12, the bathtub and timing margin, a bit-by-bit eye on the lane's own bit sequences, and the codes that calibration and SS-LMS should reach. It also stands in for the slice in the logic bench: the plant answers the logic's codes capture by capture, and the reference runs the training sequence on it as the bench's scoreboard.

## Symbols

Symbols are s = +1/-1. A pulse p(t) is the latch-input response to one +1 symbol with all others 0, and time 0 is when its bit leaves the transmitter. At sampling time t the cursors of a pulse are its samples one UI apart, h_j = p(t + j UI), so h_0 is the main cursor, h_1 the first post-cursor and h_j with j < 0 the pre-cursors. The latch input of bit n is

x_n = sum_j h_j s_(n-j) + sum_j a1_j s1_(n-j) + sum_j a2_j s2_(n-j) - tap * tap_step * d_(n-1)

where a1 and a2 are the aggressor cursors, s1 and s2 their own symbols, and d_(n-1) the other latch's decision. Every cursor inside the pulse record counts, because the aggressor symbols are independent of the victim's. When the parameter set holds a static front-end curve, the actual latch input is curve(x_n), and the curve holds its end values beyond its sweep.

## Parameter set

The model decks write one JSON file per corner, and `kakrx.model.parameters` reads and checks it. A missing or unknown key, a pulse of the wrong length, a non-finite number, a step that is not positive or a garbled file raises `ParameterError`. SI units throughout.

| Key | Meaning |
| --- | --- |
| unit_interval, pulse_step | 100 ps, and the grid of the pulses |
| victim, aggressors | the victim's pulse and the a1 and a2 pulses at the even latch input, tap 0, trims 32 |
| sampling_time | the even latch's sampling instant on the pulse grid |
| tap_step, level_step | h1 taken off per tap LSB, error threshold per level LSB, at the latch input |
| trim_step, offset | per slicer (even, odd, error): move per trim LSB, and offset at trim 32 (the error slicer's at level 0) |
| noise_rms | pad_noise_rms times noise_gain, checked to 0.1 % |
| jitter_rms | random jitter of the sampling instant |
| ctle_offset_sigma | CTLE offset at the latch input, which calibration cannot see |
| curve | optional: actual latch input (output) against its linear value (linear), both rising |
| latch_instant, error_instant | against the clkp fall; the error slicer samples error_instant - latch_instant after the data latch |
| word_path | error_group_shift, error_bit, latency_ui |

The synthetic set in tests/cases/model_parameters.json is written by tests/cases/make_model_parameters.py from closed-form pulses (a bit through one pole and a Gaussian edge, crosstalk as its negated derivative, a tanh curve). It is a test input only.

## Statistical eye

For a sent +1 the latch input is x = h_0 + D + n, where D = sum_(j != 0) h'_j s_j + sum a1_j s1_j + sum a2_j s2_j over independent equiprobable symbols, with h'_1 = h_1 - tap * tap_step because the DFE takes off h1 (the decisions are taken as right). We convolve the two-point distributions of the cursors exactly on a 10 uV grid, each cursor rounded to it. The noise n is Gaussian of noise_rms and is not sampled: the tail below a level y is P(x < y) = sum_i P_i * erfc((x_i - y) / (sqrt(2) noise_rms)) / 2 over the grid points, so 1e-12 is resolved. Without any ISI that places the edge exactly 7.03 sigma inside the main cursor.

Random jitter moves the sampling instant of a whole decision. The distribution at t is the mixture of the distributions at t + delta, with delta Gaussian of jitter_rms and 15 Gauss-Hermite nodes, so a steep pulse loses more than a flat one. On a linear slope the result must equal a Gaussian of sqrt(noise_rms^2 + (slope * jitter_rms)^2), and it does within 0.3 uV at 2 mV/ps and 0.06 mV at 5 mV/ps (1 ps jitter, 2 mV noise).

The lower edge is where P(x < edge | +1) = 1e-12. D is symmetric, so the upper edge of a -1 is its mirror image. The eye height is

eye = curve(lower) - curve(upper) - 2 * 3 * ctle_offset_sigma

and it is printed as a number, negative when the eye is closed. The 2-D eye is the larger of P(x < v | +1) and P(x > v | -1) over sampling time and voltage, whose 1e-12 contour bounds the same opening (on a coarser 50 uV grid, without the CTLE offset).

The bathtub is (P(x < 0 | +1) + P(x > 0 | -1)) / 2 against the sampling time offset across +-0.5 UI, at threshold 0 (with a curve, the linear value whose actual value is 0) and the tap fixed. The timing margin is the width in UI of the run around the sampling time where it stays at or below 1e-12, with the crossings interpolated on its logarithm, and 0 when it is above 1e-12 at the sampling time.

## Bit-by-bit eye

The bit-by-bit eye takes the victim and aggressor bits as the lane's transmitters send them from time 0 (`kakrx.prbs.line_bits`), the tap code and the sampling time, and computes x_n for the judged even bits with noise and jitter off and the sent bits as the DFE's decisions. Symbols before time 0 hold the first bit's level. The eye is the lowest x of a 1 minus the highest x of a 0, as the lane measures it.

## Optimum codes

| Code | Optimum |
| --- | --- |
| trim_even, trim_odd | nearest 32 - offset / trim_step (zero net offset) |
| trim_error | nearest 32 - (offset_error + r_e) / trim_step_error |
| tap | nearest h_1 / tap_step |
| level | nearest (m + r) / level_step |

The error slicer sits on the even summer's output, so it sees what the even trim leaves of the even offset, r_e = offset_even + (trim_even - 32) * trim_step_even, and its own trim nulls the sum. Here m is the median of the data-1 even-bit samples at the optimum tap over 32 whole PRBS7 periods with both aggressors sending, and r = r_e + offset_error + (trim_error - 32) * trim_step_error is what the error slicer keeps of its offset after its trim. Given a trained even trim, the optimum error trim and level are taken at that trim (`optimum(parameters, trim_even=...)`), because a calibration that ends one LSB off in the even trim moves the error slicer's zero by a step; the benches judge a trained error trim that way. We take 32 periods because SS-LMS sees every aggressor bit, and on a test pulse with 60 mV of crosstalk one period's aggressor bits moved m by 8 mV, more than a level step. Each code is clamped to 0..63, and a code at 0 or 63 is reported as at an end.

## Plant

`Plant(parameters, seed, transmitter, offset_override)` gives per clk312 cycle the capture stage's q[31:0] and e[3:0] for the codes the logic drives at that edge. Bit 32c + 8j + i of the stream is q bit 8j + i of capture c. Each bit is decided by its own latch against that latch's offset and trim, with Gaussian noise of noise_rms from the plant's own seeded generator, and the DFE subtracts the tap with the other latch's decided bit, so a wrong decision propagates as on the slice. The even latch decides the bits of error_bit's parity. The error slicer decides those bits too, at its own instant and through the even summer's DFE and trim, with its own noise draw, against level * level_step. The error bit of group j is its decision on bit 8 (j + error_group_shift) + error_bit, which for a shift of +1 lies in the next capture.

A code given at capture c reaches the decisions of bits from 32c + latency_ui on. With cal_zero the line is taken out (x = 0) while the tap still acts. The victim sends PRBS7 from its seed, PRBS31 from all ones, -1 throughout (idle), or nothing at all (open, where x = 0 and only noise and offsets remain). The aggressors send PRBS9 and PRBS11 unless the line is open. offset_override replaces a slicer's offset, for a slicer beyond its trim range. Ten thousand captures take about a second.

The plant has no jitter, no latch hysteresis or metastability, no h1 left unsettled by the tap loop, and boost 7 only (any other boost is refused).

## Reference

The reference runs the sequencer on a plant word by word (two captures a word): settle, the SAR of each slicer, the error partner search, sign-sign LMS, and PRBS lock. It returns the final codes, the status (state, cause, done, error), the partner and a trace of the codes and state against the word count. A code it sets after word w is driven from the next capture, so its word timing may differ from the logic's by a word or so. A tie of 32 ones in a SAR majority of 64 counts as 0. Before the even slicer's steps it probes the trim at codes 0 and 63 and takes the word bits whose ones rise by more than half of 64, and more than the other set's, as the even latch's, as the logic does, because the dividers start in either phase.

With latency_ui = 170, a trial code's decisions are wholly new from the third word after it is driven, so a SAR with a settle count below 3 words publishes wrong codes (trims 15 and 48 against 29 and 37 on the synthetic set at a settle count of 1, and up to 2 LSB off at 2), and training still ends in done.

## Tests

`build/venv/bin/python -m pytest tests/test_model_*.py` runs the model's tests in about 10 s. They check each result against an answer worked by hand (main and post cursor, pure Gaussian tail, jitter on a linear slope, a triangle's bathtub), that both crosstalk signs and lines fold in where they should, the h1 residual's sign, the code latency to the bit, the error bit's place, the DFE on decided bits, and that missing or garbled inputs fail.
