#!/usr/bin/env bash
# Draw one cell in Magic from layout/CELL.tcl; writes build/CELL.mag and build/CELL.gds.
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"
cd "$root/build"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    <<EOF2 > "$cell.layout.log" 2>&1 || { tail -30 "$cell.layout.log"; exit 1; }
set ::ld_root {$root}
source {$root/layout/common.tcl}
source {$root/layout/$cell.tcl}
quit -noprompt
EOF2
for f in "$cell.mag" "$cell.gds"; do
    [ -s "$f" ] || { echo "layout.sh: $cell: no $f written" >&2; tail -30 "$cell.layout.log"; exit 1; }
done
