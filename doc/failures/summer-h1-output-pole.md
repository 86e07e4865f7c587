# Summer: the h1 step at tap code 63 did not settle within one UI at slow

In the h1 loop bench at slow, the summer with 300 ohm loads left 11.5 mV of wrong-sign h1 at the odd latch's sampling instant, out of a 225 mV step, against the project row of 10 mV. The review's estimate was 28 mV, built from a 32 ps decision time of the even latch. In the loop the even latch's output leaves its old level while the latch still tracks, so the h1 pair starts to switch before the clock edge and the latch output crosses zero within a few ps of it.

## Cause

The h1 current is not what is late. With probes on the h1 collectors at slow, the differential h1 current had switched about 60 ps before the odd latch's instant and overshot its final value by 7 %, and the h1 bases and the latch output had settled. The summer output lagged the current with a time constant of about 28 ps, which is the load (about 330 ohm at slow) against about 90 fF on each output. About 45 fF of that is the odd data latch while it tracks through balance, where its data pair's capacitance is largest (an AC run of the transparent latch and the replica at slow gives 56 fF per side at balance and 43 fF with 100 mV across its input). The rest is the summer's own devices and resistors and the wire estimate.

The two parts first suspected are small next to that. Each was changed alone in the same bench (slow, the same marginal bit, the odd latch's instant held at -7 ps so that the runs compare):

| Change to the 300 ohm cell | Wrong-sign h1 at the odd instant |
| --- | --- |
| none | 11.5 mV |
| 1 kohm ahead of the tap cascode shorted | 10.3 mV |
| h1 base divider compensated (385 fF across the upper resistor) | 10.0 mV |
| both | 8.7 mV |
| odd summer without its replica load (for reference only) | 7.0 mV |
| odd summer without the odd data latch (for reference only) | 3.5 mV |
| every current doubled, every resistor halved | 2.9 mV |
| the same with the compensated divider | 1.9 mV |

## Fix

The summer now runs at half the impedance: 150 ohm loads, every DAC and tail current doubled (twice the units, the same unit bias), the DAC resistors and cascodes scaled to keep their drops, and 71 ohm of degeneration, a little under half, because the devices' own emitter and base resistance does not halve. Levels, steps and the stack stay where they were, and the output pole moves to about 14 ps. The loop bench gives 2.8 mV at slow. The 1 kohm (now 500 ohm) and the base divider stay as they were, because the table shows that each would take off only about 1 mV more, and the resistor is what keeps the cascode's drain capacitance off the h1 emitter at tap code 0 (see the failure note on the h1 keeper). The summer draws about 1.3 mA more at tap code 0, both summers together about 6.5 mW.

## Runs

The h1 loop bench's deck at slow with the 300 ohm cell and each change made in a copy of the cell, the odd instant fixed in the post and the calibration, hand run; the AC run of the latch and replica, hand run, not kept; the half-impedance cell in `signoff sim signoff/kakrx.toml h1_loop --corner slow`.
