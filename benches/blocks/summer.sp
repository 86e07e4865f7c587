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

* ground by name, for the stack's node lists
vground vss 0 0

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

* h1 step: a second summer at tap code 20 and mid-scale trim, inputs at vdd - 0.15 V, its h1
* input from a latch-like source (0.27 V through 90 ohm and 10 fF, 15 ps edges), 30 fF a side
vstepin stepin 0 {vdd-0.15}
vstep stepdrive 0 pulse(0 0.27 1n 15p 15p 1n 2.2n)
bstepp stepps 0 v = {vdd} - v(stepdrive)
bstepn stepns 0 v = {vdd} - 0.27 + v(stepdrive)
rstepp stepps stephp 90
rstepn stepns stephn 90
cstepp stephp 0 10f
cstepn stephn 0 10f
xstep stepin stepin stephp stephn stepop stepon 0 vddl 0 vddl 0 0 vddl 0 0 0 0 0
+ vbn vdd vddl 0 summer
cstepop stepop 0 30f
cstepon stepon 0 30f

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

* stack: every combination of trim code 1 and 62, inputs at vdd (calibration) or at
* vdd - 0.15 V with +-100 mV, the h1 input either way round, at four tap codes
* A device counts for the lowest Vce and its Vbc only while it conducts (Vbe above 0.55 V).
* The main pair is reported apart with its inputs at vdd, which only calibration sets.
setplot const
let logic = 0
let high = 0
let middle = 0
let latchlow = 0
let vcemax = -10
let vbemin = 10
let lvmax = 0
let mainvbc = -10
let mainvce = 10
let calvbc = -10
let calvce = 10
let h1vbc = -10
let h1vce = 10
op
let const.logic = v(vddl)
let const.high = v(vdd)
let const.middle = v(vdd) - 0.15
let const.latchlow = v(vdd) - 0.27
set collectors = ( outn outp outp outn )
set bases = ( inp inn xdut.basep xdut.basen )
set emitters = ( xdut.emp xdut.emn xdut.etap xdut.etap )
set drains = ( xdut.tailr xdut.vcasx xdut.pbias xdut.pbias xdut.vunit xdut.vunit xdut.tapx xdut.tapx xdut.tapx xdut.tapx xdut.tapx xdut.tapx xdut.trimx xdut.trimx xdut.trimx xdut.trimx xdut.trimx xdut.trimx xdut.fixx xdut.tapu5 xdut.trimu5 xdut.fixu xdut.trimx xdut.fixx xdut.pinj outp outn xdut.injx xdut.inju5 )
set gates = ( vbn vbn vbn xdut.pbias xdut.pbias xdut.vunit tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0 vddl xdut.vunit xdut.vunit xdut.vunit xdut.vunit xdut.vunit xdut.pinj xdut.pinj xdut.pinj tap5 xdut.vunit )
set sources = ( vss vss vss vddl vddl vss xdut.tapu5 xdut.tapu4 xdut.tapu3 xdut.tapu2 xdut.tapu1 xdut.tapu0 xdut.trimu5 xdut.trimu4 xdut.trimu3 xdut.trimu2 xdut.trimu1 xdut.trimu0 xdut.fixu vss vss vss vss vss vddsum vddsum vddsum xdut.inju5 vss )
set bulks = ( vss vss vss vddl vddl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vddsum vddsum vddsum vss vss )
foreach tapcode 0 32 48 63
  let const.mainvbc = -10
  let const.mainvce = 10
  let const.calvbc = -10
  let const.calvce = 10
  let const.h1vbc = -10
  let const.h1vce = 10
  foreach trimcode 1 62
    foreach input 0 1 2
      foreach side 0 1
        let j = 0
        repeat 6
          let level = const.logic*(floor($trimcode/2^j) - 2*floor($trimcode/2^(j+1)))
          alter vtrim$&j dc = $&level
          let level = const.logic*(floor($tapcode/2^j) - 2*floor($tapcode/2^(j+1)))
          alter vtap$&j dc = $&level
          let j = j + 1
        end
        if $input = 0
          alter vcm dc = $&const.high
          alter vid dc = 0
        else
          alter vcm dc = $&const.middle
          if $input = 1
            alter vid dc = 0.1
          else
            alter vid dc = -0.1
          end
        end
        if $side = 0
          alter vhp dc = $&const.high
          alter vhn dc = $&const.latchlow
        else
          alter vhp dc = $&const.latchlow
          alter vhn dc = $&const.high
        end
        op

        * HBTs: main pair sides, then h1 pair sides
        let k = 1
        repeat 4
          set c = $collectors[$&k]
          set b = $bases[$&k]
          set e = $emitters[$&k]
          let vbc = v($b) - v($c)
          let vce = v($c) - v($e)
          let vbe = v($b) - v($e)
          if vce gt const.vcemax
            let const.vcemax = vce
          end
          if vbe lt const.vbemin
            let const.vbemin = vbe
          end
          if vbe gt 0.55
            if k le 2
              if $input = 0
                if vbc gt const.calvbc
                  let const.calvbc = vbc
                end
                if vce lt const.calvce
                  let const.calvce = vce
                end
              else
                if vbc gt const.mainvbc
                  let const.mainvbc = vbc
                end
                if vce lt const.mainvce
                  let const.mainvce = vce
                end
              end
            else
              if vbc gt const.h1vbc
                let const.h1vbc = vbc
              end
              if vce lt const.h1vce
                let const.h1vce = vce
              end
            end
          end
          let k = k + 1
        end

        * lv devices: the widest spread of their four terminals
        let k = 1
        repeat 29
          set d = $drains[$&k]
          set g = $gates[$&k]
          set src = $sources[$&k]
          set bulk = $bulks[$&k]
          let terminals = vector(4)
          let terminals[0] = v($d)
          let terminals[1] = v($g)
          let terminals[2] = v($src)
          let terminals[3] = v($bulk)
          let spread = vecmax(terminals) - vecmin(terminals)
          if spread gt const.lvmax
            let const.lvmax = spread
          end
          let k = k + 1
        end
      end
    end
  end
  echo "tap_$tapcode main_data_vbc_max_v = $&const.mainvbc main_data_vce_min_v = $&const.mainvce"
  echo "tap_$tapcode main_calibration_vbc_max_v = $&const.calvbc main_calibration_vce_min_v = $&const.calvce"
  if const.h1vce lt 10
    echo "tap_$tapcode h1_vbc_max_v = $&const.h1vbc h1_vce_min_v = $&const.h1vce"
  else
    echo "tap_$tapcode h1 pair idle"
  end
end
echo "vce_max_v = $&const.vcemax"
echo "vbe_min_v = $&const.vbemin"
echo "lv_spread_max_v = $&const.lvmax"

* h1 step through the second summer, each edge timed from the h1 input crossing
tran 0.2p 3.2n
let stepdiff = v(stepop) - v(stepon)
meas tran before avg stepdiff from=0.8n to=0.99n
meas tran after avg stepdiff from=1.9n to=2.0n
meas tran back avg stepdiff from=3.0n to=3.19n
meas tran crossfirst when v(stephp)=v(stephn) cross=1
meas tran crosssecond when v(stephp)=v(stephn) cross=2
let level50 = before + 0.5*(after - before)
let level90 = before + 0.9*(after - before)
meas tran first50 when stepdiff=level50 cross=1 from=1n
meas tran first90 when stepdiff=level90 cross=1 from=1n
let level50 = after + 0.5*(back - after)
let level90 = after + 0.9*(back - after)
meas tran second50 when stepdiff=level50 cross=1 from=2n
meas tran second90 when stepdiff=level90 cross=1 from=2n
* hp falls first, so outp - outn steps up and then back down
let h1_step_mv = 1000*(after - before)
let h1_up_50_ps = 1e12*(first50 - crossfirst)
let h1_up_90_ps = 1e12*(first90 - crossfirst)
let h1_down_50_ps = 1e12*(second50 - crosssecond)
let h1_down_90_ps = 1e12*(second90 - crosssecond)
echo "h1_step_mv = $&h1_step_mv"
echo "h1_up_50_ps = $&h1_up_50_ps"
echo "h1_up_90_ps = $&h1_up_90_ps"
echo "h1_down_50_ps = $&h1_down_50_ps"
echo "h1_down_90_ps = $&h1_down_90_ps"
.endc

.end
