# Summer: switched-off trim units kick the cascode gate line

The summer's trim DAC first switched each binary group of units between the trim cascode and nothing. A group switched off pulled its own drain node to ground, and switching it back on had to recharge that node, about 0.47 V, from the cascode's source. The cascode source (`trimx`) fell from 0.60 V to 0.35 V, its gate line (`vcas`, shared with the fixed branch and the tap DAC and fed through a high-value resistor) dipped by 100 mV, and the unit gate line (`vunit`) rose by 5 mV and took about a nanosecond to come back. The fixed branch followed `vcas` on the other output. At the summer output a code step from 31 to 32 overshot by about 40 mV and was still 1.0 mV high 520 ps after the change, and a step from 32 to 31 overshot in the same direction.

Every trim group now steers its current either into the trim cascode or into a dump branch, a copy of the trim cascode with its own 4 kohm to vdd. An inverter on vddl drives each dump switch from the trim bit. The units never switch off, so their drains stay near the cascode source, `vunit` no longer moves, and `vcas` moves by about 10 mV. The copy's resistor makes its drain swing against the trim cascode's, so the two cascodes' gate-drain charges cancel on `vcas`. The dump branch costs 63 units less the code (about 0.1 mA at mid-scale) from vdd, and one keeper unit holds the dump node at code 63.

What is left is a first-order settling with a time constant of 70 ps at fast, 100 ps at tt and 140 ps at slow. It comes from the cascode drain behind the 4 kohm that keeps it off the summer output, so a 16-unit step still needs about 500 ps to come within 0.3 mV. The calibration search keeps its 600 ps steps.

Error at the summer output after a trim code change, mV (transient of the summer with its even-phase loads, inputs at vdd, no mismatch; schematic):

| Change | Corner | Cell | 100 ps | 200 ps | 300 ps | 520 ps | 1 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 31 to 32 | tt | switched | +41.2 | +29.9 | +11.5 | +1.04 | -0.01 |
| 31 to 32 | tt | steered | -4.9 | -1.6 | -0.27 | 0.00 | 0.00 |
| 16 to 48 | tt | switched | +8.0 | +16.4 | +7.8 | +1.31 | +0.37 |
| 16 to 48 | tt | steered | -30.2 | -9.7 | -2.8 | -0.22 | -0.01 |
| 31 to 32 | slow | switched | +24.1 | +27.2 | +14.5 | +2.42 | +0.04 |
| 31 to 32 | slow | steered | -3.4 | -2.1 | -0.65 | -0.07 | 0.00 |
| 31 to 16 | slow | steered | +14.1 | +6.7 | +2.7 | +0.31 | 0.00 |
| 16 to 48 | slow | switched | -6.3 | +9.7 | +7.0 | +1.62 | +0.23 |
| 16 to 48 | slow | steered | -27.3 | -12.7 | -5.4 | -0.92 | -0.03 |
| 31 to 32 | fast | switched | +58.2 | +27.8 | +7.7 | +0.39 | -0.03 |
| 31 to 32 | fast | steered | -5.6 | -1.0 | -0.08 | +0.01 | 0.00 |
| 16 to 48 | fast | switched | +26.7 | +20.1 | +7.6 | +1.57 | +0.67 |
| 16 to 48 | fast | steered | -30.1 | -6.3 | -1.2 | -0.04 | 0.00 |

Runs: hand-run transient decks of the summer cell with the even data latch, its flop and the error slicer as loads, trim steps with 30 ps edges, tt, slow and fast models without mismatch.
