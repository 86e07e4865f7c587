* divider: CML divide-by-two, master and slave latches in a ring with no reset

.subckt divider clkp clkn ip in qp qn masterp mastern vbn vdd vddl vss latch=8 follower_i=5 follower_q=5

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K and the larger of the two dividers (the 5 GHz one). The followers and clock
* pairs rise about 5 K, the latch pairs 3 K.

* The parameters count tail units: latch in each latch, follower_i and follower_q in each
* follower of ip/in and qp/qn. The 5 GHz divider runs 8, 5 and 5 (3.7 mA). The 1.25 GHz
* divider runs 3, 2 and 4 (1.8 mA), because its q outputs carry every 1.25 GHz demux2 and the
* retimer while its i outputs carry only the clk1g25 converter. The rppd lengths keep the
* drops of the 5 GHz version at any current, from 257 ohm/um plus 70 ohm of heads at w=1u.
* masterp and mastern are the master's collectors at load level, for a CML-to-CMOS converter,
* whose input pair would see about 1.5 V of Vce behind the clock-level followers.

* master loads
* 253 mV of swing at any latch current, because the latch pairs see the whole swing as forward Vbc
xrmp vdd masterp vss rppd w=1u l={(2530/latch - 70)/257*1u}
xrmn vdd mastern vss rppd w=1u l={(2530/latch - 70)/257*1u}

* master, transparent while clkp is high, takes the inverted slave output
* Nx=1 throughout, since 0.8 mA is far below its knee and the collector capacitance stays small
xqmdp mastern slaven mdata vss npn13G2 Nx=1 selft=0 dtemp=3
xqmdn masterp slavep mdata vss npn13G2 Nx=1 selft=0 dtemp=3
xqmlp mastern masterp mhold vss npn13G2 Nx=1 selft=0 dtemp=3
xqmln masterp mastern mhold vss npn13G2 Nx=1 selft=0 dtemp=3
xqmcp mdata clkp mtail vss npn13G2 Nx=1 selft=0 dtemp=5
xqmcn mhold clkn mtail vss npn13G2 Nx=1 selft=0 dtemp=5
xmmt mtail vbn vss vss sg13_lv_nmos w=2u l=0.5u m={latch}
* While a pair is off its emitters drift up behind the rising base, and at the next clock edge
* the pair turns on with too little Vce until the tail pulls them back. A resistor from each
* emitter node to the tail keeps about 12 % of the tail in the idle pair, which holds the drift
* to about 70 mV and costs no supply current.
xrkmd mdata mtail vss rppd w=0.5u l={(60000/latch - 140)/508*1u}
xrkmh mhold mtail vss rppd w=0.5u l={(60000/latch - 140)/508*1u}

* slave loads
xrsp vdd slavep vss rppd w=1u l={(2530/latch - 70)/257*1u}
xrsn vdd slaven vss rppd w=1u l={(2530/latch - 70)/257*1u}

* slave, transparent while clkn is high
xqsdp slaven masterp sdata vss npn13G2 Nx=1 selft=0 dtemp=3
xqsdn slavep mastern sdata vss npn13G2 Nx=1 selft=0 dtemp=3
xqslp slaven slavep shold vss npn13G2 Nx=1 selft=0 dtemp=3
xqsln slavep slaven shold vss npn13G2 Nx=1 selft=0 dtemp=3
xqscp sdata clkn stail vss npn13G2 Nx=1 selft=0 dtemp=5
xqscn shold clkp stail vss npn13G2 Nx=1 selft=0 dtemp=5
xmst stail vbn vss vss sg13_lv_nmos w=2u l=0.5u m={latch}
xrksd sdata stail vss rppd w=0.5u l={(60000/latch - 140)/508*1u}
xrksh shold stail vss rppd w=0.5u l={(60000/latch - 140)/508*1u}

* output followers
xqfip vdd masterp ip vss npn13G2 Nx=1 selft=0 dtemp=5
xqfin vdd mastern in vss npn13G2 Nx=1 selft=0 dtemp=5
xqfqp vdd slavep qp vss npn13G2 Nx=1 selft=0 dtemp=5
xqfqn vdd slaven qn vss npn13G2 Nx=1 selft=0 dtemp=5
* 0.67 V across each follower resistor keeps its tail unit between 0.3 V at slow-cold and 1.32 V at fast-hot
xrfip ip fip vss rppd w=1u l={(6650/follower_i - 70)/257*1u}
xrfin in fin vss rppd w=1u l={(6650/follower_i - 70)/257*1u}
xrfqp qp fqp vss rppd w=1u l={(6650/follower_q - 70)/257*1u}
xrfqn qn fqn vss rppd w=1u l={(6650/follower_q - 70)/257*1u}
xmfip fip vbn vss vss sg13_lv_nmos w=2u l=0.5u m={follower_i}
xmfin fin vbn vss vss sg13_lv_nmos w=2u l=0.5u m={follower_i}
xmfqp fqp vbn vss vss sg13_lv_nmos w=2u l=0.5u m={follower_q}
xmfqn fqn vbn vss vss sg13_lv_nmos w=2u l=0.5u m={follower_q}

* wire-load estimates
cwmp masterp vss 3f
cwmn mastern vss 3f
cwsp slavep vss 3f
cwsn slaven vss 3f
cwip ip vss 10f
cwin in vss 10f
cwqp qp vss 10f
cwqn qn vss 10f

.ends divider
