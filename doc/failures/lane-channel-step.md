# Channel ladder inaccurate at the lane's time step

The lane deck carried the channel's RLGC ladder (100 sections of 10 ps a line) and ran at a 2 ps maximum step. A deck of the transmitter, the channel and the termination alone shows that the ladder needs much finer steps than the slice. Against a 0.5 ps run, the victim's far-end differential voltage, which swings about 100 mV at the bit rate, was off by up to 26 mV at a 5 ps step, 9 mV at 2.5 ps and 1.4 mV at 1 ps with gear integration, and 9 mV at 5 ps with trapezoidal integration. The high-frequency content of the edges travels through a hundred resonant sections, and gear damps it at every step. At the latch input the 5 ps deck read 20 to 38 mV away from a 1 ps deck, which is the 19 mV shift that had ruled out a larger step.

The channel and the bench transmitter are linear, so the lane script now solves them in the frequency domain from the ladder's own cascaded sections (the channel module's ABCD matrices), with the transmitter's 50 ohm sources and pad capacitance at the near ends and 50 ohm at every far end. Twice the matched far-end voltage of the victim drives the pads behind 50 ohm. This leaves out only the receiver's reflection coming back from the near end, which the line attenuates twice. Into the termination cell this source agrees with the whole ladder at 0.5 ps to 1.25 mV peak and 0.31 mV rms, over a 98 mV swing.

The channel's 3600 equations also leave the lane deck, and the pads start at their DC level, where the ladder took several nanoseconds to charge its 20 pF a line through 50 ohm after the supply ramp.

A whole lane run at typical (-28 dB) at half the new 5 ps step gave the same errors and comparisons, an eye of 302.1 mV against 303.3 mV, and latch-input samples within 0.77 mV (0.32 mV rms) over the 74 even bits judged. The half-step deck cost 387 CPU s.
