* error_slicer: degenerated input stage with the level and trim currents in its emitters, replica-delayed CML latch and a second latch

.subckt error_slicer dp dn clkp clkn qp qn trim5 trim4 trim3 trim2 trim1 trim0
+ level5 level4 level3 level2 level1 level0 vbn vdd vddl vss

* Every npn13G2 here runs with selft=0. With the kit's self-heating node on, the lane's
* transients stop at random with 'timestep too small' after the model's temperature limiter
* receives NaN. Each device that rose more than 2 K in the operating point at slow with
* self-heating on (`make junction`) carries that rise as dtemp, rounded to 0.5 K. Both sides of a
* pair take the hotter side's rise, because they share the current in operation. The replica
* diode dissipates about 1.0 mW (3.4 K), every other device 0.31 mW (3.5 K) or less.

* input stage loads
* 250 ohm against about 410 ohm of half degeneration and re gives a gain near 0.6. The whole
* stage current, at most 1.2 mA, then drops 0.29 V in one load, which keeps forward Vbc
* under 0.3 V with the level at its top code and the input 300 mV the other way.
* 6 um wide, because at 2 um the pair's 1.1 % mismatch gave 2.6 mV at the input.
xrlp vdd sp vss rppd w=6u l=5.56u
xrln vdd sn vss rppd w=6u l=5.56u

* input pair, four instances a side; sp is high when dp is above dn
xqip1 sn dp eip vss npn13G2 Nx=1 selft=0
xqip2 sn dp eip vss npn13G2 Nx=1 selft=0
xqip3 sn dp eip vss npn13G2 Nx=1 selft=0
xqip4 sn dp eip vss npn13G2 Nx=1 selft=0
xqin1 sp dn ein vss npn13G2 Nx=1 selft=0
xqin2 sp dn ein vss npn13G2 Nx=1 selft=0
xqin3 sp dn ein vss npn13G2 Nx=1 selft=0
xqin4 sp dn ein vss npn13G2 Nx=1 selft=0

* degeneration between the split emitters
* 700 ohm: moving one 7.1 uA level step from eip to ein raises the threshold by 5 mV
* The capacitor's zero (about 9 ps) cancels most of the error latch's tracking pole. It narrows
* the time over which the slicer averages the top of the eye, which made it decide 0 well above
* its DC threshold. Sized against the faster latch: at 3 um a rise out of a 0 bit was decided 1
* below the threshold at typical, and at 2.6 um the slow corner lost what the faster latch gained.
xrdeg eip ein vss rppd w=2u l=5.17u
xcdeg eip ein cap_cmim w=2.8u l=2.8u

* emitter current lines
* The stage has no tail of its own. Its current is the trim and level units, so the
* threshold shift is their difference times the degeneration, whatever the level code.
* Four fingers share their drains. As one finger, the drain junction put some 40 fF of
* nonlinear capacitance on each emitter, which led the stage by 5 ps on rises out of a 0 bit
* and lagged it on falls.
xmcp eip vcas linep vss sg13_hv_nmos w=60u l=0.45u ng=4
xmcn ein vcas linen vss sg13_hv_nmos w=60u l=0.45u ng=4

* cascode gate bias, as in the summer but 0.1 V higher
* The higher gate keeps the lv DAC under linen above 0.3 V with 1 mA at level 63 at slow-cold.
* Wider cascodes would do the same, but their drain capacitance speeds up the stage's emitters.
xrcas vdd vcas vss rppd w=0.5u l=17.4u
xmcd vcas vcas vcasx vss sg13_hv_nmos w=10u l=0.45u
xmcu vcasx vbn vss vss sg13_lv_nmos w=2u l=0.5u

* unit bias, 1.43 uA or about 1/70 of a tail unit
* 1.32 mA into a diode of 920 units. The line carries the gates of about 900 more units, and
* its time constant is their gate capacitance over the diode's gm: 0.9 ns at slow with these
* 1 um by 1 um units, where 2 um by 2 um units and a 330 uA diode of 230 gave 7.6 ns.
* Four tail units feed the pmos diode, so that pbias is up by 2 ns after the supply ramp.
xmbu pbias vbn vss vss sg13_lv_nmos w=2u l=0.5u m=4
xmbp pbias pbias vddl vddl sg13_lv_pmos w=2u l=0.5u m=12
xmbm vunit pbias vddl vddl sg13_lv_pmos w=2u l=0.5u m=40
xmbd vunit vunit vss vss sg13_lv_nmos w=1u l=1u m=920
xcunit vunit vss cap_cmim w=10u l=10u

* unit bias start-up
* The follower charges vunit until 200 units outdraw a 264 uA copy, a few mV short of its
* value, so vstart falls and the follower is off at every corner. It overshoots by up to
* 12 mV at fast-hot and is back within 0.5 mV by 4 ns.
xmsp vstart pbias vddl vddl sg13_lv_pmos w=2u l=0.5u m=8
xmsn vstart vunit vss vss sg13_lv_nmos w=1u l=1u m=200
xmsf vddl vstart vunit vss sg13_lv_nmos w=40u l=0.13u

* level DAC, 5 units a step steered from linep to linen
* Each step moves 7.1 uA from one emitter to the other, 5 mV of threshold, and the stage
* current stays the same at every level and trim code.
xmip5 levelb5 level5 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin5 levelb5 level5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip4 levelb4 level4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin4 levelb4 level4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip3 levelb3 level3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin3 levelb3 level3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip2 levelb2 level2 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin2 levelb2 level2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip1 levelb1 level1 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin1 levelb1 level1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip0 levelb0 level0 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin0 levelb0 level0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlon5 linen level5 levu5 vss sg13_lv_nmos w=2u l=0.13u m=4
xmloff5 linep levelb5 levu5 vss sg13_lv_nmos w=2u l=0.13u m=4
xmlu5 levu5 vunit vss vss sg13_lv_nmos w=1u l=1u m=160
xmlon4 linen level4 levu4 vss sg13_lv_nmos w=2u l=0.13u m=2
xmloff4 linep levelb4 levu4 vss sg13_lv_nmos w=2u l=0.13u m=2
xmlu4 levu4 vunit vss vss sg13_lv_nmos w=1u l=1u m=80
xmlon3 linen level3 levu3 vss sg13_lv_nmos w=2u l=0.13u
xmloff3 linep levelb3 levu3 vss sg13_lv_nmos w=2u l=0.13u
xmlu3 levu3 vunit vss vss sg13_lv_nmos w=1u l=1u m=40
xmlon2 linen level2 levu2 vss sg13_lv_nmos w=1u l=0.13u
xmloff2 linep levelb2 levu2 vss sg13_lv_nmos w=1u l=0.13u
xmlu2 levu2 vunit vss vss sg13_lv_nmos w=1u l=1u m=20
xmlon1 linen level1 levu1 vss sg13_lv_nmos w=1u l=0.13u
xmloff1 linep levelb1 levu1 vss sg13_lv_nmos w=1u l=0.13u
xmlu1 levu1 vunit vss vss sg13_lv_nmos w=1u l=1u m=10
xmlon0 linen level0 levu0 vss sg13_lv_nmos w=1u l=0.13u
xmloff0 linep levelb0 levu0 vss sg13_lv_nmos w=1u l=0.13u
xmlu0 levu0 vunit vss vss sg13_lv_nmos w=1u l=1u m=5

* trim DAC, one unit a code steered from linen to linep
* Steered like the level DAC, so that no unit drain falls to ground while its bit is clear.
* Units switched off and on drew their drain charge out of linep, which moved the threshold
* the wrong way by up to 75 mV, 200 ps after a code change at slow. The switches carry at
* most 8 units a um, because the MSB's node recovered too slowly with 32 units on 1 um.
xmtip5 trimb5 trim5 vddl vddl sg13_lv_pmos w=2u l=0.13u
xmtin5 trimb5 trim5 vss vss sg13_lv_nmos w=1u l=0.13u
xmton5 linep trim5 trimu5 vss sg13_lv_nmos w=2u l=0.13u m=2
xmtoff5 linen trimb5 trimu5 vss sg13_lv_nmos w=2u l=0.13u m=2
xmtu5 trimu5 vunit vss vss sg13_lv_nmos w=1u l=1u m=32
xmtip4 trimb4 trim4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmtin4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmton4 linep trim4 trimu4 vss sg13_lv_nmos w=2u l=0.13u
xmtoff4 linen trimb4 trimu4 vss sg13_lv_nmos w=2u l=0.13u
xmtu4 trimu4 vunit vss vss sg13_lv_nmos w=1u l=1u m=16
xmtip3 trimb3 trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmtin3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmton3 linep trim3 trimu3 vss sg13_lv_nmos w=1u l=0.13u
xmtoff3 linen trimb3 trimu3 vss sg13_lv_nmos w=1u l=0.13u
xmtu3 trimu3 vunit vss vss sg13_lv_nmos w=1u l=1u m=8
xmtip2 trimb2 trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmtin2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmton2 linep trim2 trimu2 vss sg13_lv_nmos w=0.5u l=0.13u
xmtoff2 linen trimb2 trimu2 vss sg13_lv_nmos w=0.5u l=0.13u
xmtu2 trimu2 vunit vss vss sg13_lv_nmos w=1u l=1u m=4
xmtip1 trimb1 trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmtin1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmton1 linep trim1 trimu1 vss sg13_lv_nmos w=0.5u l=0.13u
xmtoff1 linen trimb1 trimu1 vss sg13_lv_nmos w=0.5u l=0.13u
xmtu1 trimu1 vunit vss vss sg13_lv_nmos w=1u l=1u m=2
xmtip0 trimb0 trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u
xmtin0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmton0 linep trim0 trimu0 vss sg13_lv_nmos w=0.5u l=0.13u
xmtoff0 linen trimb0 trimu0 vss sg13_lv_nmos w=0.5u l=0.13u
xmtu0 trimu0 vunit vss vss sg13_lv_nmos w=1u l=1u m=1

* fixed branch into linen: 63 level steps less the trim's own 63 units, and one more unit,
* so that level 0 and trim 32 balance
xmfs linen vddl fixu vss sg13_lv_nmos w=2u l=0.13u m=8
xmfu fixu vunit vss vss sg13_lv_nmos w=1u l=1u m=316

* One unit pair always on keeps linep defined at level 63 with trim 0.
xmkp linep vunit vss vss sg13_lv_nmos w=1u l=1u m=2
xmkn linen vunit vss vss sg13_lv_nmos w=1u l=1u m=2

* clock replica of the input stage
* Split tails with a resistor between the emitters need no DC drop, because the clock sits one Vbe
* lower than the data. The diode drops the loads to clock level. Lighter degeneration than the
* input stage gives the latch clock pairs a full swing. The 170 ohm loads at 0.7 mA a side set
* the delay, which the four-instance latch clock pairs lengthen; they were tuned on the block
* bench's sampling-instant test.
xqrd vdd vdd vr vss npn13G2 Nx=4 selft=0 dtemp=3.5
xrrp vr rp vss rppd w=2u l=1.04u
xrrn vr rn vss rppd w=2u l=1.04u
xqrp1 rn clkp erp vss npn13G2 Nx=1 selft=0 dtemp=2
xqrp2 rn clkp erp vss npn13G2 Nx=1 selft=0 dtemp=2
xqrp3 rn clkp erp vss npn13G2 Nx=1 selft=0 dtemp=2
xqrp4 rn clkp erp vss npn13G2 Nx=1 selft=0 dtemp=2
xqrn1 rp clkn ern vss npn13G2 Nx=1 selft=0 dtemp=2
xqrn2 rp clkn ern vss npn13G2 Nx=1 selft=0 dtemp=2
xqrn3 rp clkn ern vss npn13G2 Nx=1 selft=0 dtemp=2
xqrn4 rp clkn ern vss npn13G2 Nx=1 selft=0 dtemp=2
xrrd erp ern vss rppd w=2u l=2.05u
* the input stage's zero, scaled to 300 ohm, so the clock keeps pace with the faster data
xcrd erp ern cap_cmim w=4u l=4u
xmrtp erp vbn vss vss sg13_lv_nmos w=2u l=0.5u m=7
xmrtn ern vbn vss vss sg13_lv_nmos w=2u l=0.5u m=7

* error latch, transparent while rp is above rn
* 115 ohm at 1.6 mA gives 184 mV, 6 um wide for matching. The low load is for tracking speed.
* With 150 ohm at 1.2 mA the latch, on an eye top after a 0, still sat near its last decision
* when its clock switched, while the h1 tap and the next bit were already pulling the summer
* output down, so the lane saw a threshold up to 11 mV high at slow.
xrap vdd ap vss rppd w=6u l=2.39u
xran vdd an vss rppd w=6u l=2.39u

* data pair
xqap1 an sp sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqap2 an sp sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqap3 an sp sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqap4 an sp sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqan1 ap sn sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqan2 ap sn sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqan3 ap sn sda vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqan4 ap sn sda vss npn13G2 Nx=1 selft=0 dtemp=2.5

* neutralization
* Each data device's base-collector junction is copied across to the other output, so the
* latch's output swing kicks sp and sn alike and leaves no trace of the last decision.
xqnp1 ap sp sp vss npn13G2 Nx=1 selft=0
xqnp2 ap sp sp vss npn13G2 Nx=1 selft=0
xqnp3 ap sp sp vss npn13G2 Nx=1 selft=0
xqnp4 ap sp sp vss npn13G2 Nx=1 selft=0
xqnn1 an sn sn vss npn13G2 Nx=1 selft=0
xqnn2 an sn sn vss npn13G2 Nx=1 selft=0
xqnn3 an sn sn vss npn13G2 Nx=1 selft=0
xqnn4 an sn sn vss npn13G2 Nx=1 selft=0

* regeneration pair
xqalp1 an ap sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqalp2 an ap sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqalp3 an ap sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqalp4 an ap sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqaln1 ap an sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqaln2 ap an sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqaln3 ap an sla vss npn13G2 Nx=1 selft=0 dtemp=2.5
xqaln4 ap an sla vss npn13G2 Nx=1 selft=0 dtemp=2.5

* clock pair
xqacp1 sda rp taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacp2 sda rp taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacp3 sda rp taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacp4 sda rp taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacn1 sla rn taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacn2 sla rn taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacn3 sla rn taila vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqacn4 sla rn taila vss npn13G2 Nx=1 selft=0 dtemp=3.5

xmta taila vbn vss vss sg13_lv_nmos w=2u l=0.5u m=16

* second latch on the other clock phase
* 660 ohm at 0.4 mA gives 264 mV. The 0.2 mA it gave up pays for half of the error latch's
* extra current, and its smaller data pair loads ap and an less.
xrbp vdd qp vss rppd w=2u l=4.84u
xrbn vdd qn vss rppd w=2u l=4.84u
xqbp qn ap sdb vss npn13G2 Nx=1 selft=0 dtemp=2
xqbn qp an sdb vss npn13G2 Nx=1 selft=0 dtemp=2

* second latch neutralization
* Its data pair turns on just as the error latch starts to regenerate, with its collectors
* still at the last decision, so it kicks ap and an by the old bit. Tied-emitter copies
* across to the other output cancel that kick, which alone gave 3 mV of hysteresis at slow.
xqbnp qp ap ap vss npn13G2 Nx=1 selft=0
xqbnn qn an an vss npn13G2 Nx=1 selft=0

xqblp qn qp slb vss npn13G2 Nx=1 selft=0 dtemp=2
xqbln qp qn slb vss npn13G2 Nx=1 selft=0 dtemp=2
xqbcp sdb rn tailb vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqbcn slb rp tailb vss npn13G2 Nx=1 selft=0 dtemp=3.5
xmtb tailb vbn vss vss sg13_lv_nmos w=2u l=0.5u m=4

* wire-load estimates
cwsp sp vss 10f
cwsn sn vss 10f
cweip eip vss 3f
cwein ein vss 3f
cwrp rp vss 10f
cwrn rn vss 10f
cwap ap vss 12f
cwan an vss 12f
cwqp qp vss 10f
cwqn qn vss 10f
cwerp erp vss 2f
cwern ern vss 2f
cwvunit vunit vss 20f
cwvstart vstart vss 5f

.ends error_slicer
