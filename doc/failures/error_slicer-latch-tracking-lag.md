# Error slicer: latch tracking lag on the eye top

In the lane on the schematic (commit e8b7b91, level code 39, DC threshold 183.4 mV at slow and 199.6 mV at typical) every retimed error bit repeated the error slicer's own decision, but 7 of its 74 decisions at slow and 1 at typical lay more than 2 mV from the DC threshold on the wrong side. All of them were decided 0. At slow they fit one threshold between 192.3 and 196.8 mV at the error latch's instant from the lane script's steps (-8.4 ps).

## Cause

We copied the slow lane deck and added probes inside the error slicer and on the odd latch output that drives the even summer's h1 pair. On the worst sample (13.54 ns, a 1 after two 0s, 191 mV at the instant, 8 mV above the DC threshold) the stage output was +13 mV at the clkp fall, but the error latch output was still -96 mV 24 ps before the fall and -10 mV at it. The latch had been clipped at its last decision for the whole 0 bit and came out of it about 20 ps behind its input (stage output through zero 14 ps before the fall, latch output 7 ps after). Its clock from the replica crosses zero 6 ps after the clkp fall and falls at only 13 mV/ps, so the latch kept tracking until about 15 ps after the fall. By then the odd latch, transparent from the same fall, had switched h1 (its output crosses zero 12 ps after the fall) and the next 0 bit had started, so the summer output was 24 mV lower 12 ps after the fall. The latch ended at +1 to +4 mV and fell to 0.

Copies of the lane deck and a replay of its signal tell the candidate causes apart (slow, -28 dB):

| Run | Decisions against the DC threshold at -8.4 ps | At the best instant |
| --- | --- | --- |
| lane deck copy with probes (310 CPU s) | 7 | 2 (-4 to -2 ps), both a 1 after a 0 |
| error slicer on its own copy of the even summer, same h1, with a clocked data latch (345 CPU s) | 6 | 1 (-4 ps) |
| the same with the copy's h1 delayed 20 ps by a lossless line, as a probe only (1159 CPU s) | 1 | 0 (-6 to -4 ps) |
| the error slicer alone, driven from 1 ohm by the recorded summer output and clocks (115 CPU s) | 7 | 1 (-6 to -2 ps) |

The last row repeats the lane's decisions on a stiff source, so the summer's source impedance is not needed to explain them. The data latch's kick is part of the recorded signal there, and no run took it out alone. The delayed h1 row shows that what reaches the slicer after the clock edge is the h1 step and the next bit, and the probes show why it gets in: the error latch tracks too slowly and lets go too late.

## Fix

The error latch loads went from 150 ohm to 115 ohm and its tail from 1.2 mA to 1.6 mA (184 mV), which speeds up its tracking. The second latch went from 0.6 mA and 440 ohm to 0.4 mA and 660 ohm (264 mV), which pays for half of the extra current and takes some load off the latch outputs. The faster latch needs less of the stage's zero, so the degeneration capacitor went from 3 by 3 um to 2.8 by 2.8 um.

Candidates were screened with the recorded lane signal (the stiff-source replay above, about 95 CPU s a corner) and the lane script's own steps for the error latch's instant (about 70 CPU s):

| Error latch | Second latch | Capacitor | tt | slow | fast | Current |
| --- | --- | --- | --- | --- | --- | --- |
| 150 ohm, 1.2 mA | 440 ohm, 0.6 mA | 3 um | 1 (-6.2 ps) | 7 (-8.4 ps) | not run | as before |
| 105 ohm, 1.8 mA | 440 ohm, 0.6 mA | 3 um | not run | 0 (-4.4 ps) | not run | +0.6 mA |
| 105 ohm, 1.2 mA (126 mV) | 440 ohm, 0.6 mA | 3 um | not run | 9 at -8.4 ps, at least 1 at every instant | not run | as before |
| 150 ohm, 1.2 mA, replica loads about 120 ohm at 1.0 mA a side | 440 ohm, 0.6 mA | 3 um | not run | 2 at -8.4 ps, at least 2 at every instant | not run | +0.6 mA |
| 125 ohm, 1.5 mA | 880 ohm, 0.3 mA | 3 um | 0 (-4.2 ps) | 3 (-6.2 ps) | not run | as before |
| 115 ohm, 1.6 mA | 660 ohm, 0.4 mA | 3 um | 1 (-2.2 ps) | 0 (-4.4 ps) | not run | +0.2 mA |
| 115 ohm, 1.6 mA | 660 ohm, 0.4 mA | 2.6 um | 0 (-4.3 ps) | 7 (-6.3 ps) | not run | +0.2 mA |
| 115 ohm, 1.6 mA | 660 ohm, 0.4 mA | 2.8 um | 0 (-4.3 ps) | 3 (-6.3 ps) | 0 (-3.0 ps) | +0.2 mA |

Each entry counts decisions more than 2 mV on the wrong side at that corner's error latch instant from the steps, which is in parentheses. The 105 ohm latch at 1.8 mA met the goal at slow in the replay but puts the block over its 5 mA budget. A faster replica clock alone moved the instant earlier and left the rises out of a 0 wrong at every instant. With less swing the latch gets worse. The 125 ohm latch was also run in the lane at typical (1 decision against the threshold at -28 dB), but at slow both crosstalk levels stopped in the lane script's threshold and instant decks on a 'singular matrix' warning during gmin stepping (node xsum.tail, in the summer), which the script counts as a failure. The same DC deck with the original cell, or at the common mode of the earlier run 10 uV away, gives no warning.

## What is left

The lane with the last row of the table, from the sign-off command on the schematic:

| Corner | Crosstalk | Level, error trim | DC threshold | Error latch instant (data latch) | Highest decided 0 | Lowest decided 1 | Against the threshold, before / now | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -28 dB | 39, 33 | 197.5 mV | -4.3 ps (-3.7 ps) | 199.7 mV | 194.5 mV | 1 / 2 | 530 |
| slow | -28 dB | 39, 32 | 183.4 mV | -6.3 ps (-6.2 ps) | 188.3 mV | 187.0 mV | 7 / 3 | 493 |
| fast | -28 dB | 35, 31 | 183.8 mV | -3.0 ps (-4.6 ps) | 182.9 mV | 181.9 mV | 0 / 0 | 697 |
| tt | -22 dB | 35, 33 | 177.3 mV | -4.2 ps (-3.7 ps) | 177.0 mV | 177.1 mV | 1 / 0 | 437 |
| slow | -22 dB | 35, 32 | 164.7 mV | -6.2 ps (-6.2 ps) | 173.2 mV | 173.5 mV | 1 / 1 | 401 |
| fast | -22 dB | 32, 31 | 167.7 mV | -3.0 ps (-4.6 ps) | 168.0 mV | 171.8 mV | 0 / 0 | 727 |

No data bit and no retimed error bit is wrong in any run. The best figure of this attempt is 6 decisions against the DC threshold over the six runs (2, 3 and 0 at -28 dB, 0, 1 and 0 at -22 dB), against 10 before, so the goal of none is still missed. At slow, the decisions still against the DC threshold are all on falling eye tops (a 1 before a 0, 2 to 2.7 mV/ps at the instant) decided 0 up to 5 mV above it at -28 dB and 8.5 mV above it at -22 dB. Read 2 to 3 ps later they all agree. The lane script's steps place the error latch's instant at -6.3 ps at slow whether they slide 2 ps or 0.5 ps a period (-6.2 ps in a local run of the script's deck with 0.5 ps steps over 80 periods), so this is not the steps' resolution but the remaining aperture: an eye top that turns into a fall reaches the latch later than a step does. At typical the stage's zero, which does not follow the latch's pole over temperature, leaves a rise out of a 0 bit decided 1 about 3 mV below the threshold. The capacitor trades one corner against the other (2.6 um is clean at typical and gives 7 at slow, 3 um the reverse), so a zero or a latch pole that tracks temperature is the next step.
