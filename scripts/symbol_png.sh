#!/usr/bin/env bash
# Picture of the Fenmix macro symbol
set -euo pipefail
cd "$(dirname "$0")/.."
symbol=$PWD/xschem/fenmix.sym
png=${1:-doc/fenmix_symbol.png}
work=build/symbol
rcfile=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/xschem/xschemrc
font=${SYMBOL_FONT:-DejaVu-Sans}
most_bytes=61440

# place one instance, so the picture shows the cell name and x1
echo "symbol_png: placing $symbol"
mkdir -p "${HOME:-/tmp}/.xschem" "$work"
cat >"$work/fenmix_symbol.sch" <<EOF
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$symbol} 0 0 0 0 {name=x1}
EOF

# export SVG on a white background; xschem needs no display for SVG (-x), and ImageMagick
# renders the PNG below, so neither an X server nor Xvfb is used
echo "symbol_png: exporting $work/fenmix_symbol.svg"
rm -f "$work/fenmix_symbol.svg"
xschem -x -q --rcfile "$rcfile" --tcl 'set dark_colorscheme 0' --svg --plotfile "$PWD/$work/fenmix_symbol.svg" \
  "$work/fenmix_symbol.sch" </dev/null >"$work/xschem.log" 2>&1 || { cat "$work/xschem.log" >&2; exit 1; }
grep -q '>fenmix</text>' "$work/fenmix_symbol.svg" || { echo "symbol_png: no cell name in the SVG" >&2; exit 1; }

# render, trim and keep the file small; xschem's SVG text names no font, and ImageMagick's
# own SVG renderer stops with "unable to read font" unless one is given
echo "symbol_png: rendering $png"
magick -font "$font" "$work/fenmix_symbol.svg" -trim -bordercolor white -border 16 -resize 480x \
  -strip -colors 32 "PNG8:$png"
bytes=$(stat -c %s "$png")
if [ "$bytes" -gt "$most_bytes" ]; then
  echo "symbol_png: $png is $bytes bytes, more than $most_bytes" >&2
  exit 1
fi
echo "symbol_png: wrote $png ($bytes bytes)"
