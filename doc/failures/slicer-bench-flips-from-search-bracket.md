# Slicer bench: flips started from the search's bracket moved the residuals

To shorten the flips, each side of every slicer was first looked for in a guessed bracket instead of stepping out from zero input in doubling steps. The search leaves a slicer between its found code, where it read low, and the next code, where it read high, so each flip was guessed within 1 mV either side of half an LSB above zero, moved by the last finished slicer's hysteresis. The guess only chose the levels. A bracket end still taken from the guess was tried itself before the side counted as done, so every finished bracket had a decision at each end, and a guess that a decision contradicted fell back to the doubling steps. The untrimmed flips were guessed from the residual ones moved by the summer and error stage outputs' DC move. The behavioural tests passed, including a slicer whose offset moves by 3 mV when cal_zero is released.

On the transistor bench (hand runs and `signoff sim` on the same cells and samples as the deck it was to replace, schematic) it saved nothing and moved the residual figures:

| Sample | Decisions of the flips, this form / earlier deck | Largest change |
| --- | --- | --- |
| tt 2 | 71 / 64 | error residual -0.56 mV, error hysteresis +0.46 mV |
| slow 2 | 50 / 67 | even residual -0.80 mV, even hysteresis -0.89 mV |
| fast 1 | 66 / 56 | even residual -0.48 mV, even hysteresis +0.40 mV |

The untrimmed offsets and the odd residuals stayed within 0.11 mV in all three.

## Cause

At their found codes the three slicers flip within about 2 mV of each other, so the levels that measure one of them also sit on the flips of the others. The even and error latches decide at the same edge on the same summer output, and the error slicer's flips depend on the even latch's decision there. In tt sample 2 the error slicer read low at +1.66 mV after a high decision in the earlier deck's sequence, and high at +0.83 mV and +1.20 mV after a high decision in the guessed one, so its falling flip came out at +1.75 mV in one and +0.74 mV in the other. The summers also see the other phase's latch through the h1 pair at tap code 0. In a hand run of tt sample 1 the odd summer's output, sampled 20 ps before each even edge during the even phase, took one of two values 0.6 mV apart. A residual flip is therefore a function of the order in which the levels are visited, to within about 1 mV. At mid-scale the untrimmed flips lie several millivolts apart, which is most likely why they did not move.

The guesses saved no decisions at typical and fast because a flip often lies outside its guess: 13 of the 54 residual flips of the earlier deck's nine samples at typical, slow and fast lie outside -0.5 to +1.5 mV (-1.05 to +3.22 mV in all), and a contradicted guess costs its end decision before the doubling starts.

## Fix

The residual flips keep the earlier deck's sequence of levels, so they come out as before. The time is saved in the untrimmed offsets, which are now derived from the residual and a DC move measured in the same sample (see the slicer bench note).
