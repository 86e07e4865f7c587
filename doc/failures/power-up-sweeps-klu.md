# DC sweeps of the slice stopped under KLU at 125 C

With KLU, the DC sweeps of vdd with the reference at value stopped at 125 C with 'timestep too small' on the bias block's reference HBT, at the first point (vdd = 1 V) at typical and at vdd = 1.725 V at slow, each after 35 to 100 CPU s of gmin and source stepping. A gmin of 1e-10 or an rshunt of 1e9 did not help. The default solver ran all twelve sweeps from 1 V (three corners, two temperatures, with and without the reference) through, at 3 to 16 CPU s each, until the cells changed (see the note on balanced pairs in the sweeps).

The deck switches to the default solver for the sweeps, with rshunt=1e12, and starts them at 1 V. Sweeps from 0 V still stopped now and then on the default solver (at typical and 125 C, at 1.725 V after 240 CPU s), and below 1 V no node rises above vddl.
