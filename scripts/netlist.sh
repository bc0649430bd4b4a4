#!/usr/bin/env bash
# Netlist one xschem leaf cell as a subcircuit
set -euo pipefail
schematic=$1
out_dir=$2
cell=$(basename "$schematic" .sch)
rcfile=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/xschem/xschemrc

# xschem exits 1 without a config folder, and CI runs with an empty HOME
mkdir -p "${HOME:-/tmp}/.xschem" "$out_dir"
rm -f "$out_dir/$cell.spice"
xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$out_dir" "$schematic" >"$out_dir/$cell.log" 2>&1 || { cat "$out_dir/$cell.log"; exit 1; }

# refuse a netlist that xschem cut short or left without its subcircuit
if ! grep -q "^\.subckt $cell " "$out_dir/$cell.spice" || ! grep -q "^\.ends" "$out_dir/$cell.spice"; then
  echo "netlist.sh: $out_dir/$cell.spice has no complete .subckt $cell" >&2
  exit 1
fi
if grep -qi "error\|not found\|missing" "$out_dir/$cell.log"; then
  cat "$out_dir/$cell.log" >&2
  exit 1
fi
echo "netlisted $cell"
