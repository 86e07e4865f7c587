# Tail drains above the lv limit before vbn is up

The first bias block was a single diode-connected unit fed by the 100 uA reference, with 9.6 pF of decoupling. With the lane's tail gates on vbn as well, about 11 pF had to be charged from 100 uA, so vbn took 140 to 230 ns to settle. Until then the tails carry no current and every tail drain sits about one Vbe below vdd. An operating point at fast-hot with vdd up and vbn at 0 put 2.18 V on the summer and error slicer tails, 1.87 V on the CTLE stage 2 tail and 1.6 to 1.7 V on the latch and clock buffer tails, against 1.32 V for sg13_lv. The lane deck only got past this with an ideal bench switch that held iref at its settled voltage for the first 3 ns.

vbn is now driven by an HBT follower whose base is the reference stack, and a capacitor on vdd kicks vbn up during the supply ramp. The slice's worst lv terminal difference during a 0.5 ns ramp is given in the block note.
