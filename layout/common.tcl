# layout/common.tcl: read by every layout script (run by scripts/layout.sh in build/).
# Loads the one source of sizes; procs shared by more than one cell belong here.
source [file join $::ld_root design sizes.tcl]

# ---- helpers for the leaf cells: um in, Magic internal units (5 nm) out ----
proc ::ld::i {um} { return [expr {int(round($um * 200.0))}] }
proc ::ld::um {i} { return [expr {$i / 200.0}] }
proc ::ld::box_um {x0 y0 x1 y1} {
    box values [::ld::i $x0] [::ld::i $y0] [::ld::i $x1] [::ld::i $y1]
}
proc ::ld::paint_um {layer x0 y0 x1 y1} { ::ld::box_um $x0 $y0 $x1 $y1; paint $layer }
# The kit's via helper (via1, via2, via3) over a box; it paints the metals' enclosures too.
proc ::ld::via_um {kind x0 y0 x1 y1} { ::ld::box_um $x0 $y0 $x1 $y1; sky130::${kind}_draw }
# Bounding box (um) of one layer in the edit cell, {} if it has none.
proc ::ld::layer_bbox {layer} {
    select top cell
    set all [box values]
    select clear
    box values {*}$all
    select area $layer
    set bb [select bbox]
    select clear
    if {$bb eq {} || [lindex $bb 0] >= [lindex $bb 2]} { return {} }
    return [lmap v $bb {::ld::um $v}]
}
proc ::ld::shift {bb dx dy} {
    lassign $bb x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
# Draw a kit device with its generator in cell $name; returns the bboxes (um, own origin)
# of the whole cell and of each layer in $layers.
proc ::ld::gen {name dev params layers} {
    cellname create $name
    load $name
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]
    select top cell
    set geo [dict create all [lmap v [box values] {::ld::um $v}]]
    foreach t $layers { dict set geo $t [::ld::layer_bbox $t] }
    return $geo
}
# Flatten generated cell $name into $top, turned by $orient, with its lower-left corner at
# (x, y) um. Returns $geo moved there (for orient 0 only).
proc ::ld::place {top name geo x y {orient 0}} {
    load $top
    box values 0 0 0 0
    set inst [getcell $name $orient]
    select cell $inst
    set b [box values]
    set dx [expr {[::ld::i $x] - [lindex $b 0]}]
    set dy [expr {[::ld::i $y] - [lindex $b 1]}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    select cell $inst
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    flatten -doinplace $inst
    select clear
    cellname delete $name
    set ox [expr {$x - [lindex [dict get $geo all] 0]}]
    set oy [expr {$y - [lindex [dict get $geo all] 1]}]
    dict for {k bb} $geo { dict set geo $k [::ld::shift $bb $ox $oy] }
    return $geo
}
proc ::ld::port_um {name index layer class use x0 y0 x1 y1} {
    ::ld::box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}
