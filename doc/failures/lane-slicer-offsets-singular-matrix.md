# Lane: a singular-matrix warning at a code jump of the slicer-offset sweep

The lane script counts any 'singular matrix' in a deck's output as a failed deck. Its slicer-offset deck (with cal_zero asserted) sweeps a point index and moves every trim and level code at once at points 31, 62 and 93, and each point starts from the solution of the one before. With the summer at half impedance and 71 ohm of degeneration, the first Newton attempt at point 31 met a singular matrix at slow ('check node xctle.t1'), dynamic gmin stepping then converged, and the lane stopped at both crosstalk levels. The 300 ohm summer gave no warning in the same deck.

Whether the warning comes depends on the numerical path, not on the circuit. The same deck by hand, with only the degeneration changed:

| Degeneration | tt | slow | fast |
| --- | --- | --- | --- |
| 75 ohm (w=4u) | clean | clean | clean |
| 73 ohm (w=4.1u) | clean | clean | clean |
| 72 ohm (w=4.15u) | clean | clean | clean |
| 71 ohm (w=4.2u) | clean | warning | clean |
| 70.6 ohm (w=4.25u) | clean | warning | clean |
| 70 ohm (w=4.3u) | warning | clean | clean |
| 68 ohm (w=4.4u) | warning | clean | clean |

Sizing the MSB trim switch as one wider device in place of two also cleared it at slow, and in every run the sweep itself completed.

The summer now has 73 ohm, and the lane ran through at tt, slow and fast at both crosstalk levels. This is a choice among equals that happens to pass, not a fix: any change to a cell in that deck can bring the warning back. A check that fails only when a point does not converge, or a sweep that moves the codes in smaller steps, would remove the sensitivity. The lane script was not changed here.
