#!/usr/bin/env bash
# Run one characterisation deck at one corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1
corner=$2
name=$(basename "$deck" .sp)
run_dir=$root/build/char/$name/$corner
python=${PYTHON:-.venv/bin/python}
case $python in /*) ;; *) python=$root/$python ;; esac
export PYTHON=$python

mkdir -p "$run_dir"
{
  head -n 1 "$root/$deck"
  "$python" "$root/scripts/corner_header.py" "$corner"
  echo ".param corner_index=$(case $corner in tt) echo 0;; slow) echo 1;; fast) echo 2;; esac)"
  for netlist in "$root"/build/netlist/*.spice "$root"/spice/*.spice; do
    [ -e "$netlist" ] && echo ".include $netlist"
  done
  tail -n +2 "$root/$deck"
} >"$run_dir/run.sp"

# run with the kit's ngspice start-up, as sign-off does: its binning of multi-finger
# devices differs from the plain mode by about 10% of drain current
{ echo "set num_threads=1"; cat "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/ngspice/spinit"; } >"$run_dir/.spiceinit"

cd "$run_dir"
ngspice -b run.sp >run.log 2>&1 || { tail -n 30 run.log; echo "char.sh: $deck failed at $corner" >&2; exit 1; }
# gmin and source stepping report their own failures as warnings on the way to a solution
if grep -qiE "^error|simulation\(s\) aborted|not found|singular matrix|timestep too small" run.log; then
  grep -iE "^error|simulation\(s\) aborted|not found|singular matrix|timestep too small" run.log | head >&2
  echo "char.sh: $deck reported an error at $corner" >&2
  exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " run.log | sed "s/^/$corner: /" || true
