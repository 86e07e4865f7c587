#!/usr/bin/env bash
# Writes the ngspice listing, transient and DC sweeps that tests/test_power_up.py reads, into the folder given.
set -euo pipefail

out="$1"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

# one lv NMOS with 1 V from drain to source, one lv PMOS with 0.7 V at most,
# an hv NMOS with 2 V that must be left out, and vbn behind a 1 ns RC
# In the sweeps of vdd from 1 V to 2.5 V a third lv NMOS takes 0.32 vdd with the reference
# and 0.64 vdd without it, and the reference's pin sits at vdd / 2.
cat > "$work/power_up.sp" <<'DECK'
power-up measurement case
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.subckt cell drain high step half stress vss
xn drain vbn vss vss sg13_lv_nmos w=1u l=0.13u
xp vss vbn half half sg13_lv_pmos w=1u l=0.13u
xhv high vbn vss vss sg13_hv_nmos w=1u l=0.45u
xs stress vss vss vss sg13_lv_nmos w=1u l=0.13u
r1 step vbn 1k
c1 vbn vss 1p
.ends cell
vdrain drain 0 pwl(0 0 1n 1)
vhigh high 0 2
vstep step 0 pwl(0 0 1p 0.7)
vhalf half 0 0.5
vvdd vdd 0 2.5
vrefon refon 0 1
bstress stress 0 v=v(vdd)*(0.64-0.32*v(refon))
riref vdd iref 1k
rirefl iref 0 1k
xrx drain high step half stress 0 cell
.tran 10p 10n 0 10p
.control
set num_threads=1
run
set filetype=binary
write power_up.raw
listing e > power_up.lst
reset
option temp=-40
alter vrefon dc=1
dc vvdd 1 2.501 0.025
write power_up_dc_m40_iref.raw
alter vrefon dc=0
dc vvdd 1 2.501 0.025
write power_up_dc_m40_no_iref.raw
option temp=125
alter vrefon dc=1
dc vvdd 1 2.501 0.025
write power_up_dc_125_iref.raw
alter vrefon dc=0
dc vvdd 1 2.501 0.025
write power_up_dc_125_no_iref.raw
.endc
.end
DECK

(cd "$work" && PDK=ihp-sg13g2 ngspice -b power_up.sp > power_up.log 2>&1)
cp "$work"/power_up*.raw "$work/power_up.lst" "$out/"
