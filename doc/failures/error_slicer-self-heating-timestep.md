# Slicer bench: 'timestep too small' from the kit's self-heating node

With the kit's npn13G2 as drawn (self-heating on, selft=1), the calibration bench stopped at random with 'timestep too small'. The device named in the message changed from run to run (CTLE input pair, summer main pair, h1 pair), the operating point sometimes failed with every node at NaN, and the log always opened with the model's note that its temperature limiter had received NaN. Changing the integration method, the iteration limits, gmin, rshunt or cshunt only moved the failure to another time point.

With selft=0 on every npn13G2 of the bench (done by hand on copies of the cells), the same decks ran clean at typical, with and without mismatch. The summer and error slicer now set selft=0 on every instance, with the reason beside it in the cell. The other HBT cells (CTLE, data latch, flop) still run with self-heating, and a sign-off run of the slicer bench at tt with two mismatch samples failed in both samples at the CTLE input pair for this reason. The choice for the remaining cells is open. Note that selft=0 also leaves out the slow thermal memory of latch devices, which dissipate up to about 1.4 mW.
