* error_slicer: degenerated input stage with trim and level currents, replica-delayed CML latch and a second latch

.subckt error_slicer dp dn clkp clkn qp qn trim5 trim4 trim3 trim2 trim1 trim0
+ level5 level4 level3 level2 level1 level0 vbn vdd vddl vss

* Every npn13G2 here runs with selft=0. With the kit's self-heating node on, the lane's
* transients stop at random with 'timestep too small' after the model's temperature limiter
* receives NaN. The latch devices reach about 1.4 mW (some 15 K), so the slow thermal memory
* of a latch that holds one state for a long time is left out of these simulations.

* input stage loads
* 180 ohm keeps forward Vbc under 0.3 V with the full level current and a high input
xrlp vdd sp vss rppd w=2u l=1.12u
xrln vdd sn vss rppd w=2u l=1.12u

* input pair, four instances a side for matching; sp is high when dp is above dn
xqip1 sn dp eip vss npn13G2 Nx=1 selft=0
xqip2 sn dp eip vss npn13G2 Nx=1 selft=0
xqip3 sn dp eip vss npn13G2 Nx=1 selft=0
xqip4 sn dp eip vss npn13G2 Nx=1 selft=0
xqin1 sp dn ein vss npn13G2 Nx=1 selft=0
xqin2 sp dn ein vss npn13G2 Nx=1 selft=0
xqin3 sp dn ein vss npn13G2 Nx=1 selft=0
xqin4 sp dn ein vss npn13G2 Nx=1 selft=0

* degeneration
* 400 ohm a side keeps the stage linear past the 320 mV top level
xrep eip tail vss rppd w=2u l=2.83u
xren ein tail vss rppd w=2u l=2.83u

* input tail, 10 units behind a 500 ohm drop
xrt tail tailr vss rppd w=2u l=3.6u
xmt tailr vbn vss vss sg13_lv_nmos w=2u l=0.5u m=10

* cascode gate bias, as in the summer
xrcas vdd vcas vss rppd w=0.5u l=19.4u
xmcd vcas vcas vcasx vss sg13_hv_nmos w=10u l=0.45u
xmcu vcasx vbn vss vss sg13_lv_nmos w=2u l=0.5u

* unit bias, about 1/45 of a tail unit
* 2.22 uA into a 459 ohm emitter path (re plus degeneration) is 1 mV at dp - dn
xmbu pbias vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmbp pbias pbias vddl vddl sg13_lv_pmos w=2u l=0.5u m=3
xmbm vunit pbias vddl vddl sg13_lv_pmos w=2u l=0.5u
xmbd vunit vunit vss vss sg13_lv_nmos w=2u l=0.5u m=17
xcunit vunit vss cap_cmim w=10u l=10u

* trim DAC into sn, one unit a step
* Each DAC cascode hangs behind a resistor, so its drain capacitance stays off the fast node.
xrri sn trimi vss rppd w=0.5u l=11.5u
xmrc trimi vcas trimx vss sg13_hv_nmos w=20u l=0.45u
xmrs5 trimx trim5 trimu5 vss sg13_lv_nmos w=2u l=0.13u m=2
xmrs4 trimx trim4 trimu4 vss sg13_lv_nmos w=2u l=0.13u
xmrs3 trimx trim3 trimu3 vss sg13_lv_nmos w=1u l=0.13u
xmrs2 trimx trim2 trimu2 vss sg13_lv_nmos w=1u l=0.13u
xmrs1 trimx trim1 trimu1 vss sg13_lv_nmos w=1u l=0.13u
xmrs0 trimx trim0 trimu0 vss sg13_lv_nmos w=1u l=0.13u
xmru5 trimu5 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=32
xmru4 trimu4 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=16
xmru3 trimu3 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=8
xmru2 trimu2 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=4
xmru1 trimu1 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=2
xmru0 trimu0 vunit vss vss sg13_lv_nmos w=2u l=0.5u
* One unit always on keeps each DAC node defined at code 0, because a DAC node with
* every switch off leaves the operating point hanging on leakage.
xmrk trimx vunit vss vss sg13_lv_nmos w=2u l=0.5u

* fixed branch into sp, 32 units and a copy of the trim keeper
xrfi sp fixi vss rppd w=0.5u l=11.5u
xmfc fixi vcas fixx vss sg13_hv_nmos w=20u l=0.45u
xmfs fixx vddl fixu vss sg13_lv_nmos w=2u l=0.13u m=2
xmfu fixu vunit vss vss sg13_lv_nmos w=2u l=0.5u m=32
xmfk fixx vunit vss vss sg13_lv_nmos w=2u l=0.5u

* level DAC into sp, five units (5 mV) a step
xrli sp levi vss rppd w=2u l=9.0u
xmlc levi vcas levx vss sg13_hv_nmos w=60u l=0.45u
xmls5 levx level5 levu5 vss sg13_lv_nmos w=2u l=0.13u m=8
xmls4 levx level4 levu4 vss sg13_lv_nmos w=2u l=0.13u m=4
xmls3 levx level3 levu3 vss sg13_lv_nmos w=2u l=0.13u m=2
xmls2 levx level2 levu2 vss sg13_lv_nmos w=2u l=0.13u
xmls1 levx level1 levu1 vss sg13_lv_nmos w=1u l=0.13u
xmls0 levx level0 levu0 vss sg13_lv_nmos w=1u l=0.13u
xmlu5 levu5 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=160
xmlu4 levu4 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=80
xmlu3 levu3 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=40
xmlu2 levu2 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=20
xmlu1 levu1 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=10
xmlu0 levu0 vunit vss vss sg13_lv_nmos w=2u l=0.5u m=5
xmlk levx vunit vss vss sg13_lv_nmos w=2u l=0.5u

* dummy on sn with a copy of the level keeper, so it matches the level branch on sp at code 0
xrld sn levd vss rppd w=2u l=9.0u
xmld levd vcas levdx vss sg13_hv_nmos w=60u l=0.45u
xmldk levdx vunit vss vss sg13_lv_nmos w=2u l=0.5u

* clock replica of the input stage
* Split tails with a resistor between the emitters need no DC drop, because the clock sits one Vbe
* lower than the data. The diode drops the loads to clock level. Lighter degeneration than the
* input stage gives the latch clock pairs a full swing.
xqrd vdd vdd vr vss npn13G2 Nx=4 selft=0
xrrp vr rp vss rppd w=2u l=5.85u
xrrn vr rn vss rppd w=2u l=5.85u
xqrp1 rn clkp erp vss npn13G2 Nx=1 selft=0
xqrp2 rn clkp erp vss npn13G2 Nx=1 selft=0
xqrp3 rn clkp erp vss npn13G2 Nx=1 selft=0
xqrp4 rn clkp erp vss npn13G2 Nx=1 selft=0
xqrn1 rp clkn ern vss npn13G2 Nx=1 selft=0
xqrn2 rp clkn ern vss npn13G2 Nx=1 selft=0
xqrn3 rp clkn ern vss npn13G2 Nx=1 selft=0
xqrn4 rp clkn ern vss npn13G2 Nx=1 selft=0
xrrd erp ern vss rppd w=2u l=2.05u
xmrtp erp vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2
xmrtn ern vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2

* error latch, transparent while rp is above rn
* 230 ohm at 1.2 mA gives 276 mV
xrap vdd ap vss rppd w=2u l=1.51u
xran vdd an vss rppd w=2u l=1.51u
xqap1 an sp sda vss npn13G2 Nx=1 selft=0
xqap2 an sp sda vss npn13G2 Nx=1 selft=0
xqap3 an sp sda vss npn13G2 Nx=1 selft=0
xqap4 an sp sda vss npn13G2 Nx=1 selft=0
xqan1 ap sn sda vss npn13G2 Nx=1 selft=0
xqan2 ap sn sda vss npn13G2 Nx=1 selft=0
xqan3 ap sn sda vss npn13G2 Nx=1 selft=0
xqan4 ap sn sda vss npn13G2 Nx=1 selft=0
xqalp an ap sla vss npn13G2 Nx=1 selft=0
xqaln ap an sla vss npn13G2 Nx=1 selft=0
xqacp sda rp taila vss npn13G2 Nx=2 selft=0
xqacn sla rn taila vss npn13G2 Nx=2 selft=0
xmta taila vbn vss vss sg13_lv_nmos w=2u l=0.5u m=12

* second latch on the other clock phase
* 440 ohm at 0.6 mA gives 264 mV
xrbp vdd qp vss rppd w=2u l=3.14u
xrbn vdd qn vss rppd w=2u l=3.14u
xqbp qn ap sdb vss npn13G2 Nx=1 selft=0
xqbn qp an sdb vss npn13G2 Nx=1 selft=0
xqblp qn qp slb vss npn13G2 Nx=1 selft=0
xqbln qp qn slb vss npn13G2 Nx=1 selft=0
xqbcp sdb rn tailb vss npn13G2 Nx=1 selft=0
xqbcn slb rp tailb vss npn13G2 Nx=1 selft=0
xmtb tailb vbn vss vss sg13_lv_nmos w=2u l=0.5u m=6

* wire-load estimates
cwsp sp vss 10f
cwsn sn vss 10f
cwrp rp vss 10f
cwrn rn vss 10f
cwap ap vss 8f
cwan an vss 8f
cwqp qp vss 10f
cwqn qn vss 10f
cwt tail vss 2f
cwer erp vss 2f
cwen ern vss 2f

.ends error_slicer
