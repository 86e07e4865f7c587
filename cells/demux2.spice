* demux2: CML 1:2 demultiplexer, q1 from a master-slave pair and q0 from a master-slave-slave chain

.subckt demux2 dp dn clkp clkn q0p q0n q1p q1n vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K and the largest of the six demux2. Only the clock pairs pass 2 K, at 2.5 K.

* Every latch runs at 0.5 mA (5 tail units) into 540 ohm of rppd for about 270 mV, which is
* fast enough for 200 ps bits and keeps the cell inside the 1.25 GHz budget as well.

* q1 master, samples at the rising edge
xarp vdd ap vss rppd w=1u l=1.8u
xarn vdd an vss rppd w=1u l=1.8u
xaqdp an dp asd vss npn13G2 Nx=1 selft=0
xaqdn ap dn asd vss npn13G2 Nx=1 selft=0
xaqlp an ap asl vss npn13G2 Nx=1 selft=0
xaqln ap an asl vss npn13G2 Nx=1 selft=0
xaqcd asd clkn atail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xaqcl asl clkp atail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xamt atail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* q1 slave
xbrp vdd q1p vss rppd w=1u l=1.8u
xbrn vdd q1n vss rppd w=1u l=1.8u
xbqdp q1n ap bsd vss npn13G2 Nx=1 selft=0
xbqdn q1p an bsd vss npn13G2 Nx=1 selft=0
xbqlp q1n q1p bsl vss npn13G2 Nx=1 selft=0
xbqln q1p q1n bsl vss npn13G2 Nx=1 selft=0
xbqcd bsd clkp btail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xbqcl bsl clkn btail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xbmt btail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* q0 master, samples at the falling edge
xcrp vdd cp vss rppd w=1u l=1.8u
xcrn vdd cn vss rppd w=1u l=1.8u
xcqdp cn dp csd vss npn13G2 Nx=1 selft=0
xcqdn cp dn csd vss npn13G2 Nx=1 selft=0
xcqlp cn cp csl vss npn13G2 Nx=1 selft=0
xcqln cp cn csl vss npn13G2 Nx=1 selft=0
xcqcd csd clkp ctail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xcqcl csl clkn ctail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xcmt ctail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* q0 middle latch, holds across the rising edge
xdrp vdd dlp vss rppd w=1u l=1.8u
xdrn vdd dln vss rppd w=1u l=1.8u
xdqdp dln cp dsd vss npn13G2 Nx=1 selft=0
xdqdn dlp cn dsd vss npn13G2 Nx=1 selft=0
xdqlp dln dlp dsl vss npn13G2 Nx=1 selft=0
xdqln dlp dln dsl vss npn13G2 Nx=1 selft=0
xdqcd dsd clkn dtail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xdqcl dsl clkp dtail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xdmt dtail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* q0 slave
xerp vdd q0p vss rppd w=1u l=1.8u
xern vdd q0n vss rppd w=1u l=1.8u
xeqdp q0n dlp esd vss npn13G2 Nx=1 selft=0
xeqdn q0p dln esd vss npn13G2 Nx=1 selft=0
xeqlp q0n q0p esl vss npn13G2 Nx=1 selft=0
xeqln q0p q0n esl vss npn13G2 Nx=1 selft=0
xeqcd esd clkp etail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xeqcl esl clkn etail vss npn13G2 Nx=1 selft=0 dtemp=2.5
xemt etail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=5

* wire-load estimates
cwap ap vss 3f
cwan an vss 3f
cwcp cp vss 3f
cwcn cn vss 3f
cwdp dlp vss 3f
cwdn dln vss 3f
cwq0p q0p vss 8f
cwq0n q0n vss 8f
cwq1p q1p vss 8f
cwq1n q1n vss 8f

.ends demux2
