#!/usr/bin/env bash
# Fenmix core schematic for LVS
set -euo pipefail
netlist_dir=$1
core=$2
out=$3

# refuse a leaf cell that xschem left without its subcircuit
for cell in fenmix_gm fenmix_quad fenmix_load; do
  if ! grep -q "^\.subckt $cell " "$netlist_dir/$cell.spice"; then
    echo "core_netlist.sh: $netlist_dir/$cell.spice has no .subckt $cell" >&2
    exit 1
  fi
done
if ! grep -q "^\.subckt fenmix_core " "$core"; then
  echo "core_netlist.sh: $core has no .subckt fenmix_core" >&2
  exit 1
fi

# join the three leaf cells and the core level
mkdir -p "$(dirname "$out")"
{
  echo "* Fenmix core, schematic for LVS"
  cat "$netlist_dir/fenmix_gm.spice" "$netlist_dir/fenmix_quad.spice" "$netlist_dir/fenmix_load.spice" "$core"
} >"$out.tmp"
mv "$out.tmp" "$out"
echo "wrote $out"
