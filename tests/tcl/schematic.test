# lissomdrive schematic: the written schematics, read back as xschem text and netlisted.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $test_root tests cases schematic]
set scratch [file join $test_root build tests schematic]
file delete -force $scratch
file mkdir $scratch
set today_path [file join $test_root design sizes.tcl]
set today [::lissomdrive::read_sizes $today_path]
set cells {ld_hv_inverter ld_rc_shifter ld_ls5 ld_channel}

# ---- inputs and runs ----

# A sizes file of today's sizes with some changed (values as text) and some left out.
proc sizes_file {name changes {remove {}}} {
    set sizes [dict merge $::today $changes]
    foreach key $remove { dict unset sizes $key }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel "namespace eval ::ld {"
    dict for {key value} $sizes { puts $channel "    variable $key $value" }
    puts $channel "}"
    close $channel
    return $path
}

# Writes the schematics of a sizes file into a new folder of the scratch folder.
proc write_cells {name path} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    ::lissomdrive::schematic::write [::lissomdrive::read_sizes $path] $folder $path
    return $folder
}

# The command as the command line calls it. Every case that calls it fails before the
# command prints.
proc schematic {arguments} {
    ::lissomdrive::schematic::command $arguments
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every name in a folder, hidden ones included.
proc files_in {folder} {
    set paths [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    return [lsort [lsearch -all -inline -not -regexp [lmap path $paths { file tail $path }] {^\.\.?$}]]
}

# ---- reading a schematic back ----

# The records of an xschem file, each {kind field ...}; the text is a Tcl list.
proc records {text} {
    set arity {v 1 G 1 K 1 V 1 S 1 E 1 T 8 N 5 C 6}
    set records {}
    set index 0
    while {$index < [llength $text]} {
        set kind [lindex $text $index]
        if {![dict exists $arity $kind]} { error "unknown record '$kind'" }
        set count [dict get $arity $kind]
        lappend records [lrange $text $index [expr {$index + $count}]]
        incr index [expr {$count + 1}]
    }
    return $records
}

proc attribute {properties key} {
    if {![regexp "(?:^|\\s)$key=(\\S+)" $properties -> value]} { return "" }
    return $value
}

# Terminal offsets of the symbols drawn, unrotated.
set terminals {
    sky130_fd_pr/res_xhigh_po_0p35.sym {P {0 -30} M {0 30} B {-20 0}}
    sky130_fd_pr/cap_mim_m3_1.sym {c0 {0 -30} c1 {0 30}}
    sky130_fd_pr/pfet_g5v0d10v5.sym {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    sky130_fd_pr/nfet_g5v0d10v5.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
}

proc on_wire {point wire} {
    lassign $point x y
    lassign $wire x1 y1 x2 y2
    if {$x1 == $x2} { return [expr {$x == $x1 && $y >= min($y1, $y2) && $y <= max($y1, $y2)}] }
    if {$y1 == $y2} { return [expr {$y == $y1 && $x >= min($x1, $x2) && $x <= max($x1, $x2)}] }
    error "wire $wire is not straight"
}

proc group_of {groupsName point} {
    upvar 1 $groupsName groups
    while {$groups($point) ne $point} { set point $groups($point) }
    return $point
}

# Each instance's terminals on their nets: {instance {terminal net ...} ...}. A net is
# named by its labels and pins, or "?" and a number when it has none. Wires join at any
# point along them, as in xschem.
proc connections {path} {
    set wires {}
    set labels {}
    set instances {}
    foreach record [records [read_text $path]] {
        switch [lindex $record 0] {
            N { lappend wires [lrange $record 1 4] }
            C {
                lassign $record kind symbol x y rotation flip properties
                if {$symbol in {devices/lab_pin.sym devices/ipin.sym devices/opin.sym devices/iopin.sym}} {
                    lappend labels [list $x $y] [attribute $properties lab]
                } elseif {[dict exists $::terminals $symbol]} {
                    if {$rotation != 0 || $flip != 0} {
                        error "[attribute $properties name] is turned or mirrored"
                    }
                    set pins {}
                    dict for {pin offset} [dict get $::terminals $symbol] {
                        dict set pins $pin [list [expr {$x + [lindex $offset 0]}] [expr {$y + [lindex $offset 1]}]]
                    }
                    dict set instances [attribute $properties name] $pins
                } else {
                    error "unknown symbol $symbol"
                }
            }
        }
    }

    set points [dict keys $labels]
    foreach wire $wires { lappend points [lrange $wire 0 1] [lrange $wire 2 3] }
    dict for {name pins} $instances { lappend points {*}[dict values $pins] }
    foreach point $points { set groups($point) $point }
    foreach wire $wires {
        set first [group_of groups [lrange $wire 0 1]]
        foreach point $points {
            if {[on_wire $point $wire]} { set groups([group_of groups $point]) $first }
        }
    }

    set names {}
    dict for {point name} $labels {
        set group [group_of groups $point]
        if {[dict exists $names $group] && [dict get $names $group] ne $name} {
            error "$name and [dict get $names $group] are one net"
        }
        dict set names $group $name
    }
    set unnamed 0
    set result {}
    dict for {instance pins} $instances {
        dict for {pin point} $pins {
            set group [group_of groups $point]
            if {![dict exists $names $group]} { dict set names $group ?[incr unnamed] }
            dict set result $instance $pin [dict get $names $group]
        }
    }
    return $result
}

# R1 followed from VHV: {segments in the file, segments in the chain to PG, problems}.
proc chain {connections} {
    set resistors [dict filter $connections key r1_*]
    set ends {}
    dict for {instance pins} $connections {
        dict for {pin net} $pins { dict lappend ends $net $instance.$pin }
    }
    set problems {}
    set visited {}
    set net VHV
    while {$net ne "PG"} {
        set next {}
        dict for {name pins} $resistors {
            if {$name ni $visited && $net in [list [dict get $pins P] [dict get $pins M]]} {
                lappend next $name
            }
        }
        if {[llength $next] != 1} {
            lappend problems "net $net leads to [llength $next] segments"
            break
        }
        set name [lindex $next 0]
        lappend visited $name
        set pins [dict get $resistors $name]
        set net [expr {[dict get $pins P] eq $net ? [dict get $pins M] : [dict get $pins P]}]
        if {[dict get $pins B] ne "VSS"} { lappend problems "$name's substrate is on [dict get $pins B]" }
        if {$net ne "PG" && ([string index $net 0] ne "?" || [llength [dict get $ends $net]] != 2)} {
            lappend problems "$name leads to $net with [dict get $ends $net]"
        }
    }
    return [list [dict size $resistors] [llength $visited] $problems]
}

# The written value of each device's sizes that differs from the sizes.
proc size_mismatches {folder sizes} {
    set found {}
    foreach cell $::cells {
        foreach record [records [read_text [file join $folder $cell.sch]]] {
            if {[lindex $record 0] ne "C"} { continue }
            set properties [lindex $record 6]
            dict set found [attribute $properties name] $properties
        }
    }
    set mismatches {}
    foreach name [::lissomdrive::schematic::mos_names] {
        foreach {key attribute} {w W l L m mult} {
            set written [attribute [dict get $found $name] $attribute]
            if {$written != [dict get $sizes ${name}_$key]} { lappend mismatches "$name $attribute=$written" }
        }
    }
    foreach {key attribute} {c1_w W c1_l L} {
        set written [attribute [dict get $found c1] $attribute]
        if {$written != [dict get $sizes $key]} { lappend mismatches "c1 $attribute=$written" }
    }
    for {set segment 1} {$segment <= [dict get $sizes r1_n]} {incr segment} {
        set written [attribute [dict get $found r1_$segment] L]
        if {$written != [dict get $sizes r1_l]} { lappend mismatches "r1_$segment L=$written" }
    }
    return $mismatches
}

# ---- netlisting with xschem ----

# A copy of the project's netlisting (script, symbols, ld_driver, cells.md) around the
# schematics written from a sizes file.
proc netlist_root {name path} {
    set root [file join $::scratch $name]
    file delete -force $root
    foreach folder {xschem scripts doc} { file mkdir [file join $root $folder] }
    foreach file [glob [file join $::test_root xschem *.sym]] { file copy $file [file join $root xschem] }
    file copy [file join $::test_root xschem ld_driver.sch] [file join $root xschem]
    file copy [file join $::test_root xschem ld_logic.sch] [file join $root xschem]
    file copy [file join $::test_root scripts netlist.sh] [file join $root scripts]
    file copy [file join $::test_root doc cells.md] [file join $root doc]
    ::lissomdrive::schematic::write [::lissomdrive::read_sizes $path] [file join $root xschem] $path
    return $root
}

# A netlist's X lines, continuations joined: {instance {word ...} ...}.
proc netlist {root cell} {
    exec bash [file join $root scripts netlist.sh] $cell 2>@1
    set text [regsub -all {\n\+} [read_text [file join $root build $cell.spice]] " "]
    set devices {}
    foreach line [split $text "\n"] {
        if {[string match X* $line]} {
            set words [regexp -all -inline {\S+} $line]
            dict set devices [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $devices
}

# R1 followed from VHV in a netlist: the segments' lengths in order, and where it ends.
proc netlist_chain {devices} {
    set lengths {}
    set net VHV
    set used {}
    while {$net ne "PG" && [llength $used] <= [dict size $devices]} {
        set next [dict keys [dict filter $devices script {name words} {
            expr {[string match Xr1_* $name] && $name ni $used && $net in [lrange $words 0 1]}
        }]]
        if {[llength $next] != 1} { return [list $lengths "$net leads to [llength $next] segments"] }
        set words [dict get $devices [lindex $next 0]]
        lappend used [lindex $next 0]
        set net [expr {[lindex $words 0] eq $net ? [lindex $words 1] : [lindex $words 0]}]
        lappend lengths "[lsearch -inline [lrange $words 3 end] L=*] on [lindex $words 2]"
    }
    return [list $lengths $net]
}

# ---- today's sizes ----

test schematic_today_values {each device's W, L and mult and each R1 segment's L are today's sizes} -body {
    set folder [write_cells today $today_path]
    size_mismatches $folder $today
} -result {}

test schematic_format_first {xschem's version line comes first and the statement after the header} -body {
    set folder [file join $scratch today]
    lmap cell $cells {
        set lines [split [read_text [file join $folder $cell.sch]] "\n"]
        list [string match "v \{xschem version=*" [lindex $lines 0]] \
            [string match "T \{generated by lissomdrive schematic from *design/sizes.tcl, so edit*" [lindex $lines 7]]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test schematic_today_chain {today's R1 is r1_n segments from VHV to PG} -body {
    chain [connections [file join $scratch today ld_rc_shifter.sch]]
} -result [list [expr {int([dict get $today r1_n])}] [expr {int([dict get $today r1_n])}] {}]

test schematic_inverter_nets {the driver's devices on the nets of doc/cells.md} -body {
    set nets [connections [file join $scratch today ld_hv_inverter.sch]]
    list [dict get $nets mp] [dict get $nets mn]
} -result {{S VHV G PG D OUT B VHV} {D OUT G NG S VSS B VSS}}

test schematic_ls5_nets {ld_ls5's devices on the nets of doc/cells.md} -body {
    set nets [connections [file join $scratch today ld_ls5.sch]]
    lmap name {mpi mni mn1 mn2 mp1 mp2 mpa mna mpb mnb mpc mnc} {
        set pins [dict get $nets $name]
        list $name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B]
    }
} -result {{mpi inb IN VDD VDD} {mni inb IN VSS VSS} {mn1 x1 IN VSS VSS} {mn2 x2 inb VSS VSS} {mp1 x1 x2 V5 V5} {mp2 x2 x1 V5 V5} {mpa a x1 V5 V5} {mna a x1 VSS VSS} {mpb b a V5 V5} {mnb b a VSS VSS} {mpc OUT b V5 V5} {mnc OUT b VSS VSS}}

test schematic_value_forms {10.0 and 10 write the same text, and a second write changes nothing} -body {
    set whole [write_cells whole [sizes_file whole {mp_w 10 c1_w 12 r1_n 4}]]
    set point [write_cells point [sizes_file point {mp_w 10.0 c1_w 12.00 r1_n 4.0}]]
    set same [lmap cell $cells {
        expr {[string map {whole.tcl X} [read_text [file join $whole $cell.sch]]] eq
            [string map {point.tcl X} [read_text [file join $point $cell.sch]]]}
    }]
    set again [::lissomdrive::schematic::write [::lissomdrive::read_sizes [file join $scratch point.tcl]] \
        $point [file join $scratch point.tcl]]
    list $same $again
} -result {{1 1 1 1} {ld_hv_inverter unchanged ld_rc_shifter unchanged ld_ls5 unchanged ld_channel unchanged}}

test schematic_value_digits {a value is written with the digits the sizes give} -body {
    set folder [write_cells digits [sizes_file digits {mn_w 3.125 c1_l 13.992}]]
    size_mismatches $folder [::lissomdrive::read_sizes [file join $scratch digits.tcl]]
} -result {}

# ---- R1's segment count ----

test schematic_chain_2 {r1_n 2: two segments in one chain from VHV to PG} -body {
    chain [connections [file join [write_cells chain_2 [sizes_file chain_2 {r1_n 2}]] ld_rc_shifter.sch]]
} -result {2 2 {}}

test schematic_chain_7 {r1_n 7: seven segments in one chain from VHV to PG} -body {
    chain [connections [file join [write_cells chain_7 [sizes_file chain_7 {r1_n 7}]] ld_rc_shifter.sch]]
} -result {7 7 {}}

test schematic_chain_1 {r1_n 1, just below the least count, fails} -body {
    tool_error { write_cells chain_1 [sizes_file chain_1 {r1_n 1}] }
} -result {r1_n 1 is below 2 segments}

test schematic_chain_fraction {r1_n 2.5 fails} -body {
    tool_error { write_cells chain_fraction [sizes_file chain_fraction {r1_n 2.5}] }
} -result {r1_n 2.5 is not a whole number}

test schematic_fingers_fraction {a finger count of 1.5 fails} -body {
    tool_error { write_cells fingers [sizes_file fingers {mpc_m 1.5}] }
} -result {mpc_m 1.5 is not a whole number}

test schematic_r1_width {an R1 width the 0.35 um resistor cannot draw fails} -body {
    tool_error { write_cells r1_width [sizes_file r1_width {r1_w 0.7}] }
} -result {r1_w 0.7 is not res_xhigh_po_0p35's 0.35 um}

# ---- the changed size set, netlisted ----

test schematic_changed_netlist {five 20 um segments from VHV to PG, C1 10 x 10, three PMOS fingers, 3 um NMOS} -body {
    set root [netlist_root changed [file join $cases changed_sizes.tcl]]
    set shifter [netlist $root ld_rc_shifter]
    set inverter [netlist $root ld_hv_inverter]
    set driver [netlist $root ld_driver]
    list [netlist_chain $shifter] [lrange [dict get $shifter Xc1] 0 4] \
        [lsearch -all -inline -regexp [dict get $inverter Xmp] {^(W|L|mult)=}] \
        [lsearch -all -inline -regexp [dict get $inverter Xmn] {^(W|L|mult)=}] \
        [llength [dict keys $driver Xr1_*]]
} -result {{{{L=20 on VSS} {L=20 on VSS} {L=20 on VSS} {L=20 on VSS} {L=20 on VSS}} PG} {PG CLK5 sky130_fd_pr__cap_mim_m3_1 W=10 L=10} {L=0.5 W=10 mult=3} {L=0.5 W=3 mult=2} 5}

test schematic_extra_variable {tau_max_s, which no schematic draws, is left out} -body {
    set folder [file join $scratch changed xschem]
    lmap cell $cells { regexp -nocase {tau} [read_text [file join $folder $cell.sch]] }
} -result {0 0 0 0}

# The channel's instances are lower case in xschem's netlist, so they are read here apart
# from the netlist proc's X lines.
test schematic_channel_netlist {ld_channel joins ld_logic's CLK to ld_driver's and names the changed sizes} -body {
    set root [netlist_root changed [file join $cases changed_sizes.tcl]]
    exec bash [file join $root scripts netlist.sh] ld_channel 2>@1
    set text [read_text [file join $root build ld_channel.spice]]
    set lines [split $text "\n"]
    set first [lsearch -regexp $lines {^\.subckt ld_channel }]
    set last [lsearch -start $first -exact $lines .ends]
    list [lsort [lsearch -all -inline -not [lrange $lines $first+1 $last-1] {\**}]] \
        [regexp {PMOS 3 x 10/0.5 um, NMOS 2 x 3/0.5 um, C1 10 x 10 um, R1 5 x 20/0.35 um} \
            [read_text [file join $root xschem ld_channel.sch]]]
} -result {{{xdrv clk OUT VDD V5 VHV VSS ld_driver} {xlogic SDI SCLK EN CK0 CK45 CK90 CK135 SDO clk VDD VSS ld_logic}} 1}

# ---- inputs that fail ----

test schematic_no_c1_w {a sizes file without c1_w fails} -body {
    tool_error { schematic [list --sizes [sizes_file no_c1_w {} c1_w] --out [file join $scratch no_c1_w]] }
} -match glob -result {sizes file *no_c1_w.tcl has no c1_w}

test schematic_no_ls5_size {a sizes file without one of ld_ls5's sizes fails} -body {
    tool_error { schematic [list --sizes [sizes_file no_mnc_l {} mnc_l] --out [file join $scratch no_mnc_l]] }
} -result {the sizes have no mnc_l}

test schematic_garbled {a sizes file that does not load fails} -body {
    tool_error { schematic [list --sizes [file join $cases garbled_sizes.tcl] --out [file join $scratch garbled]] }
} -match glob -result {sizes file *garbled_sizes.tcl does not load: *}

test schematic_not_number {a size that is no number fails} -body {
    tool_error { schematic [list --sizes [sizes_file not_number {mp1_l 1.0x}] --out [file join $scratch not_number]] }
} -match glob -result {size mp1_l in *not_number.tcl '1.0x' is not a number}

test schematic_failed_writes_nothing {a failed input makes no --out folder} -body {
    lmap name {no_c1_w no_mnc_l garbled not_number} { file exists [file join $scratch $name] }
} -result {0 0 0 0}

test schematic_unknown_kit {--kit nokit fails} -body {
    tool_error { schematic [list --kit nokit --sizes $today_path --out [file join $scratch nokit]] }
} -result {unknown kit 'nokit' (this tool knows sky130)}

test schematic_arguments {a word that is no option fails} -body {
    tool_error { schematic [list --sizes $today_path --out [file join $scratch words] extra] }
} -result {takes no arguments, not 'extra'}

# ---- an --out that cannot be written ----

test schematic_out_file {an --out that is a file fails} -body {
    set file [file join $scratch out_file]
    close [open $file w]
    list [tool_error { schematic [list --sizes $today_path --out $file] }] [file size $file]
} -match glob -result {{--out */out_file is not a folder} 0}

test schematic_out_under_file {an --out inside a file fails} -body {
    tool_error { schematic [list --sizes $today_path --out [file join $scratch out_file inside]] }
} -match glob -result {cannot make the folder */out_file/inside: *}

test schematic_target_folder {a folder in place of a schematic fails before any file is written} -body {
    set folder [file join $scratch target_folder]
    file delete -force $folder
    file mkdir [file join $folder ld_ls5.sch]
    set channel [open [file join $folder ld_hv_inverter.sch] w]
    puts -nonewline $channel old
    close $channel
    list [tool_error { schematic [list --sizes $today_path --out $folder] }] \
        [files_in $folder] [read_text [file join $folder ld_hv_inverter.sch]]
} -match glob -result {{*/ld_ls5.sch is a folder} {ld_hv_inverter.sch ld_ls5.sch} old}

# The writer names its temporary files .CELL.sch.PID.tmp. A folder of that name for the
# second cell makes its temporary file fail after the first has been written.
test schematic_partial_write {a schematic that cannot be written leaves no temporary file and no schematic} -body {
    set folder [file join $scratch partial]
    file delete -force $folder
    file mkdir [file join $folder .ld_rc_shifter.sch.[pid].tmp]
    list [tool_error { schematic [list --sizes $today_path --out $folder] }] [files_in $folder]
} -match glob -result [list "cannot write into */partial: *" [list .ld_rc_shifter.sch.[pid].tmp]]

test schematic_command_line {bin/lissomdrive schematic writes the four and names them} -body {
    set folder [file join $scratch command_line]
    file delete -force $folder
    exec [file join $test_root bin lissomdrive] schematic --sizes $today_path --out $folder
} -match glob -result "wrote */ld_hv_inverter.sch\nwrote */ld_rc_shifter.sch\nwrote */ld_ls5.sch\nwrote */ld_channel.sch"

cleanupTests
