# Choosing worst points, judging limits and tolerances, and the planted faults' sizes.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set rise {name driver_rise max 5}
set swing {name driver_swing min 9.5}
set duty {name driver_duty min 46 max 54}

# ---- worst and greatest, with unequal values in both orders ----

test worst_max {the greatest value of a lone max} -body {
    list [::lissomdrive::predict::worst $rise {a 3.0 b 4.0}] [::lissomdrive::predict::worst $rise {a 4.0 b 3.0}]
} -result {{b 4.0} {a 4.0}}

test worst_min {the least value of a lone min} -body {
    list [::lissomdrive::predict::worst $swing {a 9.8 b 10.0}] [::lissomdrive::predict::worst $swing {a 10.0 b 9.8}]
} -result {{a 9.8} {b 9.8}}

test worst_band {the value nearest an edge of a band} -body {
    # 48 is 2 points from 46, 53 is 1 point from 54
    list [::lissomdrive::predict::worst $duty {a 48 b 53}] [::lissomdrive::predict::worst $duty {a 53 b 48}]
} -result {{b 53} {a 53}}

test worst_band_outside {a value outside the band beats one inside} -body {
    list [::lissomdrive::predict::worst $duty {a 45.9 b 53.9}] [::lissomdrive::predict::worst $duty {a 53.9 b 45.9}]
} -result {{a 45.9} {b 45.9}}

test worst_empty {no value to judge} -body {
    tool_error { ::lissomdrive::predict::worst $rise {} }
} -result {row driver_rise has no value}

test worst_no_limit {a row without a limit} -body {
    tool_error { ::lissomdrive::predict::worst {name odd} {a 1} }
} -result {row odd has no limit}

test greatest {both orders} -body {
    list [::lissomdrive::predict::greatest {a 0.30 b 0.41}] [::lissomdrive::predict::greatest {a 0.41 b 0.30}]
} -result {{b 0.41} {a 0.41}}

# ---- limits, just past each ----

test meets_max {5 ns meets, 5.0001 ns does not} -body {
    list [::lissomdrive::predict::meets $rise 5.0] [::lissomdrive::predict::meets $rise 5.0001]
} -result {1 0}

test meets_min {9.5 V meets, 9.4999 V does not} -body {
    list [::lissomdrive::predict::meets $swing 9.5] [::lissomdrive::predict::meets $swing 9.4999]
} -result {1 0}

test meets_band {46 and 54 meet, just past either does not} -body {
    lmap value {46 54 45.999 54.001} { ::lissomdrive::predict::meets $duty $value }
} -result {1 1 0 0}

# ---- the reference's 5 % ----

test reference_limit {inside 5 % passes, just past fails} -body {
    lmap ratio {1.0499 0.9501 1.0501 0.9499} {
        expr {[catch { ::lissomdrive::reference::check $ratio }] ? "fails" : "passes"}
    }
} -result {passes passes fails fails}

# ---- compare's departures and tolerances ----

namespace eval ::lissomdrive::compare { namespace export * }
namespace import ::lissomdrive::compare::as_compared ::lissomdrive::compare::apart ::lissomdrive::compare::within

test compare_duty_sense {a swapped skew is caught as a departure (DR-16)} -body {
    # predicted 51.66 % (skew's sign swapped) against 48.70 %: +1.66 against -1.30 points,
    # 2.96 apart, where a relative compare would say 6 %
    set p [as_compared from_50 51.66 10 5]
    set e [as_compared from_50 48.70 10 5]
    list [format %.2f [apart from_50 $p $e]] [within from_50 0.5 [apart from_50 $p $e]]
} -result {-2.96 0}

test compare_factor_two {twice the rise is far outside 10 %} -body {
    list [apart relative 2.6 5.2] [within relative 0.10 [apart relative 2.6 5.2]]
} -result {1.0 0}

test compare_relative_limit {10 % meets, just past does not} -body {
    list [within relative 0.10 [apart relative 1.0 1.0999]] [within relative 0.10 [apart relative 1.0 1.1001]] \
        [within relative 0.10 [apart relative 1.0 0.8999]]
} -result {1 0 0}

test compare_departure_limit {0.5 points meets, just past does not} -body {
    list [within from_50 0.5 0.4999] [within from_50 0.5 0.5001] [within from_50 0.5 -0.5001]
} -result {1 0 0}

test compare_swing {VHV - swing, with its sign} -body {
    # OUT overshooting its rails gives a negative departure
    list [as_compared from_vhv 10.056 10 5] [as_compared from_vhv 9.4 10 5]
} -match glob -result {-0.05599* 0.5999*}

test compare_nmos {the NMOS stress as V5's overshoot} -body {
    format %.3f [as_compared from_v5 5.06 10 5]
} -result 0.060

test compare_where {signoff's point names} -body {
    set point [::lissomdrive::compare::parse_where "tt fus=12000000.0 temp=-20"]
    list [dict get $point name] [dict get $point folder]
} -result {tt_-20 tt_fus_12000000.0_temp_-20}

test compare_where_garbled {an unparsed point stops compare} -body {
    tool_error { ::lissomdrive::compare::parse_where "tt fus=12x temp=27" }
} -result {unparsed point 'tt fus=12x temp=27'}

test compare_calibration {a factor for relative kinds, an offset for departures} -body {
    set comparison [dict create]
    foreach {kind name source mode tolerance words} $::lissomdrive::compare::kinds {
        set gap [expr {$mode eq "relative" ? 0.05 : -0.2}]
        dict set comparison $kind tt_27 [dict create apart $gap]
    }
    set calibration [::lissomdrive::compare::calibration $comparison]
    list [dict get $calibration rise_ns] [dict get $calibration duty_pct]
} -result {{factor 1.0500 at {tt_27 1.0500}} {offset -0.2000 at {tt_27 -0.2000}}}

test compare_calibration_points {each point's own factor beside the nominal one} -body {
    set comparison [dict create]
    foreach {kind name source mode tolerance words} $::lissomdrive::compare::kinds {
        dict set comparison $kind tt_27 [dict create apart 0.01]
        dict set comparison $kind sf_-20 [dict create apart 0.04]
    }
    dict get [::lissomdrive::compare::calibration $comparison] rise_ns
} -result {factor 1.0100 at {tt_27 1.0100 sf_-20 1.0400}}

# ---- planted faults as the layout would draw them ----

set sizes {mp_w 10.0 mp_m 4 c1_w 12.0 c1_l 12.0 mn_w 4.0}

test fault_c1 {a quarter of C1's area} -body {
    set faulted [::lissomdrive::predict::apply_fault $sizes c1_quarter]
    list [dict get $faulted c1_w] [dict get $faulted c1_l]
} -result {6.0 6.0}

test fault_pmos {half the PMOS's fingers, or half the finger width when odd} -body {
    set even [::lissomdrive::predict::apply_fault $sizes pmos_half_width]
    set odd [::lissomdrive::predict::apply_fault [dict replace $sizes mp_m 3] pmos_half_width]
    list [dict get $even mp_m] [dict get $even mp_w] [dict get $odd mp_m] [dict get $odd mp_w]
} -result {2 10.0 3 5.0}

test fault_unknown {a fault that is not planted} -body {
    tool_error { ::lissomdrive::predict::apply_fault $sizes c1_half }
} -result {unknown fault 'c1_half' (faults: c1_quarter, pmos_half_width, r1_to_5v)}

# ---- drawn area beside the area table ----

set area_table [::lissomdrive::area::read_table [file join $test_root design area.tcl]]
set first_cut [::lissomdrive::read_sizes [file join $test_root tests cases first_cut_sizes.tcl]]
set first_cut_areas [::lissomdrive::area::cells $area_table $first_cut]

proc drawn_report {scale} {
    set figures {}
    foreach cell {ld_hv_inverter ld_rc_shifter ld_ls5 ld_driver} {
        dict set figures $cell.area_um2 [expr {$scale * [dict get $::first_cut_areas $cell area_um2]}]
    }
    return [dict create figures $figures]
}

test area_within {drawn 0.9 % over the table is within 1 %, 1.1 % over and under is not} -body {
    lmap scale {1.009 1.011 0.989} {
        dict get [::lissomdrive::compare::areas [drawn_report $scale] $area_table $first_cut] ld_driver within
    }
} -result {1 0 0}

test area_missing {a report without a cell's area fails} -body {
    set report [drawn_report 1.0]
    dict unset report figures ld_ls5.area_um2
    tool_error { ::lissomdrive::compare::areas $report $area_table $first_cut }
} -result {the report has no figure ld_ls5.area_um2}

test area_garbled {a cell's area that is not a number fails} -body {
    set report [drawn_report 1.0]
    dict set report figures ld_driver.area_um2 12x
    tool_error { ::lissomdrive::compare::areas $report $area_table $first_cut }
} -result {the report's ld_driver.area_um2 '12x' is not a number}

test area_first_cut_worked {the first cut's ld_driver from its drawn sides, 33.82 um by 36.075 um} -body {
    format %.1f [dict get $first_cut_areas ld_driver area_um2]
} -result 1220.1

cleanupTests
