# The area table's grid and fit, run by scripts/area_table.sh. `prepare DIR` writes one
# folder a variant (its own design/sizes.tcl), `fit DIR OUT` fits each cell's drawn width
# and height to closed forms in the device sizes and writes design/area.tcl.

package require math::linearalgebra

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lissomdrive config.tcl]
source [file join $root lissomdrive area.tcl]

# search ranges (um, or a count) and the grid's steps
set ranges {
    mp_w {4.0 10.0 0.5}
    mp_m {1 8 1}
    mn_w {2.0 8.0 0.5}
    mn_m {1 4 1}
    c1 {6.0 24.0 1.0}
    r1_n {2 8 1}
    r1_l {10.0 60.0 5.0}
}
# the sweeps' base: today's sizes
set base {mp_w 10.0 mp_m 4 mn_w 4.0 mn_m 2 c1 12.0 r1_n 4 r1_l 28.0}

# Each branch of a dimension is a constant plus a term in each size it names; the
# dimension is the largest of its branches.
set forms {
    ld_hv_inverter {w {{mp_m mn_m}} h {{mp_w} {mn_w}}}
    ld_rc_shifter {w {{c1_w} {r1_l}} h {{c1_l r1_n}}}
}
set cell_sizes {
    ld_hv_inverter {mp_w mp_m mn_w mn_m}
    ld_rc_shifter {c1_w c1_l r1_n r1_l}
}
# a fit that misses a drawn point by more than this stops the run
set limit_um 0.05

proc values {name} {
    lassign [dict get $::ranges $name] low high step
    set list {}
    for {set k 0} {$low + $k * $step <= $high + 1e-9} {incr k} {
        lappend list [expr {$low + $k * $step}]
    }
    return $list
}

proc over {sizes args} { return [dict merge $sizes [dict create {*}$args]] }

# ---- the grid ----

proc inverter_grid {} {
    set b [dict filter $::base key mp_* mn_*]
    set grid {}
    # width: every finger count of both devices
    foreach mp_m [values mp_m] {
        foreach mn_m [values mn_m] { lappend grid [over $b mp_m $mp_m mn_m $mn_m] }
    }
    # height: each finger width swept at both ends of the other, both max() branches
    foreach mp_w [values mp_w] {
        foreach mn_w {2.0 8.0} { lappend grid [over $b mp_w $mp_w mn_w $mn_w] }
    }
    foreach mn_w [values mn_w] {
        foreach mp_w {4.0 10.0} { lappend grid [over $b mp_w $mp_w mn_w $mn_w] }
    }
    # the range's corners
    foreach mp_w {4.0 10.0} {
        foreach mp_m {1 8} {
            foreach mn_w {2.0 8.0} {
                foreach mn_m {1 4} {
                    lappend grid [dict create mp_w $mp_w mp_m $mp_m mn_w $mn_w mn_m $mn_m]
                }
            }
        }
    }
    # a spread inside: each size's grid index stepped by a different stride
    set lists [lmap name {mp_w mp_m mn_w mn_m} { values $name }]
    for {set k 0} {$k < 13} {incr k} {
        set point {}
        foreach name {mp_w mp_m mn_w mn_m} list $lists stride {5 3 7 1} {
            dict set point $name [lindex $list [expr {($k * $stride + 2) % [llength $list]}]]
        }
        lappend grid $point
    }
    return $grid
}

proc square {c1 args} { return [dict create c1_w $c1 c1_l $c1 {*}$args] }

proc shifter_grid {} {
    set n [dict get $::base r1_n]
    set grid {}
    # width: C1's side at R1's shortest and longest, and R1's length at C1's least and most
    foreach c1 [values c1] {
        foreach r1_l {10.0 60.0} { lappend grid [square $c1 r1_n $n r1_l $r1_l] }
    }
    foreach r1_l [values r1_l] {
        foreach c1 {6.0 24.0} { lappend grid [square $c1 r1_n $n r1_l $r1_l] }
    }
    # height: every segment count at both ends
    foreach r1_n [values r1_n] {
        foreach {c1 r1_l} {6.0 10.0 24.0 60.0} { lappend grid [square $c1 r1_n $r1_n r1_l $r1_l] }
    }
    # C1 not square: which side sets the width and which the height
    foreach {c1_w c1_l} {6.0 24.0 24.0 6.0 10.0 20.0 20.0 10.0} {
        lappend grid [dict create c1_w $c1_w c1_l $c1_l r1_n $n r1_l 10.0]
    }
    # a spread inside
    set lists [lmap name {c1 r1_n r1_l} { values $name }]
    for {set k 0} {$k < 13} {incr k} {
        lassign [lmap list $lists stride {7 3 5} {
            lindex $list [expr {($k * $stride + 1) % [llength $list]}]
        }] c1 r1_n r1_l
        lappend grid [square $c1 r1_n $r1_n r1_l $r1_l]
    }
    return $grid
}

# ld_driver: each branch of its width, the inverter's height set by either device, both
# ends of every range, and shifters too narrow for the inverter's PG to land on their PG
# row, with a pair either side of that edge. The last one is outside the ranges: no
# inverter inside them is taller than ld_ls5.
proc driver_grid {} {
    set b [dict merge [dict remove $::base c1 r1_n r1_l] [square [dict get $::base c1]] \
        [dict filter $::base key r1_*]]
    set grid {}
    lappend grid $b
    lappend grid [over $b mp_m 8 mn_m 4]
    lappend grid [over $b mp_m 1 mn_m 1 r1_l 60.0]
    lappend grid [over $b mn_w 8.0 mp_m 1 mn_m 1 c1_w 24.0 c1_l 24.0 r1_l 10.0]
    lappend grid [over $b mp_w 4.0 mn_w 8.0 c1_w 6.0 c1_l 6.0 r1_n 8 r1_l 60.0]
    lappend grid [over $b mp_w 4.0 mn_w 2.0 mp_m 1 mn_m 1 c1_w 6.0 c1_l 6.0 r1_n 2 r1_l 30.0]
    lappend grid [over $b mn_w 8.0 mp_m 8 mn_m 4 c1_w 24.0 c1_l 24.0 r1_n 8 r1_l 60.0]
    lappend grid [over $b c1_w 6.0 c1_l 6.0 r1_l 10.0]
    lappend grid [over $b mp_m 8 mn_m 4 c1_w 24.0 c1_l 24.0 r1_l 10.0]
    lappend grid [over $b c1_w 6.0 c1_l 6.0 r1_l 20.0]
    lappend grid [over $b c1_w 6.0 c1_l 6.0 r1_l 19.5]
    lappend grid [over $b mp_w 12.0]
    return $grid
}

proc number_text {value} {
    if {$value == round($value) && abs($value) < 1e6} { return [expr {int(round($value))}] }
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

# a residual to the nanometre, without a sign on zero
proc residual_text {value} {
    set text [format %.3f $value]
    if {$text == 0} { return 0.000 }
    return $text
}

proc sizes_text {sizes} {
    return [dict map {key value} $sizes { number_text $value }]
}

proc folder_name {cell sizes} {
    set parts [list $cell]
    dict for {key value} $sizes { lappend parts $key[number_text $value] }
    return [join $parts -]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A variant's folder: design/sizes.tcl (the project's, with the variant's sizes after
# it), the cell to draw, its sizes, and the folders of the children ld_driver reads.
proc variant {dir cell sizes {children {}}} {
    set name [folder_name $cell $sizes]
    set folder [file join $dir $name]
    if {[file exists $folder]} { return $name }
    file mkdir [file join $folder design]
    set text [::lissomdrive::read_file [file join $::root design sizes.tcl]]
    append text "\n# this variant's sizes (scripts/area_table.sh)\nnamespace eval ::ld {\n"
    dict for {key value} $sizes { append text "    variable $key [number_text $value]\n" }
    append text "}\n"
    write_text [file join $folder design sizes.tcl] $text
    write_text [file join $folder cell] "$cell\n"
    write_text [file join $folder sizes] "$sizes\n"
    if {[llength $children]} { write_text [file join $folder children] "[join $children \n]\n" }
    return $name
}

proc prepare {dir} {
    set cells {}
    lappend cells [variant $dir ld_ls5 {}]
    foreach sizes [inverter_grid] { lappend cells [variant $dir ld_hv_inverter $sizes] }
    foreach sizes [shifter_grid] { lappend cells [variant $dir ld_rc_shifter $sizes] }
    set drivers {}
    foreach sizes [driver_grid] {
        set children [list ld_ls5]
        foreach cell {ld_hv_inverter ld_rc_shifter} {
            set name [variant $dir $cell [dict filter $sizes key {*}[dict get $::cell_sizes $cell]]]
            lappend cells $name
            lappend children $name
        }
        lappend drivers [variant $dir ld_driver $sizes $children]
    }
    write_text [file join $dir cells.list] "[join [lsort -unique $cells] \n]\n"
    write_text [file join $dir drivers.list] "[join $drivers \n]\n"
}

# ---- the fit ----

# A folder's outcome: {drawn W H} or {error MESSAGE}.
proc outcome {dir name} {
    set path [file join $dir $name result]
    if {![file readable $path]} { error "area_table: $name has no result" }
    set result [string trim [::lissomdrive::read_file $path]]
    switch -- [lindex $result 0] {
        drawn {
            lassign [lrange $result 1 end] x0 y0 x1 y1
            return [list drawn [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
        error { return $result }
    }
    error "area_table: $name: cannot read its result '$result'"
}

proc inside {sizes} {
    dict for {key value} $sizes {
        set name [expr {$key in {c1_w c1_l} ? "c1" : $key}]
        lassign [dict get $::ranges $name] low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} { return 0 }
    }
    return 1
}

proc least_squares {points names dimension} {
    if {[llength $points] < [llength $names] + 2} {
        error "area_table: $dimension: [llength $points] points for [expr {[llength $names] + 1}] terms"
    }
    set matrix {}
    set vector {}
    foreach point $points {
        lassign $point sizes value
        lappend matrix [concat 1.0 [lmap name $names { dict get $sizes $name }]]
        lappend vector $value
    }
    set coefficients [::math::linearalgebra::leastSquaresSVD $matrix $vector]
    set branch [dict create const [expr {double([number_text [lindex $coefficients 0]])}]]
    foreach name $names coefficient [lrange $coefficients 1 end] {
        dict set branch $name [expr {double([number_text $coefficient])}]
    }
    return $branch
}

# The largest of several linear branches, fitted by alternating between the branches'
# least squares and each point's largest branch. The first assignment gives each point
# to the branch whose first size sits highest in its range.
proc fit_max {points branches dimension} {
    set spans [lmap names $branches {
        set name [lindex $names 0]
        set column [lmap point $points { dict get [lindex $point 0] $name }]
        list [tcl::mathfunc::min {*}$column] [tcl::mathfunc::max {*}$column]
    }]
    set assigned [lmap point $points {
        set best 0
        set top -1
        foreach names $branches span $spans k [lsearch -all $branches *] {
            lassign $span low high
            set value [dict get [lindex $point 0] [lindex $names 0]]
            set where [expr {$high > $low ? ($value - $low) / ($high - $low) : 0.0}]
            if {$where > $top} { set top $where; set best $k }
        }
        set best
    }]
    for {set round 0} {$round < 50} {incr round} {
        set fitted {}
        foreach names $branches k [lsearch -all $branches *] {
            set members {}
            foreach point $points owner $assigned {
                if {$owner == $k} { lappend members $point }
            }
            lappend fitted [least_squares $members $names "$dimension, branch $k"]
        }
        set next [lmap point $points {
            set values [lmap branch $fitted { ::lissomdrive::area::branch_um $branch [lindex $point 0] }]
            lsearch -exact $values [tcl::mathfunc::max {*}$values]
        }]
        if {$next eq $assigned} { return $fitted }
        set assigned $next
    }
    error "area_table: $dimension: the branches of the fit do not settle"
}

proc commit_text {} {
    set commit [exec git -C $::root rev-parse --short=7 HEAD]
    if {[catch {exec git -C $::root diff --quiet HEAD -- layout design/sizes.tcl}]} {
        append commit -dirty
    }
    return $commit
}

proc fit {dir out} {
    set cells [split [string trim [::lissomdrive::read_file [file join $dir cells.list]]] \n]
    set drivers [split [string trim [::lissomdrive::read_file [file join $dir drivers.list]]] \n]
    set sizes [::lissomdrive::read_sizes [file join $::root design sizes.tcl]]

    # drawn points, inside the ranges, and the ones that could not be drawn
    set drawn {}
    set undrawn {}
    foreach name [concat $cells $drivers] {
        set cell [string trim [::lissomdrive::read_file [file join $dir $name cell]]]
        set point [string trim [::lissomdrive::read_file [file join $dir $name sizes]]]
        set result [outcome $dir $name]
        dict set outcomes $name $result
        if {[lindex $result 0] eq "error"} {
            lappend undrawn [list $cell [sizes_text $point] [lindex $result 1]]
        } elseif {$cell in {ld_hv_inverter ld_rc_shifter} && [inside $point]} {
            dict lappend drawn $cell [list $point {*}[lrange $result 1 2]]
        }
    }
    set ls5 [dict get $outcomes ld_ls5]
    if {[lindex $ls5 0] ne "drawn"} { error "area_table: ld_ls5 was not drawn: [lindex $ls5 1]" }

    # each dimension's branches
    set fitted {}
    dict for {cell dimensions} $::forms {
        foreach {dimension branches} $dimensions column {1 2} {
            set points [lmap point [dict get $drawn $cell] { list [lindex $point 0] [lindex $point $column] }]
            dict set fitted $cell $dimension [fit_max $points $branches "$cell $dimension"]
        }
    }

    set range_text {}
    foreach {key name} {mp_w mp_w mp_m mp_m mn_w mn_w mn_m mn_m c1_w c1 c1_l c1 r1_n r1_n r1_l r1_l} {
        lappend range_text $key [lmap value [lrange [dict get $::ranges $name] 0 1] { number_text $value }]
    }
    set table [dict create path $out \
        fixed [dict create mp_l [dict get $sizes mp_l] mn_l [dict get $sizes mn_l] r1_w [dict get $sizes r1_w]] \
        ranges $range_text \
        forms $fitted \
        ld_ls5 [dict create w [lindex $ls5 1] h [lindex $ls5 2]] \
        ls5_sizes [::lissomdrive::ls5_sizes $sizes] \
        floorplan [dict create gap $::ld_gap channel $::ld_channel]]

    # residuals: the forms against every drawn point, the floorplan against every driver
    set largest 0.0
    set point_lines {}
    dict for {cell points} $drawn {
        foreach point $points {
            lassign $point at w h
            set dims [::lissomdrive::area::cell_um $table $cell $at]
            set dw [expr {[lindex $dims 0] - $w}]
            set dh [expr {[lindex $dims 1] - $h}]
            set largest [expr {max($largest, abs($dw), abs($dh))}]
            lappend point_lines [list $cell [sizes_text $at] [number_text $w] [number_text $h] \
                [residual_text $dw] [residual_text $dh]]
        }
    }
    set driver_lines {}
    foreach name $drivers {
        set at [string trim [::lissomdrive::read_file [file join $dir $name sizes]]]
        set result [dict get $outcomes $name]
        if {[lindex $result 0] ne "drawn"} { continue }
        set children [split [string trim [::lissomdrive::read_file [file join $dir $name children]]] \n]
        set parts {}
        foreach child $children {
            set cell [string trim [::lissomdrive::read_file [file join $dir $child cell]]]
            dict set parts $cell [lrange [dict get $outcomes $child] 1 2]
        }
        lassign [::lissomdrive::area::floorplan_um $table $parts] fw fh
        lassign [lrange $result 1 2] w h
        set dw [expr {$fw - $w}]
        set dh [expr {$fh - $h}]
        set largest [expr {max($largest, abs($dw), abs($dh))}]
        set line [list [sizes_text $at] [number_text $w] [number_text $h] [residual_text $dw] [residual_text $dh]]
        if {[inside $at]} {
            set cells [::lissomdrive::area::cells $table [dict merge $sizes $at]]
            set mw [expr {[dict get $cells ld_driver w_um] - $w}]
            set mh [expr {[dict get $cells ld_driver h_um] - $h}]
            set largest [expr {max($largest, abs($mw), abs($mh))}]
            lappend line [residual_text $mw] [residual_text $mh]
        } else {
            lappend line - -
        }
        lappend driver_lines $line
    }
    if {$largest > $::limit_um} {
        error "area_table: the fit misses a drawn point by [format %.3f $largest] um (limit $::limit_um)"
    }
    set residual [expr {max(0.0, ceil($largest * 1000.0 - 1e-6) / 1000.0)}]
    puts "area_table: [llength $point_lines] cells and [llength $driver_lines] drivers drawn,\
        largest residual [format %.2g $largest] um, [llength $undrawn] not drawn"
    foreach line $undrawn {
        puts "area_table: not drawn: [lindex $line 0] [lindex $line 1]: [lindex $line 2]"
    }

    set lines {}
    lappend lines "# design/area.tcl: generated by make area (scripts/area_table.sh) from layout/*.tcl\
        and design/sizes.tcl at [commit_text]; do not edit."
    lappend lines "# What Magic draws for ld_driver's cells, as closed forms in the device sizes (um)."
    lappend lines "# A dimension is the largest of its branches, each a constant plus a term in each size."
    lappend lines "namespace eval ::area {"
    lappend lines "    # sizes every variant was drawn with, and the ranges of the drawn grid"
    lappend lines "    variable fixed {[dict get $table fixed]}"
    lappend lines "    variable ranges {$range_text}"
    lappend lines "    variable forms {"
    dict for {cell dimensions} $fitted {
        lappend lines "        $cell {"
        dict for {dimension branches} $dimensions {
            set text [lmap branch $branches {
                set branch [sizes_text $branch]
                format "{%s}" $branch
            }]
            lappend lines "            $dimension {[join $text { }]}"
        }
        lappend lines "        }"
    }
    lappend lines "    }"
    lappend lines "    # ld_ls5 as drawn from the sizes below; ld_driver's floorplan (layout/ld_driver.tcl)"
    lappend lines "    variable ld_ls5 {w [number_text [lindex $ls5 1]] h [number_text [lindex $ls5 2]]}"
    set ls5_text [sizes_text [dict get $table ls5_sizes]]
    lappend lines "    variable ls5_sizes {$ls5_text}"
    lappend lines "    variable floorplan {gap $::ld_gap channel $::ld_channel}"
    lappend lines "    # the largest distance of a drawn point from the fit"
    lappend lines "    variable residual_um [format %.3f $residual]"
    lappend lines "    # cell, sizes, drawn w and h, fit minus drawn for w and h"
    lappend lines "    variable points {"
    foreach line $point_lines { lappend lines "        {$line}" }
    lappend lines "    }"
    lappend lines "    # ld_driver: sizes, drawn w and h, the floorplan of the drawn cells minus drawn,"
    lappend lines "    # the fit minus drawn (- outside the ranges)"
    lappend lines "    variable drivers {"
    foreach line $driver_lines { lappend lines "        {$line}" }
    lappend lines "    }"
    lappend lines "    # cell, sizes and the layout script's error"
    lappend lines "    variable undrawn {"
    foreach line $undrawn { lappend lines "        [list $line]" }
    lappend lines "    }"
    lappend lines "}"

    set temporary $out.tmp[pid]
    write_text $temporary "[join $lines \n]\n"
    ::lissomdrive::area::read_table $temporary
    file rename -force $temporary $out
}

# ld_driver's gap between the rows and the channel between ld_ls5 and the inverter, read
# from the script that places them
proc floorplan_constants {} {
    set text [::lissomdrive::read_file [file join $::root layout ld_driver.tcl]]
    foreach name {g c} {
        if {![regexp -line "^\\s*variable $name (\[0-9.\]+)" $text -> value]} {
            error "area_table: layout/ld_driver.tcl sets no $name"
        }
        set values($name) $value
    }
    return [list $values(g) $values(c)]
}

set status [catch {
    lassign [floorplan_constants] ld_gap ld_channel
    switch -- [lindex $argv 0] {
        prepare { prepare [lindex $argv 1] }
        fit { fit [lindex $argv 1] [lindex $argv 2] }
        default { error "usage: area_table.tcl prepare DIR | fit DIR OUT" }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
