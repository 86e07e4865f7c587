* data_latch: 5 GHz CML latch that samples the summer output and feeds the flop and the other phase's h1 pair

.subckt data_latch dp dn clkp clkn qp qn vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K and the larger of the two latches. Both sides of a pair take the hotter side's
* rise, because they share the current in operation. The clock pair rises most, 7.7 K.

* loads
* 90 ohm at a 3 mA tail gives about 270 mV, so the swing stays under the 0.3 V forward Vbc limit with the rppd spread
xrp vdd qp vss rppd w=3u l=0.77u
xrn vdd qn vss rppd w=3u l=0.77u

* data pair, four instances a side for matching
xqdp1 qn dp sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdp2 qn dp sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdp3 qn dp sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdp4 qn dp sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdn1 qp dn sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdn2 qp dn sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdn3 qp dn sd vss npn13G2 Nx=1 selft=0 dtemp=5.5
xqdn4 qp dn sd vss npn13G2 Nx=1 selft=0 dtemp=5.5

* neutralization
* A kit capacitor from each output to the other side's data input copies the data pair's
* base-collector capacitance (four devices, about 7 fF). Without it the output's fall from the
* last decision, early in tracking, kicks the 300 ohm summer node toward that decision, which
* was 2.4 mV of hysteresis at tt. Tied-emitter HBT copies did the same job but left the fast
* corner's operating point without a solution in some mismatch samples.
xcxp qp dp cap_cmim w=2.15u l=2.15u
xcxn qn dn cap_cmim w=2.15u l=2.15u

* regeneration pair
* Nx=4 keeps the emitter resistance low against the regeneration gm
xqlp qn qp sl vss npn13G2 Nx=4 selft=0 dtemp=5
xqln qp qn sl vss npn13G2 Nx=4 selft=0 dtemp=5

* clock pair
* Nx=4 so the full 3 mA sits well below the knee current
xqcp sd clkp tail vss npn13G2 Nx=4 selft=0 dtemp=7.5
xqcn sl clkn tail vss npn13G2 Nx=4 selft=0 dtemp=7.5

* tail, 30 units for 3 mA
xmt tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=30

* wire-load estimates
cwqp qp vss 10f
cwqn qn vss 10f
cwsd sd vss 2f
cwsl sl vss 2f
cwt tail vss 3f

.ends data_latch
