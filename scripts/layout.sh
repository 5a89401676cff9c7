#!/usr/bin/env bash
# Draw one cell in Magic from layout/CELL.tcl; writes build/CELL.mag, .gds and .lef, and fails
# when any of them is missing (Magic goes on after a Tcl error, so the files are the proof).
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"
cd "$root/build"
# a script that stops half-way must not leave the last build's views to pass for its own
rm -f "$cell.mag" "$cell.gds" "$cell.lef"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    <<EOF2 > "$cell.layout.log" 2>&1 || { tail -30 "$cell.layout.log"; exit 1; }
set ::ld_root {$root}
source {$root/layout/common.tcl}
source {$root/layout/$cell.tcl}
quit -noprompt
EOF2
for f in "$cell.mag" "$cell.gds" "$cell.lef"; do
    [ -s "$f" ] || { echo "layout.sh: $cell: no $f written" >&2; tail -30 "$cell.layout.log"; exit 1; }
done
