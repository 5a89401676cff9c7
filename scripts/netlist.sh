#!/usr/bin/env bash
# Netlist xschem/CELL.sch with xschem (batch, kit xschemrc) into build/CELL.spice as .subckt CELL.
# Port order is the pin order of xschem/CELL.sym; subcells (their .sym in xschem/) land in the same file.
set -euo pipefail
cell=${1:?usage: netlist.sh CELL}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
sch=$root/xschem/$cell.sch
out=$root/build/$cell.spice
log=$root/build/$cell.netlist.log
[ -f "$sch" ] || { echo "netlist.sh: no $sch" >&2; exit 1; }
[ -f "$rc" ] || { echo "netlist.sh: no kit xschemrc $rc" >&2; exit 1; }
mkdir -p "$root/build"
# xschem refuses to start without ~/.xschem (CI runs with an empty HOME)
mkdir -p "${HOME:?}/.xschem"
# a private netlist folder, so parallel runs never share xschem's temporary files
tmp=$(mktemp -d "$root/build/.netlist.$cell.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
# project symbols come first in the search path; the top level is a .subckt in the .sym's pin order
# no bespice TCP listener: parallel batch runs would race for its port
tcl="set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1;\
 set bespice_listen_port {}; set XSCHEM_LIBRARY_PATH $root/xschem:\$XSCHEM_LIBRARY_PATH"
(cd "$tmp" && xschem -n -s -q -x -r --rcfile "$rc" --tcl "$tcl" \
    -o "$tmp" -N "$cell.spice" "$sch") > "$log" 2>&1 \
    || { echo "netlist.sh: xschem failed on $cell (log $log)" >&2; tail -20 "$log" >&2; exit 1; }
[ -s "$tmp/$cell.spice" ] || { echo "netlist.sh: xschem wrote no netlist for $cell" >&2; tail -20 "$log" >&2; exit 1; }
grep -qi "^\.subckt $cell\b" "$tmp/$cell.spice" \
    || { echo "netlist.sh: no .subckt $cell in the netlist" >&2; exit 1; }
# xschem reports some faults (missing symbol, unconnected pin) only in its log
if grep -qiE "error|not found|cannot|can't|failed" "$log"; then
    echo "netlist.sh: xschem complained on $cell (log $log):" >&2
    grep -iE "error|not found|cannot|can't|failed" "$log" >&2
    exit 1
fi
# doc/cells.md is the contract: "### CELL: PORT PORT ..." must equal the .subckt line
want=$(sed -n "s/^### $cell: *//p" "$root/doc/cells.md" 2>/dev/null | head -1)
got=$(grep -i -m1 "^\.subckt $cell\b" "$tmp/$cell.spice" | cut -d' ' -f3-)
if [ -n "$want" ] && [ "$(echo $want)" != "$(echo $got)" ]; then
    echo "netlist.sh: $cell ports '$got' differ from doc/cells.md '$want' (pin order of xschem/$cell.sym)" >&2
    exit 1
fi
mv "$tmp/$cell.spice" "$out"
echo "netlist.sh: wrote $out"
