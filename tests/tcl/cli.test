# The tool's checks of bad input, run as bin/lissomdrive in a folder of its own. Each case
# must stop the tool with exit status 1 and one line on stderr naming the problem. The
# fault tests apply tests/cases/tool_faults/NAME.patch to a copy of the tool, which removes
# one check, and expect the same case to fail on that copy.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set repository [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $repository tests cases]
set shared_tables [file join $repository build devices]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set auto_path [linsert $auto_path 0 $repository]
package require lissomdrive

# ---- running the tool ----

# A new, empty run folder for one case, under the build folder of the tool's root.
proc run_folder {root name} {
    set folder [file join $root build tests cli $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs $root/bin/lissomdrive in $folder with the environment variables given set, and
# returns {status N stdout TEXT stderr TEXT}.
proc run_tool {root folder environment arguments} {
    set saved {}
    foreach {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    set status 0
    try {
        exec [file join $root bin lissomdrive] {*}$arguments \
            >[file join $folder stdout] 2>[file join $folder stderr]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
        dict for {name value} $saved {
            if {[llength $value]} { set ::env($name) [lindex $value 0] } else { unset ::env($name) }
        }
    }
    return [dict create status $status stdout [read_text [file join $folder stdout]] \
        stderr [read_text [file join $folder stderr]]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The configuration and sizes of the tool's root, named in full since the tool runs in
# the case's folder.
proc own_files {root} {
    return [list --config [file join $root signoff channel.toml] --sizes [file join $root design sizes.tcl]]
}

# ---- judging a run ----

# What keeps a run from being a stop with exit status 1 and one line on stderr that holds
# the pattern. Empty when nothing does.
proc stops_with {result pattern} {
    set problems {}
    set status [dict get $result status]
    if {$status != 1} { lappend problems "exit status $status" }
    set lines [split [string trimright [dict get $result stderr] "\n"] "\n"]
    if {[llength $lines] != 1} { lappend problems "[llength $lines] lines on stderr" }
    if {![string match "*$pattern*" [lindex $lines 0]]} {
        lappend problems "stderr '[lindex $lines 0]' has no '$pattern'"
    }
    return $problems
}

# Every file under a folder, at any depth.
proc files_under {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend files {*}[files_under $path]
        } else {
            lappend files $path
        }
    }
    return $files
}

# Tables and partly written files under a folder.
proc leftovers {folder} {
    set found {}
    foreach path [files_under $folder] {
        set name [file tail $path]
        if {[string match *.tcl $name] || [string match *.partial* $name]} {
            lappend found "left [string map [list $folder/ ""] $path]"
        }
    }
    return $found
}

# ---- the cases ----
# Each takes the tool's root and returns the run's result. The input cases run with
# PDK_ROOT on an empty folder and tables of their own. The input checks come before the
# kit is read, so a tool without them stops at the kit at once instead of building tables.

proc input_case {root name arguments} {
    set folder [run_folder $root $name]
    file mkdir [file join $folder pdk]
    return [run_tool $root $folder [list PDK_ROOT [file join $folder pdk]] \
        [concat predict [own_files $root] --tables [file join $folder tables] $arguments]]
}

proc case_garbled_number {root} {
    return [input_case $root garbled_number {--fus 12x}]
}

proc case_outside_range {root} {
    return [input_case $root outside_range {--vhv 12}]
}

proc case_vhv_past_limit {root} {
    return [input_case $root vhv_past_limit {--vhv 10.51}]
}

proc case_v5_past_limit {root} {
    return [input_case $root v5_past_limit {--v5 5.51}]
}

proc case_unknown_kit {root} {
    return [input_case $root unknown_kit {--kit nokit}]
}

proc case_unknown_option {root} {
    return [input_case $root unknown_option {--vhv 10 --bogus}]
}

proc case_missing_value {root} {
    return [input_case $root missing_value {--fus 12e6 --vhv}]
}

# A PATH of links to the commands that the tool and scripts/netlist.sh call, without
# ngspice, and no tables, so they must be built.
proc case_no_ngspice {root} {
    set folder [run_folder $root no_ngspice]
    set bin [file join $folder bin]
    file mkdir $bin
    foreach command {tclsh bash sh sha256sum git xschem cat cut dirname grep head mkdir mktemp mv rm sed tail} {
        set target [lindex [auto_execok $command] 0]
        if {$target ne ""} { file link -symbolic [file join $bin $command] $target }
    }
    set tables [file join $folder tables]
    file mkdir $tables
    set result [run_tool $root $folder [list PATH $bin] \
        [concat predict [own_files $root] --tables $tables]]
    return [dict replace $result leftovers [leftovers $tables]]
}

# The kit's combined models with models_fet.spice taken out.
proc case_missing_model {root} {
    set folder [run_folder $root missing_model]
    set libs [file join $folder pdk sky130A libs.tech]
    file mkdir $libs
    file copy [file join $::pdk_root sky130A libs.tech combined] $libs
    file delete [file join $libs combined continuous models_fet.spice]
    set tables [file join $folder tables]
    file mkdir $tables
    set result [run_tool $root $folder [list PDK_ROOT [file join $folder pdk]] \
        [concat predict [own_files $root] --tables $tables]]
    return [dict replace $result leftovers [leftovers $tables]]
}

# An ngspice stand-in first on PATH, and no tables, so they must be built.
proc stand_in_case {root name stand_in} {
    set folder [run_folder $root $name]
    set tables [file join $folder tables]
    file mkdir $tables
    set path [file join $::cases fake_ngspice $stand_in]:$::env(PATH)
    set result [run_tool $root $folder [list PATH $path] \
        [concat predict [own_files $root] --tables $tables]]
    return [dict replace $result leftovers [leftovers $tables]]
}

# The stand-in's line does not begin with "error", so only its exit status tells that
# the run failed.
proc case_ngspice_fails {root} {
    return [stand_in_case $root ngspice_fails fails]
}

proc case_unparsed_line {root} {
    return [stand_in_case $root unparsed_line garbled]
}

# A signoff report folder made from tests/cases/compare/, which hold the tt, 27 degC point
# of a run. swaps names other case files for some of its files, or "" to leave one out.
# Compare runs on it with its doc, calibration and tables in the run folder.
proc case_compare {root name swaps {tables ""}} {
    set folder [run_folder $root $name]
    set report [file join $folder report]
    set point tt_fus_12000000.0_temp_27
    set files [dict merge [dict create \
        report.json report.json \
        spec/values.csv values.csv \
        spec/driver_drive/$point/run.log driver_drive.out \
        spec/driver_burst/$point/run.log driver_burst.out \
        spec/driver_powerup/$point/run.log driver_powerup.out] $swaps]
    dict for {target source} $files {
        file mkdir [file dirname [file join $report $target]]
        if {$source ne ""} { file copy [file join $::cases compare $source] [file join $report $target] }
    }
    if {$tables eq ""} {
        set tables [file join $folder tables]
        file mkdir $tables
    }
    set result [run_tool $root $folder {} [concat compare [own_files $root] --tables $tables \
        --area [file join $root design area.tcl] \
        --doc [file join $folder sizing.md] --calibration [file join $folder calibration.tcl] \
        [file join $report report.json]]]
    set written [lmap file {sizing.md calibration.tcl} {
        if {![file exists [file join $folder $file]]} { continue }
        set file
    }]
    set partial [lmap path [files_under $folder] {
        if {![string match *.partial* [file tail $path]]} { continue }
        set path
    }]
    return [dict replace $result written $written partial $partial]
}

# ---- checking a case ----

# The pattern each case's line must hold.
set expected {
    garbled_number         "is not a number"
    outside_range          "is outside the devices' range"
    vhv_past_limit         "VHV 10.51 is outside the devices' range"
    v5_past_limit          "V5 5.51 is outside the devices' range"
    unknown_kit            "unknown kit 'nokit'"
    unknown_option         "unknown option '--bogus'"
    missing_value          "option '--vhv' needs a value"
    no_ngspice             "ngspice is not on PATH"
    missing_model          "model file */continuous/models_fet.spice is missing"
    ngspice_fails          "ngspice failed on"
    unparsed_line          "unparsed ngspice line"
    compare_no_report      "no signoff report"
    compare_garbled_report "is garbled"
    compare_no_spec        "has no spec section"
    compare_garbled_value  "unparsed value '2.6O4895'"
    compare_missing_figure "has no figure k_ratio"
}

# What is wrong with the case on the tool at $root: its stop, and what it left behind.
proc check {name root} {
    set result [case_$name $root]
    set problems [stops_with $result [dict get $::expected $name]]
    if {[dict exists $result leftovers]} { lappend problems {*}[dict get $result leftovers] }
    return $problems
}

proc check_compare {name swaps} {
    set result [case_compare $::repository $name $swaps]
    set problems [stops_with $result [dict get $::expected $name]]
    foreach file [dict get $result written] { lappend problems "wrote $file" }
    foreach path [dict get $result partial] { lappend problems "left $path" }
    return $problems
}

# ---- 1 to 3: the inputs ----

test cli_garbled_number {predict --fus 12x} -body {
    check garbled_number $repository
} -result {}

test cli_outside_range {predict --vhv 12} -body {
    check outside_range $repository
} -result {}

test cli_vhv_past_limit {predict --vhv 10.51, just past the limit} -body {
    check vhv_past_limit $repository
} -result {}

test cli_v5_past_limit {predict --v5 5.51, just past the limit} -body {
    check v5_past_limit $repository
} -result {}

# The shared tables are rebuilt here if they are stale, so the run asks for 8 ngspice runs
# at once.
test cli_vhv_at_limit {predict --vhv 10.5 runs to its end on the shared tables} -body {
    set folder [run_folder $repository vhv_at_limit]
    set result [run_tool $repository $folder {} \
        [concat predict [own_files $repository] --tables $shared_tables -j 8 --vhv 10.5]]
    list [dict get $result status] [dict get $result stderr] \
        [string match "lissomdrive predict: *VHV 10.5 V,*" [dict get $result stdout]]
} -result {0 {} 1}

test cli_vhv_at_limit_inputs {VHV 10.5 V passes the input check} -body {
    dict get [::lissomdrive::cli::inputs {fus 12e6 vhv 10.5 v5 5 cload 1p}] vhv
} -result 10.5

test cli_v5_at_limit_inputs {V5 5.5 V passes the input check} -body {
    dict get [::lissomdrive::cli::inputs {fus 12e6 vhv 10 v5 5.5 cload 1p}] v5
} -result 5.5

test cli_unknown_kit {predict --kit nokit} -body {
    check unknown_kit $repository
} -result {}

test cli_unknown_option {predict --vhv 10 --bogus} -body {
    check unknown_option $repository
} -result {}

test cli_missing_value {predict --vhv with no value} -body {
    check missing_value $repository
} -result {}

# ---- 4 to 7: ngspice and the models ----

test cli_no_ngspice {no ngspice on PATH while tables must be built, and no table left} -body {
    check no_ngspice $repository
} -result {}

test cli_missing_model {PDK_ROOT whose models_fet.spice is missing} -body {
    check missing_model $repository
} -result {}

test cli_ngspice_fails {an ngspice run that exits 1, and no table left} -body {
    check ngspice_fails $repository
} -result {}

test cli_unparsed_line {an ngspice run that prints 'ld: done = 1x', and no table left} -body {
    check unparsed_line $repository
} -result {}

# ---- size: an input that no drawn size can meet ----

test cli_size_unmet {size --cload 5p names the row it cannot hold and its best figure, and writes nothing} -body {
    set folder [run_folder $repository size_unmet]
    set root $repository
    set result [run_tool $root $folder {} [list size --config [file join $root signoff channel.toml] \
        --calibration [file join $root design calibration.tcl] --area [file join $root design area.tcl] \
        --tables $shared_tables -j 8 --cload 5p --sizes [file join $folder sizes.tcl]]]
    list [stops_with $result {no size in the search's ranges holds driver_rise: best rise_ns * at *, held at most 4.25 (limit 5)}] \
        [glob -nocomplain -directory $folder sizes.tcl*]
} -result {{} {}}

test cli_size_margin {--margin just past 3, below 0, and garbled} -body {
    set folder [run_folder $repository size_margin]
    lmap margin {3.01 -0.01 1x} {
        stops_with [run_tool $repository $folder {} [list size --margin $margin --sizes [file join $folder sizes.tcl]]] \
            [expr {$margin eq "1x" ? "--margin '1x' is not a number" : "is outside 0 to 3"}]
    }
} -result {{} {} {}}

# ---- 8: compare's inputs ----

# The case files as they are give a comparison, so each case below fails on its one
# changed file.
test cli_compare_good_set {compare on the case files as they are, with the shared tables} -body {
    set result [case_compare $repository compare_good_set {} $shared_tables]
    list [dict get $result status] [dict get $result stderr] [dict get $result written]
} -result {0 {} {sizing.md calibration.tcl}}

# The calibration's first line names its own path, so the two are set side by side below it.
test cli_compare_channel_rows {the channel's rows at 15 MHz and at mismatch samples beside the driver's give the same comparison} -body {
    set plain [case_compare $repository compare_channel_plain {} $shared_tables]
    set result [case_compare $repository compare_channel_rows {spec/values.csv values_channel.csv} $shared_tables]
    set folder [file join $::repository build tests cli]
    list [dict get $result status] [dict get $result stderr] [dict get $result written] \
        [expr {[lrange [split [::lissomdrive::read_file [file join $folder compare_channel_rows calibration.tcl]] "\n"] 1 end] eq
            [lrange [split [::lissomdrive::read_file [file join $folder compare_channel_plain calibration.tcl]] "\n"] 1 end]}]
} -result {0 {} {sizing.md calibration.tcl} 1}

test cli_compare_no_report {a report folder without report.json} -body {
    check_compare compare_no_report {report.json ""}
} -result {}

test cli_compare_garbled_report {a report.json cut short} -body {
    check_compare compare_garbled_report {report.json report_garbled.json}
} -result {}

test cli_compare_no_spec {a report.json whose checks hold no spec} -body {
    check_compare compare_no_spec {report.json report_no_spec.json}
} -result {}

test cli_compare_garbled_value {a values.csv whose rise reads 2.6O4895} -body {
    check_compare compare_garbled_value {spec/values.csv values_garbled.csv}
} -result {}

test cli_compare_missing_figure {a driver_drive run.log without k_ratio} -body {
    check_compare compare_missing_figure \
        {spec/driver_drive/tt_fus_12000000.0_temp_27/run.log driver_drive_no_k.out}
} -result {}

# ---- the cases on a tool without their check ----

# A copy of the tool under build/tests/tool_faults/NAME with the patch applied. A patch
# that does not apply stops the test with patch's own message.
proc faulty_copy {name} {
    set copy [file join $::repository build tests tool_faults $name]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach folder {bin lissomdrive design signoff xschem scripts} {
        file copy [file join $::repository $folder] $copy
    }
    # ld_ls5's netlist goes along, newer than its schematic, since the no_ngspice case's
    # PATH would not let the copy rebuild it.
    set netlist [file join $copy build ld_ls5.spice]
    file copy [file join $::repository build ld_ls5.spice] $netlist
    file mtime $netlist [clock seconds]
    exec patch -p1 --batch --forward --no-backup-if-mismatch -d $copy \
        -i [file join $::cases tool_faults $name.patch]
    return $copy
}

foreach name {garbled_number outside_range unknown_kit no_ngspice missing_model ngspice_fails unparsed_line} {
    test fault_$name "the $name case fails on a tool without its check" -body {
        set result [case_$name [faulty_copy $name]]
        if {[llength [stops_with $result [dict get $expected $name]]]} { return caught }
        list missed [dict get $result status] [dict get $result stderr]
    } -result caught
}

cleanupTests
