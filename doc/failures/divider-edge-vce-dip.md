# Divider Vce dip at clock edges

While one pair of a divider latch is off, its emitters follow the rising base up, because the current through them decays. They drift 0.2 to 0.3 V above their level with current. At the next clock edge that pair turns on with its emitters still high, and the conducting device passes through a low Vce until the tail pulls them back down. The 1.25 GHz divider's latches run 0.3 mA and discharge the emitters slowly, so its dip reached 0.31 V at slow and 0.32 V at fast-hot. The 5 GHz divider, with 0.8 mA, dipped to 0.37 V and 0.39 V.

Each emitter node of a latch now has an rppd resistor to the latch tail, sized with the latch current so that about 12 % of the tail stays in the idle pair. That holds the drift to about 70 mV, and the current comes out of the tail, so the divider's supply current is unchanged. The lowest Vce at the edges is now 0.41 V at slow and higher at the other corners. The latches also switch a few ps faster, and the output swing falls by about 5 %.
