#!/usr/bin/env bash
# Writes the ngspice listing, raw file and log that tests/test_soa.py reads, into the folder given.
set -euo pipefail

out="$1"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

# npn13G2 xhigh: collector from 1 V to 2.2 V at 1 ns, emitter at 0; xlow: 1 V throughout;
# npn13G2V xtall: 2 V, under its own limit and left out
cat > "$work/power_up.sp" <<'DECK'
safe-operating-area case
.lib cornerHBT.lib hbt_typ
vhigh high 0 pwl(0 1 1n 2.2 2n 2.2)
vlow low 0 1
vtall tall 0 2
vbase base 0 0.8
xhigh high base 0 0 npn13G2 Nx=1 selft=0
xlow low base 0 0 npn13G2 Nx=1 selft=0
xtall tall base 0 0 npn13G2V Nx=1 selft=0
.option warn=1 maxwarns=3
.tran 10p 2n 0 10p
.control
set num_threads=1
run
set filetype=binary
write power_up.raw
listing e > power_up.lst
echo "power_up: DC sweeps of vdd follow"
.endc
.end
DECK

(cd "$work" && PDK=ihp-sg13g2 ngspice -b power_up.sp > run.log 2>&1)
cp "$work/power_up.raw" "$work/power_up.lst" "$work/run.log" "$out/"
