# The area table: the first cut's layout, each max() both ways, the sizes it refuses, bad tables,
# and every point that make area drew.
source [file join [file dirname [info script]] common.tcl]
set cases [file join $test_root tests cases area]
set table [::lissomdrive::area::read_table [file join $test_root design area.tcl]]
set first_cut [::lissomdrive::read_sizes [file join $test_root tests cases first_cut_sizes.tcl]]

proc wh {cells cell} { list [dict get $cells $cell w_um] [dict get $cells $cell h_um] }
proc within {pair w h tolerance} {
    lassign $pair a b
    expr {abs($a - $w) <= $tolerance && abs($b - $h) <= $tolerance}
}
# values of each branch of one cell's dimension
proc branches {cell dimension sizes} {
    lmap branch [dict get $::table forms $cell $dimension] {
        ::lissomdrive::area::branch_um $branch $sizes
    }
}

# ---- the first-cut sizes against their layout (run A1) ----

test first_cut_driver {ld_driver as drawn for the first cut, 33.82 x 36.08 um} -body {
    within [wh [::lissomdrive::area::cells $table $first_cut] ld_driver] 33.82 36.08 0.1
} -result 1

test first_cut_cells {each cell as drawn for the first cut} -body {
    set cells [::lissomdrive::area::cells $table $first_cut]
    list [within [wh $cells ld_hv_inverter] 12.02 15.62 0.1] \
         [within [wh $cells ld_rc_shifter] 33.82 20.00 0.1] \
         [within [wh $cells ld_ls5] 20.37 15.775 0.1]
} -result {1 1 1}

test first_cut_areas {areas are width times height; devices_um2 the two searched cells} -body {
    set cells [::lissomdrive::area::cells $table $first_cut]
    set products [lmap cell {ld_hv_inverter ld_rc_shifter ld_ls5 ld_driver} {
        near [dict get $cells $cell area_um2] [expr {[dict get $cells $cell w_um] * [dict get $cells $cell h_um]}]
    }]
    lappend products [near [dict get $cells devices_um2] \
        [expr {[dict get $cells ld_hv_inverter area_um2] + [dict get $cells ld_rc_shifter area_um2]}]]
} -result {1 1 1 1 1}

# ---- each max() picks the larger branch, in both orders ----

test inverter_height_max {PMOS taller, then NMOS taller} -body {
    set result {}
    foreach {mp_w mn_w} {10.0 4.0 4.0 8.0} {
        set sizes [dict replace $first_cut mp_w $mp_w mn_w $mn_w]
        lassign [branches ld_hv_inverter h $sizes] pmos nmos
        set h [dict get [::lissomdrive::area::cells $table $sizes] ld_hv_inverter h_um]
        lappend result [expr {$pmos > $nmos ? "pmos" : "nmos"}] [expr {$h == max($pmos, $nmos) && $pmos != $nmos}]
    }
    set result
} -result {pmos 1 nmos 1}

test shifter_width_max {C1 wider than R1, then R1 wider} -body {
    set result {}
    foreach {c1 r1_l} {24.0 10.0 6.0 60.0} {
        set sizes [dict replace $first_cut c1_w $c1 c1_l $c1 r1_l $r1_l]
        lassign [branches ld_rc_shifter w $sizes] mim resistor
        set w [dict get [::lissomdrive::area::cells $table $sizes] ld_rc_shifter w_um]
        lappend result [expr {$mim > $resistor ? "c1" : "r1"}] [expr {$w == max($mim, $resistor) && $mim != $resistor}]
    }
    set result
} -result {c1 1 r1 1}

test driver_width_max {the top row wider than the shifter, then the shifter wider} -body {
    set result {}
    foreach change {{mp_m 8 mn_m 4} {mp_m 1 mn_m 1 r1_l 60.0}} {
        set cells [::lissomdrive::area::cells $table [dict merge $first_cut $change]]
        set shifter [dict get $cells ld_rc_shifter w_um]
        set row [expr {[dict get $cells ld_ls5 w_um] + [dict get $table floorplan channel] +
                       [dict get $cells ld_hv_inverter w_um]}]
        set w [dict get $cells ld_driver w_um]
        lappend result [expr {$row > $shifter ? "row" : "shifter"}] [expr {$w == max($row, $shifter) && $row != $shifter}]
    }
    set result
} -result {row 1 shifter 1}

# No inverter inside the ranges is taller than ld_ls5, so the inverter's side of this max()
# is tried on a table whose ld_ls5 is 10 um tall.
test driver_height_max {ld_ls5 taller than the inverter, then the inverter taller} -body {
    set result {}
    foreach ls5_h [list [dict get $table ld_ls5 h] 10.0] {
        set short [dict replace $table ld_ls5 [dict create w [dict get $table ld_ls5 w] h $ls5_h]]
        set cells [::lissomdrive::area::cells $short $first_cut]
        set inverter [dict get $cells ld_hv_inverter h_um]
        set top [expr {[dict get $cells ld_driver h_um] - [dict get $cells ld_rc_shifter h_um] -
                       [dict get $table floorplan gap]}]
        lappend result [expr {$ls5_h > $inverter ? "ls5" : "inverter"}] [near $top [expr {max($ls5_h, $inverter)}]]
    }
    set result
} -result {ls5 1 inverter 1}

# ---- sizes the table does not answer for ----

test range_edges {every size at both ends of its range is answered} -body {
    set result {}
    dict for {key range} [dict get $table ranges] {
        foreach value $range {
            lappend result [dict exists [::lissomdrive::area::cells $table [dict replace $first_cut $key $value]] ld_driver]
        }
    }
    lsort -unique $result
} -result 1

test range_past {every size just past either end of its range fails} -body {
    set result {}
    dict for {key range} [dict get $table ranges] {
        lassign $range low high
        set step [expr {$key in {mp_m mn_m r1_n} ? 1 : 0.5}]
        foreach value [list [expr {$low - $step}] [expr {$high + $step}]] {
            lappend result [string match "size $key * is outside the $low to $high *" \
                [tool_error { ::lissomdrive::area::cells $table [dict replace $first_cut $key $value] }]]
        }
    }
    list [llength $result] [lsort -unique $result]
} -result {16 1}

test count_whole {a finger count of 2.5 fails} -body {
    tool_error { ::lissomdrive::area::cells $table [dict replace $first_cut mp_m 2.5] }
} -result {size mp_m 2.5 is not a whole count}

test length_other {a finger length the table was not drawn with fails} -body {
    tool_error { ::lissomdrive::area::cells $table [dict replace $first_cut mp_l 1.0] }
} -match glob -result {size mp_l 1.0 is not the 0.5 um that * was drawn with}

test ls5_other {ld_ls5 sized otherwise than the table drew it fails} -body {
    tool_error { ::lissomdrive::area::cells $table [dict replace $first_cut mpc_w 6.0] }
} -match glob -result {ld_ls5's mpc_w is 6.0, but * drew ld_ls5 with 4.5 (make area)}

test size_absent {sizes without C1's length fail} -body {
    tool_error { ::lissomdrive::area::cells $table [dict remove $first_cut c1_l] }
} -result {the sizes have no c1_l}

# ---- bad tables ----

test table_missing {no table} -body {
    tool_error { ::lissomdrive::area::read_table [file join $cases nofile.tcl] }
} -match glob -result {area table * is missing}

test table_garbled {a coefficient that is no number} -body {
    tool_error { ::lissomdrive::area::read_table [file join $cases garbled.tcl] }
} -match glob -result {area table *garbled.tcl, ld_hv_inverter w: '0.79x' is not a number}

test table_truncated {a table that stops half-way} -body {
    tool_error { ::lissomdrive::area::read_table [file join $cases truncated.tcl] }
} -match glob -result {area table *truncated.tcl does not load: *}

test table_short {a table without the shifter's forms} -body {
    tool_error { ::lissomdrive::area::read_table [file join $cases no_shifter.tcl] }
} -match glob -result {area table *no_shifter.tcl, ld_rc_shifter w is missing}

# ---- every drawn point within the stated residual ----

test drawn_cells {the fit of every drawn inverter and shifter} -body {
    set tolerance [expr {[dict get $table residual_um] + 1e-9}]
    set misses {}
    foreach point [dict get $table points] {
        lassign $point cell sizes w h
        set cells [::lissomdrive::area::cells $table [dict merge $first_cut $sizes]]
        if {![within [wh $cells $cell] $w $h $tolerance]} { lappend misses $point }
    }
    list [expr {[llength [dict get $table points]] > 100}] $misses
} -result {1 {}}

# Drivers outside the ranges are evaluated by the forms alone.
test drawn_drivers {the fit and the floorplan of every drawn ld_driver} -body {
    set tolerance [expr {[dict get $table residual_um] + 1e-9}]
    set misses {}
    foreach driver [dict get $table drivers] {
        lassign $driver sizes w h
        set sizes [dict merge $first_cut $sizes]
        set parts {}
        foreach cell {ld_hv_inverter ld_rc_shifter} {
            dict set parts $cell [::lissomdrive::area::cell_um $table $cell $sizes]
        }
        if {![within [::lissomdrive::area::floorplan_um $table $parts] $w $h $tolerance]} {
            lappend misses $driver
        }
        if {[lindex $driver 5] ne "-" &&
            ![within [wh [::lissomdrive::area::cells $table $sizes] ld_driver] $w $h $tolerance]} {
            lappend misses $driver
        }
    }
    list [expr {[llength [dict get $table drivers]] >= 5}] $misses
} -result {1 {}}

cleanupTests
