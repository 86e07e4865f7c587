# CTLE operating point lost at the fast corner

With the two lane summers as its load, the CTLE bench found no operating point at the fast corner (-40 C), and without them it converged only through the transient operating point, after gmin and source stepping had failed. The emitters of whichever stage 2 pair was idle were tied only to an off hv switch and to base-emitter junctions carrying femtoamperes at -40 C, so that node had no defined voltage.

A small hv PMOS now holds each idle pair's emitters at vdd, switched by the same level shifter as the steering switches. The idle pair then sees 0.4 to 0.7 V of reverse Vbe at rest and carries no current, and the return_loss and ctle benches converge at every corner.
