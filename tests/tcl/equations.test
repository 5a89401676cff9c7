# The equations against hand calculations; each expected number is worked in the comment.
source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::lissomdrive::equations

# ---- passives ----

test corner_frequency {400 fF and 800 kOhm} -body {
    # 1 / (2 pi 800e3 400e-15) = 1 / (2 pi 0.32e-6) = 497359 Hz
    near [corner_frequency_hz 800e3 400e-15] 497359.2 1e-5
} -result 1

test mim_capacitance {12 x 12 um at 2 fF/um2 and 0.15 fF/um} -body {
    # 2 x 144 + 0.15 x 2 x 24 = 288 + 7.2 = 295.2 fF
    near [mim_capacitance_f 2e-15 0.15e-15 12 12] 295.2e-15 1e-9
} -result 1

test mim_side {the square side that gives 400 fF} -body {
    # 2 s^2 + 0.6 s = 400: s = (-0.6 + sqrt(0.36 + 3200)) / 4 = 13.99293 um
    near [mim_side_um 2e-15 0.15e-15 400e-15] 13.99293 1e-6
} -result 1

test resistor {four segments of 28 um at 2581.7 Ohm/sq and -119.5 Ohm an end} -body {
    # 4 (2581.7 x 28 / 0.35 - 2 x 119.5) = 4 (206536 - 239) = 825188 Ohm
    near [resistor_ohm 2581.7 -119.5 0.35 28 4] 825188 1e-9
} -result 1

test resistor_length {one segment of 800 kOhm} -body {
    # (800000 + 239) x 0.35 / 2581.7 = 280083.65 / 2581.7 = 108.48807 um
    near [resistor_length_um 2581.7 -119.5 0.35 800e3] 108.48807 1e-6
} -result 1

# ---- the RC high-pass ----

test coupling {C1 300 fF, C_g 80 fF, C_p 20 fF} -body {
    # 300 / 400 = 0.75
    near [coupling_ratio 300e-15 80e-15 20e-15] 0.75 1e-12
} -result 1

test time_constant {800 kOhm on 400 fF} -body {
    near [time_constant_s 800e3 300e-15 80e-15 20e-15] 0.32e-6 1e-12
} -result 1

test decay_and_droop {half of 12 MHz on tau 0.32 us} -body {
    # a = exp(-41.6667 ns / 320 ns) = exp(-0.130208) = 0.877912; droop 1 - a = 0.122088
    list [near [decay_ratio 41.6667e-9 0.32e-6] 0.877912 1e-5] \
        [near [droop_ratio 41.6667e-9 0.32e-6] 0.122088 1e-4]
} -result {1 1}

test vsg_on {settled drive, R1 on VHV and on V5} -body {
    # 0.75 x 5 / 1.877912 = 1.996899 V; R1 on V5 adds VHV - V5 = 5 V (DR-18)
    list [near [vsg_on_v 0.75 5 0.877912 10 10] 1.996899 1e-6] \
        [near [vsg_on_v 0.75 5 0.877912 10 5] 6.996899 1e-6]
} -result {1 1}

test vgs_pos_peak {positive Vgs peak k V5 / (1 + a) (DR-14)} -body {
    # the same 1.996899 V, not the end-of-half a k V5 / (1 + a) = 1.7531 V; R1 on V5: -3.003101 V
    list [near [vgs_pos_peak_v 0.75 5 0.877912 10 10] 1.996899 1e-6] \
        [near [vgs_pos_peak_v 0.75 5 0.877912 10 5] -3.003101 1e-6]
} -result {1 1}

test vsg_first_peak {first edge from rest} -body {
    # 0.84 x (5 + 0.05) = 4.242 V; R1 on V5: 9.242 V
    list [near [vsg_first_peak_v 0.84 5 0.05 10 10] 4.242 1e-9] \
        [near [vsg_first_peak_v 0.84 5 0.05 10 5] 9.242 1e-9]
} -result {1 1}

test vsg_powerup {VHV ramped in 10 us} -body {
    # 0.75 x 10 x (0.32 / 10) x (1 - exp(-31.25)) = 0.24 V
    near [vsg_powerup_v 0.75 10 0.32e-6 10e-6] 0.24 1e-9
} -result 1

test vgs_nmos_peak {V5 and 60 mV of overshoot} -body {
    near [vgs_nmos_peak_v 5 0.06] 5.06 1e-12
} -result 1

test stress_peak {the greatest magnitude, either device, in both orders} -body {
    # the sign of a V_gs does not count, only its magnitude
    list [stress_peak_v 4.17 5.06] [stress_peak_v 5.06 4.17] [stress_peak_v -2.3 2.2] [stress_peak_v 2.2 -2.3]
} -result {5.06 5.06 2.3 2.3}

test stress_peak_empty {no figure} -body {
    tool_error { stress_peak_v }
} -result {no stress figure to take the peak of}

test duty {OUT late by 2.24 ns rising and 1.14 ns falling at 12 MHz} -body {
    # 50 + 100 (1.14 - 2.24) / 83.333 = 48.68 %
    near [duty_pct 1.14e-9 2.24e-9 83.3333e-9] 48.68 1e-5
} -result 1

test supply_current {1 pF charged to 10 V at 12 MHz} -body {
    # 10 pC x 12 MHz = 120 uA
    near [supply_current_a 10e-12 12e6] 120e-6 1e-12
} -result 1

# ---- tables ----

set plane [make_table {-1 1 0.5} {0 2 0.5} {$x + 2 * $y}]

test lookup_inside {bilinear is exact on a plane} -body {
    # 0.3 + 2 x 1.1 = 2.5
    near [lookup $plane 0.3 1.1] 2.5 1e-12
} -result 1

test lookup_clamped {outside the grid the edge value holds} -body {
    # (5, 1) -> (1, 1): 3; (-5, -5) -> (-1, 0): -1
    list [near [lookup $plane 5 1] 3.0 1e-6] [near [lookup $plane -5 -5] -1.0 1e-6]
} -result {1 1}

test interpolate_list {inside and past the end} -body {
    list [near [interpolate {1 2 4} {10 20 40} 3] 30 1e-12] \
        [near [interpolate {1 2 4} {10 20 40} 5] 50 1e-12]
} -result {1 1}

# ---- charge at pg ----

# gate charge per um: -80 fF/V of V_sg and +10 fF/V of V_sd (a constant gate capacitance and a
# constant Miller capacitance), W = 1 um
set linear [make_table {-6 12 0.5} {0 11 0.5} {-80e-15 * $x + 10e-15 * $y}]

test edge_step {clk5 falls 5 V, OUT held} -body {
    # (300 + 20)(x - 0) - 1500 f + 80 f x = 0: x = 1500 / 400 = 3.75 V (k = 0.75)
    near [edge_vsg_v $linear 1 300e-15 20e-15 0 0 10 10 -5 0] 3.75 1e-6
} -result 1

test edge_step_miller {clk5 falls 5 V, OUT rises 10 V} -body {
    # 320 x - 1500 - [(-80 x) - 100] = 0: x = 1400 / 400 = 3.5 V
    near [edge_vsg_v $linear 1 300e-15 20e-15 0 0 10 0 -5 0] 3.5 1e-6
} -result 1

test edge_step_wiring {10 fF from pg to OUT as well} -body {
    # 330 x - 1500 + 100 - [(-80 x) - 100] = 0: x = 1300 / 410 = 3.170732 V
    near [edge_vsg_v $linear 1 300e-15 20e-15 10e-15 0 10 0 -5 10] 3.170732 1e-6
} -result 1

test gate_capacitance {charge over the step with Miller} -body {
    # |(-80 x 3.5 + 0) - (0 + 100)| / 3.5 = 380 / 3.5 = 108.571 fF
    near [gate_capacitance_f $linear 1 0 10 3.5 0] 108.5714e-15 1e-6
} -result 1

test pg_cycle_settled {equal halves reduce to k V5 / (1 + a)} -body {
    # each edge moves V_sg by 3.5 V with Miller (0.25 V of it Miller); a = 0.877912:
    # x2 = 3.5 / 1.877912 = 1.863773, x1 = x2 + 0.25, xl = a x2 = 1.636227,
    # y1 = xl - 3.75 = -2.113773, y2 = xl - 3.5 = -1.863773
    set pg [pg_cycle $linear 1 300e-15 20e-15 0 5 10 10 0.32e-6 41.6667e-9 41.6667e-9 0 10]
    lmap {key value} {x2 1.863773 x1 2.113773 xl 1.636227 y1 -2.113773 y2 -1.863773} {
        near [dict get $pg $key] $value 1e-5
    }
} -result {1 1 1 1 1}

test pg_cycle_long_tau {tau of 3 us, where each round contracts by 0.973 only} -body {
    # a = exp(-41.6667 ns / 3 us) = 0.986207: x2 = 3.5 / 1.986207 = 1.762153
    set pg [pg_cycle $linear 1 300e-15 20e-15 0 5 10 10 3e-6 41.6667e-9 41.6667e-9 0 10]
    near [dict get $pg x2] 1.762153 1e-5
} -result 1

test pg_cycle_r1_on_v5 {pg's mean at V5 (DR-18)} -body {
    # the same cycle about voff = VHV - V5 = 5 V
    set pg [pg_cycle $linear 1 300e-15 20e-15 0 5 10 5 0.32e-6 41.6667e-9 41.6667e-9 0 10]
    list [near [dict get $pg voff] 5.0 1e-12] [near [dict get $pg x2] 6.863773 1e-6]
} -result {1 1}

# ---- OUT ----

test crowbar {1 mS PMOS against a 2 mS NMOS on 10 V} -body {
    # 1 mS (10 - V) = 2 mS V: V = 3.3333 V, I = 6.6667 mA
    set pmos [make_table {-6 12 0.5} {-0.5 11 0.25} {1e-3 * $y}]
    set nmos [make_table {-1 6.5 0.5} {-0.5 11 0.25} {2e-3 * $y}]
    lassign [crowbar_dc_a $pmos $nmos 1 1 5 5 10] current out
    list [near $current 6.6667e-3 1e-4] [near $out 3.3333 1e-4]
} -result {1 1}

# A PMOS of 1 mA once V_sg passes 1 V and an NMOS of 2 mA at V_gs = 5 V, each falling to
# zero over the last 0.5 V of its drain, on 1 pF: OUT ramps at 1 V/ns up and 2 V/ns down.
set square [dict create \
    pmos [make_table {-6 12 0.25} {-0.5 11 0.25} {1e-3 * min(max($x, 0.0), 1.0) * min(max($y, 0.0) / 0.5, 1.0)}] \
    nmos [make_table {-1 6.5 0.25} {-0.5 11 0.25} {2e-3 * min(max($x, 0.0) / 5.0, 1.0) * min(max($y, 0.0) / 0.5, 1.0)}] \
    pmos_gate_charge $linear]
set square_pg [pg_cycle $linear 1 300e-15 20e-15 0 5 10 10 0.32e-6 41.6667e-9 41.6667e-9 0 10]
set square_out [out_cycle $square {p 1 n 1} $square_pg 5 10 0.32e-6 41.6667e-9 41.6667e-9 1e-12 1e-12 1e-12 0 10]

test out_rise {10-90 % at 1 V/ns} -body {
    # 8 V at 1 V/ns = 8 ns
    near [dict get $square_out rise_s] 8e-9 1e-3
} -result 1

test out_fall {90-10 % at 2 V/ns} -body {
    near [dict get $square_out fall_s] 4e-9 1e-3
} -result 1

test out_swing {both rails reached} -body {
    near [dict get $square_out swing_v] 10.0 1e-4
} -result 1

test out_charge {VHV gives C V a cycle} -body {
    # 1 pF x 10 V = 10 pC, so 120 uA at 12 MHz
    list [near [dict get $square_out charge_c] 10e-12 2e-3] \
        [near [supply_current_a [dict get $square_out charge_c] 12e6] 120e-6 2e-3]
} -result {1 1}

test out_duty {OUT above 5 V} -body {
    # 5 V reached 5 ns into the rise and 2.5 ns into the fall: high for 41.667 - 5 + 2.5 ns,
    # 39.167 / 83.333 = 0.4700
    near [dict get $square_out high_fraction] 0.47 1e-3
} -result 1

test out_never_reaches {a level never reached gives the half period (DR-2)} -body {
    set half [dict create times {0 10e-9 20e-9 40e-9} outs {0 1.5 2.5 3.0}]
    near [edge_time_s $half 10 rise 41.6667e-9] 41.6667e-9 1e-9
} -result 1

test crossing {rising, falling and never} -body {
    list [crossing_s {0 1} {0 2} 1.0 rise] [crossing_s {0 1} {2 0} 1.5 fall] [crossing_s {0 1} {0 2} 3 rise]
} -result {0.5 0.25 {}}

test time_above {a trapezoid above 1 V} -body {
    # above from t = 0.5 to t = 2.5
    near [time_above_s {0 1 2 3} {0 2 2 0} 1.0] 2.0 1e-12
} -result 1

cleanupTests
