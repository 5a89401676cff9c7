#!/usr/bin/env bash
# Draw ld_hv_inverter and ld_rc_shifter in Magic over the search's sizes, and ld_driver for
# a few of them, then fit design/area.tcl to what Magic drew (scripts/area_table.tcl).
# Usage: area_table.sh [JOBS]. Each variant is one Magic process in build/area/NAME/, which
# holds its own design/sizes.tcl; the layout scripts are the project's.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/area

# one variant: a script that stops writes its error as the result; Magic that writes no
# result at all stops the run
if [ "${1:-}" = draw ]; then
    dir=$work/$2
    cd "$dir"
    cell=$(<cell)
    rm -f result "$cell.mag" "$cell.gds" "$cell.lef"
    if [ -f children ]; then
        while read -r child; do
            part=$(<"$work/$child/cell")
            if [ ! -s "$work/$child/$part.mag" ]; then
                echo "error {$part was not drawn ($child)}" > result
                exit 0
            fi
            cp "$work/$child/$part.mag" .
        done < children
    fi
    AREA_ROOT=$root AREA_DIR=$dir AREA_CELL=$cell \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        <<'EOF' > magic.log 2>&1 || true
set ::ld_root $::env(AREA_DIR)
set ::area_cell $::env(AREA_CELL)
if {[catch {source [file join $::env(AREA_ROOT) layout common.tcl]} ::area_message]} {
    puts "area_table: layout/common.tcl: $::area_message"
} elseif {[catch {source [file join $::env(AREA_ROOT) layout $::area_cell.tcl]} ::area_message]} {
    set ::area_channel [open result w]
    puts $::area_channel [list error $::area_message]
    close $::area_channel
} elseif {![file exists $::area_cell.mag]} {
    set ::area_channel [open result w]
    puts $::area_channel [list error "no $::area_cell.mag written"]
    close $::area_channel
} else {
    load $::area_cell
    select top cell
    set ::area_channel [open result w]
    puts $::area_channel [concat drawn [lmap v [box values] {::ld::um $v}]]
    close $::area_channel
}
quit -noprompt
EOF
    [ -s result ] || { echo "area_table.sh: $2: Magic wrote no result" >&2; tail -20 magic.log >&2; exit 1; }
    exit 0
fi

jobs=${1:-$(nproc)}
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work"
mkdir -p "$work"
tclsh "$root/scripts/area_table.tcl" prepare "$work"

# the cells first, then ld_driver, which reads their .mag
xargs -P "$jobs" -n 1 bash "$0" draw < "$work/cells.list"
xargs -P "$jobs" -n 1 bash "$0" draw < "$work/drivers.list"

tclsh "$root/scripts/area_table.tcl" fit "$work" "$root/design/area.tcl"
