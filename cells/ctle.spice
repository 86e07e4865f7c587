* ctle: degenerated peaking pair with switched boost caps, then a gain stage that cal_zero can idle

.subckt ctle inp inn outp outn boost2 boost1 boost0 cal_zero vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches; no device here heats by more than a few K.

* stage 1 pair, 2 mA a side
* Four instances a side, because the kit gives each instance its own area spread and the
* CTLE offset reaches every slicer untrimmed; four units also keep the emitter-side
* resistance near 10 ohm at 2 mA.
* Split tails let the boost caps go from each emitter to ground.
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

* degeneration, 400 ohm for a stage gain near 0.55 and 800 mVppd inside the linear range
xrdeg e1p e1n vss rppd w=2u l=2.8u

* boost caps, 75, 150 and 300 fF a side, zero near 1.5 GHz at code 7
* Switch width follows the cap so that every unit's switch pole lies above 30 GHz.
xcb0p e1p b0p cap_cmim w=7u l=7u
xcb0n e1n b0n cap_cmim w=7u l=7u
xsb0p b0p boost0 vss vss sg13_lv_nmos w=8u l=0.13u
xsb0n b0n boost0 vss vss sg13_lv_nmos w=8u l=0.13u
xcb1p e1p b1p cap_cmim w=7u l=14u
xcb1n e1n b1n cap_cmim w=7u l=14u
xsb1p b1p boost1 vss vss sg13_lv_nmos w=16u l=0.13u
xsb1n b1n boost1 vss vss sg13_lv_nmos w=16u l=0.13u
xcb2p e1p b2p cap_cmim w=14u l=14u
xcb2n e1n b2n cap_cmim w=14u l=14u
xsb2p b2p boost2 vss vss sg13_lv_nmos w=32u l=0.13u
xsb2n b2n boost2 vss vss sg13_lv_nmos w=32u l=0.13u

* stage 1 loads, 125 ohm a side under a shared 75 ohm
* The shared drop puts the stage 1 output near vdd - 0.55 V, which keeps Vce of both
* stages under 1.4 V at rest at fast-hot and leaves the stage 2 tail 0.5 V at slow-cold.
xrc1 vdd t1 vss rppd w=4u l=0.89u
xr1p t1 s1p vss rppd w=2u l=0.7u
xr1n t1 s1n vss rppd w=2u l=0.7u

* stage 2 pair, 44 ohm degeneration a side for a gain near 0.95, four instances a side
xq3a outp s1n e2p vss npn13G2 Nx=1 selft=0
xq3b outp s1n e2p vss npn13G2 Nx=1 selft=0
xq3c outp s1n e2p vss npn13G2 Nx=1 selft=0
xq3d outp s1n e2p vss npn13G2 Nx=1 selft=0
xq4a outn s1p e2n vss npn13G2 Nx=1 selft=0
xq4b outn s1p e2n vss npn13G2 Nx=1 selft=0
xq4c outn s1p e2n vss npn13G2 Nx=1 selft=0
xq4d outn s1p e2n vss npn13G2 Nx=1 selft=0
xre2p e2p m2 vss rppd w=8u l=1.1u
xre2n e2n m2 vss rppd w=8u l=1.1u

* stage 2 loads, 77 ohm at 2 mA a side for load level
xr2p vdd outp vss rppd w=4u l=0.9u
xr2n vdd outn vss rppd w=4u l=0.9u

* dummy pair, a copy of the main pair with its own loads on vdd
xq5 dp s1n d2p vss npn13G2 Nx=2 selft=0
xq6 dn s1p d2n vss npn13G2 Nx=2 selft=0
xrd2p d2p d2 vss rppd w=8u l=1.1u
xrd2n d2n d2 vss rppd w=8u l=1.1u
xrdp vdd dp vss rppd w=4u l=0.9u
xrdn vdd dn vss rppd w=4u l=0.9u

* steering switches and stage 2 tail, 4 mA
* The switches are hv because an idle pair's emitters sit at vdd. Their gates swing to
* vdd, since an hv device with its gate at vddl cannot pass 4 mA, and 100u keeps the
* switch drop near 0.15 V.
xswm m2 selm t2 vss sg13_hv_nmos w=100u l=0.45u
xswd d2 seld t2 vss sg13_hv_nmos w=100u l=0.45u
xtail2 t2 vbn vss vss sg13_lv_nmos w=2u l=0.5u m=40

* idle pair emitters to vdd
* An idle pair's emitters would otherwise float on leakage, and the operating point then
* fails to converge at -40 C. Held at vdd, the idle pair sees 0.4 to 0.7 V of reverse Vbe.
xpum m2 selm vdd vdd sg13_hv_pmos w=1u l=0.45u
xpud d2 seld vdd vdd sg13_hv_pmos w=1u l=0.45u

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
