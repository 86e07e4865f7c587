# Channel ladder too costly for the lane run

The first ladder had a DC resistor, two skin-effect branches and two dielectric branches in every section of every line. That made 5433 equations for the two polarities, and ngspice took about 4.3 ms per time point at a 1 ps step, so the channel alone would have cost about 2 s of CPU for every nanosecond of a lane run.

The loss only needs three branches of the same shape to follow a square-root-plus-linear curve within 0.75 dB, and a dielectric branch costs one node where a skin-effect branch costs a node and an inductor. We now use one skin-effect branch, two dielectric branches and no DC resistance (about 0.2 dB at DC). The channel has 3618 equations and takes 46.7 s of CPU for 50 ns at the lane's 2 ps maximum step.
