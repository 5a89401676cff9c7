# The driver's equations (architecture section 2, as fixed by DR-14, DR-17 and DR-18), one
# proc each with its unit in its name. Device behaviour comes from the ngspice tables of
# devices.tcl: currents per um over (gate, drain) and the gate's charge per um over
# (gate, drain). PMOS voltages are V_sg and V_sd, so both devices read "on" as positive.

package require math::calculus

namespace eval ::lissomdrive::equations {
    variable pi 3.14159265358979

    # OUT's change per integration step (V) and the longest step (s)
    variable step_v 0.05
    variable step_max_s 200e-12
}

# ---- tables ----

# Bilinear lookup in {x grid y grid z rows}, both grids uniform; clamped at the edges.
proc ::lissomdrive::equations::lookup {table x y} {
    set xs [dict get $table x]
    set ys [dict get $table y]
    set nx [llength $xs]
    set ny [llength $ys]
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set fx [expr {($x - $x0) / ([lindex $xs 1] - $x0)}]
    set fy [expr {($y - $y0) / ([lindex $ys 1] - $y0)}]
    set fx [expr {min(max($fx, 0.0), $nx - 1.000001)}]
    set fy [expr {min(max($fy, 0.0), $ny - 1.000001)}]
    set i [expr {int($fx)}]
    set j [expr {int($fy)}]
    set u [expr {$fx - $i}]
    set v [expr {$fy - $j}]
    set z [dict get $table z]
    set row0 [lindex $z $i]
    set row1 [lindex $z [expr {$i + 1}]]
    set j1 [expr {$j + 1}]
    return [expr {(1 - $u) * ((1 - $v) * [lindex $row0 $j] + $v * [lindex $row0 $j1])
        + $u * ((1 - $v) * [lindex $row1 $j] + $v * [lindex $row1 $j1])}]
}

# Linear interpolation over a list, extended linearly past its ends, for ld_ls5's figures
# over its load.
proc ::lissomdrive::equations::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        set i 0
    } elseif {$x >= [lindex $xs end]} {
        set i [expr {[llength $xs] - 2}]
    } else {
        set i 0
        while {[lindex $xs [expr {$i + 1}]] < $x} { incr i }
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# ---- passives ----

proc ::lissomdrive::equations::mim_capacitance_f {area_f_per_um2 perimeter_f_per_um w_um l_um} {
    return [expr {$area_f_per_um2 * $w_um * $l_um + $perimeter_f_per_um * 2.0 * ($w_um + $l_um)}]
}

proc ::lissomdrive::equations::resistor_ohm {sheet_ohm end_ohm w_um l_um segments} {
    return [expr {$segments * ($sheet_ohm * $l_um / $w_um + 2.0 * $end_ohm)}]
}

# The square MIM's side that gives $c_f: a s^2 + 4 p s = C.
proc ::lissomdrive::equations::mim_side_um {area_f_per_um2 perimeter_f_per_um c_f} {
    set a $area_f_per_um2
    set p $perimeter_f_per_um
    return [expr {(-4.0 * $p + sqrt(16.0 * $p * $p + 4.0 * $a * $c_f)) / (2.0 * $a)}]
}

# One segment's length that gives $r_ohm.
proc ::lissomdrive::equations::resistor_length_um {sheet_ohm end_ohm w_um r_ohm} {
    return [expr {($r_ohm - 2.0 * $end_ohm) * $w_um / $sheet_ohm}]
}

proc ::lissomdrive::equations::corner_frequency_hz {r_ohm c_f} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * $r_ohm * $c_f)}]
}

# ---- the RC high-pass level shifter ----

proc ::lissomdrive::equations::coupling_ratio {c1_f cg_f cp_f} {
    return [expr {$c1_f / ($c1_f + $cg_f + $cp_f)}]
}

proc ::lissomdrive::equations::time_constant_s {r1_ohm c1_f cg_f cp_f} {
    return [expr {$r1_ohm * ($c1_f + $cg_f + $cp_f)}]
}

# a = exp(-T / (2 tau)) for a half period T / 2
proc ::lissomdrive::equations::decay_ratio {half_period_s tau_s} {
    return [expr {exp(-$half_period_s / $tau_s)}]
}

proc ::lissomdrive::equations::droop_ratio {half_period_s tau_s} {
    return [expr {1.0 - exp(-$half_period_s / $tau_s)}]
}

# Settled PMOS drive at the edge, pg's mean at the rail R1 returns to (DR-18):
# V_sg,on = (VHV - V_R1) + k V5 / (1 + a)
proc ::lissomdrive::equations::vsg_on_v {k v5_v a vhv_v vr1_v} {
    return [expr {($vhv_v - $vr1_v) + $k * $v5_v / (1.0 + $a)}]
}

# PMOS positive Vgs peak just after clk5 rises (DR-14): k V5 / (1 + a) - (VHV - V_R1)
proc ::lissomdrive::equations::vgs_pos_peak_v {k v5_v a vhv_v vr1_v} {
    return [expr {$k * $v5_v / (1.0 + $a) - ($vhv_v - $vr1_v)}]
}

# PMOS stress on the first edge from rest: (VHV - V_R1) + k_edge (V5 + clk5's undershoot)
proc ::lissomdrive::equations::vsg_first_peak_v {k_edge v5_v undershoot_v vhv_v vr1_v} {
    return [expr {($vhv_v - $vr1_v) + $k_edge * ($v5_v + $undershoot_v)}]
}

# PMOS stress while VHV ramps up in t_r with clk5 parked: k VHV (tau / t_r)(1 - exp(-t_r / tau))
proc ::lissomdrive::equations::vsg_powerup_v {k vhv_v tau_s ramp_s} {
    return [expr {$k * $vhv_v * ($tau_s / $ramp_s) * (1.0 - exp(-$ramp_s / $tau_s))}]
}

proc ::lissomdrive::equations::vgs_nmos_peak_v {v5_v overshoot_v} {
    return [expr {$v5_v + $overshoot_v}]
}

# A stress row's figure: the greatest |Vgs| of the figures given, of either device.
proc ::lissomdrive::equations::stress_peak_v {args} {
    set peak ""
    foreach value $args {
        if {$peak eq "" || abs($value) > $peak} { set peak [expr {abs($value)}] }
    }
    if {$peak eq ""} { ::lissomdrive::fail "no stress figure to take the peak of" }
    return $peak
}

# D = 50 % + (t_pHL - t_pLH) / T
proc ::lissomdrive::equations::duty_pct {t_phl_s t_plh_s period_s} {
    return [expr {50.0 + 100.0 * ($t_phl_s - $t_plh_s) / $period_s}]
}

# I_HV = f_US x the charge that VHV gives in one cycle
proc ::lissomdrive::equations::supply_current_a {charge_c frequency_hz} {
    return [expr {$charge_c * $frequency_hz}]
}

# ---- charge at pg ----

# pg's node charge is conserved across an edge (R1 is too slow to act in it):
#   (C1 + Cp + Cpo)(x - x0) + C1 (clk1 - clk0) + Cpo (out1 - out0) - W [Qg(x, sd1) - Qg(x0, sd0)] = 0
# for the PMOS's V_sg going from x0 to x, its V_sd from sd0 to sd1, clk5 from clk0 to clk1 and
# OUT from out0 to out1. Qg is the gate's charge per um (devices.tcl), falling with V_sg, so
# the left side rises with x and one bisection finds it.
proc ::lissomdrive::equations::edge_vsg_v {charge w_um c1_f cp_f cpo_f x0 sd0 sd1 dclk dout} {
    set ctotal [expr {$c1_f + $cp_f + $cpo_f}]
    set q0 [expr {$w_um * [lookup $charge $x0 $sd0]}]
    set constant [expr {$c1_f * $dclk + $cpo_f * $dout}]
    set lo [expr {$x0 - 30.0}]
    set hi [expr {$x0 + 30.0}]
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {0.5 * ($lo + $hi)}]
        set f [expr {$ctotal * ($x - $x0) + $constant - ($w_um * [lookup $charge $x $sd1] - $q0)}]
        if {$f > 0} { set hi $x } else { set lo $x }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# The gate's charge for a V_sg step, as a capacitance (F): W |dQg| / |dx|
proc ::lissomdrive::equations::gate_capacitance_f {charge w_um x0 sd0 x1 sd1} {
    if {abs($x1 - $x0) < 1e-9} { return 0.0 }
    return [expr {$w_um * abs([lookup $charge $x1 $sd1] - [lookup $charge $x0 $sd0]) / abs($x1 - $x0)}]
}

# Settled cycle of pg. Before clk5 falls V_sg = voff + w1; the fall (with OUT rising from
# out_low to out_high) and the rise (OUT falling back) each step V_sg by charge, and
# between edges V_sg decays to voff = VHV - V_R1 with tau. Returns the V_sg levels:
#   x0 before the fall, x1 just after it, x2 once OUT has risen, xl at the low half's end;
#   y1 just after the rise, y2 once OUT has fallen, and the decay ratios.
proc ::lissomdrive::equations::pg_cycle {charge w_um c1_f cp_f cpo_f v5_v vhv_v vr1_v
        tau_s low_s high_s out_low out_high} {
    set voff [expr {$vhv_v - $vr1_v}]
    set al [expr {exp(-$low_s / $tau_s)}]
    set ah [expr {exp(-$high_s / $tau_s)}]
    set swing [expr {$out_high - $out_low}]
    set sd_low [expr {$vhv_v - $out_low}]
    set sd_high [expr {$vhv_v - $out_high}]
    set w1 0.0
    set history {}
    for {set i 0} {$i < 200} {incr i} {
        set x0 [expr {$voff + $w1}]
        set x2 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $x0 $sd_low $sd_high [expr {-$v5_v}] $swing]
        set xl [expr {$voff + ($x2 - $voff) * $al}]
        set y2 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $xl $sd_high $sd_low $v5_v [expr {-$swing}]]
        set next [expr {($y2 - $voff) * $ah}]
        # the map contracts by a_l a_h only, near 1 for a long tau: every third step jumps
        # to the limit of the last three (Aitken's extrapolation)
        if {abs($next - $w1) < 1e-7} { set w1 $next; break }
        lappend history $next
        if {[llength $history] == 3} {
            lassign $history a b c
            set bend [expr {($c - $b) - ($b - $a)}]
            if {abs($bend) > 1e-15} { set next [expr {$c - ($c - $b) * ($c - $b) / $bend}] }
            set history {}
        }
        set w1 $next
    }
    if {$i == 200} { ::lissomdrive::fail "pg's settled cycle did not converge" }
    set x0 [expr {$voff + $w1}]
    set x1 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $x0 $sd_low $sd_low [expr {-$v5_v}] 0.0]
    set x2 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $x0 $sd_low $sd_high [expr {-$v5_v}] $swing]
    set xl [expr {$voff + ($x2 - $voff) * $al}]
    set y1 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $xl $sd_high $sd_high $v5_v 0.0]
    set y2 [edge_vsg_v $charge $w_um $c1_f $cp_f $cpo_f $xl $sd_high $sd_low $v5_v [expr {-$swing}]]
    return [dict create voff $voff x0 $x0 x1 $x1 x2 $x2 xl $xl y1 $y1 y2 $y2 al $al ah $ah]
}

# ---- OUT over the half periods ----

# The derivative of OUT for math::calculus::rungeKuttaStep; the half's context is in $ode.
proc ::lissomdrive::equations::out_slope {t state} {
    variable ode
    dict with ode {}
    set out [lindex $state 0]
    # clk5's linear edge, centred on t = 0, and the fraction of it done
    set done [expr {min(max(0.5 + $t / $edge_s, 0.0), 1.0)}]
    set clk5 [expr {$rising ? $v5_v * $done : $v5_v * (1.0 - $done)}]
    # the Miller fraction: how much of the gate's drain charge OUT has moved so far
    set miller [expr {($wp_um * [lookup $charge $vmiller [expr {$vhv_v - $out}]] - $qm0) / $qm_span}]
    set miller [expr {min(max($miller, 0.0), 1.0)}]
    set vsg [expr {$voff + ($w_start + $step_edge * $done + $step_miller * $miller)
        * exp(-max($t, 0.0) / $tau_s)}]
    set ip [expr {$wp_um * [lookup $pmos $vsg [expr {$vhv_v - $out}]]}]
    set in [expr {$wn_um * [lookup $nmos $clk5 $out]}]
    variable nodes [list $vsg $clk5]
    return [list [expr {($ip - $in) / $cout_f}] $ip]
}

# Integrates OUT (and VHV's charge) over one half period from $out0. The edge at t = 0
# moves V_sg by step_edge (clk5's ramp) and step_miller (as OUT crosses). Returns OUT's
# samples, the charge and the extremes of the PMOS's V_sg, of pg - OUT and of pg - clk5
# (as VHV - V_sg - node). The step keeps OUT's change near step_v, from 1 ps to step_max_s.
proc ::lissomdrive::equations::half_period {context out0 length_s} {
    variable ode $context
    variable nodes
    variable step_v
    variable step_max_s
    set vhv [dict get $context vhv_v]
    set edge [dict get $context edge_s]
    set t [expr {-0.5 * $edge}]
    set end [expr {$length_s - 0.5 * $edge}]
    set state [list $out0 0.0]
    set times [list $t]
    set outs [list $out0]
    set vsg_max -1e9
    set vsg_min 1e9
    set pg_out_max -1e9
    set pg_clk5_max -1e9
    while {$t < $end - 1e-15} {
        lassign [out_slope $t $state] slope
        lassign $nodes vsg clk5
        set out [lindex $state 0]
        set vsg_max [expr {max($vsg_max, $vsg)}]
        set vsg_min [expr {min($vsg_min, $vsg)}]
        set pg_out_max [expr {max($pg_out_max, $vhv - $vsg - $out)}]
        set pg_clk5_max [expr {max($pg_clk5_max, abs($vhv - $vsg - $clk5))}]
        set h [expr {abs($slope) > 0 ? $step_v / abs($slope) : $step_max_s}]
        set h [expr {min(max($h, 1e-12), $step_max_s)}]
        if {$t < 0.5 * $edge} { set h [expr {min($h, $edge / 20.0)}] }
        set h [expr {min($h, $end - $t)}]
        set state [::math::calculus::rungeKuttaStep $t $h $state ::lissomdrive::equations::out_slope]
        set t [expr {$t + $h}]
        lappend times $t
        lappend outs [lindex $state 0]
    }
    return [dict create times $times outs $outs charge [lindex $state 1] vsg_max $vsg_max \
        vsg_min $vsg_min pg_out_max $pg_out_max pg_clk5_max $pg_clk5_max]
}

# Time that the samples spend above $level, by the trapezoid rule on the indicator.
proc ::lissomdrive::equations::time_above_s {times values level} {
    set total 0.0
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set above0 [expr {$previous_v > $level}]
        set above1 [expr {$v > $level}]
        if {$above0 && $above1} {
            set total [expr {$total + $t - $previous_t}]
        } elseif {$above0 != $above1} {
            set tc [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            set total [expr {$total + ($above1 ? $t - $tc : $tc - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $total
}

# First time after t = 0 that the samples cross $level in $sense (rise or fall); "" if never.
proc ::lissomdrive::equations::crossing_s {times values level sense} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set crossed [expr {$sense eq "rise" ? ($previous_v < $level && $v >= $level)
            : ($previous_v > $level && $v <= $level)}]
        if {$crossed} {
            return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return ""
}

# 10-90 % (or 90-10 %) time of one half; a crossing never made gives the half period (DR-2).
proc ::lissomdrive::equations::edge_time_s {half vhv_v sense half_period_s} {
    set times [dict get $half times]
    set outs [dict get $half outs]
    set first [expr {$sense eq "rise" ? 0.1 : 0.9}]
    set last [expr {$sense eq "rise" ? 0.9 : 0.1}]
    set t0 [crossing_s $times $outs [expr {$first * $vhv_v}] $sense]
    set t1 [crossing_s $times $outs [expr {$last * $vhv_v}] $sense]
    if {$t0 eq "" || $t1 eq ""} { return $half_period_s }
    return [expr {$t1 - $t0}]
}

# The DC crowbar: PMOS at V_sg and NMOS at V_gs both on; OUT settles where their currents
# meet, and that current flows from VHV to ground. Returns {current OUT}.
proc ::lissomdrive::equations::crowbar_dc_a {pmos nmos wp_um wn_um vsg_v vgs_v vhv_v} {
    set lo 0.0
    set hi $vhv_v
    for {set i 0} {$i < 60} {incr i} {
        set out [expr {0.5 * ($lo + $hi)}]
        set ip [expr {$wp_um * [lookup $pmos $vsg_v [expr {$vhv_v - $out}]]}]
        set in [expr {$wn_um * [lookup $nmos $vgs_v $out]}]
        if {$ip > $in} { set lo $out } else { set hi $out }
    }
    return [list [expr {0.5 * ($ip + $in)}] $out]
}

# The context of one half period for out_slope. clk5 moves V_sg from x0 to x1 as it ramps;
# then the Miller charge takes V_sg to x2 as OUT goes from out_from to out_to. rising is 1
# when clk5 rises.
proc ::lissomdrive::equations::half_context {tables w v5_v vhv_v tau_s cout_f voff rising edge_s
        x0 x1 x2 out_from out_to} {
    set charge [dict get $tables pmos_gate_charge]
    set wp [dict get $w p]
    set qm0 [expr {$wp * [lookup $charge $x2 [expr {$vhv_v - $out_from}]]}]
    set qm1 [expr {$wp * [lookup $charge $x2 [expr {$vhv_v - $out_to}]]}]
    return [dict create charge $charge pmos [dict get $tables pmos] nmos [dict get $tables nmos] \
        wp_um $wp wn_um [dict get $w n] v5_v $v5_v vhv_v $vhv_v tau_s $tau_s cout_f $cout_f \
        voff $voff rising $rising edge_s $edge_s w_start [expr {$x0 - $voff}] \
        step_edge [expr {$x1 - $x0}] step_miller [expr {$x2 - $x1}] vmiller $x2 qm0 $qm0 \
        qm_span [expr {abs($qm1 - $qm0) > 1e-21 ? $qm1 - $qm0 : 1e-21}]]
}

# Settled OUT for pg's cycle (pg_cycle) solved with OUT's levels level_low and level_high,
# which also scale the Miller fractions: both halves are integrated until OUT's level at the
# start of a cycle repeats within 1 mV. Returns swing, rise, fall, the 50 % delays from
# clk5's mid-crossing, the levels OUT reached and VHV's charge per cycle; the caller moves
# the levels until they are the ones reached.
proc ::lissomdrive::equations::out_cycle {tables w pg v5_v vhv_v tau_s low_s high_s cout_f
        edge_fall_s edge_rise_s level_low level_high} {
    set period [expr {$low_s + $high_s}]
    set voff [dict get $pg voff]
    set common [list $tables $w $v5_v $vhv_v $tau_s $cout_f $voff]

    # clk5 falls: V_sg steps x0 -> x1, then Miller takes it to x2 as OUT rises
    set rising [half_context {*}$common 0 $edge_fall_s [dict get $pg x0] [dict get $pg x1] \
        [dict get $pg x2] $level_low $level_high]

    # clk5 rises: V_sg steps xl -> y1, then Miller takes it to y2 as OUT falls
    set falling [half_context {*}$common 1 $edge_rise_s [dict get $pg xl] [dict get $pg y1] \
        [dict get $pg y2] $level_high $level_low]

    set out_low $level_low
    for {set cycle 0} {$cycle < 20} {incr cycle} {
        set rise [half_period $rising $out_low $low_s]
        set out_high [lindex [dict get $rise outs] end]
        set fall [half_period $falling $out_high $high_s]
        set new_low [lindex [dict get $fall outs] end]
        set settled [expr {abs($new_low - $out_low) < 1e-3}]
        set out_low $new_low
        if {$settled} { break }
    }
    if {$cycle == 20} { ::lissomdrive::fail "OUT's settled cycle did not converge in 20 cycles" }

    set outs [concat [dict get $rise outs] [dict get $fall outs]]
    set max [tcl::mathfunc::max {*}$outs]
    set min [tcl::mathfunc::min {*}$outs]
    set mid [expr {0.5 * $vhv_v}]
    set above [expr {[time_above_s [dict get $rise times] [dict get $rise outs] $mid]
        + [time_above_s [dict get $fall times] [dict get $fall outs] $mid]}]
    return [dict create swing_v [expr {$max - $min}] out_low $out_low out_high $out_high \
        rise_s [edge_time_s $rise $vhv_v rise [expr {$period / 2.0}]] \
        fall_s [edge_time_s $fall $vhv_v fall [expr {$period / 2.0}]] \
        rise_mid_s [crossing_s [dict get $rise times] [dict get $rise outs] $mid rise] \
        fall_mid_s [crossing_s [dict get $fall times] [dict get $fall outs] $mid fall] \
        high_fraction [expr {$above / $period}] \
        vsg_max [expr {max([dict get $rise vsg_max], [dict get $fall vsg_max])}] \
        vsg_min [expr {min([dict get $rise vsg_min], [dict get $fall vsg_min])}] \
        pg_out_max [expr {max([dict get $rise pg_out_max], [dict get $fall pg_out_max])}] \
        pg_clk5_max [expr {max([dict get $rise pg_clk5_max], [dict get $fall pg_clk5_max])}] \
        charge_c [expr {[dict get $rise charge] + [dict get $fall charge]}] cycles [expr {$cycle + 1}]]
}

# The first falling edge of clk5 from rest: V_sg at voff with OUT at out_low, clk5 from V5
# to its undershoot below 0, V_sg stepping to x1 and then to x2 as OUT rises to out_high.
# Returns the PMOS's V_sg peak over the first $length_s.
proc ::lissomdrive::equations::first_edge_vsg_v {tables w voff x1 x2 v5_v vhv_v tau_s cout_f
        edge_fall_s out_low out_high length_s} {
    set context [half_context $tables $w $v5_v $vhv_v $tau_s $cout_f $voff 0 $edge_fall_s \
        $voff $x1 $x2 $out_low $out_high]
    return [dict get [half_period $context $out_low $length_s] vsg_max]
}
