# Every driver row's figure at each locked point, by the equations, for a set of sizes or
# for one of the planted faults. The settled pg cycle and the OUT waveform are solved
# together; k, tau and ld_ls5's load depend on each other and are iterated to a fixed point.

namespace eval ::lissomdrive::predict {
    namespace path ::lissomdrive::equations

    # Wiring capacitance of ld_driver (F), from Magic's extraction of the layout of
    # design/sizes.tcl (signoff run at commit 645d549, build/signoff/channel/netlists/ld_driver.spice).
    # These are estimates for other sizes until the search fits them to what Magic draws.
    variable wiring {
        pg_clk5 14.3e-15
        pg_ground 9.3e-15
        pg_out 2.1e-15
        out_ground 14.5e-15
        clk5_ground 13.6e-15
    }

    # the specification's power-up ramp of VHV
    variable ramp_s 10e-6

    variable faults {c1_quarter pmos_half_width r1_to_5v}

    # driver rows: the bench figure each predicts
    variable rows {
        driver_swing swing_vpp
        driver_rise rise_ns
        driver_fall fall_ns
        driver_duty duty_pct
        driver_current ihv_avg_ua
        driver_stress vgs_peak_v
        driver_stress_powerup powerup_vgs_peak_v
    }
}

# Sizes with a fault planted, as the layout would draw it: C1's sides halved (a quarter of
# its area), the PMOS's fingers halved in number (or in width if odd), or R1 on V5.
proc ::lissomdrive::predict::apply_fault {sizes fault} {
    variable faults
    switch -- $fault {
        "" - r1_to_5v { }
        c1_quarter {
            dict set sizes c1_w [expr {[dict get $sizes c1_w] / 2.0}]
            dict set sizes c1_l [expr {[dict get $sizes c1_l] / 2.0}]
        }
        pmos_half_width {
            set m [dict get $sizes mp_m]
            if {int($m) % 2 == 0} {
                dict set sizes mp_m [expr {$m / 2}]
            } else {
                dict set sizes mp_w [expr {[dict get $sizes mp_w] / 2.0}]
            }
        }
        default { ::lissomdrive::fail "unknown fault '$fault' (faults: [join $faults {, }])" }
    }
    return $sizes
}

# All figures at one point. inputs: fus vhv v5 cload (SI units) and fault.
proc ::lissomdrive::predict::point {table sizes inputs} {
    variable wiring
    variable ramp_s

    set fault [dict get $inputs fault]
    set sizes [apply_fault $sizes $fault]
    set fus [dict get $inputs fus]
    set vhv [dict get $inputs vhv]
    set v5 [dict get $inputs v5]
    set cload [dict get $inputs cload]
    set vr1 [expr {$fault eq "r1_to_5v" ? $v5 : $vhv}]
    set period [expr {1.0 / $fus}]

    # devices
    foreach {device prefix} {pmos mp nmos mn} {
        set reference [dict get $table reference $device]
        if {abs([dict get $sizes ${prefix}_l] - [dict get $reference l]) > 1e-9} {
            ::lissomdrive::fail "${prefix}_l is [dict get $sizes ${prefix}_l] um; the tables hold L = [dict get $reference l] um"
        }
    }
    set wp [expr {[dict get $sizes mp_w] * [dict get $sizes mp_m]}]
    set wn [expr {[dict get $sizes mn_w] * [dict get $sizes mn_m]}]
    set w [dict create p $wp n $wn]
    set passive [dict get $table passive]
    set c1_drawn [mim_capacitance_f [dict get $passive mim_area_f_per_um2] \
        [dict get $passive mim_perimeter_f_per_um] [dict get $sizes c1_w] [dict get $sizes c1_l]]
    set c1 [expr {$c1_drawn + [dict get $wiring pg_clk5]}]
    set r1 [resistor_ohm [dict get $passive xhigh_sheet_ohm] [dict get $passive xhigh_end_ohm] \
        [dict get $sizes r1_w] [dict get $sizes r1_l] [dict get $sizes r1_n]]
    set cp [dict get $wiring pg_ground]
    set cpo [dict get $wiring pg_out]

    # OUT's own capacitance: drain junctions over the swing, wiring, the load
    set cdb 0.0
    foreach {device width} [list pmos $wp nmos $wn] {
        set q [dict get $table ${device}_drain_charge]
        set q0 [interpolate [dict get $q x] [dict get $q q] 0.0]
        set q1 [interpolate [dict get $q x] [dict get $q q] $vhv]
        set cdb [expr {$cdb + $width * abs($q1 - $q0) / $vhv}]
    }
    set cout [expr {$cload + $cdb + [dict get $wiring out_ground]}]

    # NMOS gate over its swing, with OUT falling (its Miller charge)
    set ncharge [dict get $table nmos_gate_charge]
    set cgn [expr {$wn * abs([lookup $ncharge $v5 0.0] - [lookup $ncharge 0.0 $vhv]) / $v5}]

    # k, tau and ld_ls5's load to a fixed point for OUT's levels; then OUT is solved and its
    # levels move to those it reaches. A weak PMOS that stops short of VHV makes the levels
    # swing from round to round, so a step that reverses is halved.
    set charge [dict get $table pmos_gate_charge]
    set ls5 [dict get $table ls5]
    set loads [dict get $ls5 loads]
    set k 0.8
    set tau [time_constant_s $r1 $c1 [expr {0.2 * $c1}] [expr {$cp + $cpo}]]
    set out_low 0.0
    set out_high $vhv
    set damping 1.0
    set last_move {0.0 0.0}
    for {set round 0} {$round < 40} {incr round} {
        for {set i 0} {$i < 8} {incr i} {
            set cclk5 [expr {$cgn + $c1_drawn * (1.0 - $k) + [dict get $wiring clk5_ground]}]
            foreach name {rise_delay_s fall_delay_s rise_time_s fall_time_s overshoot_v undershoot_v} {
                set ls($name) [interpolate $loads [dict get $ls5 $name] $cclk5]
            }
            set low [expr {$period / 2.0 + $ls(rise_delay_s) - $ls(fall_delay_s)}]
            set high [expr {$period - $low}]
            set pg [pg_cycle $charge $wp $c1 $cp $cpo $v5 $vhv $vr1 $tau $low $high $out_low $out_high]
            set x0 [dict get $pg x0]
            set x2 [dict get $pg x2]
            set cgeff [gate_capacitance_f $charge $wp $x0 [expr {$vhv - $out_low}] $x2 [expr {$vhv - $out_high}]]
            set k_new [expr {($x2 - $x0) / $v5}]
            set tau_new [time_constant_s $r1 $c1 $cgeff [expr {$cp + $cpo}]]
            set done [expr {abs($k_new - $k) < 1e-5 && abs($tau_new - $tau) < 1e-3 * $tau}]
            set k $k_new
            set tau $tau_new
            if {$done} { break }
        }
        # clk5's 10-90 % time is 80 % of its linear edge
        set out [out_cycle $table $w $pg $v5 $vhv $tau $low $high $cout \
            [expr {$ls(fall_time_s) / 0.8}] [expr {$ls(rise_time_s) / 0.8}] $out_low $out_high]
        set move [list [expr {[dict get $out out_low] - $out_low}] [expr {[dict get $out out_high] - $out_high}]]
        if {max(abs([lindex $move 0]), abs([lindex $move 1])) < 2e-3} { break }
        foreach now $move last $last_move {
            if {$now * $last < 0} { set damping [expr {$damping / 2.0}]; break }
        }
        set out_low [expr {$out_low + $damping * [lindex $move 0]}]
        set out_high [expr {$out_high + $damping * [lindex $move 1]}]
        set last_move $move
    }
    if {$round == 40} { ::lissomdrive::fail "OUT's levels did not settle in 40 rounds" }

    # delays through ld_ls5 and the driver, CLK's edge to OUT at VHV / 2
    set plh [expr {$ls(fall_delay_s) + [ifnone [dict get $out rise_mid_s] [expr {$period / 2.0}]]}]
    set phl [expr {$ls(rise_delay_s) + [ifnone [dict get $out fall_mid_s] [expr {$period / 2.0}]]}]

    # the first edge from rest: pg at V_R1, OUT at its low level, clk5 falling to its undershoot
    set voff [dict get $pg voff]
    set dclk [expr {-($v5 + $ls(undershoot_v))}]
    set sd_low [expr {$vhv - $out_low}]
    set first_x1 [edge_vsg_v $charge $wp $c1 $cp $cpo $voff $sd_low $sd_low $dclk 0.0]
    set first_x2 [edge_vsg_v $charge $wp $c1 $cp $cpo $voff $sd_low [expr {$vhv - $out_high}] $dclk \
        [expr {$out_high - $out_low}]]
    set k_edge [expr {($first_x1 - $voff) / ($v5 + $ls(undershoot_v))}]
    set first [first_edge_vsg_v $table $w $voff $first_x1 $first_x2 $v5 $vhv $tau $cout \
        [expr {$ls(fall_time_s) / 0.8}] $out_low $out_high 20e-9]

    set pmos_peak [stress_peak_v $first [dict get $out vsg_max] [dict get $out vsg_min]]
    set nmos_peak [vgs_nmos_peak_v $v5 $ls(overshoot_v)]
    set powerup [vsg_powerup_v $k $vhv $tau $ramp_s]
    set a [decay_ratio $low $tau]
    return [dict create \
        swing_vpp [dict get $out swing_v] \
        rise_ns [expr {1e9 * [dict get $out rise_s]}] \
        fall_ns [expr {1e9 * [dict get $out fall_s]}] \
        duty_pct [expr {100.0 * [dict get $out high_fraction]}] \
        ihv_avg_ua [expr {1e6 * [supply_current_a [dict get $out charge_c] $fus]}] \
        vgs_peak_v [stress_peak_v $pmos_peak $nmos_peak] \
        vgs_pmos_peak_v $pmos_peak \
        vgs_nmos_peak_v $nmos_peak \
        powerup_vgs_peak_v [stress_peak_v $nmos_peak $first $powerup] \
        powerup_pmos_peak_v [stress_peak_v $first $powerup] \
        vgs_vhv_up_v $powerup \
        vgd_peak_v [dict get $out pg_out_max] \
        vgs_pos_peak_v [expr {-[dict get $out vsg_min]}] \
        vc1_peak_v [dict get $out pg_clk5_max] \
        k_ratio $k \
        k_edge $k_edge \
        vsg_on_v $x2 \
        vsg_on_peak_v [dict get $out vsg_max] \
        first_vsg_v $first \
        vsg_on_eq_v [vsg_on_v $k $v5 $a $vhv $vr1] \
        vgs_pos_eq_v [vgs_pos_peak_v $k $v5 $a $vhv $vr1] \
        first_vsg_eq_v [vsg_first_peak_v $k_edge $v5 $ls(undershoot_v) $vhv $vr1] \
        duty_eq_pct [duty_pct $phl $plh $period] \
        tau_us [expr {1e6 * $tau}] \
        droop_pct [expr {100.0 * [droop_ratio $low $tau]}] \
        fc_khz [expr {1e-3 * [corner_frequency_hz $r1 $c1_drawn]}] \
        c1_ff [expr {1e15 * $c1_drawn}] \
        r1_kohm [expr {1e-3 * $r1}] \
        cg_eff_ff [expr {1e15 * $cgeff}] \
        cout_ff [expr {1e15 * $cout}] \
        ls_rise_delay_ns [expr {1e9 * $ls(rise_delay_s)}] \
        ls_fall_delay_ns [expr {1e9 * $ls(fall_delay_s)}] \
        out_rise_delay_ns [expr {1e9 * $plh}] \
        out_fall_delay_ns [expr {1e9 * $phl}] \
        out_low_v [dict get $out out_low] \
        out_high_v [dict get $out out_high] \
        crowbar_dc_ua [expr {1e6 * [lindex [crowbar_dc_a [dict get $table pmos] [dict get $table nmos] \
            $wp $wn [dict get $pg x0] $v5 $vhv] 0]}] \
        cycles [dict get $out cycles]]
}

proc ::lissomdrive::predict::ifnone {value default} {
    return [expr {$value eq "" ? $default : $value}]
}

# The worst of a row's values over its points: the least for a lone min, the greatest for
# a lone max, the furthest outside (or nearest the edge of) a band. Returns {point value}.
proc ::lissomdrive::predict::worst {row values} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {!$has_min && !$has_max} { ::lissomdrive::fail "row [dict get $row name] has no limit" }
    set best ""
    dict for {point value} $values {
        if {$has_min && $has_max} {
            set score [expr {max([dict get $row min] - $value, $value - [dict get $row max])}]
        } elseif {$has_min} {
            set score [expr {[dict get $row min] - $value}]
        } else {
            set score [expr {$value - [dict get $row max]}]
        }
        if {$best eq "" || $score > $best} {
            set best $score
            set worst [list $point $value]
        }
    }
    if {$best eq ""} { ::lissomdrive::fail "row [dict get $row name] has no value" }
    return $worst
}

# The greatest value and its point. Returns {point value}.
proc ::lissomdrive::predict::greatest {values} {
    set best ""
    dict for {point value} $values {
        if {$best eq "" || $value > $best} {
            set best $value
            set where $point
        }
    }
    if {$best eq ""} { ::lissomdrive::fail "no value to take the greatest of" }
    return [list $where $best]
}

proc ::lissomdrive::predict::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} { return 0 }
    if {[dict exists $row max] && $value > [dict get $row max]} { return 0 }
    return 1
}

# Figures at every point: a dict point -> figures; the point's name is corner_temp.
proc ::lissomdrive::predict::all {tables sizes inputs} {
    set result {}
    dict for {name table} $tables {
        dict set result $name [point $table $sizes $inputs]
    }
    return $result
}
