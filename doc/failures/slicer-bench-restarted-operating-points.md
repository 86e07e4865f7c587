# Slicer bench: operating points restarted from a transient

The first slicer bench ran an operating point before every search step and before every ramp, each one starting from the last point of the transient before it. That point held the latches and flops in whatever state the clock had left, and after cal_zero was released the CTLE level shifter had to flip inside the Newton solve as well. In 7 of 60 samples (typical included) dynamic gmin, true gmin and source stepping all failed and the transient fallback stopped with 'timestep too small'. A fresh operating point of the same sample converged at once (seed 10002 at typical, 1.3 s).

The bench now takes three fresh operating points a sample: the two gain points before anything else, the start of the search transient after a reset, and the start of the flip transient after another reset. The search steps and the flip levels change sources inside a paused transient, so no later operating point is solved.
