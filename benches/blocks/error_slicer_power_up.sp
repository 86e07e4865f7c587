Error slicer power-up: unit bias line from a supply ramp, and the threshold at level 37

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5 vddl=1.2

* The default reltol stopped the ramp at 0.6 ns with 'timestep too small' on the second latch
* at rc_slow (hbt bcs, res and cap wcs). A tighter one runs there and moves nothing at tt.
.options reltol=1e-4
.include ../../cells/bias.spice
.include ../../cells/error_slicer.spice

* Supplies ramp from zero in the transient and sit at their values in the operating point.
* Supplies ramp from zero in 0.5 ns and the reference current is there from the start, as in
* the lane. The slicer sits at trim 32 and level 37 (about 185 mV), near the lane's threshold.
vsup vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vsupl vddl 0 dc {vddl} pwl(0 0 0.5n {vddl})
biref iref 0 i=50u*tanh(v(iref)/0.1)
xbias iref vbn vdd vddl 0 bias

* input at the summer's output level behind its 300 ohm loads, clock behind 50 ohm
vdcm dcm 0 dc {vdd-0.19} pwl(0 0 0.5n {vdd-0.19})
rdp dcm dp 300
rdn dcm dn 300
vckcm ckcm 0 dc {vdd-1} pwl(0 0 0.5n {vdd-1})
vckp ckps ckcm pulse(-0.15 0.15 87.5p 25p 25p 75p 200p)
vckn ckns ckcm pulse(0.15 -0.15 87.5p 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
xerror dp dn ckp ckn ep en vddl 0 0 0 0 0 vddl 0 0 vddl 0 vddl vbn vdd vddl 0 error_slicer

.control
set num_threads=1
let settled = 999
let failed = 0
let errors = vector(5)
let index = 0
let value = 0

op
let settled = v(xerror.vunit)
if settled = 999
  let failed = 1
end

* error against the operating point at fixed instants, then the worst excursions
tran 5p 12.5n 0 5p uic
foreach instant 3n 4n 5n 8n 12n
  let vunit_now = 999
  meas tran vunit_now find v(xerror.vunit) at=$instant
  if vunit_now = 999
    let failed = 1
  end
  let errors[index] = 1000 * (vunit_now - settled)
  let index = index + 1
end
let vunit_high = 999
let vunit_low = 999
meas tran vunit_high max v(xerror.vunit) from=2n to=12n
meas tran vunit_low min v(xerror.vunit) from=4n to=12n
if (vunit_high = 999) | (vunit_low = 999)
  let failed = 1
end

if failed = 1
  echo "vunit_settling = failed: the line was not found or a measure failed"
else
  let value = 1000 * settled
  echo "vunit_op_mv = $&value"
  let index = 0
  foreach instant 3ns 4ns 5ns 8ns 12ns
    let value = errors[index]
    echo "vunit_error_mv_$instant = $&value"
    let index = index + 1
  end
  let value = 1000 * (vunit_high - settled)
  echo "vunit_peak_after_2ns_mv = $&value"
  let value = 1000 * (vunit_low - settled)
  echo "vunit_dip_after_4ns_mv = $&value"
end
.endc

.end
