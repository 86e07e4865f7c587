# Start-up kick overshooting vbn

The first kicks had no clamp, so their size alone set where vbn landed. A capacitor of 100 to 200 fF from vdd to the follower base, and a 7.4 pF capacitor into vbn, both drove vbn 8 to 17 % past its final value at the fast corners in the block bench. A 5.4 pF kick with a 1 kohm discharge resistor passed the power-up run of the slice at every corner (worst lv difference 1.28 V), but overshot by 13 % at fast-hot. The follower can only pull vbn up, so the excess drained through the three pull-down units alone, with a time constant near 4 ns, and vbn took 4.3 ns to settle.

The charge a capacitor delivers follows vdd minus a Vbe, while the final vbn follows a unit's Vgs, so a plain capacitor lands 20 % high or low somewhere over the corners. The kick node now has a clamp, an HBT diode into 500 diode-connected units, which takes the excess once the node passes about one Vbe above a unit's Vgs (see the note on the trimmed kick for the step in between).
