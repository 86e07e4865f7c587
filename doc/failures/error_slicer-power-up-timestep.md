# Error slicer power-up bench stopped at rc_slow

At the crossing of resistors and capacitors at wcs with the HBT at bcs (rc_slow, 27 C), the power-up bench of the error slicer stopped 0.6 ns into its supply ramp with 'timestep too small' on a device of the second latch (xqbln), with the cell before and after the change for latch tracking. The unit bias line had not been read, so the run gave no figure.

The same deck with gear integration ran at rc_slow but stopped at typical, 0.8 ns into the ramp, on the data input node. With reltol tightened to 1e-4 the deck runs at typical and at all four crossings. At typical its figures are those of the default tolerance within 0.001 mV (vunit 325.45 mV, error 4 ns after the ramp -0.28 mV), and at rc_slow gear and the tighter reltol agree within 0.01 mV (error 4 ns after the ramp +0.48 mV). The bench now runs at reltol 1e-4.
