# The least-area search. For each side of C1 it finds the least R1 that holds the droop
# and the least PMOS and NMOS that hold their rows inside the limits by the margins of
# doc/sizing.md, on calibrated predictions at the rows' worst points. tcllib's bounded
# minimiser picks the side with the least drawn area of ld_driver, and the chosen design
# is checked at every point before design/sizes.tcl is written.

package require math::calculus
package require math::optimize

namespace eval ::lissomdrive::size {
    # drawable steps (um): finger width and count of each MOS, C1's side, R1's segments
    variable steps {
        mp_w {4.0 10.0 0.5}
        mp_m {1 8 1}
        mn_w {2.0 8.0 0.5}
        mn_m {1 4 1}
        c1 {6.0 24.0 0.5}
        r1_n {2 8 1}
        r1_l {10.0 60.0 0.5}
    }

    # Margins inside each limit (doc/sizing.md), as a fraction of the limit (relative), of
    # the band's width from either edge (band), or in the figure's unit (absolute).
    variable margins {
        driver_swing {absolute 0.15}
        driver_rise {relative 0.15}
        driver_fall {relative 0.15}
        driver_duty {band 0.25}
        driver_current {relative 0.15}
    }
    # The PMOS's share of the stress rows is held 0.5 V inside the limit. The NMOS's share
    # is V5 and clk5's overshoot, which no size moves, so it is held to the limit itself.
    variable pmos_stress_margin_v 0.5
    variable droop_max_pct 15.0

    # ld_ls5 is a fixed cell (architecture section 2): the search carries its sizes through.
    variable ls5 {
        mpi_w 2.0 mpi_l 0.5 mpi_m 1
        mni_w 1.0 mni_l 0.5 mni_m 1
        mn1_w 4.0 mn1_l 0.5 mn1_m 1
        mn2_w 4.0 mn2_l 0.5 mn2_m 1
        mp1_w 1.0 mp1_l 1.0 mp1_m 1
        mp2_w 1.0 mp2_l 1.0 mp2_m 1
        mpa_w 1.0 mpa_l 0.5 mpa_m 1
        mna_w 0.5 mna_l 0.5 mna_m 1
        mpb_w 3.0 mpb_l 0.5 mpb_m 1
        mnb_w 1.5 mnb_l 0.5 mnb_m 1
        mpc_w 4.5 mpc_l 0.5 mpc_m 2
        mnc_w 4.5 mnc_l 0.5 mnc_m 1
    }

    # the state of one search
    variable state
}

# ---- calibration ----

# design/calibration.tcl: figure -> {factor F} or {offset O}, each
# with "at" and the same at every point of the run it comes from.
proc ::lissomdrive::size::read_calibration {path} {
    set calibration {}
    dict for {figure value} [::lissomdrive::read_variables $path "calibration file" ::ld::calibration] {
        set where "calibration $figure in $path"
        if {[catch {dict size $value}] || [llength $value] ni {2 4}
            || [lindex $value 0] ni {factor offset} || ([llength $value] == 4 && [lindex $value 2] ne "at")} {
            ::lissomdrive::fail "$where is not {factor F at {POINT F ...}} or {offset O at {...}}"
        }
        set entry [list [lindex $value 0] [::lissomdrive::number [lindex $value 1] $where]]
        if {[llength $value] == 4} {
            set at [lindex $value 3]
            if {[catch {dict size $at}]} { ::lissomdrive::fail "$where has a garbled list of points" }
            lappend entry at [dict map {point number} $at {::lissomdrive::number $number "$where at $point"}]
        }
        dict set calibration $figure $entry
    }
    foreach figure {swing_vpp rise_ns fall_ns duty_pct ihv_avg_ua vgs_pmos_peak_v powerup_pmos_peak_v} {
        if {![dict exists $calibration $figure]} { ::lissomdrive::fail "calibration file $path has no $figure" }
    }
    return $calibration
}

# The figures with each calibrated one replaced, by the point's own factor where the
# calibration has one and by the nominal one elsewhere. The stress rows are rebuilt from
# the calibrated device figures.
proc ::lissomdrive::size::calibrate {figures calibration {point ""}} {
    dict for {figure entry} $calibration {
        if {![dict exists $figures $figure]} { continue }
        lassign $entry kind number
        if {[dict exists $entry at $point]} { set number [dict get $entry at $point] }
        set value [dict get $figures $figure]
        dict set figures $figure [expr {$kind eq "factor" ? $value * $number : $value + $number}]
    }
    dict set figures vgs_peak_v [expr {max([dict get $figures vgs_pmos_peak_v], [dict get $figures vgs_nmos_peak_v])}]
    dict set figures powerup_vgs_peak_v [expr {max([dict get $figures vgs_nmos_peak_v],
        [dict get $figures powerup_pmos_peak_v])}]
    return $figures
}

# ---- what the search holds ----

# The constraints: name figure sense (max or min) held limit row group. group names the
# size that moves the figure the right way when it grows (pmos, nmos, r1) or "check" for
# a figure that no size is chosen for.
proc ::lissomdrive::size::constraints {config margin} {
    variable margins
    variable pmos_stress_margin_v
    variable droop_max_pct
    set list {}
    foreach {row figure} $::lissomdrive::predict::rows {
        set spec [::lissomdrive::spec_row $config $row]
        if {[dict exists $margins $row]} {
            lassign [dict get $margins $row] kind amount
            set amount [expr {$amount * $margin}]
        } else {
            set kind none
            set amount 0.0
        }
        foreach sense {min max} {
            if {![dict exists $spec $sense]} { continue }
            set limit [dict get $spec $sense]
            set sign [expr {$sense eq "min" ? 1.0 : -1.0}]
            switch -- $kind {
                relative { set held [expr {$limit + $sign * $amount * abs($limit)}] }
                absolute { set held [expr {$limit + $sign * $amount}] }
                band {
                    set width [expr {[dict get $spec max] - [dict get $spec min]}]
                    set held [expr {$limit + $sign * $amount * $width}]
                }
                none { set held $limit }
            }
            if {$figure eq "duty_pct"} {
                set group [expr {$sense eq "min" ? "pmos" : "nmos"}]
            } else {
                set group [dict get {
                    swing_vpp pmos rise_ns pmos fall_ns nmos ihv_avg_ua check
                    vgs_peak_v check powerup_vgs_peak_v check
                } $figure]
            }
            set name [expr {$figure eq "duty_pct" ? "${row}_$sense" : $row}]
            lappend list [dict create name $name figure $figure sense $sense held $held limit $limit \
                row $row group $group]
        }
    }
    set stress_limit [dict get [::lissomdrive::spec_row $config driver_stress] max]
    set pmos_held [expr {$stress_limit - $pmos_stress_margin_v * $margin}]
    foreach {name figure row} {
        pmos_stress vgs_pmos_peak_v driver_stress
        pmos_stress_powerup powerup_pmos_peak_v driver_stress_powerup
    } {
        lappend list [dict create name $name figure $figure sense max held $pmos_held limit $stress_limit \
            row $row group pmos]
    }
    # the plan's bounds: droop, and the positive Vgs as the same gate's stress
    lappend list [dict create name droop figure droop_pct sense max held $droop_max_pct \
        limit $droop_max_pct row "" group r1]
    lappend list [dict create name positive_vgs figure vgs_pos_peak_v sense max held $pmos_held \
        limit $stress_limit row "" group r1]
    return $list
}

# How far a figure is past its held limit, as a fraction of the limit (positive past it).
proc ::lissomdrive::size::excess {constraint value} {
    set held [dict get $constraint held]
    set scale [expr {max(abs([dict get $constraint limit]), 1e-12)}]
    if {[dict get $constraint sense] eq "max"} {
        return [expr {($value - $held) / $scale}]
    }
    return [expr {($held - $value) / $scale}]
}

# ---- predictions ----

# Calibrated figures of a design at the points named. Each point is predicted once a design,
# and the points not yet predicted go to the worker processes together.
proc ::lissomdrive::size::evaluate {sizes points} {
    variable state
    set key [lsort -stride 2 -index 0 $sizes]
    if {![dict exists $state seen $key]} {
        dict set state seen $key 1
        dict incr state candidates
    }
    set missing {}
    foreach point $points {
        if {![dict exists $state memo $key $point]} { lappend missing $point }
    }
    if {[llength $missing]} {
        foreach point $missing answer [predict_points $sizes $missing] {
            lassign $answer status figures
            if {$status eq "unsettled"} {
                # a design too weak for OUT to settle holds no row
                set figures {}
            } else {
                set figures [calibrate $figures [dict get $state calibration] $point]
            }
            dict set state memo $key $point $figures
            dict incr state predictions
        }
    }
    set result {}
    foreach point $points {
        dict set result $point [dict get $state memo $key $point]
    }
    return $result
}

# ---- worker processes ----

# One prediction, {ok figures} or {unsettled message}. Any other error is raised.
proc ::lissomdrive::size::predict_one {table sizes inputs} {
    if {[catch {::lissomdrive::predict::point $table $sizes $inputs} figures options]} {
        if {[dict get $options -errorcode] ne "LISSOMDRIVE"} { return -options $options $figures }
        return [list unsettled $figures]
    }
    return [list ok $figures]
}

proc ::lissomdrive::size::predict_points {sizes points} {
    variable state
    set workers [dict get $state workers]
    if {![llength $workers] || [llength $points] == 1} {
        return [lmap point $points {
            predict_one [dict get $state tables $point] $sizes [dict get $state inputs]
        }]
    }
    # the points dealt round the workers, then each worker's answers read in order
    set queued [lrepeat [llength $workers] {}]
    set i 0
    foreach point $points {
        set n [expr {$i % [llength $workers]}]
        puts [lindex $workers $n] [list $point $sizes [dict get $state inputs]]
        lset queued $n [concat [lindex $queued $n] [list $i]]
        incr i
    }
    set answers [lrepeat [llength $points] {}]
    foreach worker $workers indices $queued {
        foreach index $indices {
            if {[gets $worker line] < 0} { ::lissomdrive::fail "a worker process stopped" }
            lassign $line status value
            if {$status eq "error"} { error "worker: $value" }
            lset answers $index [list $status $value]
        }
    }
    return $answers
}

# Starts the worker processes (tclsh reading commands on stdin), each with the tables.
proc ::lissomdrive::size::start_workers {jobs folder names} {
    set workers {}
    if {$jobs < 2} { return $workers }
    set root $::lissomdrive::root
    for {set n 0} {$n < $jobs} {incr n} {
        set channel [open |[list [info nameofexecutable] 2>@stderr] r+]
        fconfigure $channel -buffering line
        puts $channel [list set auto_path [linsert $::auto_path 0 $root]]
        puts $channel {package require lissomdrive}
        puts $channel [list ::lissomdrive::size::serve $folder $names]
        lappend workers $channel
    }
    return $workers
}

proc ::lissomdrive::size::stop_workers {workers} {
    foreach channel $workers { catch {close $channel} }
}

# A worker's loop: one request a line ({point sizes inputs}), one answer a line.
proc ::lissomdrive::size::serve {folder names} {
    fconfigure stdout -buffering line
    foreach name $names {
        set tables($name) [::lissomdrive::devices::load_table [file join $folder $name.tcl]]
    }
    while {[gets stdin line] >= 0} {
        lassign $line point sizes inputs
        if {[catch {predict_one $tables($point) $sizes $inputs} answer]} {
            set answer [list error [string map {\n { }} $answer]]
        }
        puts $answer
    }
    exit 0
}

# The largest excess of a group's constraints at their worst points, and that constraint
# and point. A point whose prediction did not settle counts as far past every limit.
proc ::lissomdrive::size::group_excess {sizes group} {
    variable state
    set chosen {}
    set points {}
    foreach constraint [dict get $state constraints] {
        if {$group ne "all" && [dict get $constraint group] ne $group} { continue }
        lappend chosen $constraint
        foreach point [dict get $state watch [dict get $constraint name]] {
            if {$point ni $points} { lappend points $point }
        }
    }
    set all [evaluate $sizes $points]
    set worst -1e9
    set where {}
    foreach constraint $chosen {
        set name [dict get $constraint name]
        foreach point [dict get $state watch $name] {
            set figures [dict get $all $point]
            if {![dict size $figures]} {
                set value 1e9
            } else {
                set value [excess $constraint [dict get $figures [dict get $constraint figure]]]
            }
            if {$value > $worst} {
                set worst $value
                set where [list $name $point]
            }
        }
    }
    return [list $worst {*}$where]
}

# ---- drawable sizes ----

proc ::lissomdrive::size::range {name} {
    variable steps
    return [dict get $steps $name]
}

proc ::lissomdrive::size::ceil_step {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

proc ::lissomdrive::size::area_of {sizes} {
    variable state
    return [dict get [::lissomdrive::area::cells [dict get $state area] $sizes] ld_driver area_um2]
}

proc ::lissomdrive::size::drawable {sizes} {
    variable state
    return [expr {[::lissomdrive::area::drawable [dict get $state area] $sizes] eq ""}]
}

# The drawable fingers (width, count) of at least W um for device p or n that give the
# least driver area, then the least total width. Fingers that ld_driver cannot draw with
# today's R1 are taken only when no count can be drawn, and R1 moves next.
proc ::lissomdrive::size::pick_mos {sizes device width_um} {
    set prefix [expr {$device eq "p" ? "mp" : "mn"}]
    lassign [range ${prefix}_w] w_low w_high w_step
    lassign [range ${prefix}_m] m_low m_high
    set best {}
    for {set m $m_low} {$m <= $m_high} {incr m} {
        set w [expr {max($w_low, [ceil_step [expr {$width_um / $m}] $w_step])}]
        if {$w > $w_high + 1e-9} { continue }
        set trial [dict replace $sizes ${prefix}_w $w ${prefix}_m $m]
        set score [list [expr {![drawable $trial]}] [area_of $trial] [expr {$w * $m}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && ([lindex $score 1] < [lindex $best 1] - 1e-6 ||
            (abs([lindex $score 1] - [lindex $best 1]) <= 1e-6 && [lindex $score 2] < [lindex $best 2])))} {
            set best [list {*}$score $trial]
        }
    }
    if {$best eq ""} { return {} }
    return [lindex $best 3]
}

# R1's drawable segments (count, length) of at least R at the point whose table is given,
# with the least driver area. A segment may be longer than R needs where ld_driver needs
# the shifter's PG row to reach the inverter's PG.
proc ::lissomdrive::size::pick_r1 {sizes ohm passive} {
    lassign [range r1_n] n_low n_high
    lassign [range r1_l] l_low l_high l_step
    set sheet [dict get $passive xhigh_sheet_ohm]
    set end [dict get $passive xhigh_end_ohm]
    set w [dict get $sizes r1_w]
    set best {}
    for {set n $n_low} {$n <= $n_high} {incr n} {
        set l [ceil_step [expr {($ohm / $n - 2.0 * $end) * $w / $sheet}] $l_step]
        set l [expr {max($l, $l_low)}]
        while {$l <= $l_high + 1e-9} {
            set trial [dict replace $sizes r1_n $n r1_l $l]
            if {[drawable $trial]} { break }
            set l [expr {$l + $l_step}]
        }
        if {$l > $l_high + 1e-9} { continue }
        set area [area_of $trial]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} { set best [list $area $trial] }
    }
    if {$best eq ""} { return {} }
    return [lindex $best 1]
}

proc ::lissomdrive::size::width_um {sizes device} {
    set prefix [expr {$device eq "p" ? "mp" : "mn"}]
    return [expr {[dict get $sizes ${prefix}_w] * [dict get $sizes ${prefix}_m]}]
}

# ---- one C1 side ----

# The group's excess with the device's total width set to W (one finger of W: the
# equations take the width per um).
proc ::lissomdrive::size::width_excess {sizes device group width_um} {
    set prefix [expr {$device eq "p" ? "mp" : "mn"}]
    return [lindex [group_excess [dict replace $sizes ${prefix}_w $width_um ${prefix}_m 1] $group] 0]
}

# The least total width of a device that holds its group, by regula falsi between a width
# that holds and one that does not. Returns {width {}} or {{} {excess constraint point}}
# when even the widest drawable device does not hold.
proc ::lissomdrive::size::least_width {sizes device group} {
    set prefix [expr {$device eq "p" ? "mp" : "mn"}]
    lassign [range ${prefix}_w] w_low w_high
    lassign [range ${prefix}_m] m_low m_high
    set narrowest $w_low
    set widest [expr {$w_high * $m_high}]
    set start [expr {min(max([width_um $sizes $device], $narrowest), $widest)}]
    set f [list ::lissomdrive::size::width_excess $sizes $device $group]

    set x $start
    set fx [{*}$f $x]
    if {$fx <= 0} {
        # walk down to a width that does not hold, or to the narrowest
        while {1} {
            set below [expr {max($narrowest, $x / 1.3)}]
            set fbelow [{*}$f $below]
            if {$fbelow > 0} { set low $below; set high $x; break }
            if {$below <= $narrowest} { return [list $narrowest {}] }
            set x $below
        }
    } else {
        while {1} {
            set above [expr {min($widest, $x * 1.3)}]
            set fabove [{*}$f $above]
            if {$fabove <= 0} { set low $x; set high $above; break }
            if {$above >= $widest} {
                set wide [dict replace $sizes ${prefix}_w $widest ${prefix}_m 1]
                return [list {} [group_excess $wide $group]]
            }
            set x $above
        }
    }
    # the root, then the side of it that holds
    variable root_function $f
    set root [::math::calculus::regula_falsi ::lissomdrive::size::width_shifted $low $high 0.02]
    set root [expr {max($root, $low)}]
    if {[{*}$f $root] > 0} { set root [expr {min($high, $root + 0.02 * ($high - $low))}] }
    if {[{*}$f $root] > 0} { set root $high }
    return [list $root {}]
}

# regula_falsi calls a one-word command. An unsettled design's 1e9 would swamp the
# secant, so it is clipped to a large excess.
proc ::lissomdrive::size::width_shifted {x} {
    variable root_function
    return [expr {min([{*}$root_function $x], 10.0)}]
}

# The least R1 that holds the droop and the positive Vgs, from tau's scaling with R1 at
# the worst point, in up to six steps.
proc ::lissomdrive::size::least_r1 {sizes} {
    variable state
    variable droop_max_pct
    for {set step 0} {$step < 6} {incr step} {
        lassign [group_excess $sizes r1] worst name point
        set figures [dict get [evaluate $sizes [list $point]] $point]
        if {![dict size $figures]} { return {} }
        # R1 is sized by the droop, and the positive Vgs only ever asks for more
        if {$name ne "droop" && $worst <= 0} { return $sizes }
        set passive [dict get $state tables $point passive]
        set ohm [expr {1e3 * [dict get $figures r1_kohm]}]
        if {$name eq "droop"} {
            # tau for the droop held: exp(-T_half / tau) = 1 - d
            set tau [expr {1e-6 * [dict get $figures tau_us]}]
            set half [expr {-$tau * log(1.0 - [dict get $figures droop_pct] / 100.0)}]
            set tau_held [expr {-$half / log(1.0 - $droop_max_pct / 100.0)}]
            set target [expr {$ohm * $tau_held / $tau}]
        } else {
            set target [expr {$ohm * (1.0 + $worst + 0.02)}]
        }
        # R1 shrinks to the target when that holds, and grows while it does not
        set trial [pick_r1 $sizes $target $passive]
        if {$trial eq ""} { return {} }
        if {[lindex [group_excess $trial r1] 0] <= 0} {
            return $trial
        }
        if {$worst <= 0} { return $sizes }
        set sizes $trial
    }
    return {}
}

# The least design for one C1 side from a starting design: R1, then the PMOS, then the
# NMOS, round after round until none moves. Returns the design, or {} with the reason in
# the state's last_miss.
proc ::lissomdrive::size::design_for {side start} {
    variable state
    set sizes [dict replace $start c1_w $side c1_l $side]
    for {set round 0} {$round < 8} {incr round} {
        set before $sizes
        set r1 [least_r1 $sizes]
        if {$r1 eq ""} {
            dict set state last_miss [group_excess $sizes r1]
            return {}
        }
        set sizes $r1
        foreach {device group} {p pmos n nmos} {
            lassign [least_width $sizes $device $group] width miss
            if {$width eq ""} {
                dict set state last_miss $miss
                return {}
            }
            set picked [pick_mos $sizes $device $width]
            if {$picked eq ""} { ::lissomdrive::fail "no drawable fingers give $width um" }
            set sizes $picked
        }
        if {$sizes eq $before} { break }
    }
    if {![drawable $sizes]} {
        dict set state last_miss [list 1e9 drawable {}]
        return {}
    }
    # every constraint at its watched points
    lassign [group_excess $sizes all] worst name point
    if {$worst > 0} {
        dict set state last_miss [list $worst $name $point]
        return {}
    }
    return $sizes
}

# ---- the search ----

# Area and current of a design, for ordering: least area, then least 10 V current.
proc ::lissomdrive::size::score {sizes} {
    variable state
    set current 0.0
    dict for {point figures} [evaluate $sizes [dict get $state watch driver_current]] {
        set current [expr {max($current, [dict get $figures ihv_avg_ua])}]
    }
    return [list [area_of $sizes] $current]
}

proc ::lissomdrive::size::better {a b} {
    if {$b eq ""} { return 1 }
    lassign $a area_a current_a
    lassign $b area_b current_b
    if {abs($area_a - $area_b) > 0.05} { return [expr {$area_a < $area_b}] }
    return [expr {$current_a < $current_b}]
}

# The objective of the bounded minimiser: the chosen design's area at the side nearest
# x on the drawn grid, or a large area where no design holds.
proc ::lissomdrive::size::side_area {x} {
    variable state
    lassign [range c1] low high step
    set side [expr {min($high, max($low, $step * round($x / $step)))}]
    if {![dict exists $state sides $side]} {
        set design [design_for $side [dict get $state start]]
        if {$design eq ""} {
            dict set state sides $side [list {} [dict get $state last_miss]]
        } else {
            dict set state start $design
            dict set state sides $side [list $design [score $design]]
        }
    }
    lassign [dict get $state sides $side] design score
    if {$design eq ""} { return 1e9 }
    return [lindex $score 0]
}

# Every point's figures for a design: the worst point of each constraint joins its watch
# list. Returns the constraints that do not hold at some point.
proc ::lissomdrive::size::verify {sizes} {
    variable state
    set all [evaluate $sizes [dict keys [dict get $state tables]]]
    set missed {}
    foreach constraint [dict get $state constraints] {
        set name [dict get $constraint name]
        set worst -1e9
        dict for {point figures} $all {
            set value [expr {[dict size $figures] ? [excess $constraint [dict get $figures [dict get $constraint figure]]] : 1e9}]
            if {$value > $worst} { set worst $value; set at $point }
        }
        if {$at ni [dict get $state watch $name]} {
            dict lappend state watch $name $at
        }
        if {$worst > 0} { lappend missed $name }
    }
    return $missed
}

# The search from a starting design. Returns {design figures-by-point}.
proc ::lissomdrive::size::search {tables start inputs calibration area config margin {workers {}}} {
    variable state
    set state [dict create tables $tables inputs $inputs calibration $calibration area $area \
        constraints [constraints $config $margin] memo {} seen {} candidates 0 predictions 0 \
        sides {} start $start last_miss {} watch {} workers $workers]
    foreach constraint [dict get $state constraints] {
        dict set state watch [dict get $constraint name] {}
    }
    # the worst points of the starting design start each watch list
    verify $start

    lassign [range c1] low high step
    for {set pass 0} {$pass < 4} {incr pass} {
        dict set state sides {}
        ::math::optimize::min_bound_1d ::lissomdrive::size::side_area $low $high \
            -abserror $step -maxiter 30 -guess [dict get $start c1_w]
        # the drawn neighbours of the minimiser's side, as its objective is a staircase
        set best {}
        dict for {side entry} [dict get $state sides] {
            lassign $entry design score
            if {$design ne "" && [better $score [lindex $best 1]]} { set best [list $design $score] }
        }
        if {$best ne ""} {
            set side [dict get [lindex $best 0] c1_w]
            foreach delta [list -$step $step [expr {-2 * $step}] [expr {2 * $step}]] {
                side_area [expr {$side + $delta}]
            }
            dict for {side entry} [dict get $state sides] {
                lassign $entry design score
                if {$design ne "" && [better $score [lindex $best 1]]} { set best [list $design $score] }
            }
        }
        if {$best eq ""} { no_design }
        set design [lindex $best 0]
        set missed [verify $design]
        if {![llength $missed]} {
            return [list $design [evaluate $design [dict keys $tables]]]
        }
        # a new worst point: search again with it watched
        dict set state start $design
    }
    ::lissomdrive::fail "the search found no design that holds at every point after 4 passes\
        (last misses: [join $missed {, }])"
}

# No side holds: the row that cannot be met and its best figure.
proc ::lissomdrive::size::no_design {} {
    variable state
    set worst {}
    dict for {side entry} [dict get $state sides] {
        lassign $entry design miss
        if {$design ne ""} { continue }
        if {$worst eq "" || [lindex $miss 0] < [lindex $worst 0]} { set worst $miss }
    }
    lassign $worst excess name point
    set constraint {}
    foreach candidate [dict get $state constraints] {
        if {[dict get $candidate name] eq $name} { set constraint $candidate }
    }
    if {$constraint eq ""} {
        ::lissomdrive::fail "no size in the search's ranges holds every row"
    }
    set figure [dict get $constraint figure]
    set best [expr {[dict get $constraint sense] eq "max"
        ? [dict get $constraint held] + $excess * abs([dict get $constraint limit])
        : [dict get $constraint held] - $excess * abs([dict get $constraint limit])}]
    set row [expr {[dict get $constraint row] ne "" ? [dict get $constraint row] : $name}]
    ::lissomdrive::fail [format "no size in the search's ranges holds %s: best %s %.4g at %s, held %s %.4g (limit %.4g)" \
        $row $figure $best $point [expr {[dict get $constraint sense] eq "max" ? "at most" : "at least"}] \
        [dict get $constraint held] [dict get $constraint limit]]
}

# ---- the command ----

# The first cut of doc/driver.md, where every search starts, so that the result depends
# on the inputs, the calibration and the area table alone.
namespace eval ::lissomdrive::size {
    variable start {
        mp_w 10.0 mp_l 0.5 mp_m 4
        mn_w 4.0 mn_l 0.5 mn_m 2
        c1_w 12.0 c1_l 12.0
        r1_w 0.35 r1_l 28.0 r1_n 4
    }
}

proc ::lissomdrive::size::command {arguments} {
    variable start
    variable ls5
    variable state
    set spec [concat [::lissomdrive::cli::input_options] {
        {margin.arg 1 "margins of doc/sizing.md times this"}
        {calibration.arg design/calibration.tcl "calibration file (lissomdrive compare)"}
        {area.arg design/area.tcl "area table (make area)"}
        {sweep "print C1 against the figures for the chosen devices"}
    }]
    set parsed [::lissomdrive::cli::options size $arguments $spec ""]
    if {[llength [dict get $parsed arguments]]} {
        ::lissomdrive::fail "no arguments besides options, not '[dict get $parsed arguments]'"
    }
    set inputs [::lissomdrive::cli::inputs $parsed]
    set margin [::lissomdrive::number [dict get $parsed margin] --margin]
    if {$margin < 0 || $margin > 3} { ::lissomdrive::fail "--margin $margin is outside 0 to 3" }
    set calibration_path [::lissomdrive::cli::path [dict get $parsed calibration]]
    set calibration [read_calibration $calibration_path]
    set area [::lissomdrive::area::read_table [::lissomdrive::cli::path [dict get $parsed area]]]

    # ngspice runs: the device tables that are missing or stale
    set ::lissomdrive::size::ngspice_runs 0
    trace add execution ::lissomdrive::devices::run_decks enter ::lissomdrive::size::count_runs
    # numbers as read_sizes gives them, since they key the tables
    set ls5 [dict map {name value} $ls5 {expr {double($value)}}]
    set data [::lissomdrive::cli::tables $parsed {} $ls5]
    trace remove execution ::lissomdrive::devices::run_decks enter ::lissomdrive::size::count_runs

    set workers [start_workers [dict get $parsed j] [::lissomdrive::cli::path [dict get $parsed tables]] \
        [dict keys [dict get $data tables]]]
    try {
        lassign [search [dict get $data tables] [dict merge $start $ls5] $inputs $calibration $area \
            [dict get $data config] $margin $workers] design figures
        set text [report $design $figures $inputs $margin [dict get $data config]]
        puts $text
        if {[dict get $parsed sweep]} { puts "\n[sweep $design]" }
    } finally {
        stop_workers $workers
    }

    set command [command_line $inputs $margin]
    write_sizes [::lissomdrive::cli::path [dict get $parsed sizes]] $design $figures $command \
        [calibration_source $calibration_path] [dict get $parsed calibration] [dict get $parsed area]
    puts "\nwrote [dict get $parsed sizes]"
}

proc ::lissomdrive::size::count_runs {command operation} {
    incr ::lissomdrive::size::ngspice_runs [llength [lindex $command 1]]
}

# The inputs as the first line of sizes.tcl gives them, so that CI can run them again.
proc ::lissomdrive::size::command_line {inputs margin} {
    return [format "lissomdrive size --fus %ge6 --vhv %g --v5 %g --cload %gp --margin %g" \
        [expr {1e-6 * [dict get $inputs fus]}] [dict get $inputs vhv] [dict get $inputs v5] \
        [expr {1e12 * [dict get $inputs cload]}] $margin]
}

# The run that calibration.tcl's first line names.
proc ::lissomdrive::size::calibration_source {path} {
    set first [lindex [split [::lissomdrive::read_file $path] \n] 0]
    if {![regexp {from (the signoff run at [^;]*?)(; do not edit\.)?$} $first -> source]} {
        ::lissomdrive::fail "$path does not name the run it comes from on its first line"
    }
    return [regsub {\s*\(build/[^)]*\)} $source ""]
}

# ---- output ----

proc ::lissomdrive::size::device_text {design nominal} {
    return [format "PMOS %d x %g um, NMOS %d x %g um, C1 %g x %g um (%.0f fF), R1 %d x %g um (%.0f kOhm at tt, 27 degC)" \
        [dict get $design mp_m] [dict get $design mp_w] [dict get $design mn_m] [dict get $design mn_w] \
        [dict get $design c1_w] [dict get $design c1_l] [dict get $nominal c1_ff] \
        [dict get $design r1_n] [dict get $design r1_l] [dict get $nominal r1_kohm]]
}

proc ::lissomdrive::size::report {design figures inputs margin config} {
    variable state
    set cells [::lissomdrive::area::cells [dict get $state area] $design]
    set lines [list [format "lissomdrive size: f_US %g MHz, VHV %g V, V5 %g V, C_load %g pF, margins x %g" \
        [expr {[dict get $inputs fus] / 1e6}] [dict get $inputs vhv] [dict get $inputs v5] \
        [expr {1e12 * [dict get $inputs cload]}] $margin]]
    lappend lines [format "searched %d candidates with %d point predictions; %d ngspice runs" \
        [dict get $state candidates] [dict get $state predictions] $::lissomdrive::size::ngspice_runs]
    lappend lines "" [device_text $design [dict get $figures tt_27]]
    lappend lines [format "ld_driver predicted %.2f x %.2f um, %.0f um2" \
        [dict get $cells ld_driver w_um] [dict get $cells ld_driver h_um] [dict get $cells ld_driver area_um2]]
    lappend lines "" [format "%-22s %-9s %9s %9s %10s  %-8s %s" constraint figure limit held predicted at "margin left"]
    foreach constraint [dict get $state constraints] {
        set name [dict get $constraint name]
        set figure [dict get $constraint figure]
        set worst -1e9
        dict for {point values} $figures {
            set value [excess $constraint [dict get $values $figure]]
            if {$value > $worst} { set worst $value; set at $point; set shown [dict get $values $figure] }
        }
        set left [expr {[dict get $constraint sense] eq "max"
            ? [dict get $constraint limit] - $shown : $shown - [dict get $constraint limit]}]
        lappend lines [format "%-22s %-9s %9.4g %9.4g %10.4g  %-8s %.3g (%.1f %% of the limit)" \
            $name [string range $figure 0 8] [dict get $constraint limit] [dict get $constraint held] \
            $shown $at $left [expr {100.0 * $left / abs([dict get $constraint limit])}]]
    }
    lassign [::lissomdrive::predict::greatest [dict map {point values} $figures {dict get $values tau_us}]] at tau
    lappend lines "" [format "tau_max %.4g us at %s" $tau $at]
    return [join $lines \n]
}

# C1 against the figures, for the chosen devices and R1, with the reference's pair in a row
# of its own. Figures at each one's worst point, calibrated.
proc ::lissomdrive::size::sweep {design} {
    variable state
    lassign [::lissomdrive::reference::drawn [dict get $state tables tt_27 passive] [dict get $design r1_n]] \
        reference_side reference_length
    set side [dict get $design c1_w]
    set sides [lsort -real -unique [list 8.0 10.0 12.0 $reference_side 16.0 20.0 $side]]
    set lines [list [format "%-10s %8s %8s %7s %7s %8s %8s %8s %9s %10s" \
        "C1 side" C1_fF R1_kOhm k droop_% vsg_on_V rise_ns stress_V C1_um2 driver_um2]]
    foreach s $sides {
        set trial [dict replace $design c1_w $s c1_l $s]
        set reference [expr {$s == $reference_side}]
        if {$reference} { set trial [dict replace $trial r1_l $reference_length] }
        set all [evaluate $trial [dict keys [dict get $state tables]]]
        if {[lsearch -exact [dict values [dict map {p v} $all {dict size $v}]] 0] >= 0} {
            lappend lines [format "%-10s OUT does not settle at some point" [format %g $s]]
            continue
        }
        set nominal [dict get $all tt_27]
        set droop [tcl::mathfunc::max {*}[dict values [dict map {p v} $all {dict get $v droop_pct}]]]
        set vsg [tcl::mathfunc::min {*}[dict values [dict map {p v} $all {dict get $v vsg_on_v}]]]
        set rise [tcl::mathfunc::max {*}[dict values [dict map {p v} $all {dict get $v rise_ns}]]]
        set stress [tcl::mathfunc::max {*}[dict values [dict map {p v} $all {dict get $v vgs_pmos_peak_v}]]]
        lappend lines [format "%-10s %8.0f %8.0f %7.3f %7.2f %8.3f %8.3f %8.3f %9.1f %10.0f" \
            [format %.5g $s][expr {$s == $side ? " chosen" : ""}][expr {$reference ? " ref" : ""}] \
            [dict get $nominal c1_ff] [dict get $nominal r1_kohm] [dict get $nominal k_ratio] \
            $droop $vsg $rise $stress [expr {$s * $s}] [area_of $trial]]
    }
    return [join $lines \n]
}

# design/sizes.tcl, through a temporary file and a rename.
proc ::lissomdrive::size::write_sizes {path design figures command source calibration_name area_name} {
    lassign [::lissomdrive::predict::greatest [dict map {point values} $figures {dict get $values tau_us}]] at tau
    set g {apply {{value} {format %g $value}}}
    set lines [list \
        "# design/sizes.tcl: generated by `$command` from $calibration_name ($source) and $area_name; do not edit." \
        "# One source of sizes for the layout scripts in layout/ and for `lissomdrive schematic`." \
        "# Units: um. Names: <instance>_<w|l|m>; every MOS is thick oxide (g5v0d10v5), L >= 0.5 um." \
        "namespace eval ::ld \{"]
    set d $design
    lappend lines "    # ld_hv_inverter: driver PMOS (gate pg, source and n-well VHV) and NMOS (gate clk5)"
    lappend lines "    variable mp_w [{*}$g [dict get $d mp_w]] mp_l [{*}$g [dict get $d mp_l]] mp_m [{*}$g [dict get $d mp_m]]"
    lappend lines "    variable mn_w [{*}$g [dict get $d mn_w]] mn_l [{*}$g [dict get $d mn_l]] mn_m [{*}$g [dict get $d mn_m]]"
    lappend lines "    # ld_rc_shifter: C1 cap_mim_m3_1 (top plate pg, bottom plate clk5); R1 res_xhigh_po_0p35,"
    lappend lines "    # r1_n equal segments in series from VHV to pg, substrate terminal VSS"
    lappend lines "    variable c1_w [{*}$g [dict get $d c1_w]] c1_l [{*}$g [dict get $d c1_l]]"
    lappend lines "    variable r1_w [{*}$g [dict get $d r1_w]] r1_l [{*}$g [dict get $d r1_l]] r1_n [{*}$g [dict get $d r1_n]]"
    lappend lines "    # ld_ls5, a fixed cell: input inverter on VDD, cross-coupled shifter on V5, buffer x1 -> a -> b -> OUT"
    foreach group {{mpi mni} {mn1 mn2} {mp1 mp2} {mpa mna} {mpb mnb} {mpc mnc}} {
        foreach device $group {
            lappend lines "    variable ${device}_w [{*}$g [dict get $d ${device}_w]] ${device}_l [{*}$g [dict get $d ${device}_l]] ${device}_m [{*}$g [dict get $d ${device}_m]]"
        }
    }
    lappend lines "    # the largest R1 (C1 + C_g,eff + C_p) over the points ($at), for the burst's and power-up's waits"
    lappend lines "    variable tau_max_s [format %.4g [expr {1e-6 * $tau}]]"
    lappend lines "\}"
    set folder [file dirname $path]
    if {![file isdirectory $folder]} { ::lissomdrive::fail "folder $folder of the sizes file is missing" }
    # file rename would move the file into a folder of that name
    if {[file isdirectory $path]} { ::lissomdrive::fail "cannot write $path: it is a folder" }
    if {[catch {::lissomdrive::devices::write_atomic $path [join $lines \n]} message]} {
        file delete $path.partial.[pid]
        ::lissomdrive::fail "cannot write $path: $message"
    }
}
