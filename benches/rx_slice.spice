* kakrx receiver slice: pads to ten CMOS outputs (d0 earliest to d7, err, clk1g25)
* Level above the leaf cells: decks include it, the sign-off configuration lists only the leaves.

.subckt rx_slice padp padn clkinp clkinn iref
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk1g25
+ boost2 boost1 boost0 cal_zero
+ tape5 tape4 tape3 tape2 tape1 tape0 tapo5 tapo4 tapo3 tapo2 tapo1 tapo0
+ trime5 trime4 trime3 trime2 trime1 trime0 trimo5 trimo4 trimo3 trimo2 trimo1 trimo0
+ trimx5 trimx4 trimx3 trimx2 trimx1 trimx0 level5 level4 level3 level2 level1 level0
+ vdd vddl vss

* front end
xterm padp padn vcm vdd vddl vss termination
xbias iref vbn vdd vddl vss bias
xctle padp padn cp cn boost2 boost1 boost0 cal_zero vbn vdd vddl vss ctle
xclock clkinp clkinn ck5p ck5n vbn vdd vddl vss clock_buffer

* summers, h1 from the other phase's latch
xsume cp cn qop qon sep sen tape5 tape4 tape3 tape2 tape1 tape0
+ trime5 trime4 trime3 trime2 trime1 trime0 vbn vdd vddl vss summer
xsumo cp cn qep qen sop son tapo5 tapo4 tapo3 tapo2 tapo1 tapo0
+ trimo5 trimo4 trimo3 trimo2 trimo1 trimo0 vbn vdd vddl vss summer

* data latches: even samples at the falling edge of ck5p, odd at the rising edge
xlate sep sen ck5p ck5n qep qen vbn vdd vddl vss data_latch
xlato sop son ck5n ck5p qop qon vbn vdd vddl vss data_latch
xflope qep qen ck5n ck5p fep fen vbn vdd vddl vss flop
xflopo qop qon ck5p ck5n fop fon vbn vdd vddl vss flop

* error slicer on the even summer, its input-capacitance replica on the odd summer
* The replica draws no current and keeps both summers at the same load and delay.
xerror sep sen ck5p ck5n xep xen trimx5 trimx4 trimx3 trimx2 trimx1 trimx0
+ level5 level4 level3 level2 level1 level0 vbn vdd vddl vss error_slicer
xdummy sop son vdd vss error_replica

* dividers; the second divider takes the 2.5 GHz phase that centres the retimer
xdiv1 ck5p ck5n c2ip c2in c2qp c2qn c2mp c2mn vbn vdd vddl vss divider
xdiv2 c2ip c2in c1ip c1in c1qp c1qn c1mp c1mn vbn vdd vddl vss divider latch=3 follower_i=2 follower_q=4

* demux tree: 1:2 at 2.5 GHz, then 1:2 at 1.25 GHz, per phase
* Each stage takes the divider phase nearest the middle of its data window at typical:
* even and odd first stages are a quarter period apart. All four second stages take the
* 1.25 GHz Q phase, so the eight bits change together and pair into consecutive bits; with
* the odd ones on the I phase, d1 and d3 would fall a word behind the rest.
xdm1e fep fen c2ip c2in ae0p ae0n ae1p ae1n vbn vdd vddl vss demux2
xdm1o fop fon c2qp c2qn ao0p ao0n ao1p ao1n vbn vdd vddl vss demux2
xdm2e0 ae0p ae0n c1qp c1qn be0p be0n be2p be2n vbn vdd vddl vss demux2
xdm2e1 ae1p ae1n c1qp c1qn be1p be1n be3p be3n vbn vdd vddl vss demux2
xdm2o0 ao0p ao0n c1qp c1qn bo0p bo0n bo2p bo2n vbn vdd vddl vss demux2
xdm2o1 ao1p ao1n c1qp c1qn bo1p bo1n bo3p bo3n vbn vdd vddl vss demux2

* error retimer, one even bit in four
xretime xep xen c1qp c1qn rp rn vbn vdd vddl vss retimer

* converters, bits in time order
xc0 be0p be0n d0 vbn vdd vddl vss cml2cmos
xc1 bo0p bo0n d1 vbn vdd vddl vss cml2cmos
xc2 be1p be1n d2 vbn vdd vddl vss cml2cmos
xc3 bo1p bo1n d3 vbn vdd vddl vss cml2cmos
xc4 be2p be2n d4 vbn vdd vddl vss cml2cmos
xc5 bo2p bo2n d5 vbn vdd vddl vss cml2cmos
xc6 be3p be3n d6 vbn vdd vddl vss cml2cmos
xc7 bo3p bo3n d7 vbn vdd vddl vss cml2cmos
xc8 rp rn err vbn vdd vddl vss cml2cmos
* The clock converter takes the second divider's master at load level, as the data converters
* take theirs, which keeps its input pair under 1 V of Vce.
xc9 c1mp c1mn clk1g25 vbn vdd vddl vss cml2cmos
.ends rx_slice
