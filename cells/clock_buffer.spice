* clock_buffer: 5 GHz bench clock input, one CML gain stage and emitter followers to clock level

.subckt clock_buffer clkinp clkinn clkp clkn vbn vdd vddl vss

* Every npn13G2 runs with selft=0, because the kit's self-heating node makes ngspice stop
* with 'timestep too small' in the lane and slicer benches. Each device that rose more than 2 K
* in the operating point at slow with self-heating on (`make junction`) carries that rise as dtemp,
* rounded to 0.5 K. The followers rise up to 11.0 K and the input pair 8.8 K, the hottest
* junctions of the slice in operation.

* termination
* rppd rather than rsil, so each leg stays near 50 ohm over temperature (about 50 ohm at w=10u l=1.65u)
xrtp clkinp ct vss rppd w=10u l=1.65u
xrtn clkinn ct vss rppd w=10u l=1.65u
xcct ct vss cap_cmim w=20u l=20u

* the centre tap rests at 0.84 vdd (2.1 V, the bench common mode), so the input bases are never left open
* 1.6k over 8.3k draws 0.25 mA and loses to the 25 ohm of the bench source by far
xrdt vdd ct vss rppd w=1u l=5.9u
xrdb ct vss vss rppd w=1u l=32u

* gain stage
* 145 ohm at the 2 mA tail gives about 300 mV
xrlp vdd ocp vss rppd w=3u l=1.4u
xrln vdd ocn vss rppd w=3u l=1.4u
xqip ocn clkinp stage vss npn13G2 Nx=2 selft=0 dtemp=9
xqin ocp clkinn stage vss npn13G2 Nx=2 selft=0 dtemp=9
* 0.45 V across the tail resistor keeps the pair Vce near 1.4 V at fast and the tail unit under 1.32 V at fast-hot
xrts stage tail vss rppd w=3u l=2.46u
xmt tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20

* emitter followers
* Nx=3 keeps the Vbe flat while a follower charges about 180 fF of clock load in 13 ps
xqfp vdd ocp clkp vss npn13G2 Nx=3 selft=0 dtemp=11
xqfn vdd ocn clkn vss npn13G2 Nx=3 selft=0 dtemp=11
* 0.67 V across each follower resistor keeps its tail unit between 0.3 V at slow-cold and 1.32 V at fast-hot
xrfp clkp followp vss rppd w=3u l=2.96u
xrfn clkn follown vss rppd w=3u l=2.96u
* 2.5 mA per side sets the falling edge into six clock loads
xmfp followp vbn vss vss sg13_lv_nmos w=2u l=0.5u m=25
xmfn follown vbn vss vss sg13_lv_nmos w=2u l=0.5u m=25

* wire-load estimates
cwocp ocp vss 5f
cwocn ocn vss 5f
* the clock net runs to both latches, both flops, the error slicer and the first divider
cwclkp clkp vss 40f
cwclkn clkn vss 40f

.ends clock_buffer
