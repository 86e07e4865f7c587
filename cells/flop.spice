* flop: second CML latch after a data latch, on the opposite clock phase, feeding the first demux2

.subckt flop dp dn clkp clkn qp qn vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K and the larger of the two flops. Every pair rises 6.4 to 6.5 K on its
* conducting side.

* loads
* 135 ohm at a 2 mA tail gives about 270 mV, under the 0.3 V forward Vbc limit with the rppd spread
xrp vdd qp vss rppd w=2u l=0.77u
xrn vdd qn vss rppd w=2u l=0.77u

* data pair
* the input is already full swing here, so one instance a side is enough
xqdp qn dp sd vss npn13G2 Nx=2 selft=0 dtemp=6.5
xqdn qp dn sd vss npn13G2 Nx=2 selft=0 dtemp=6.5

* neutralization
* The flop opens as the data latch closes, and its data pair's base-collector capacitance would
* kick the latch output toward the previous bit as it regenerates (about 1.3 mV of hysteresis at
* the latch input). A kit capacitor from each output to the other side's input, about 3.5 fF for
* the Nx=2 device, cancels it.
xcxp qp dp cap_cmim w=1.5u l=1.5u
xcxn qn dn cap_cmim w=1.5u l=1.5u

* regeneration pair
xqlp qn qp sl vss npn13G2 Nx=2 selft=0 dtemp=6.5
xqln qp qn sl vss npn13G2 Nx=2 selft=0 dtemp=6.5

* clock pair
xqcp sd clkp tail vss npn13G2 Nx=3 selft=0 dtemp=6.5
xqcn sl clkn tail vss npn13G2 Nx=3 selft=0 dtemp=6.5

* tail, 20 units for 2 mA
xmt tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20

* wire-load estimates
cwqp qp vss 8f
cwqn qn vss 8f
cwsd sd vss 2f
cwsl sl vss 2f
cwt tail vss 3f

.ends flop
