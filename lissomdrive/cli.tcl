# The command line of bin/lissomdrive: one proc a subcommand. Every failure the user can
# cause ends in one line on stderr and exit status 1; an internal fault prints its trace
# and exits 2.

package require cmdline

namespace eval ::lissomdrive::cli {
    namespace path ::lissomdrive::equations

    variable commands {
        devices   "characterise the kit's devices at every locked corner and temperature"
        reference "the 400 fF / 800 kOhm high-pass by equation and by an ngspice AC run"
        predict   "every driver row's figure at every point, by the equations"
        size      "the least-area sizes that hold every driver row with margin"
        schematic "the sizes of design/sizes.tcl written into the channel's schematics"
        compare   "predicted figures beside signoff's extracted figures"
    }

    # the devices' ranges (architecture section 2) and the equations' own
    variable ranges {
        vhv   {5.0 10.5 V "VHV"}
        v5    {3.0 5.5 V "V5"}
        fus   {1e6 50e6 Hz "f_US"}
        cload {0.1e-12 10e-12 F "C_load"}
    }
}

proc ::lissomdrive::cli::usage {} {
    variable commands
    set lines [list "usage: lissomdrive COMMAND \[options\]   (lissomdrive COMMAND --help for its options)" ""]
    foreach {name text} $commands { lappend lines [format "  %-10s %s" $name $text] }
    return [join $lines "\n"]
}

proc ::lissomdrive::cli::main {argv} {
    variable commands
    if {![llength $argv] || [lindex $argv 0] in {help --help -help -h}} {
        puts [usage]
        return [expr {[llength $argv] ? 0 : 1}]
    }
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {![dict exists $commands $command]} {
        puts stderr "lissomdrive: unknown command '$command'\n[usage]"
        return 1
    }
    try {
        $command $arguments
    } trap {CMDLINE USAGE} {message} {
        # cmdline answers an unknown option with the usage too
        if {[lsearch -regexp $arguments {^--?(help|\?)$}] >= 0} {
            puts $message
            return 0
        }
        set unknown [lsearch -inline -regexp $arguments {^-}]
        puts stderr "lissomdrive $command: unknown option '$unknown'\n$message"
        return 1
    } trap {CMDLINE ERROR} {message} {
        puts stderr "lissomdrive $command: [lindex [split $message \n] 0]"
        return 1
    } trap LISSOMDRIVE {message} {
        puts stderr "lissomdrive $command: $message"
        return 1
    } trap {POSIX EPIPE} {} {
        # the reader of stdout has gone (a pager or head), as with any command-line tool
        return 1
    } on error {message options} {
        puts stderr "lissomdrive $command: internal error: [dict get $options -errorinfo]"
        return 2
    }
    return 0
}

# ---- options shared by the commands ----

proc ::lissomdrive::cli::options {name arguments spec extra} {
    set common {
        {kit.arg sky130 "process kit"}
        {config.arg signoff/channel.toml "sign-off configuration (corners, rows)"}
        {sizes.arg design/sizes.tcl "sizes file"}
        {tables.arg build/devices "folder of the device tables"}
        {j.arg 1 "ngspice runs at once"}
    }
    set usage "$name $extra\[options\]"
    set spec [concat $common $spec]
    check_options $arguments $spec
    set parsed [::cmdline::getoptions arguments $spec $usage]
    dict set parsed arguments $arguments
    set jobs [dict get $parsed j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::lissomdrive::fail "-j '$jobs' is not a positive whole number"
    }
    return $parsed
}

# Names an unknown option, or one without its value, before cmdline answers either with
# the whole usage.
proc ::lissomdrive::cli::check_options {arguments spec} {
    set takes {}
    foreach option $spec {
        set name [lindex $option 0]
        dict set takes [regsub {\.arg$} $name ""] [string match *.arg $name]
    }
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {$argument eq "--"} { return }
        if {![string match -* $argument]} { continue }
        set name [string trimleft $argument -]
        if {$name in {help ?}} { return }
        if {![dict exists $takes $name]} { ::lissomdrive::fail "unknown option '$argument'" }
        if {[dict get $takes $name]} {
            if {$i + 1 >= [llength $arguments]} { ::lissomdrive::fail "option '$argument' needs a value" }
            incr i
        }
    }
}

proc ::lissomdrive::cli::path {relative} {
    if {[file pathtype $relative] eq "absolute"} { return $relative }
    return [file join [pwd] $relative]
}

# f_US, VHV, V5 and C_load as numbers inside the ranges.
proc ::lissomdrive::cli::inputs {parsed} {
    variable ranges
    set inputs {}
    foreach key {fus vhv v5 cload} {
        set value [::lissomdrive::number [dict get $parsed $key] "--$key"]
        lassign [dict get $ranges $key] low high unit words
        if {$value < $low || $value > $high} {
            ::lissomdrive::fail "$words [dict get $parsed $key] is outside the devices' range\
                ([format %g $low] to [format %g $high] $unit)"
        }
        dict set inputs $key $value
    }
    if {[dict get $inputs v5] > [dict get $inputs vhv]} {
        ::lissomdrive::fail "V5 [dict get $inputs v5] V is above VHV [dict get $inputs vhv] V"
    }
    dict set inputs fault [expr {[dict exists $parsed fault] ? [dict get $parsed fault] : ""}]
    return $inputs
}

proc ::lissomdrive::cli::input_options {} {
    return {
        {fus.arg 12e6 "f_US (Hz)"}
        {vhv.arg 10 "VHV (V)"}
        {v5.arg 5 "V5 (V)"}
        {cload.arg 1p "load (F)"}
    }
}

# ld_ls5's schematic netlist, rebuilt by scripts/netlist.sh when older than its schematic.
proc ::lissomdrive::cli::ls5_netlist {} {
    set root $::lissomdrive::root
    set netlist [file join $root build ld_ls5.spice]
    set sources [list [file join $root xschem ld_ls5.sch] [file join $root xschem ld_ls5.sym]]
    set stale [expr {![file exists $netlist]}]
    foreach source $sources {
        if {!$stale && [file mtime $source] > [file mtime $netlist]} { set stale 1 }
    }
    if {$stale} {
        if {[catch {exec bash [file join $root scripts netlist.sh] ld_ls5 2>@1} message]} {
            ::lissomdrive::fail "cannot netlist ld_ls5: [lindex [split $message \n] end]"
        }
    }
    return $netlist
}

# The device tables at the configuration's points (the corners at the driver rows'
# temperatures), or at the points named; ld_ls5's sizes from the sizes file, or those given.
proc ::lissomdrive::cli::tables {parsed {only {}} {ls5 {}}} {
    set config [::lissomdrive::read_config [path [dict get $parsed config]]]
    set row [::lissomdrive::spec_row $config driver_rise]
    set points {}
    foreach point [::lissomdrive::points $config $row] {
        set name [dict get $point name]_[dict get $point temp]
        if {![llength $only] || $name in $only} { lappend points $point }
    }
    if {![llength $points]} { ::lissomdrive::fail "no point of the configuration is named [join $only {, }]" }
    set kit [dict get $parsed kit]
    ::lissomdrive::devices::kit_root $kit
    if {[llength $ls5]} {
        set sizes $ls5
    } else {
        set sizes [::lissomdrive::read_sizes [path [dict get $parsed sizes]]]
    }
    set tables [::lissomdrive::devices::tables $kit $points [::lissomdrive::ls5_sizes $sizes] \
        [ls5_netlist] [path [dict get $parsed tables]] [dict get $parsed j] \
        [expr {[dict exists $parsed force] && [dict get $parsed force]}]]
    return [dict create config $config sizes $sizes tables $tables]
}

# ---- devices ----

proc ::lissomdrive::cli::devices {arguments} {
    set parsed [options devices $arguments {{force "rebuild every table"}} ""]
    set data [tables $parsed]
    puts [format "%-8s %9s %9s %9s %9s %9s %9s %9s %9s %8s %8s %8s %8s" point \
        Ip_uA/um In_uA/um Cge_fF/um Cgeff_fF/um Cdbp_fF/um Cdbn_fF/um Cmim_fF/um2 Rsq_ohm \
        ls_r_ns ls_f_ns ls_ov_mV tables]
    dict for {name table} [dict get $data tables] {
        # the hand calculation's points: V_sg 2.1 V and V_gs 5 V at 5 V across; a gate swing
        # of +-2.125 V about the source (k 0.85), OUT low, then OUT rising to 10 V
        set charge [dict get $table pmos_gate_charge]
        set cge [expr {1e15 * abs([lookup $charge 2.125 10.0] - [lookup $charge -2.125 10.0]) / 4.25}]
        set cgeff [expr {1e15 * abs([lookup $charge 2.125 0.0] - [lookup $charge -2.125 10.0]) / 4.25}]
        set cdb {}
        foreach device {pmos nmos} {
            set q [dict get $table ${device}_drain_charge]
            lappend cdb [expr {1e15 * abs([interpolate [dict get $q x] [dict get $q q] 10.0]) / 10.0}]
        }
        set ls5 [dict get $table ls5]
        set loads [dict get $ls5 loads]
        puts [format "%-8s %9.1f %9.1f %9.3f %9.3f %9.3f %9.3f %9.3f %9.0f %8.3f %8.3f %8.1f %8s" $name \
            [expr {1e6 * [lookup [dict get $table pmos] 2.1 5.0]}] \
            [expr {1e6 * [lookup [dict get $table nmos] 5.0 5.0]}] \
            $cge $cgeff {*}$cdb \
            [expr {1e15 * [dict get $table passive mim_area_f_per_um2]}] \
            [dict get $table passive xhigh_sheet_ohm] \
            [expr {1e9 * [interpolate $loads [dict get $ls5 rise_delay_s] 100e-15]}] \
            [expr {1e9 * [interpolate $loads [dict get $ls5 fall_delay_s] 100e-15]}] \
            [expr {1e3 * [interpolate $loads [dict get $ls5 overshoot_v] 100e-15]}] \
            [file tail [dict get $parsed tables]]/$name.tcl]
    }
}

# ---- reference ----

proc ::lissomdrive::cli::reference {arguments} {
    set parsed [options reference $arguments {} ""]
    set data [tables $parsed tt_27]
    set table [dict get $data tables tt_27]
    set folder [path [file join [file dirname [dict get $parsed tables]] reference]]
    set result [::lissomdrive::reference::run [dict get $parsed kit] $table $folder]
    puts [format "f_c by the equation, 400 fF and 800 kOhm:   %.1f kHz" [expr {1e-3 * [dict get $result fc_equation_hz]}]]
    puts [format "kit devices at tt, 27 degC:   cap_mim_m3_1 %.3f x %.3f um, res_xhigh_po_0p35 L = %.2f um" \
        [dict get $result side_um] [dict get $result side_um] [dict get $result length_um]]
    puts [format "f_c by ngspice AC of those devices:         %.1f kHz" [expr {1e-3 * [dict get $result fc_ac_hz]}]]
    set ratio [dict get $result ratio]
    puts [format "ratio AC / equation:                        %.4f" $ratio]
    ::lissomdrive::reference::check $ratio
}

# ---- predict ----

proc ::lissomdrive::cli::predict {arguments} {
    set spec [concat [input_options] {{fault.arg "" "planted fault: c1_quarter, pmos_half_width or r1_to_5v"}}]
    set parsed [options predict $arguments $spec ""]
    set inputs [inputs $parsed]
    if {[dict get $inputs fault] ni [concat {{}} $::lissomdrive::predict::faults]} {
        ::lissomdrive::fail "unknown fault '[dict get $inputs fault]' (faults: [join $::lissomdrive::predict::faults {, }])"
    }
    set data [tables $parsed]
    set predictions [::lissomdrive::predict::all [dict get $data tables] [dict get $data sizes] $inputs]
    puts [report $data $predictions $inputs [dict get $parsed sizes]]
}

proc ::lissomdrive::cli::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max] $unit"
    }
    if {[dict exists $row min]} { return "at least [dict get $row min] $unit" }
    return "at most [dict get $row max] $unit"
}

proc ::lissomdrive::cli::report {data predictions inputs sizes_path} {
    set config [dict get $data config]
    set fault [dict get $inputs fault]
    set lines [list [format "lissomdrive predict: %s, f_US %g MHz, VHV %g V, V5 %g V, C_load %g pF%s" \
        $sizes_path [expr {[dict get $inputs fus] / 1e6}] [dict get $inputs vhv] [dict get $inputs v5] \
        [expr {[dict get $inputs cload] * 1e12}] [expr {$fault eq "" ? "" : ", fault $fault"}]] ""]
    lappend lines [format "%-22s %-16s %10s  %-8s %s" row limit worst at predicted]
    set fails {}
    set passes {}
    foreach {name figure} $::lissomdrive::predict::rows {
        set row [::lissomdrive::spec_row $config $name]
        set values [dict map {point figures} $predictions {dict get $figures $figure}]
        lassign [::lissomdrive::predict::worst $row $values] point value
        set verdict [expr {[::lissomdrive::predict::meets $row $value] ? "meets" : "FAILS"}]
        lappend lines [format "%-22s %-16s %10.4g  %-8s %s" $name [limit_text $row] $value $point $verdict]
        set item [format "%s (%.4g at %s)" $name $value $point]
        if {$verdict eq "meets"} { lappend passes $item } else { lappend fails $item }
    }
    if {$fault ne ""} {
        lappend lines "" "fault $fault: predicted to fail [expr {[llength $fails] ? [join $fails {, }] : {no row}}]" \
            "fault $fault: predicted to pass [expr {[llength $passes] ? [join $passes {, }] : {no row}}]"
    }

    # the figures no row holds, with the greatest of each and tau_max
    lappend lines ""
    foreach figure {vgd_peak_v vgs_pos_peak_v vc1_peak_v tau_us} {
        set values [dict map {point figures} $predictions {dict get $figures $figure}]
        lassign [::lissomdrive::predict::greatest $values] point greatest
        set words [expr {$figure eq "tau_us" ? "tau_max" : $figure}]
        lappend lines [format "%-16s greatest %.4g at %s" $words $greatest $point]
    }

    set columns {swing_vpp rise_ns fall_ns duty_pct ihv_avg_ua vgs_pmos_peak_v vgs_nmos_peak_v
        vgs_vhv_up_v vgd_peak_v vgs_pos_peak_v vc1_peak_v k_ratio vsg_on_v tau_us droop_pct}
    lappend lines "" [format "%-8s [string repeat { %9s} [llength $columns]]" point \
        {*}[lmap column $columns {string range [regsub {_(v|ns|pct|ua|us|vpp|ratio)$} $column ""] 0 8}]]
    dict for {point figures} $predictions {
        lappend lines [format "%-8s [string repeat { %9.4g} [llength $columns]]" $point \
            {*}[lmap column $columns {dict get $figures $column}]]
    }
    return [join $lines "\n"]
}

# ---- size and schematic: lissomdrive/size.tcl and lissomdrive/schematic.tcl ----

proc ::lissomdrive::cli::size {arguments} {
    ::lissomdrive::size::command $arguments
}

proc ::lissomdrive::cli::schematic {arguments} {
    ::lissomdrive::schematic::command $arguments
}

# ---- compare ----

proc ::lissomdrive::cli::compare {arguments} {
    set spec {
        {doc.arg doc/sizing.md "document whose generated part gets the comparison"}
        {calibration.arg design/calibration.tcl "generated calibration file"}
        {area.arg design/area.tcl "area table (make area)"}
        {strict "exit 1 when a figure that the step's acceptance names is outside its tolerance at tt, 27 degC"}
    }
    set parsed [options compare $arguments $spec "\[REPORT\] "]
    set rest [dict get $parsed arguments]
    if {[llength $rest] > 1} { ::lissomdrive::fail "one report at most, not '$rest'" }
    set report_path [path [expr {[llength $rest] ? [lindex $rest 0] : "build/signoff/channel/report.json"}]]
    set report [::lissomdrive::compare::read_report $report_path]
    set folder [file dirname $report_path]
    set read [::lissomdrive::compare::read_values [file join $folder spec values.csv]]
    set points [dict filter [dict get $read points] script {name point} {
        expr {[dict exists $point fus] && [dict get $point fus] == 12e6}
    }]
    if {![dict size $points]} { ::lissomdrive::fail "the report holds no point at 12 MHz" }
    set extracted [::lissomdrive::compare::extracted $folder [dict get $read values] $points]

    set data [tables $parsed [dict keys $points]]
    set corner [lindex [dict get [dict get $data config] corner] 0]
    set inputs [dict create fus 12e6 vhv [dict get $corner params vhv] v5 [dict get $corner params v5] \
        cload 1e-12 fault ""]
    set predictions [::lissomdrive::predict::all [dict get $data tables] [dict get $data sizes] $inputs]
    set comparison [::lissomdrive::compare::table $predictions $extracted $inputs]
    set worst [::lissomdrive::compare::worst_points [dict get $data config] $predictions [dict get $read values]]

    set area [::lissomdrive::area::read_table [path [dict get $parsed area]]]
    set areas [::lissomdrive::compare::areas $report $area [::lissomdrive::read_sizes [path [dict get $parsed sizes]]]]

    set source [source_text $report_path $report]
    set text [::lissomdrive::compare::markdown $comparison $worst $source $areas]
    puts $text
    ::lissomdrive::compare::write_doc [path [dict get $parsed doc]] $text
    ::lissomdrive::compare::write_calibration [dict get $parsed calibration] \
        [::lissomdrive::compare::calibration $comparison] $source
    puts "\nwrote [dict get $parsed doc] and [dict get $parsed calibration]"

    if {[dict get $parsed strict]} {
        set outside {}
        foreach kind {swing rise fall duty current k pmos_first} {
            set entry [dict get $comparison $kind $::lissomdrive::compare::nominal]
            if {![dict get $entry within]} { lappend outside $kind }
        }
        if {[llength $outside]} {
            ::lissomdrive::fail "outside tolerance at tt, 27 degC: [join $outside {, }]"
        }
    }
}

# Names the run: the report's path and verdict, and the commit that `make run` or
# `make test` wrote beside it.
proc ::lissomdrive::cli::source_text {path report} {
    set root $::lissomdrive::root
    set commit "an unrecorded commit"
    set file [file join [file dirname $path] commit.txt]
    if {[file readable $file]} {
        set text [string trim [::lissomdrive::read_file $file]]
        if {[regexp {^[0-9a-f]{7,40}(-dirty)?$} $text]} {
            set commit "commit [string map {-dirty { with uncommitted changes}} $text]"
        }
    }
    set relative [regsub {^.*/(build/)} $path {\1}]
    return "the signoff run at $commit ($relative, verdict [dict get $report verdict])"
}
