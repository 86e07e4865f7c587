# Second divider over its current budget

Both dividers were the same cell at 3.7 mA: 0.8 mA in each latch and 0.5 mA in each of four output followers. The 1.25 GHz divider's budget is 2 mA, so it took 1.7 mA from the reserve.

The cell now takes its tail units as parameters. The 1.25 GHz divider runs 0.3 mA a latch on loads scaled to keep the 253 mV swing, 0.4 mA in each follower of its q outputs, which carry all four 1.25 GHz demux2 and the retimer, and 0.2 mA in each follower of its i outputs, which carry only the clk1g25 converter. It draws 1.87 mA at tt. Its q outputs switch about 15 ps later than before and its i outputs 11 ps later, because its latches are slower, and the lane's 1.25 GHz clock phases have to allow for that.

The slower latches also deepen the short Vce dip at each clock edge, from 0.37 V to 0.31 V at slow and from 0.39 V to 0.32 V at fast-hot, while the settled Vce stays at 0.46 V or more. That dip is open.
