# Model decks stop on a singular matrix at slow

With the mended CTLE, three of the lane's decks at slow met 'singular matrix' during gmin stepping: the front end's AC run (check node xsumo.tail), the slicer offset deck (vcm) and, in the -22 dB run, the error threshold deck (xsum.tail), which holds no CTLE at all but took trim 31 instead of 32 from the new calibration. ngspice recovered and finished each time, but the lane script counts the message as a failure, as it should. In the first two each part of the CTLE change converged alone and only their combination tripped it, so the cause is the conditioning of the gmin steps, not a floating node.

These decks and the CTLE mismatch loop now carry `.options rshunt=1e12`, as the clock and sampling-instant decks and the slicer bench already did. The lane then ran at tt, slow and fast, at both crosstalk levels, with no such message.
