# Error slicer: two kickback paths give hysteresis

With the DACs moved into the emitters, the block bench still showed 4.6 mV of hysteresis at typical (bisection of a DC input from both sides). Probing both histories at the flip point showed that the stage outputs (sp, sn) kept no memory of the last decision, so the latch itself carried it.

The first path was the error latch data pair. Its base-collector junctions couple the latch outputs, which swing by the old decision at every clock edge, into the stage loads. Four tied-emitter npn13G2 copies a side, base on sp or sn and collector on the other output, make that coupling equal on both outputs. Hysteresis fell to 1.75 mV at typical, but it was still 2.9 mV at slow.

The second path was the second latch. Its data pair turns on just as the error latch starts to regenerate, with its collectors still at the previous decision, and it kicks ap and an by the old bit at the worst moment. A lower latch load, a larger latch tail or a faster replica clock each took off less than 0.5 mV, while a single-instance regeneration pair made it worse (3.6 mV), which pointed at the regeneration phase. One tied-emitter copy a side across the second latch's data pair took slow-corner hysteresis from 2.9 mV to 0.13 mV.
