* cml2cmos: CML at load or clock level to a CMOS output on vddl

.subckt cml2cmos inp inn out vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. The input pair rises 0.6 K at slow
* with self-heating on (`make junction`), so it carries no dtemp.

* input pair, 100 uA
xq1 xa inp e1 vss npn13G2 Nx=1 selft=0
xq2 xb inn e1 vss npn13G2 Nx=1 selft=0
* wide hv cascode keeps Vgs near Vth
xmc1 t1 vcg e1 vss sg13_hv_nmos w=20u l=0.45u
xmt1 t1 vbn vss vss sg13_lv_nmos w=2u l=0.5u

* cascode gate, one hv Vgs above 0.33 V at slow-cold
* With the gate at vddl the tail kept only 0.21 V at slow-cold with a clock-level input,
* because the hv Vgs there is 0.93 V. A diode at the cascode's current density sits on a
* resistor divider from vdd, so the tail stays between 0.32 V (slow-cold) and 0.5 V (fast-hot).
xrcg1 vdd vcg vss rppd w=0.5u l=107.6u
xmcg vcg vcg vcgx vss sg13_hv_nmos w=4u l=0.45u
xrcg2 vcgx vss vss rppd w=0.5u l=36.1u
xccg vcg vss cap_cmim w=5u l=5u

* folded collectors: each load resistor feeds 120 to 180 uA, and an hv PMOS passes what the pair leaves down to an lv diode
* the PMOS source holds the collector near vdd - 0.2 V at any input level, so Vbc stays under 0.3 V at load level
xra vdd xa vss rppd w=2u l=11.5u
xrb vdd xb vss rppd w=2u l=11.5u
xpa da vg xa vdd sg13_hv_pmos w=12u l=0.4u
xpb db vg xb vdd sg13_hv_pmos w=12u l=0.4u
xnda da da vss vss sg13_lv_nmos w=2u l=0.25u
xndb db db vss vss sg13_lv_nmos w=2u l=0.25u
* 80 uA taken off each diode, so the comparator sees a wide ratio between the two sides
xmsa da vbn vss vss sg13_lv_nmos w=1.6u l=0.5u
xmsb db vbn vss vss sg13_lv_nmos w=1.6u l=0.5u

* replica at one sixth sets vg so the collectors sit where the load resistors put them with the pair off
xrr vdd xr vss rppd w=2u l=69u
xpr vg vg xr vdd sg13_hv_pmos w=2u l=0.4u
xmc2 vg vcg t2 vss sg13_hv_nmos w=8u l=0.45u
xmt2 t2 vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* current comparator at twice the diode currents: the copy of db pulls o1 up, the copy of da pulls it down
* only the sign of the difference matters, so short devices keep the mirror poles fast
xnpu pu db vss vss sg13_lv_nmos w=4u l=0.25u
xppu pu pu vddl vddl sg13_lv_pmos w=2u l=0.13u
xpo o1 pu vddl vddl sg13_lv_pmos w=2u l=0.13u
xno o1 da vss vss sg13_lv_nmos w=4u l=0.25u

* output inverters
xpi1 o2 o1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xni1 o2 o1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpi2 out o2 vddl vddl sg13_lv_pmos w=2u l=0.13u
xni2 out o2 vss vss sg13_lv_nmos w=1u l=0.13u

* wire-load estimates
cwxa xa vss 5f
cwxb xb vss 5f
cwvg vg vss 5f
cwda da vss 5f
cwdb db vss 5f
cwo1 o1 vss 3f
cwo2 o2 vss 2f
cwout out vss 5f

.ends cml2cmos
