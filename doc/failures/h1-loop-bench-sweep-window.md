# h1 loop bench: the sampling-instant sweep missed the instant

The bench finds the data latch's sampling instant as the lane does, from data changes that slide across the clock edge 2 ps a period. The changes are placed against the bench clock at the summer input, and what counts is their offset at the latch input, later by the summer's delay and earlier by the clock buffer's. The first sweep (13 ps before to 9 ps after the bench clock's fall) reached the latch input 9 to 23 ps after the latch's clock edge at slow and the latch missed every change. After the summer's impedance was halved its delay fell by about 9 ps, and a window placed for the old summer took every change at slow. Either way the post refused the run, as it should, since an instant outside the sweep is no figure.

The sweep now runs from 26 ps before to the bench clock's fall, 14 changes, which lands between 22 ps before and 4 ps after the latch's edge with the present summer at tt, slow and fast, and from 13 to 16 ps before to 9 to 12 ps after with the 300 ohm summer. Both take the instant (-5 to -8 ps) with room either side. A summer or clock buffer that moves the delay by more than about 8 ps needs the window moved again, and the post will say so.
