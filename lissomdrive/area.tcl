# The drawn size of ld_driver's cells for any sizes inside the ranges of design/area.tcl
# (make area), whose closed forms are fitted to what Magic draws. ld_driver follows its
# floorplan: the shifter below, ld_ls5, a channel and the inverter on the row above.

namespace eval ::lissomdrive::area {
    variable cells {ld_hv_inverter ld_rc_shifter}
    variable counts {mp_m mn_m r1_n}
    variable names {fixed ranges forms ld_ls5 ls5_sizes floorplan residual_um points drivers undrawn}
}

proc ::lissomdrive::area::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value]} { ::lissomdrive::fail "$what: '$value' is not a number" }
    }
}

proc ::lissomdrive::area::pairs {value what} {
    if {[catch {dict size $value}]} { ::lissomdrive::fail "$what: '$value' is not a list of names and values" }
}

# design/area.tcl, its ::area variables, each checked.
proc ::lissomdrive::area::read_table {path} {
    variable cells
    variable names
    if {![file readable $path]} { ::lissomdrive::fail "area table $path is missing" }
    set variables [::lissomdrive::read_variables $path "area table" ::area]
    set table [dict create path $path]
    foreach name $names {
        if {![dict exists $variables $name]} { ::lissomdrive::fail "area table $path has no $name" }
        dict set table $name [dict get $variables $name]
    }

    # every figure a number, every form a list of branches over sizes the ranges name
    foreach name {fixed ranges ld_ls5 ls5_sizes floorplan forms} {
        pairs [dict get $table $name] "area table $path, $name"
    }
    numbers [dict values [dict get $table fixed]] "area table $path, fixed"
    numbers [dict values [dict get $table ls5_sizes]] "area table $path, ls5_sizes"
    dict for {key range} [dict get $table ranges] {
        numbers $range "area table $path, the range of $key"
        if {[llength $range] != 2 || [lindex $range 0] > [lindex $range 1]} {
            ::lissomdrive::fail "area table $path: the range of $key is not {low high}"
        }
    }
    foreach {name keys} {ld_ls5 {w h} floorplan {gap channel}} {
        foreach key $keys {
            if {![dict exists $table $name $key]} { ::lissomdrive::fail "area table $path: $name has no $key" }
            numbers [list [dict get $table $name $key]] "area table $path, $name $key"
        }
    }
    numbers [list [dict get $table residual_um]] "area table $path, residual_um"
    foreach cell $cells {
        foreach dimension {w h} {
            set what "area table $path, $cell $dimension"
            if {![dict exists $table forms $cell $dimension]} { ::lissomdrive::fail "$what is missing" }
            set branches [dict get $table forms $cell $dimension]
            if {![llength $branches]} { ::lissomdrive::fail "$what has no branch" }
            foreach branch $branches {
                pairs $branch $what
                numbers [dict values $branch] $what
                if {![dict exists $branch const]} { ::lissomdrive::fail "$what: a branch has no const" }
                foreach key [dict keys $branch] {
                    if {$key ne "const" && ![dict exists $table ranges $key]} {
                        ::lissomdrive::fail "$what: no range for $key"
                    }
                }
            }
        }
    }
    foreach point [dict get $table points] {
        if {[llength $point] != 6 || [lindex $point 0] ni $cells} {
            ::lissomdrive::fail "area table $path: cannot read the point '$point'"
        }
        pairs [lindex $point 1] "area table $path, a point's sizes"
        numbers [concat [dict values [lindex $point 1]] [lrange $point 2 end]] "area table $path, a point"
    }
    foreach driver [dict get $table drivers] {
        if {[llength $driver] != 7} { ::lissomdrive::fail "area table $path: cannot read the driver '$driver'" }
        pairs [lindex $driver 0] "area table $path, a driver's sizes"
        numbers [concat [dict values [lindex $driver 0]] [lrange $driver 1 4]] "area table $path, a driver"
    }
    return $table
}

# One branch: its constant plus a term in each size it names.
proc ::lissomdrive::area::branch_um {branch sizes} {
    set value [dict get $branch const]
    dict for {key coefficient} $branch {
        if {$key ne "const"} { set value [expr {$value + $coefficient * [dict get $sizes $key]}] }
    }
    return $value
}

# The largest of a dimension's branches.
proc ::lissomdrive::area::largest_um {branches sizes} {
    return [tcl::mathfunc::max {*}[lmap branch $branches { branch_um $branch $sizes }]]
}

# {w h} of one fitted cell.
proc ::lissomdrive::area::cell_um {table cell sizes} {
    return [list [largest_um [dict get $table forms $cell w] $sizes] \
                 [largest_um [dict get $table forms $cell h] $sizes]]
}

# {w h} of ld_driver from its parts' {w h}: width the shifter's or the top row's, height the
# shifter, the gap and the taller of ld_ls5 and the inverter.
proc ::lissomdrive::area::floorplan_um {table parts} {
    lassign [dict get $parts ld_hv_inverter] wi hi
    lassign [dict get $parts ld_rc_shifter] wr hr
    set wl [dict get $table ld_ls5 w]
    set hl [dict get $table ld_ls5 h]
    set gap [dict get $table floorplan gap]
    set channel [dict get $table floorplan channel]
    return [list [expr {max($wr, $wl + $channel + $wi)}] [expr {$hr + $gap + max($hl, $hi)}]]
}

# Sizes the table can answer for: the drawn lengths, whole finger and segment counts, every
# size inside the drawn ranges, and ld_ls5 as it was drawn.
proc ::lissomdrive::area::check_sizes {table sizes} {
    variable counts
    set path [dict get $table path]
    dict for {key value} [dict get $table fixed] {
        if {![dict exists $sizes $key]} { ::lissomdrive::fail "the sizes have no $key" }
        if {abs([dict get $sizes $key] - $value) > 1e-9} {
            ::lissomdrive::fail "size $key [dict get $sizes $key] is not the $value um that $path was drawn with"
        }
    }
    dict for {key range} [dict get $table ranges] {
        if {![dict exists $sizes $key]} { ::lissomdrive::fail "the sizes have no $key" }
        set value [dict get $sizes $key]
        lassign $range low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            ::lissomdrive::fail "size $key $value is outside the $low to $high that $path was drawn over"
        }
        if {$key in $counts && abs($value - round($value)) > 1e-9} {
            ::lissomdrive::fail "size $key $value is not a whole count"
        }
    }
    dict for {key value} [dict get $table ls5_sizes] {
        if {![dict exists $sizes $key]} { ::lissomdrive::fail "the sizes have no $key of ld_ls5" }
        if {abs([dict get $sizes $key] - $value) > 1e-9} {
            ::lissomdrive::fail "ld_ls5's $key is [dict get $sizes $key], but $path drew ld_ls5 with $value (make area)"
        }
    }
}

# Each cell's {w_um h_um area_um2}, and devices_um2: the inverter's and the shifter's areas.
proc ::lissomdrive::area::cells {table sizes} {
    variable cells
    check_sizes $table $sizes
    set parts {}
    foreach cell $cells { dict set parts $cell [cell_um $table $cell $sizes] }
    dict set parts ld_ls5 [list [dict get $table ld_ls5 w] [dict get $table ld_ls5 h]]
    dict set parts ld_driver [floorplan_um $table $parts]
    set result {}
    dict for {cell wh} $parts {
        lassign $wh w h
        dict set result $cell [dict create w_um $w h_um $h area_um2 [expr {$w * $h}]]
    }
    dict set result devices_um2 [expr {[dict get $result ld_hv_inverter area_um2] +
                                      [dict get $result ld_rc_shifter area_um2]}]
    return $result
}

# The inverter's PG feed, in ld_driver's x: ld_ls5, the channel, then the centre of the
# PMOS's gate contacts. From the drivers of run A1 that ld_driver.tcl could not draw
# (25.395 um at 4 PMOS fingers, 26.975 um at 8).
namespace eval ::lissomdrive::area {
    variable pg_feed {const 2.645 mp_m 0.395}
    # the PG via's half width and its enclosure in the shifter's PG row
    variable pg_reach_um 0.3
}

# "" when ld_driver.tcl can draw the sizes, else the reason. The shifter's PG row runs
# under R1's ring only, so the inverter's PG feed must land inside it.
proc ::lissomdrive::area::drawable {table sizes} {
    variable pg_feed
    variable pg_reach_um
    lassign [cell_um $table ld_rc_shifter $sizes] width
    set ring {}
    foreach branch [dict get $table forms ld_rc_shifter w] {
        if {[dict exists $branch r1_l]} { set ring [branch_um $branch $sizes] }
    }
    if {$ring eq ""} { ::lissomdrive::fail "[dict get $table path] has no branch of the shifter's width in r1_l" }
    set feed [expr {[dict get $table ld_ls5 w] + [dict get $table floorplan channel] + [branch_um $pg_feed $sizes]}]
    set low [expr {$width - $ring + $pg_reach_um}]
    set high [expr {$width - $pg_reach_um}]
    if {$feed < $low - 1e-9 || $feed > $high + 1e-9} {
        return [format "the inverter's PG at %.3f um misses the shifter's PG row (%.3f to %.3f um)" $feed $low $high]
    }
    return ""
}
