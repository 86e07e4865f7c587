#!/usr/bin/env bash
# Writes the ngspice wrdata files under tests/cases/wrdata that tests/test_waveform.py reads.
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
out="$here/wrdata"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
mkdir -p "$out"

# RC low-pass, tau = 100 ps
cat > "$work/rc.sp" <<'EOF'
rc low-pass written in every wrdata layout
vin in 0 dc 0 pulse(0 1 0.1n 10p 10p 1n 2n) ac 1
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1

tran 5p 1.5n 0 10p
wrdata tran_plain.txt v(in) v(out)
set wr_vecnames
wrdata tran_names.txt v(in) v(out)
set wr_singlescale
wrdata tran_single_names.txt v(in) v(out)
unset wr_vecnames
wrdata tran_single.txt v(in) v(out)
unset wr_singlescale

ac dec 10 1e8 1e11
wrdata ac_plain.txt v(out) v(in)
wrdata ac_mixed.txt vdb(out) v(out)
set wr_singlescale
wrdata ac_single.txt v(out) v(in)
set wr_vecnames
wrdata ac_single_names.txt v(out) v(in)
wrdata ac_mixed_single_names.txt vdb(out) v(out)
unset wr_singlescale
wrdata ac_names.txt v(out) v(in)
wrdata ac_mixed_names.txt vdb(out) v(out)

set wr_singlescale
dc vin 1 0 -0.25
wrdata dc_down_single_names.txt v(out)
.endc
.end
EOF

(cd "$work" && ngspice -b rc.sp > rc.log 2>&1) || { cat "$work/rc.log"; exit 1; }

files="tran_plain tran_names tran_single_names tran_single
ac_plain ac_mixed ac_single ac_single_names ac_mixed_single_names ac_names ac_mixed_names
dc_down_single_names"
for name in $files; do
  [ -s "$work/$name.txt" ] || { cat "$work/rc.log"; echo "ngspice did not write $name.txt"; exit 1; }
  cp "$work/$name.txt" "$out/$name.txt"
done
