* retimer: CML master-slave flip-flop on the 1.25 GHz clock

.subckt retimer dp dn clkp clkn qp qn vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K. Only the clock pairs pass 2 K, at 2.5 K.

* Both latches run at 0.5 mA (5 tail units) into 540 ohm of rppd for about 270 mV.

* master, transparent while clkp is low
xmrp vdd mp vss rppd w=1u l=1.8u
xmrn vdd mn vss rppd w=1u l=1.8u
xmqdp mn dp msd vss npn13G2 Nx=1 selft=0
xmqdn mp dn msd vss npn13G2 Nx=1 selft=0
xmqlp mn mp msl vss npn13G2 Nx=1 selft=0
xmqln mp mn msl vss npn13G2 Nx=1 selft=0
xmqcd msd clkn mtail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xmqcl msl clkp mtail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xmmt mtail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* slave, output changes after the rising edge
xsrp vdd qp vss rppd w=1u l=1.8u
xsrn vdd qn vss rppd w=1u l=1.8u
xsqdp qn mp ssd vss npn13G2 Nx=1 selft=0
xsqdn qp mn ssd vss npn13G2 Nx=1 selft=0
xsqlp qn qp ssl vss npn13G2 Nx=1 selft=0
xsqln qp qn ssl vss npn13G2 Nx=1 selft=0
xsqcd ssd clkp stail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xsqcl ssl clkn stail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xsmt stail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* wire-load estimates
cwmp mp vss 3f
cwmn mn vss 3f
cwqp qp vss 8f
cwqn qn vss 8f

.ends retimer
