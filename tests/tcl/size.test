# The search's parts that need no prediction: held limits, calibration, the worst pick,
# drawable sizes, the ordering of designs and the writer.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $test_root tests cases size]
set config [::lissomdrive::read_config [file join $test_root signoff channel.toml]]
set calibration_path [file join $test_root design calibration.tcl]
set area [::lissomdrive::area::read_table [file join $test_root design area.tcl]]
set first_cut [::lissomdrive::read_sizes [file join $test_root tests cases first_cut_sizes.tcl]]
set scratch [file join $test_root build tests size]
file delete -force $scratch
file mkdir $scratch

proc constraint {name} {
    foreach c [::lissomdrive::size::constraints $::config 1.0] {
        if {[dict get $c name] eq $name} { return $c }
    }
    error "no constraint $name"
}

# ---- held limits ----

test held_limits {each row held inside its limit by the margins of doc/sizing.md} -body {
    lmap name {driver_swing driver_rise driver_fall driver_duty_min driver_duty_max driver_current
               driver_stress pmos_stress droop positive_vgs} {
        format %.4g [dict get [constraint $name] held]
    }
} -result {9.65 4.25 4.25 48 52 212.5 5.25 4.75 15 4.75}

test held_margin_scaled {--margin 0 holds the limits themselves, 2 twice the margins} -body {
    set held {}
    foreach margin {0 2} {
        foreach c [::lissomdrive::size::constraints $config $margin] {
            if {[dict get $c name] in {driver_rise driver_duty_min pmos_stress}} {
                lappend held [format %.4g [dict get $c held]]
            }
        }
    }
    set held
} -result {5 46 5.25 3.5 50 4.25}

test excess_just_past {a figure just past its held limit has a positive excess, just inside a negative one} -body {
    set result {}
    foreach {name inside past} {
        driver_rise 4.249 4.251
        driver_swing 9.651 9.649
        driver_duty_min 48.01 47.99
        driver_duty_max 51.99 52.01
        driver_current 212.4 212.6
        pmos_stress 4.749 4.751
        droop 14.99 15.01
    } {
        set c [constraint $name]
        lappend result [expr {[::lissomdrive::size::excess $c $inside] < 0 && [::lissomdrive::size::excess $c $past] > 0}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test groups {each constraint moves with the size that helps it} -body {
    lmap name {driver_rise driver_fall driver_duty_min driver_duty_max driver_current pmos_stress droop} {
        dict get [constraint $name] group
    }
} -result {pmos nmos pmos nmos check pmos r1}

# ---- calibration ----

test calibration_read {the committed calibration: factors and offsets} -body {
    set calibration [::lissomdrive::size::read_calibration $calibration_path]
    list [lindex [dict get $calibration rise_ns] 0] [lindex [dict get $calibration duty_pct] 0]
} -result {factor offset}

test calibrate_applies {a factor multiplies, an offset adds; the stress rows follow the devices} -body {
    set figures {rise_ns 4.0 duty_pct 49.0 vgs_pmos_peak_v 5.0 vgs_nmos_peak_v 5.1 powerup_pmos_peak_v 4.0
                 vgs_peak_v 0 powerup_vgs_peak_v 0}
    set out [::lissomdrive::size::calibrate $figures {rise_ns {factor 1.1} duty_pct {offset -0.5}
        vgs_pmos_peak_v {factor 1.1}}]
    list [format %.3f [dict get $out rise_ns]] [format %.3f [dict get $out duty_pct]] \
        [format %.3f [dict get $out vgs_peak_v]] [format %.3f [dict get $out powerup_vgs_peak_v]]
} -result {4.400 48.500 5.500 5.100}

test calibrate_at_point {a point's own factor where the calibration has one, the nominal elsewhere} -body {
    set figures {rise_ns 4.0 vgs_pmos_peak_v 4.0 vgs_nmos_peak_v 5.0 powerup_pmos_peak_v 4.0}
    set calibration {rise_ns {factor 1.01 at {tt_27 1.01 sf_-20 1.04}}}
    lmap point {sf_-20 tt_27 ff_85 {}} {
        format %.2f [dict get [::lissomdrive::size::calibrate $figures $calibration $point] rise_ns]
    }
} -result {4.16 4.04 4.04 4.04}

test calibration_points_garbled {a point's factor that is not a number} -body {
    tool_error { ::lissomdrive::size::read_calibration [file join $cases garbled_point.tcl] }
} -match glob -result {calibration rise_ns in * at sf_-20 '1.0x' is not a number}

test calibration_missing {a calibration file that is not there} -body {
    tool_error { ::lissomdrive::size::read_calibration [file join $cases nofile.tcl] }
} -match glob -result {* is missing}

test calibration_garbled {an entry that is neither a factor nor an offset} -body {
    tool_error { ::lissomdrive::size::read_calibration [file join $cases garbled.tcl] }
} -match glob -result {calibration swing_vpp in * is not {factor F at {POINT F ...}} or {offset O at {...}}}

test calibration_short {a figure the search needs is absent} -body {
    tool_error { ::lissomdrive::size::read_calibration [file join $cases short.tcl] }
} -match glob -result {calibration file * has no fall_ns}

test calibration_broken {a file that does not load} -body {
    tool_error { ::lissomdrive::size::read_calibration [file join $cases broken.tcl] }
} -match glob -result {calibration file * does not load: *}

test calibration_no_run {a calibration whose first line names no run} -body {
    tool_error { ::lissomdrive::size::calibration_source [file join $cases no_run.tcl] }
} -match glob -result {* does not name the run it comes from on its first line}

test calibration_source {the committed calibration names its run without the report's path} -body {
    ::lissomdrive::size::calibration_source $calibration_path
} -match regexp -result {^the signoff run at commit [0-9a-f]{7}$}

# ---- the worst of a group, from figures already predicted ----

proc with_figures {a b} {
    set ::lissomdrive::size::state [dict create constraints [list [constraint driver_rise] [constraint driver_swing]] \
        memo {} seen {} candidates 0 predictions 0 \
        watch {driver_rise {p1 p2} driver_swing {p1}} workers {} calibration {}]
    set key [lsort -stride 2 -index 0 $::first_cut]
    dict set ::lissomdrive::size::state memo $key p1 [dict create rise_ns $a swing_vpp 9.9]
    dict set ::lissomdrive::size::state memo $key p2 [dict create rise_ns $b swing_vpp 9.9]
}

test group_worst_both_orders {the larger excess wins whichever point holds it} -body {
    with_figures 4.0 4.5
    set one [lrange [::lissomdrive::size::group_excess $first_cut pmos] 1 2]
    with_figures 4.5 4.0
    set two [lrange [::lissomdrive::size::group_excess $first_cut pmos] 1 2]
    list $one $two
} -result {{driver_rise p2} {driver_rise p1}}

test group_unsettled {a point that did not settle counts as past every limit} -body {
    with_figures 4.0 4.0
    set key [lsort -stride 2 -index 0 $first_cut]
    dict set ::lissomdrive::size::state memo $key p2 {}
    lindex [::lissomdrive::size::group_excess $first_cut pmos] 0
} -result 1e9

# ---- drawable sizes ----

test drawable_first_cut {the first cut is drawable} -body {
    ::lissomdrive::area::drawable $area $first_cut
} -result {}

test drawable_undrawn {every driver that ld_driver.tcl could not draw in make area is refused} -body {
    lmap entry [dict get $area undrawn] {
        lassign $entry cell sizes
        expr {[::lissomdrive::area::drawable $area [dict merge $first_cut $sizes]] ne ""}
    }
} -result {1 1 1}

test drawable_drawn {every driver make area drew is drawable} -body {
    set refused 0
    foreach entry [dict get $area drivers] {
        set sizes [dict merge $first_cut [lindex $entry 0]]
        if {[::lissomdrive::area::drawable $area $sizes] ne ""} { incr refused }
    }
    set refused
} -result 0

test drawable_just_past {R1 half a step shorter than the first drawable length at 4 fingers and C1 6 um} -body {
    set sizes [dict replace $first_cut c1_w 6.0 c1_l 6.0]
    list [::lissomdrive::area::drawable $area [dict replace $sizes r1_l 19.5]] \
         [::lissomdrive::area::drawable $area [dict replace $sizes r1_l 20.0]]
} -match glob -result {{the inverter's PG at 25.395 um misses *} {}}

# ---- drawn sizes ----

test pick_r1_least_area {R1 of at least 1 MOhm: drawable, at least the resistance, least area of its kind} -body {
    set ::lissomdrive::size::state [dict create area $area]
    set passive {xhigh_sheet_ohm 2568.0 xhigh_end_ohm -118.0}
    set sizes [::lissomdrive::size::pick_r1 $first_cut 1e6 $passive]
    set ohm [::lissomdrive::equations::resistor_ohm 2568.0 -118.0 0.35 [dict get $sizes r1_l] [dict get $sizes r1_n]]
    set shorter [dict replace $sizes r1_l [expr {[dict get $sizes r1_l] - 0.5}]]
    set ohm_shorter [::lissomdrive::equations::resistor_ohm 2568.0 -118.0 0.35 [dict get $shorter r1_l] [dict get $shorter r1_n]]
    list [::lissomdrive::area::drawable $area $sizes] [expr {$ohm >= 1e6}] \
        [expr {$ohm_shorter < 1e6 || [::lissomdrive::area::drawable $area $shorter] ne ""}]
} -result {{} 1 1}

test pick_mos_width {fingers of at least the width asked, on the 0.5 um grid} -body {
    set ::lissomdrive::size::state [dict create area $area]
    set sizes [::lissomdrive::size::pick_mos $first_cut p 27.3]
    set w [expr {[dict get $sizes mp_w] * [dict get $sizes mp_m]}]
    list [expr {$w >= 27.3}] [expr {fmod([dict get $sizes mp_w], 0.5) == 0}] [expr {[dict get $sizes mp_w] <= 10}]
} -result {1 1 1}

# ---- ordering ----

test better_both_orders {less area wins; equal area, less current} -body {
    list [::lissomdrive::size::better {1000 130} {1100 120}] [::lissomdrive::size::better {1100 120} {1000 130}] \
         [::lissomdrive::size::better {1000 120} {1000.01 130}] [::lissomdrive::size::better {1000.01 130} {1000 120}] \
         [::lissomdrive::size::better {1000 130} {}]
} -result {1 0 1 0 1}

# ---- the writer ----

proc written {path} {
    set figures [dict create p1 [dict create tau_us 0.30] p2 [dict create tau_us 0.41]]
    ::lissomdrive::size::write_sizes $path $::first_cut $figures \
        "lissomdrive size --fus 12e6 --vhv 10 --v5 5 --cload 1p --margin 1" \
        "the signoff run at commit 0000000" design/calibration.tcl design/area.tcl
}

test write_reads_back {the written file reads back as the sizes, with tau_max from the largest tau} -body {
    set path [file join $scratch sizes.tcl]
    written $path
    set back [::lissomdrive::read_sizes $path]
    set same 1
    dict for {key value} $first_cut {
        if {abs([dict get $back $key] - $value) > 1e-9} { set same 0 }
    }
    list $same [dict get $back tau_max_s] [glob -nocomplain -directory $scratch *partial*]
} -result {1 4.1e-7 {}}

test write_first_line {the first line names the generator and its inputs} -body {
    set path [file join $scratch sizes.tcl]
    written $path
    set channel [open $path]
    set first [gets $channel]
    close $channel
    set first
} -result {# design/sizes.tcl: generated by `lissomdrive size --fus 12e6 --vhv 10 --v5 5 --cload 1p --margin 1` from design/calibration.tcl (the signoff run at commit 0000000) and design/area.tcl; do not edit.}

test write_no_folder {a sizes file in a folder that is not there fails, and writes nothing} -body {
    list [tool_error { written [file join $scratch nofolder sizes.tcl] }] [file exists [file join $scratch nofolder]]
} -match glob -result {{folder * of the sizes file is missing} 0}

test write_over_folder {a folder where the file goes fails, and leaves no partial file} -body {
    file mkdir [file join $scratch taken.tcl]
    list [tool_error { written [file join $scratch taken.tcl] }] [glob -nocomplain -directory $scratch *partial*]
} -match glob -result {{cannot write *} {}}

cleanupTests
