* summer: degenerated main pair and h1 pair on shared loads, with the tap and trim current DACs

.subckt summer inp inn hp hn outp outn tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0
+ vbn vdd vddl vss

* Every npn13G2 here runs with selft=0. With the kit's self-heating node on, the lane's
* transients stop at random with 'timestep too small' after the model's temperature limiter
* receives NaN. The conducting h1 device dissipates about 0.6 mW at tap code 63, a main pair
* device about 0.25 mW.

* loads
* 150 ohm against about 90 fF at each output (the data latch near balance takes half of it)
* halves the 28 ps time constant that 300 ohm had at slow, so the h1 step settles inside one
* UI. Every current of the cell is doubled to keep the levels and steps of the 300 ohm version.
xrlp vdd outp vss rppd w=4u l=2.05u
xrln vdd outn vss rppd w=4u l=2.05u

* main pair, four instances a side for matching
xqmp1 outn inp emp vss npn13G2 Nx=1 selft=0
xqmp2 outn inp emp vss npn13G2 Nx=1 selft=0
xqmp3 outn inp emp vss npn13G2 Nx=1 selft=0
xqmp4 outn inp emp vss npn13G2 Nx=1 selft=0
xqmn1 outp inn emn vss npn13G2 Nx=1 selft=0
xqmn2 outp inn emn vss npn13G2 Nx=1 selft=0
xqmn3 outp inn emn vss npn13G2 Nx=1 selft=0
xqmn4 outp inn emn vss npn13G2 Nx=1 selft=0

* degeneration, 73 ohm a side for a gain near 1.4 and linear input to about 100 mV
* It is under 75 ohm because the devices' own emitter and base resistance does not halve with
* the doubled current. At 71 ohm the lane's slicer-offset sweep met a singular matrix at slow.
xrep emp tail vss rppd w=4.1u l=0.89u
xren emn tail vss rppd w=4.1u l=0.89u

* main tail, 20 units
* The 350 ohm drop keeps the lv tail between 0.3 V (slow-cold) and 1.32 V (fast-hot, inputs at vdd)
xrt tail tailr vss rppd w=8u l=10.5u
xmt tailr vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20

* h1 pair, hp high pulls outp down
xqhp outp basep etap vss npn13G2 Nx=1 selft=0
xqhn outn basen etap vss npn13G2 Nx=1 selft=0

* h1 base level
* The latch output sits at vdd, so at high tap codes the h1 collectors fall more than 0.3 V
* below it. A divider drops each base by 8 % of vdd (about 0.2 V) and the cap carries the
* edge, so about 0.2 V of the 0.27 V step arrives at once, enough to switch the pair.
xrsp hp basep vss rppd w=0.5u l=10u
xrsn hn basen vss rppd w=0.5u l=10u
xrbp basep vss vss rppd w=0.5u l=115u
xrbn basen vss vss rppd w=0.5u l=115u
xcsp hp basep cap_cmim w=8u l=8u
xcsn hn basen cap_cmim w=8u l=8u

* cascode gate bias
* The hv cascodes need more gate drive than vddl gives at slow-cold, so their gate sits
* one hv Vgs above a 100 uA unit and its drop follows the hv device over corners.
xrcas vdd vcas vss rppd w=0.5u l=19.4u
xmcd vcas vcas vcasx vss sg13_hv_nmos w=10u l=0.45u
xmcu vcasx vbn vss vss sg13_lv_nmos w=2u l=0.5u

* trim unit bias, 1/30 of a tail unit
xmbu pbias vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmbp pbias pbias vddl vddl sg13_lv_pmos w=2u l=0.5u m=3
xmbm vunit pbias vddl vddl sg13_lv_pmos w=2u l=0.5u
xmbd vunit vunit vss vss sg13_lv_nmos w=2u l=0.5u m=10
xcunit vunit vss cap_cmim w=10u l=10u

* tap DAC, 14 uA (about 2.2 mV) a step
* The units are 5 % wider than the trim units, which makes up the range that the
* common-mode return below takes at high tap codes.
* Each DAC cascode hangs behind a resistor, so its drain capacitance stays off the fast node.
xrti etap etapi vss rppd w=2u l=3.62u
xmtc etapi vcas tapx vss sg13_hv_nmos w=80u l=0.45u
xmts5 tapx tap5 tapu5 vss sg13_lv_nmos w=2u l=0.13u m=8
xmts4 tapx tap4 tapu4 vss sg13_lv_nmos w=2u l=0.13u m=4
xmts3 tapx tap3 tapu3 vss sg13_lv_nmos w=2u l=0.13u m=2
xmts2 tapx tap2 tapu2 vss sg13_lv_nmos w=1u l=0.13u m=2
xmts1 tapx tap1 tapu1 vss sg13_lv_nmos w=1u l=0.13u m=2
xmts0 tapx tap0 tapu0 vss sg13_lv_nmos w=1u l=0.13u m=2
xmtu5 tapu5 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=128
xmtu4 tapu4 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=64
xmtu3 tapu3 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=32
xmtu2 tapu2 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=16
xmtu1 tapu1 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=8
xmtu0 tapu0 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=4

* tap common-mode return
* The tap current lowers both outputs by half its differential step, and above tap code 48
* the main pair at fast-hot passed 0.3 V of forward Vbc. A quarter-scale replica of the tap
* DAC (tap0 left out) sets a PMOS mirror that feeds about a quarter of the tap current back
* into each load, which lifts the low side by about 40 mV at code 63 and keeps the step.
xmjc pinj vcas injx vss sg13_hv_nmos w=20u l=0.45u
xmjs5 injx tap5 inju5 vss sg13_lv_nmos w=2u l=0.13u m=2
xmjs4 injx tap4 inju4 vss sg13_lv_nmos w=1u l=0.13u m=2
xmjs3 injx tap3 inju3 vss sg13_lv_nmos w=1u l=0.13u m=2
xmjs2 injx tap2 inju2 vss sg13_lv_nmos w=1u l=0.13u m=2
xmjs1 injx tap1 inju1 vss sg13_lv_nmos w=1u l=0.13u m=2
xmju5 inju5 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=32
xmju4 inju4 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=16
xmju3 inju3 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=8
xmju2 inju2 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=4
xmju1 inju1 vunit vss vss sg13_lv_nmos w=2.1u l=0.5u m=2
* a keeper always on, so the mirror never rests on leakage at tap code 0
xmjk injx vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2
* 1 : 1.2 into each output; two fingers halve the drain capacitance on the fast nodes
xmjd pinj pinj vdd vdd sg13_lv_pmos w=5u l=0.2u ng=2 m=2
xmjp outp pinj vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 m=2
xmjn outn pinj vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 m=2

* trim DAC into outn, two 3.33 uA units (1 mV) a step
xrri outn trimi vss rppd w=1u l=7.6u
xmrc trimi vcas trimx vss sg13_hv_nmos w=40u l=0.45u
xmrs5 trimx trim5 trimu5 vss sg13_lv_nmos w=2u l=0.13u m=4
xmrs4 trimx trim4 trimu4 vss sg13_lv_nmos w=2u l=0.13u m=2
xmrs3 trimx trim3 trimu3 vss sg13_lv_nmos w=1u l=0.13u m=2
xmrs2 trimx trim2 trimu2 vss sg13_lv_nmos w=1u l=0.13u m=2
xmrs1 trimx trim1 trimu1 vss sg13_lv_nmos w=1u l=0.13u m=2
xmrs0 trimx trim0 trimu0 vss sg13_lv_nmos w=1u l=0.13u m=2
xmru5 trimu5 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=64
xmru4 trimu4 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=32
xmru3 trimu3 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=16
xmru2 trimu2 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=8
xmru1 trimu1 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=4
xmru0 trimu0 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2
* A keeper always on keeps trimx defined at code 0, because a DAC node with every switch
* off leaves the operating point hanging on leakage. The tap DAC has none: a standing
* current in the h1 pair makes its emitter slow and turns the other latch's kickback into
* a few mV of h1 at tap code 0.
xmrk trimx vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2

* trim dump, the off units' current to vdd through copies of the trim resistor and cascode
* A unit switched off with nowhere to go rests its drain at ground, and switching it back on
* draws that charge from trimx and kicks vcas and vunit, so a code step took 600 ps to settle
* within a unit. Steered units keep their drains near trimx. The copied resistor swings the
* dump cascode's drain against the trim cascode's, so their gate charges cancel on vcas.
* The keeper holds dumpx at code 63.
xrdi vdd dumpi vss rppd w=1u l=7.6u
xmdc dumpi vcas dumpx vss sg13_hv_nmos w=40u l=0.45u
xmds5 dumpx trimb5 trimu5 vss sg13_lv_nmos w=2u l=0.13u m=4
xmds4 dumpx trimb4 trimu4 vss sg13_lv_nmos w=2u l=0.13u m=2
xmds3 dumpx trimb3 trimu3 vss sg13_lv_nmos w=1u l=0.13u m=2
xmds2 dumpx trimb2 trimu2 vss sg13_lv_nmos w=1u l=0.13u m=2
xmds1 dumpx trimb1 trimu1 vss sg13_lv_nmos w=1u l=0.13u m=2
xmds0 dumpx trimb0 trimu0 vss sg13_lv_nmos w=1u l=0.13u m=2
xmdk dumpx vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2

* trim bit inverters, minimum size, each driving one dump switch gate
xmip5 trimb5 trim5 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin5 trimb5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip4 trimb4 trim4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip3 trimb3 trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip2 trimb2 trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip1 trimb1 trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip0 trimb0 trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* fixed branch into outp, 64 units and a copy of the trim keeper, so code 32 is balanced
xrfi outp fixi vss rppd w=1u l=7.6u
xmfc fixi vcas fixx vss sg13_hv_nmos w=40u l=0.45u
xmfs fixx vddl fixu vss sg13_lv_nmos w=2u l=0.13u m=4
xmfu fixu vunit vss vss sg13_lv_nmos w=2u l=0.5u m=64
xmfk fixx vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2

* wire-load estimates
cwop outp vss 10f
cwon outn vss 10f
cwep emp vss 2f
cwen emn vss 2f
cwt tail vss 2f
cwet etap vss 3f
cwbp basep vss 3f
cwbn basen vss 3f

.ends summer
