# The readers: numbers, sizes, the configuration and ngspice's output.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $test_root tests cases tool]

# ---- numbers ----

test number_forms {SPICE suffixes and exponents} -body {
    lmap text {12e6 1p 2meg 0.45u -3 .5} { ::lissomdrive::number $text }
} -result {12000000.0 1e-12 2000000.0 4.5e-7 -3.0 0.5}

test number_garbled {12x, an empty string and a lone exponent fail} -body {
    lmap text {12x {} 1e 1pp} { tool_error { ::lissomdrive::number $text --fus } }
} -result {{--fus '12x' is not a number} {--fus '' is not a number} {--fus '1e' is not a number} {--fus '1pp' is not a number}}

# ---- sizes ----

test sizes_read {the first-cut sizes} -body {
    set sizes [::lissomdrive::read_sizes [file join $test_root tests cases first_cut_sizes.tcl]]
    list [dict get $sizes mp_w] [dict get $sizes r1_n] [dict size [::lissomdrive::ls5_sizes $sizes]]
} -result {10.0 4.0 36}

test sizes_missing {a sizes file that is not there} -body {
    tool_error { ::lissomdrive::read_sizes [file join $cases nofile.tcl] }
} -match glob -result {sizes file * is missing}

test sizes_garbled {a width that is not a number} -body {
    tool_error { ::lissomdrive::read_sizes [file join $cases garbled_sizes.tcl] }
} -match glob -result {size mp_w in * '10x' is not a number}

test sizes_short {a size the equations need is absent} -body {
    tool_error { ::lissomdrive::read_sizes [file join $cases short_sizes.tcl] }
} -match glob -result {sizes file * has no c1_w}

# ---- the configuration ----

test config_points {5 corners at 3 temperatures} -body {
    set config [::lissomdrive::read_config [file join $test_root signoff channel.toml]]
    set points [::lissomdrive::points $config [::lissomdrive::spec_row $config driver_rise]]
    list [llength $points] [lmap point [lrange $points 0 3] {
        list [dict get $point name] [dict get $point temp] [dict get $point vdd]
    }]
} -result {15 {{tt -20 1.8} {tt 27 1.8} {tt 85 1.8} {ss -20 1.62}}}

test config_rows {the driver rows' limits} -body {
    set config [::lissomdrive::read_config [file join $test_root signoff channel.toml]]
    set row [::lissomdrive::spec_row $config driver_duty]
    list [dict get $row min] [dict get $row max] [dict get [::lissomdrive::spec_row $config driver_rise] max]
} -result {46 54 5}

test config_garbled {a line that is no key and value} -body {
    tool_error { ::lissomdrive::read_toml [file join $cases garbled.toml] }
} -match glob -result {*garbled.toml:5: cannot read 'process tt'}

test config_missing {no configuration} -body {
    tool_error { ::lissomdrive::read_config [file join $cases nofile.toml] }
} -match glob -result {configuration * is missing}

# ---- models ----

test models_nokit {a kit the tool does not know} -body {
    tool_error { ::lissomdrive::devices::model_files nokit {name tt process tt temp 27} }
} -result {unknown kit 'nokit' (this tool knows sky130)}

test models_corner {signoff's files for ss with low R and C} -body {
    set files [::lissomdrive::devices::model_files sky130 {name ss process ss res low cap low temp 27}]
    lmap file $files { file tail $file }
} -result {parameters_fet_ss.spice parameters_res_low.spice parameters_cap_low.spice models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice ss.spice specialized_cells.spice res_low__cap_low.spice res_low__cap_low__lin.spice}

test models_bad_res {res neither low nor high} -body {
    tool_error { ::lissomdrive::devices::model_files sky130 {name ss process ss res mid temp 27} }
} -result {corner ss: res 'mid' is not low or high}

test key_follows_ls5 {another ld_ls5 size gives another key} -body {
    set corner {name tt process tt temp 27}
    set netlist [file join $cases passive.out]
    expr {[::lissomdrive::devices::key sky130 $corner {mpc_w 4.5} $netlist]
        ne [::lissomdrive::devices::key sky130 $corner {mpc_w 5.0} $netlist]}
} -result 1

# ---- ngspice's output ----

test figures_read {the passives' fit} -body {
    # sheet 2000 Ohm and 100 Ohm an end give 57342.86 and 228771.43 Ohm at 10 and 40 um;
    # 2 fF/um2 and 0.15 fF/um give 53, 812 and 207.5 fF at 5 x 5, 20 x 20 and 5 x 20 um
    set passive [::lissomdrive::devices::passive_figures [file join $cases passive.out]]
    list [near [dict get $passive xhigh_sheet_ohm] 2000 1e-9] [near [dict get $passive xhigh_end_ohm] 100 1e-6] \
        [near [dict get $passive mim_area_f_per_um2] 2e-15 1e-6] \
        [near [dict get $passive mim_perimeter_f_per_um] 0.15e-15 1e-5]
} -result {1 1 1 1}

test figures_garbled {an ld: line that does not parse stops the tool} -body {
    tool_error { ::lissomdrive::devices::read_figures [file join $cases garbled.out] {r0 r1} }
} -match glob -result {unparsed ngspice line in *garbled.out: 'ld: r1 = 2.2877e5x'}

test figures_missing {a figure the log does not hold} -body {
    tool_error { ::lissomdrive::devices::read_figures [file join $cases passive.out] {r0 r9} }
} -match glob -result {*passive.out has no figure r9}

test columns_count {a row with a column too many} -body {
    tool_error { ::lissomdrive::devices::read_columns [file join $cases columns.dat] 2 }
} -match glob -result {unparsed ngspice line 2 in *columns.dat: 2 columns wanted}

test columns_number {a value that is not a number} -body {
    tool_error { ::lissomdrive::devices::read_columns [file join $cases notnumber.dat] 2 }
} -match glob -result {unparsed ngspice line 2 in *notnumber.dat: 'abc'}

test columns_empty {an empty file} -body {
    tool_error { ::lissomdrive::devices::read_columns [file join $cases empty.dat] 2 }
} -match glob -result {*empty.dat holds no data}

test dc_table_count {a sweep with a point missing} -body {
    tool_error { ::lissomdrive::devices::dc_table [file join $cases three_points.dat] {0 1 1} {0 1 1} 1 }
} -match glob -result {*three_points.dat has 3 points, 4 wanted}

test table_garbled {a device table that is no dict} -body {
    tool_error { ::lissomdrive::devices::load_table [file join $cases garbled.out] }
} -match glob -result {device table * is garbled}

cleanupTests
