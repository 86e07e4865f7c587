# Model decks

The lane model takes everything it knows about the transistors from one parameter set per corner. The bench `model` runs the lane script as `python3 -m kakrx.lane --model`, which simulates the front end and the slicers at the corner through the sign-off's header and netlist, writes the set as `parameters.json` in the run folder and prints every parameter as a figure (in mV, ps and GHz), with the CPU seconds of each deck as `cpu_s_<deck>` and `cpu_s_total`. It exits non-zero when a deck fails or prints something it cannot read. The decks are those of the lane bench where the lane already has one, so the model and the lane see the same circuit.

## Decks and parameters

| Deck | Circuit | Gives |
| --- | --- | --- |
| `front_end_ac` | the lane's front-end deck (termination, CTLE at boost 7, both summers at tap 0 and trim 32, both data latches and the error slicer tracking, the replica, the bias block), a DC sweep of its source from 0.5 V down to -1.0 V, then AC from 0 to 40 GHz in 100 MHz steps | `victim` and `aggressors` (one inverse FFT each, with the channel's far-end column of that line), `sampling_time`, `noise_gain`, `curve`, the summer's DC gain and the summers' input current for the mismatch deck |
| `tap_step` | the lane's deck: two summers at tap codes 0 and 63, their h inputs driven by a data latch holding a decision | `tap_step` |
| `slicer_offsets` | CTLE with cal_zero at vddl, both summers at tap 0, both data latches tracking, the error slicer on the even summer behind a swept differential shift, one DC sweep | `offset`, `trim_step` and `level_step` |
| `ctle_mismatch` | termination and CTLE at boost 7 under the corner's mismatch sections, the summers' input current as two DC sinks, 64 operating points | `ctle_offset_sigma` |
| `front_end_dc`, `front_end` | the lane's error threshold and sampling-instant decks, at the codes below | `latch_instant`, `error_instant` |
| `pulse_check` | the front-end deck of `front_end_ac` in a transient, driven by the far-end source of one victim symbol | `pulse_check_mv`, printed only |

`word_path` is `{"error_group_shift": 1, "error_bit": 0, "latency_ui": null}` until the lane measures it.

### Pulses

Every pulse comes from the one AC run. `kakrx.pulse.far_end_transfer` gives the victim's far-end voltage per volt of each line's transmitter leg, so the victim's pulse and both aggressors' pulses at the even latch input are the same front-end transfer times a different column. The pulses are stored on the 1 ps grid of the 10 ns record, time 0 being when the bit leaves the transmitter. `sampling_time` is the victim pulse's peak rounded to that grid, which moves h1 by up to 0.5 mV against the lane's unrounded peak (the pulse falls about 1 mV/ps there).

### Noise

The noise is 1.5 mV rms, white over 0 to 10 GHz, as a differential voltage at the pads. The AC source sits behind 50 ohm a side, so the pad-referred transfer is the latch input over the pad voltage `v(fvp) - v(fvn)` of the same AC run, not over the source. `noise_gain` is the root of the mean of its squared magnitude over 0 to 10 GHz (trapezoid rule on the 100 MHz grid), and `noise_rms` is 1.5 mV times that gain.

### Offsets and steps

With cal_zero asserted the summers see the CTLE's idle output, as in calibration. The deck sweeps a point index, and every code and the shift follow it through B sources, so one DC sweep covers four code sets with one operating point:

| Run of points | Trims (even, odd, error) | Level | Shift |
| --- | --- | --- | --- |
| 1 | 16 | 0 | -60 to 60 mV in 4 mV steps |
| 2 | 32 | 0 | the same |
| 3 | 48 | 0 | the same |
| 4 | 32 | 40 | 140 to 260 mV |

Each data latch's offset is its summer's output difference at zero shift with trim 32, and its trim step is the move from code 16 to 48 over 32. The shift sits between the even summer output and the error slicer's input, so the shift at which the slicer's input stage passes zero is its threshold against the summer output that it really sees. `offset.error` is minus that shift at trim 32 and level 0. The error slicer's threshold at each trim is the summer output plus its shift, and its trim step is the fall of that threshold from code 16 to 48 over 32. `level_step` is the rise of the shift from level 0 to level 40 over 40, taken at cal_zero because the level DAC moves current between the stage's emitters, so the common mode does not enter it. As a check the script prints the threshold at the model's codes from both decks: `error_threshold_model_mv` from these steps and `error_threshold_dc_mv` from the lane's threshold deck at the operating common mode. They agree within 0.34 mV at every corner. Every fourth point of a sweep in 1 mV steps gave the same thresholds within 0.001 mV at tt.

A separate DC sweep for each code set took true gmin stepping at each one at fast, 24.5 CPU s in all, where the point index took 8.3 s in a run by hand with the same figures.

### CTLE offset

Calibration cannot see the CTLE's offset, because cal_zero holds the summer inputs behind it. The script copies the corner's header, loads the `_mismatch` section of each library that has one (`mos_ss_mismatch`, `res_wcs_mismatch`, `cap_wcs_mismatch`, `hbt_wcs_mismatch` at slow, the diode library stays nominal) and drops the header's seed. The deck holds the termination and the CTLE with the pads at the centre tap's common mode behind 50 ohm, and both summers' input current (1.25 uA a side at tt) as fixed sinks taken from the AC deck's operating point, so that neither the summers nor the latches add mismatch of their own. The loop sets `setseed N` and reloads the circuit with `mc_source` for seeds 1 to 64, and runs seed 1 once more, which must repeat its offset to the last printed digit. A `.option seed` in the deck would be read again by every `mc_source`, so every sample would draw the same. Every operating point starts with gmin stepping (`option noopiter` after each `mc_source`), because with 64 draws the direct Newton attempt of some met a singular matrix before gmin stepping found the point, and the script counts any singular matrix as a failed deck. The sigma is the standard deviation of the 64 output offsets about their mean, times the summer's DC gain from the CTLE output to the latch input (the two AC vectors' ratio at 0 Hz).

The loop takes 64 samples because 16 gave a low estimate. At the CTLE output seeds 1 to 16 give 4.84, 4.85 and 4.80 mV at tt, slow and fast, where seeds 1 to 64 give 7.11, 7.42 and 6.78 mV, and the other three groups of 16 at tt give 7.54, 6.53 and 7.97 mV. The eye loses six sigma, so 16 samples would leave 17 to 20 mV of it uncounted at the latch input. The 48 more operating points cost about 5 CPU s a corner.

### Static curve

`curve.linear` is the DC sweep's source times the AC run's 0 Hz gain, and `curve.output` the latch input, both taken to zero at zero input (the summer's own offset is in `offset.even`). The sweep's top is 0.5 V, where a run of ones reaches 0.8 V. The front end without mismatch is odd-symmetric (within 0.1 uV over ±1 V at tt), so the part below -0.5 V is mirrored above 0.5 V, once the overlap confirms the symmetry within 0.1 mV. A sweep down from 1.0 V took true gmin stepping and 2.4 CPU s more.

### Codes

The decks that depend on codes (the threshold deck and the sampling-instant deck) run at the model's optimum codes (Lane model, section Optimum codes), picked from the parameter set before the instants are known, since the optimum does not use them. The clock-edge deck of the lane gives the clock's fall at the latch pins.

### Pulse check

The transient starts 0.8 ns after the bit is sent, from its operating point, while the far-end source is still under 1e-3 of its peak, and ends half a UI after h3 (0.67 ns at tt). The source is the victim symbol's differential Thevenin voltage, which is the AC pulse with the front end's transfer left out, so the two pulses differ only where the front end is not linear. The cursors of both are taken at the AC pulse's peak plus k UI, and the operating point's latch input is taken off. `pulse_check_mv` is the largest difference of h-1, h1, h2 and h3, and the main cursors are printed apart, because the symbol reaches the compressed part of the curve there. At tt, with a tenth of the symbol, the transient agreed with the AC cursors within 0.11 mV, and a 0.5 ps step changed the cursors by 0.08 mV against the 2 ps used.

## Figures

From the model bench in the CI sign-offs of commits 59253d8 and 8f67f46, which gave the same figures (schematic, -28 dB of crosstalk), the model's optimum codes included.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| sampling time (ps) | 1117 | 1127 | 1109 |
| victim h-1, h0, h1 (mV) | 20.43, 237.66, 18.91 | 23.29, 235.66, 20.00 | 16.54, 215.97, 22.65 |
| aggressor pulse extreme, each (mV at ps) | -21.42 at 1072 | 20.56 at 1187 | -19.91 at 1065 |
| aggressor's largest cursor at the victim's phase (mV, one UI later) | 7.12 | 8.68 | 5.49 |
| tap step (mV) | 2.028 | 1.817 | 2.159 |
| level step (mV) | 5.084 | 4.695 | 5.210 |
| trim steps, even, odd, error (mV) | 1.008, 1.010, 1.055 | 0.879, 0.883, 0.969 | 1.082, 1.083, 1.080 |
| offsets, even, odd, error (mV) | 0.000, 0.000, 0.096 | 0.000, 0.000, 0.061 | 0.000, 0.000, 0.107 |
| noise gain, noise rms (mV) | 1.952, 2.93 | 1.489, 2.23 | 2.287, 3.43 |
| summer DC gain | 1.389 | 1.277 | 1.460 |
| CTLE offset sigma, at its output and at the latch input (mV) | 7.11, 9.88 | 7.42, 9.48 | 6.78, 9.89 |
| median of the data-1 samples (mV) | 220.0 | 217.9 | 203.7 |
| optimum codes: tap, level, trims | 9, 43, 32 32 32 | 11, 46, 32 32 32 | 10, 39, 32 32 32 |
| latch and error instants (ps) | -3.73, -2.28 | -6.18, -6.44 | -4.61, -3.09 |
| pulse check (mV) | 2.84 | 2.63 | 2.30 |
| main cursor, AC and transient (mV) | 237.67, 219.07 | 235.65, 214.53 | 215.97, 203.99 |

At every corner the largest difference of the pulse check is h1, which the transient gives 2.3 to 2.8 mV lower, right after the compressed main cursor. h-1, h2 and h3 agree within 0.3 mV.

## Cost

CPU seconds of each deck in the CI sign-off of commit 8f67f46, with the same figures as above, and the totals of the run of commit 59253d8 an hour earlier, in which every bench of the sign-off read 15 to 40 % slower:

| Deck | tt | slow | fast |
| --- | --- | --- | --- |
| front_end_ac | 3.9 | 4.6 | 3.9 |
| tap_step | 0.5 | 0.8 | 1.6 |
| slicer_offsets | 7.9 | 6.4 | 8.6 |
| ctle_mismatch | 4.9 | 6.9 | 4.8 |
| front_end_dc | 2.8 | 2.6 | 3.7 |
| front_end | 15.2 | 15.8 | 17.5 |
| pulse_check | 3.3 | 3.8 | 2.6 |
| training (Icarus) | 4.7 | 4.9 | 5.1 |
| total, with the script's own model figures | 47.7 | 50.3 | 52.4 |
| total in the run of commit 59253d8 | 92.4 | 98.1 | 104.2 |

The sampling-instant deck (`front_end`) takes about a third of the time. About half of the pulse check's time is its operating point, where the deck skips the direct Newton attempt as the AC deck does (7.1 CPU s before, 4.0 after, at tt by hand). The statistical eye and the bathtub run in the script with numpy held to one thread, because its BLAS threads otherwise took four times the CPU seconds for the same figures (36 against 8 CPU s for the slow eye map and bathtub by hand).
