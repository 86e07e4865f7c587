# DC sweeps after the power-up transient

The first DC sweeps of vdd ran in the power-up deck right after the 0.5 ns ramp, without a reset. With the reference at value they gave vbn = 1.36 V at typical and an sg13_lv device above 1.32 V from vdd = 1.3 V up, which a deck of the sweeps alone did not show. With the transient run without uic, on the default solver throughout, the sweeps went through but put nodes at 2.9 V with vdd at 2.5 V and 12 V across an sg13_lv device at slow. Starting from the state that the ramp leaves would have been useful, because there every latch holds a decision, but the sweeps cannot use it.

The deck now resets the circuit before the sweeps and sets vddl, the reference, the bench transmitter and the temperature afresh. The sweeps then give the same worst differences and the same onsets as a deck of the sweeps alone.
