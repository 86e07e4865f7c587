# Start-up kick overshooting vbn

Two other kicks were tried first. A capacitor of 100 to 200 fF from vdd to the follower base, and later a 7.4 pF kick capacitor into vbn, both drove vbn 8 to 15 % past its final value at the fast corners. The follower can only pull vbn up, so the excess drained through the three pull-down units alone, with a time constant near 4 ns, and vbn took up to 5 ns to come back within 1 %.

The kick is now 5.4 pF, which leaves vbn 15 to 20 % short of its final value at the end of a 0.5 ns ramp at every corner. The follower then finishes from below, where it is fast.
