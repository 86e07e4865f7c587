# Logic bench

The logic bench runs the RTL of the logic in Icarus under cocotb, closed around the model's plant, and judges every case by itself. The sign-off runs it as bench `logic` (`python3 -m kakrx.logic_bench`), once and with no corner, and reads three figures from it: `failures`, `cases` and `reset_unknown`. It also prints one line per case and its own CPU seconds. A case that fails is counted and listed, and the bench carries on. A build failure or a simulator crash ends the bench with a non-zero exit.

All cases run in one simulation, built in the sign-off's run folder (or a temporary one by hand). The cases are the `bench_*.py` modules in tests/logic, and the reset test runs first so that it sees the simulator's very first reset.

## Plant loop

The plant (`kakrx.model.plant`) stands in for the slice. Once per clk312 cycle the bench reads the codes the logic drives, asks the plant for the next capture and drives q and e with it 1.3 ns before the next clk312 rise, inside the 1.79 to 1.99 ns after the rise at which the capture stage changes them. Driving them at the rise itself would race the word clock in simulation.

The bench reads the codes just after edge c, and the capture it returns is the one that the logic samples at edge c + 1. The plant counts its latency from the capture at which it is given the codes, while the word path's latency counts from the capture sampled at edge c. The bench therefore builds its plant with the latency 32 UI shorter (`kakrx.train.bench_plant`). Without that correction the plant is one capture slower than the slice.

Registers are read and written over APB on the logic's own word clock. Training is started through control.start and watched by polling status every 8 words.

## Cases

| Module | Case | Passes when |
| --- | --- | --- |
| bench_reset | reset_outputs | no output is X or Z during 8 clk312 cycles of reset and 32 after its release (their count is `reset_unknown`) |
| bench_training | train_typical, train_slow, train_fast | done at the registers' reset values, partner at the word path's place, every code within one LSB of the model's optimum, and within two of the reference's |
| bench_word_path | partner_next_word | as above with the partner in the next word (shift +1, bit 6) |
| | other_divider_phase | as above with an odd error bit (shift -1, bit 3), the dividers' other phase |
| bench_failures | settle_below_latency | on a plant with a code latency of 192 UI (three words), an odd latch offset of 9.3 mV and sar.settle at 1 from the odd calibration on, the odd trim is more than one LSB off |
| | offset_beyond_range | an offset of 45 mV on the odd and on the even latch ends in an end code, with the trim at its reset value |
| | idle_transmitter, open_input | an error status, not done, and no sync |
| bench_link | capture_replay | the capture bench's words drive the lock state to done |
| | prbs31_sparse_word | error-free PRBS31 keeps sync through a 64-bit word with three ones |
| bench_time_outs | settle, calibrate even, odd and error, adaptation, lock time-outs | each ends in its own state with cause time-out |
| | abort_and_restart | an abort ends with cause aborted and publishes nothing, and a new start trains to done |

The model's reference (`kakrx.model.reference`) is the scoreboard. It runs the same training in Python on a plant of the same parameters and seed, and the logic must end in the same state with the same cause and the same partner. Both runs draw their own noise at their own word timing, so each may end one LSB either side of the optimum, and the logic's distance from the optimum must lie within two LSB of the reference's. The optimum of the error trim and of the level is taken at the even trim that each run found (Lane model, section Optimum codes).

The parameter sets typical, slow and fast in tests/cases/plant are the model bench's own parameter sets at tt, slow and fast (schematic, -28 dB), copied by `tests/cases/plant/make_plant_sets.py` from runs of `signoff sim signoff/kakrx.toml model --corner C`, with the word path that the lane printed at each corner. The logic bench runs at no corner and may not read what the model bench writes in the same sign-off, so training on the sets that CI makes at each corner is judged in the model bench. These sets carry no slicer offsets, because the model bench runs without mismatch, so the SAR cases that need an offset put one in through the plant's offset override.

The replay file tests/cases/capture_replay.txt holds the 16 captures that the capture bench decided at tt, written by `tests/cases/make_capture_replay.sh` from a run of that bench. Training runs on the plant until adaptation has its samples, then on zero words, so the sequence waits in lock, and there the replay starts. Its first folded word only fills the checker's history and the second takes sync, so lock.words is set to 6 and the remaining six words must all be free of errors.

In the PRBS31 case the stream comes from the state with a single one, where the 64-bit windows around the run of 30 zeros hold three ones. Two streams go out 32 bits apart in the sequence and at the same fold phase, so exactly one of them folds such a window into one word. The bit counter must show that sync never broke. A loss and a new sync would leave one word uncounted.

For the settle count, the logic's reset value of 4 words trained correctly on the plant up to a latency of 224 UI and failed at 256 UI, and a count of 3 failed from 224 UI, in hand runs on the earlier synthetic typical set. The lane's own latency is 78 to 89 UI (Word path), so at sar.settle 1 and even at 0 most of the 64 decisions that a step counts are already new, and the odd trim came out within one LSB on the typical set. The settle case therefore runs its plant at 192 UI, the three words at the top of what a code change was expected to take, where a count of 1 publishes an odd trim 8 LSB off while the sequence still reports done.

## Training trace

![Training on the typical set](training_trace.png)

The figure is made by `make plots` (`python3 -m kakrx.plot_training`), which trains the logic once on the typical set (the model bench's tt parameters) through `kakrx.train`. The trims come first, then the level climbs from 0 and reaches its optimum of 43 after about 1,000 words. The tap stays at 0 until the level nears its optimum, because until then nearly every error bit is 1 and the tap's votes cancel, and then climbs slowly, since a residual h1 of a few millivolts tips only a small share of the votes. It reaches its optimum of 9 about 2,100 words after the start, close to the end of the 2,048 words of adaptation that began near word 250, so the reset length of adaptation leaves the tap little margin at typical. The SAR's trims sit up to one LSB below the optimum, because it keeps the highest code at which the slicer still reads mostly 0.

## Training run for the model and lane benches

`kakrx.train.train(parameters, seed, folder)` builds the logic, trains it once on a plant made from a parameter set written by the model bench, and returns the result, which it also writes as JSON: status (done, error or hung), state, cause, every code, each code's distance in LSB from the optimum, the partner and the trace of codes against time. A training that fails is a result. A missing or garbled parameter set, a build failure or a simulator crash raises. A run at the reset values takes about 10 CPU s.

## Planted fault

tests/faults/logic_lms_tap_sign.patch inverts the sign of the previous data bit in the LMS tap update. The tap then stays at 0, the sequence still ends in done, and the five training cases fail on the tap code.
