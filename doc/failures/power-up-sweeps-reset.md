# DC sweeps after the power-up transient

The first DC sweeps of vdd ran in the power-up deck right after the 0.5 ns ramp, without a reset. With the reference at value they gave vbn = 1.36 V at typical and an sg13_lv device above 1.32 V from vdd = 1.3 V up, which a deck of the sweeps alone did not show. After a transient without uic the first point of the sweep did not converge at all. The sweeps started from the transient's state and its initial-condition mode.

The deck now resets the circuit before the sweeps and sets vddl, the reference and the temperature afresh. The sweeps then give the same worst differences and the same onsets as a deck of the sweeps alone.
