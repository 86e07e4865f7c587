* ctle: degenerated peaking pair with switched boost caps, then a gain stage that cal_zero can idle

.subckt ctle inp inn outp outn boost2 boost1 boost0 cal_zero vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches; no device here heats by more than a few K.

* stage 1 pair, 2 mA a side
* Four instances a side, because the kit gives each instance its own area spread and the
* CTLE offset reaches every slicer untrimmed; four units also keep the emitter-side
* resistance near 10 ohm at 2 mA.
* Split tails leave each emitter free for its own boost caps.
xq1a s1n inp e1p vss npn13G2 Nx=1 selft=0
xq1b s1n inp e1p vss npn13G2 Nx=1 selft=0
xq1c s1n inp e1p vss npn13G2 Nx=1 selft=0
xq1d s1n inp e1p vss npn13G2 Nx=1 selft=0
xq2a s1p inn e1n vss npn13G2 Nx=1 selft=0
xq2b s1p inn e1n vss npn13G2 Nx=1 selft=0
xq2c s1p inn e1n vss npn13G2 Nx=1 selft=0
xq2d s1p inn e1n vss npn13G2 Nx=1 selft=0
xtail1p e1p vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20
xtail1n e1n vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20

* degeneration, 415 ohm for a stage gain near 0.55 and 800 mVppd inside the linear range
* The extra 15 ohm offsets the higher gain of the npn13G2V stage 2, so the CTLE's DC gain
* and peaking stay where they were with npn13G2 there.
xrdeg e1p e1n vss rppd w=2u l=2.96u

* boost caps, 75, 150 and 300 fF a side, zero near 1.5 GHz at code 7
* Each pair of caps meets at one switch, whose middle is a virtual ground for the signal, and
* resistors of 3 kohm hold both plates at ground. A supply ramp then lifts both emitters together
* without charging the caps through stage 1, whose extra current would pull its outputs down
* while stage 2 still has none.
* Switch width follows the cap so that every unit's switch pole lies above 30 GHz.
xcb0p e1p b0p cap_cmim w=7u l=7u
xcb0n e1n b0n cap_cmim w=7u l=7u
xsb0 b0p boost0 b0n vss sg13_lv_nmos w=4u l=0.13u
xrb0p b0p vss vss rppd w=0.5u l=5.6u
xrb0n b0n vss vss rppd w=0.5u l=5.6u
xcb1p e1p b1p cap_cmim w=7u l=14u
xcb1n e1n b1n cap_cmim w=7u l=14u
xsb1 b1p boost1 b1n vss sg13_lv_nmos w=8u l=0.13u
xrb1p b1p vss vss rppd w=0.5u l=5.6u
xrb1n b1n vss vss rppd w=0.5u l=5.6u
xcb2p e1p b2p cap_cmim w=14u l=14u
xcb2n e1n b2n cap_cmim w=14u l=14u
xsb2 b2p boost2 b2n vss sg13_lv_nmos w=16u l=0.13u
xrb2p b2p vss vss rppd w=0.5u l=5.6u
xrb2n b2n vss vss rppd w=0.5u l=5.6u

* stage 1 loads, 125 ohm a side under a shared 120 ohm
* The pads' common mode is 0.636 vdd, so the stage 1 pair has the whole transmitter swing on
* top of 1.1 to 1.3 V of Vce. The shared drop puts its outputs near vdd - 0.73 V, which keeps
* its Vce under 1.4 V at fast and its forward Vbc under 0.3 V at slow.
xrc1 vdd t1 vss rppd w=3u l=1.13u
xr1p t1 s1p vss rppd w=2u l=0.7u
xr1n t1 s1n vss rppd w=2u l=0.7u

* stage 2 pair, 44 ohm degeneration a side for a gain near 0.95, four instances a side
* Its bases sit at the stage 1 outputs and its collectors at load level, 1.3 to 1.7 V apart,
* more than npn13G2 stands, so stage 2 and its dummy are npn13G2V (BVCEO 2.2 V). The 1.5 um
* emitter keeps their capacitance on the stage 1 outputs small.
xq3a outp s1n e2p vss npn13G2V Nx=1 le=1.5u selft=0
xq3b outp s1n e2p vss npn13G2V Nx=1 le=1.5u selft=0
xq3c outp s1n e2p vss npn13G2V Nx=1 le=1.5u selft=0
xq3d outp s1n e2p vss npn13G2V Nx=1 le=1.5u selft=0
xq4a outn s1p e2n vss npn13G2V Nx=1 le=1.5u selft=0
xq4b outn s1p e2n vss npn13G2V Nx=1 le=1.5u selft=0
xq4c outn s1p e2n vss npn13G2V Nx=1 le=1.5u selft=0
xq4d outn s1p e2n vss npn13G2V Nx=1 le=1.5u selft=0
xre2p e2p m2 vss rppd w=8u l=1.1u
xre2n e2n m2 vss rppd w=8u l=1.1u

* stage 2 loads, 77 ohm at 2 mA a side for load level
xr2p vdd outp vss rppd w=4u l=0.9u
xr2n vdd outn vss rppd w=4u l=0.9u

* dummy pair, a copy of the main pair with its own loads on vdd
* Its bases take the stage 1 outputs through 5 kohm, which hides its junction capacitance from
* the signal; straight on the outputs the npn13G2V dummy cost 0.3 dB of gain at 10 GHz.
* Its base current drops under 10 mV on them while cal_zero is asserted.
xq5 dp g5 d2p vss npn13G2V Nx=2 le=1.5u selft=0
xq6 dn g6 d2n vss npn13G2V Nx=2 le=1.5u selft=0
xrg5 s1n g5 vss rppd w=0.5u l=9.5u
xrg6 s1p g6 vss rppd w=0.5u l=9.5u
xrd2p d2p d2 vss rppd w=8u l=1.1u
xrd2n d2n d2 vss rppd w=8u l=1.1u
xrdp vdd dp vss rppd w=4u l=0.9u
xrdn vdd dn vss rppd w=4u l=0.9u

* steering switches and stage 2 tail, 4 mA
* The switches are hv because an idle pair's emitters sit near vdd. Their gates swing to
* vdd, since an hv device with its gate at vddl cannot pass 4 mA, and 100u keeps the
* switch drop near 0.15 V.
xswm m2 selm t2 vss sg13_hv_nmos w=100u l=0.45u
xswd d2 seld t2 vss sg13_hv_nmos w=100u l=0.45u
xtail2 t2 vbn vss vss sg13_lv_nmos w=2u l=0.5u m=40

* idle pair emitters to the stage 1 common node
* An idle pair's emitters would otherwise float on leakage, and the operating point then
* fails to converge at -40 C. Held at t1, one load drop above the stage 1 outputs, the idle
* pair sees at most 0.4 V of reverse Vbe; held at vdd it saw 0.9 V.
xpum m2 selm t1 vdd sg13_hv_pmos w=1u l=0.45u
xpud d2 seld t1 vdd sg13_hv_pmos w=1u l=0.45u

* cal_zero level shift to vdd
* The long pull-ups let the hv pull-downs win with only vddl on their gates at slow-cold.
* Inverters drive the switch gates, so the latch flips in under 1 ns from either state
* at power-up.
xinvp calb cal_zero vddl vddl sg13_lv_pmos w=2u l=0.13u
xinvn calb cal_zero vss vss sg13_lv_nmos w=1u l=0.13u
xlsnm lsm calb vss vss sg13_hv_nmos w=4u l=0.45u
xlsnd lsd cal_zero vss vss sg13_hv_nmos w=4u l=0.45u
xlspm lsm lsd vdd vdd sg13_hv_pmos w=0.3u l=2u
xlspd lsd lsm vdd vdd sg13_hv_pmos w=0.3u l=2u
xbufpm selm lsm vdd vdd sg13_hv_pmos w=4u l=0.45u
xbufnm selm lsm vss vss sg13_hv_nmos w=2u l=0.45u
xbufpd seld lsd vdd vdd sg13_hv_pmos w=4u l=0.45u
xbufnd seld lsd vss vss sg13_hv_nmos w=2u l=0.45u

* wire-load estimates
cwe1p e1p vss 10f
cwe1n e1n vss 10f
cws1p s1p vss 10f
cws1n s1n vss 10f
cwoutp outp vss 15f
cwoutn outn vss 15f

.ends ctle
