# Predictions on the kit's own device tables (build/devices/, built when missing or stale).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set jobs [exec nproc]
set config [::lissomdrive::read_config [file join $test_root signoff channel.toml]]
set points [::lissomdrive::points $config [::lissomdrive::spec_row $config driver_rise]]
# the first cut, whose predictions run C1 set beside extraction
set sizes [::lissomdrive::read_sizes [file join $test_root tests cases first_cut_sizes.tcl]]
set ls5 [::lissomdrive::ls5_sizes $sizes]
set netlist [file join $test_root build ld_ls5.spice]
if {![file exists $netlist]} { exec bash [file join $test_root scripts netlist.sh] ld_ls5 }
set nominal [lsearch -inline -all -regexp $points {name tt .* temp 27}]
set tables [::lissomdrive::devices::tables sky130 $nominal $ls5 $netlist \
    [file join $test_root build devices] $jobs]
set table [dict get $tables tt_27]
set inputs {fus 12e6 vhv 10.0 v5 5.0 cload 1e-12 fault ""}
set healthy [::lissomdrive::predict::point $table $sizes $inputs]

test integration_step {a quarter of the step changes no figure by more than 0.3 %} -body {
    set saved $::lissomdrive::equations::step_v
    set ::lissomdrive::equations::step_v [expr {$saved / 4.0}]
    set fine [::lissomdrive::predict::point $table $sizes $inputs]
    set ::lissomdrive::equations::step_v $saved
    lmap figure {rise_ns fall_ns ihv_avg_ua vgs_pmos_peak_v vgs_pos_peak_v} {
        near [dict get $fine $figure] [dict get $healthy $figure] 3e-3
    }
} -result {1 1 1 1 1}

test tau_by_hand {R1 (C1 + C_g,eff + C_p) from the printed parts} -body {
    # C_p here is pg's wiring to ground and to OUT (9.3 + 2.1 fF) and C1 carries 14.3 fF of
    # wiring to clk5, as predict.tcl's estimates
    set c [expr {[dict get $healthy c1_ff] + 14.3 + [dict get $healthy cg_eff_ff] + 9.3 + 2.1}]
    near [dict get $healthy tau_us] [expr {[dict get $healthy r1_kohm] * 1e3 * $c * 1e-15 * 1e6}] 1e-3
} -result 1

test closed_forms {the plan's closed forms sit near the integrated figures} -body {
    # the closed forms leave out Miller's timing and clk5's finite edge, worth a few percent
    list [near [dict get $healthy vsg_on_eq_v] [dict get $healthy vsg_on_v] 0.03] \
        [near [dict get $healthy first_vsg_eq_v] [dict get $healthy first_vsg_v] 0.03] \
        [near [dict get $healthy duty_eq_pct] [dict get $healthy duty_pct] 0.002]
} -result {1 1 1}

test fault_c1_quarter {C1 cut to a quarter fails rise at tt, 27 degC} -body {
    set faulted [::lissomdrive::predict::point $table $sizes [dict replace $inputs fault c1_quarter]]
    list [expr {[dict get $faulted rise_ns] > 5}] [expr {[dict get $faulted k_ratio] < 0.6}]
} -result {1 1}

test fault_r1_to_5v {R1 on V5 fails swing, current and stress (DR-18)} -body {
    set faulted [::lissomdrive::predict::point $table $sizes [dict replace $inputs fault r1_to_5v]]
    list [expr {[dict get $faulted swing_vpp] < 9.5}] [expr {[dict get $faulted ihv_avg_ua] > 250}] \
        [expr {[dict get $faulted vgs_peak_v] > 5.25}]
} -result {1 1 1}

test fault_pmos_half {half the PMOS slows the rise by more than half} -body {
    set faulted [::lissomdrive::predict::point $table $sizes [dict replace $inputs fault pmos_half_width]]
    expr {[dict get $faulted rise_ns] > 1.5 * [dict get $healthy rise_ns]}
} -result 1

test crowbar_under_fault {the DC crowbar is OUT's current at the end of the long half} -body {
    # with R1 on V5 the PMOS stays on while the NMOS is on; the integrated cycle's current
    # cannot exceed the DC crowbar held for the whole cycle
    set faulted [::lissomdrive::predict::point $table $sizes [dict replace $inputs fault r1_to_5v]]
    list [expr {[dict get $faulted crowbar_dc_ua] > 1000}] \
        [expr {[dict get $faulted ihv_avg_ua] < [dict get $faulted crowbar_dc_ua]}]
} -result {1 1}

# ---- a stale or garbled table is rebuilt ----

set folder [file join $test_root build tests tables]
file delete -force $folder

test table_built {a missing table is built} -body {
    set built [::lissomdrive::devices::tables sky130 $nominal $ls5 $netlist $folder $jobs]
    list [file exists [file join $folder tt_27.tcl]] [dict exists $built tt_27 pmos]
} -result {1 1}

test table_stale {a table of other models is rebuilt} -body {
    set path [file join $folder tt_27.tcl]
    set old [::lissomdrive::devices::load_table $path]
    ::lissomdrive::devices::write_atomic $path [dict replace $old key {models other}]
    set built [::lissomdrive::devices::tables sky130 $nominal $ls5 $netlist $folder $jobs]
    expr {[dict get [::lissomdrive::devices::load_table $path] key] eq [dict get $old key]}
} -result 1

test table_garbled {a garbled table is rebuilt} -body {
    set path [file join $folder tt_27.tcl]
    ::lissomdrive::devices::write_atomic $path "not a table \{"
    ::lissomdrive::devices::tables sky130 $nominal $ls5 $netlist $folder $jobs
    dict exists [::lissomdrive::devices::load_table $path] pmos
} -result 1

test table_no_partial {nothing partial is left in the folder} -body {
    glob -nocomplain -directory $folder *partial*
} -result {}

cleanupTests
