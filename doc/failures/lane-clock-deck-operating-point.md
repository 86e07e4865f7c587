# Clock edge deck stopped at its operating point

The lane script's clock edge deck (the clock buffer with the cells that hang on ck5p and ck5n, started from its operating point) printed 'singular matrix' at the clock buffer's centre tap (xclock.ct) at typical. Dynamic gmin stepping failed there, true gmin stepping then found the point and the transient ran, but the script treats any singular-matrix line as a failed run, so the bench stopped.

The deck now sets `.options rshunt=1e12`, as the sampling-instant deck already did for its latches. Dynamic gmin stepping still fails, true gmin stepping then completes without a singular matrix, and the clock edge at typical is 120.95 ps against 120.97 ps from the pulse run of the whole lane that the deck replaces (tt, schematic).
