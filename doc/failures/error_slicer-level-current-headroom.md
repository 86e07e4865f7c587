# Error slicer: level current in the loads holds the gain near 0.4

The first input stage had a common tail, 400 ohm of degeneration a side and the level DAC sinking from one of its 180 ohm loads. At the top level code that load carries the whole pair current plus about 0.7 mA of level current when the input sits 300 mV the other way, and the device whose base is high is the one whose collector falls. With the input high at vdd - 0.04 V, forward Vbc under 0.3 V leaves about 0.34 V for that drop. Because the pair must still be linear at a 315 mV threshold, its tail has to exceed the level current, so the drop is about 0.86 V times the gain and the gain could not pass about 0.4. The latch offset, divided by that gain, then outgrew the trim range.

We moved both DACs into the emitters. The pair now has split emitters with 700 ohm between them and no tail of its own, and the level DAC steers its units from one emitter to the other instead of adding current. The stage current is then the same at every level code, and the worst drop is the gain times roughly the level range plus 2 VT, about 0.5 V times the gain. With 250 ohm loads the gain is 0.6 at typical and the worst drop is 0.29 V. The DACs also left the latch input nodes, which removed their slow release of kicked charge.
