summer bench: gain, tap DAC and trim DAC at the even phase's loads

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/summer.spice
.include ../../cells/data_latch.spice
.include ../../cells/flop.spice
.include ../../cells/error_slicer.spice

* Some latch states leave the operating point without a solution under gmin stepping alone.
.options rshunt=1e12

* supplies from the corner's vdd and vddl; the summer has its own vdd source for its current
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vsum vddsum 0 {vdd}

* bias, one unit as in the bias block
iref vddl vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* input at load level behind 50 ohm, differential from vid
vcm cm 0 {vdd-0.15}
vid id 0 0
einp inps cm id 0 0.5
einn inns cm id 0 -0.5
rinp inps inp 50
rinn inns inn 50

* h1 input held at full swing, hp high
vhp hp 0 {vdd}
vhn hn 0 {vdd-0.27}

* codes
vtap5 tap5 0 0
vtap4 tap4 0 0
vtap3 tap3 0 0
vtap2 tap2 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
vtrim5 trim5 0 {vddl}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn hp hn outp outn tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0
+ vbn vddsum vddl 0 summer

* loads: the even data latch (transparent, so its data pair draws base current) with its flop,
* and the error slicer at level 0 and mid-scale trim
vckp ckp 0 {vdd-0.85}
vckn ckn 0 {vdd-1.15}
xlatch outp outn ckp ckn qp qn vbn vdd vddl 0 data_latch
xflop qp qn ckn ckp fp fn vbn vdd vddl 0 flop
xerror outp outn ckp ckn ep en vddl 0 0 0 0 0 0 0 0 0 0 0 vbn vdd vddl 0 error_slicer

.control
set num_threads=1
let vhigh = 0
let code = 0
let level = 0
let j = 0
let out_low = 0
let base = 0
let step_one = 0
let full = 0
let gain = 0
let current = 0
op
let vhigh = v(vddl)

* gain around zero input
dc vid -0.01 0.01 0.02
let gain = ((v(outp)[1] - v(outn)[1]) - (v(outp)[0] - v(outn)[0])) / 0.02
echo "gain = $&gain"

* trim codes 32, 33, 0 and 63
op
let base = v(outp) - v(outn)
let current = -1000 * i(vsum)
alter vtrim0 dc = $&vhigh
op
let step_one = 1000 * (v(outp) - v(outn) - base)
echo "trim_lsb_mv = $&step_one"
alter vtrim5 dc = 0
alter vtrim0 dc = 0
op
let out_low = v(outp) - v(outn)
let j = 5
while j >= 0
  alter vtrim$&j dc = $&vhigh
  let j = j - 1
end
op
let full = 1000 * (v(outp) - v(outn) - out_low)
echo "trim_range_mv = $&full"
echo "current_ma = $&current"

* back to mid-scale, then tap codes 0, 1 and 63; the tap pulls outp - outn down
let j = 4
while j >= 0
  alter vtrim$&j dc = 0
  let j = j - 1
end
op
let base = v(outp) - v(outn)
alter vtap0 dc = $&vhigh
op
let step_one = 1000 * (base - v(outp) + v(outn))
echo "tap_step_mv = $&step_one"
let j = 5
while j >= 0
  alter vtap$&j dc = $&vhigh
  let j = j - 1
end
op
let full = 1000 * (base - v(outp) + v(outn))
let current = -1000 * i(vsum)
echo "tap_range_mv = $&full"
echo "current_full_tap_ma = $&current"
.endc

.end
