#!/bin/bash
# Runs a pump bench (pfd_cp, refbuf, vwin) at the corners given (default tt ss ff).
# Usage: benches/run_pump.sh BENCH [corner ...]; corner names are headers in build/hdr/
# (tt ss ff; HDRDIR=dir takes the headers from another folder, e.g. the crossings). Output: RUNDIR/BENCH_CORNER.log
set -e
here=$(cd "$(dirname "$0")/.." && pwd)
bench=$1; shift
corners=${*:-tt ss ff}
rundir=${RUNDIR:-$here/build/run/pump}
mkdir -p "$rundir"
cells=""
for n in rp_pfd rp_cp rp_vwin rp_refbuf rp_ibias; do
  [ -s "$here/cells/$n.sch" ] && cells="$cells $n" && make -s -C "$here" build/spice/$n.spice >/dev/null
done
for c in $corners; do
  d=$rundir/${bench}_$c
  mkdir -p "$d"
  cp "${HDRDIR:-$here/build/hdr}/$c.spice" "$d/corner.spice"
  ln -sf "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$d/"
  for n in $cells; do cp "$here/build/spice/$n.spice" "$d/"; done
  cp "$here/benches/$bench.sp" "$d/"
  ( cd "$d" && /usr/bin/time -f "cpu_s = %U" ngspice -b "$bench.sp" >"$rundir/${bench}_$c.log" 2>&1 ) || {
    echo "$bench $c: ngspice failed"; tail -20 "$rundir/${bench}_$c.log"; exit 1; }
  echo "== $bench $c"; grep -E "^[a-z_0-9]+ *= " "$rundir/${bench}_$c.log" | grep -v "^\s*$" || true
done
