# Device data for the equations, measured with ngspice on the kit's own models at every
# locked corner and temperature. Each point gets four short decks (DC tables, gate and drain
# charge, passives, ld_ls5's transient); the figures go to build/devices/ as one Tcl dict a
# point, keyed by the model files' checksum and ld_ls5's sizes, and are rebuilt when stale.

namespace eval ::lissomdrive::devices {
    variable generator [file normalize [info script]]

    # characterised devices, per um of width: the driver's finger length and widths
    variable pmos {w 10 l 0.5}
    variable nmos {w 4 l 0.5}

    # grids (V); the drain grid reaches past VHV's 10.5 V limit, the PMOS gate grid past
    # the 9 V that R1 on V5 gives on the first edge
    variable vsd_grid {-0.5 11.0 0.25}
    variable vsg_grid {-4.0 10.0 0.1}
    variable vgs_grid {-1.0 6.5 0.1}
    variable charge_drain_grid {0.0 11.0 0.5}

    # the charge decks' ramps: at rest until ramp_start_s, then ramp_v_per_s
    variable ramp_start_s 10e-9
    variable ramp_v_per_s 1e8

    # clk5 loads of ld_ls5's transient (F)
    variable ls5_loads {25e-15 50e-15 100e-15 200e-15 400e-15}

    # MIM sides and resistor lengths (um) for the two-term fits
    variable mim_sides {{5 5} {20 20} {5 20}}
    variable res_lengths {10 40}
}

# ---- kits and models ----

proc ::lissomdrive::devices::kit_root {kit} {
    if {$kit ne "sky130"} {
        ::lissomdrive::fail "unknown kit '$kit' (this tool knows sky130)"
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $pdk_root sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        ::lissomdrive::fail "no sky130A models under PDK_ROOT ($combined is missing)"
    }
    return $combined
}

# The model files of one corner, as signoff composes them.
proc ::lissomdrive::devices::model_files {kit corner} {
    set combined [kit_root $kit]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    foreach {name value} [list res $res cap $cap] {
        if {$value ni {nom low high}} {
            ::lissomdrive::fail "corner [dict get $corner name]: $name '$value' is not low or high"
        }
    }
    if {$process ni {tt ss ff sf fs}} {
        ::lissomdrive::fail "corner [dict get $corner name]: process '$process' is not tt ss ff sf fs"
    }
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set files {}
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $name.spice]
    }
    lappend files [file join $combined corners $process.spice] \
        [file join $combined corners $process specialized_cells.spice] \
        [file join $combined rescap $rescap.spice] \
        [file join $combined rescap ${rescap}__lin.spice]
    foreach file $files {
        if {![file readable $file]} { ::lissomdrive::fail "model file $file is missing" }
    }
    return $files
}

proc ::lissomdrive::devices::header {kit corner} {
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [model_files $kit $corner] { lappend lines ".include $file" }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines "\n"]
}

proc ::lissomdrive::devices::checksum {paths {text ""}} {
    set sums [exec sha256sum {*}$paths]
    append text [join [lmap line [split $sums "\n"] {lindex $line 0}] " "]
    return [lindex [exec sha256sum << $text] 0]
}

# ---- decks ----

proc ::lissomdrive::devices::mos_line {name d g s b model w l} {
    set ad [format %.4g [expr {$w * 0.29}]]
    set pd [format %.4g [expr {2 * ($w + 0.29)}]]
    set nr [format %.4g [expr {0.29 / $w}]]
    return "X$name $d $g $s $b sky130_fd_pr__$model W=$w L=$l nf=1 ad=$ad as=$ad pd=$pd ps=$pd nrd=$nr nrs=$nr"
}

proc ::lissomdrive::devices::grid {spec} {
    lassign $spec start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {round(($start + $i * $step) * 1e6) / 1e6}]
    }
    return $values
}

# DC tables: the PMOS with source and n-well at 0 (drain and gate below it), the NMOS as is.
proc ::lissomdrive::devices::deck_dc {header folder} {
    variable pmos
    variable nmos
    variable vsd_grid
    variable vsg_grid
    variable vgs_grid
    lassign $vsd_grid d0 d1 dstep
    lassign $vsg_grid p0 p1 pstep
    lassign $vgs_grid n0 n1 nstep
    return [join [list "lissomdrive devices: DC tables" $header \
        "Vpd pd 0 0" "Vpg pg 0 0" \
        [mos_line p pd pg 0 0 pfet_g5v0d10v5 [dict get $pmos w] [dict get $pmos l]] \
        "Vnd nd 0 0" "Vng ng 0 0" \
        [mos_line n nd ng 0 0 nfet_g5v0d10v5 [dict get $nmos w] [dict get $nmos l]] \
        ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" \
        "dc Vpd [expr {-$d0}] [expr {-$d1}] [expr {-$dstep}] Vpg [expr {-$p0}] [expr {-$p1}] [expr {-$pstep}]" \
        "let isd = i(Vpd)" "wrdata $folder/pmos.dat isd" \
        "dc Vnd $d0 $d1 $dstep Vng $n0 $n1 $nstep" \
        "let ids = -i(Vnd)" "wrdata $folder/nmos.dat ids" \
        "echo ld: done = 1" ".endc" ".end"] "\n"]
}

# Gate charge over the gate grid at each drain level (a slow gate ramp, one device a
# level), the gate charge over the drain at the grid's off end, and each device's drain
# charge over the drain with its gate off.
proc ::lissomdrive::devices::deck_charge {header folder} {
    variable pmos
    variable nmos
    variable vsg_grid
    variable vgs_grid
    variable charge_drain_grid
    variable ramp_start_s
    variable ramp_v_per_s
    set lines [list "lissomdrive devices: gate and drain charge" $header]
    set drains [grid $charge_drain_grid]
    set dmax [lindex $drains end]
    lassign $vsg_grid p0 p1
    lassign $vgs_grid n0 n1
    set pw [dict get $pmos w]
    set pl [dict get $pmos l]
    set nw [dict get $nmos w]
    set nl [dict get $nmos l]
    set t0 $ramp_start_s
    set tp [expr {$t0 + ($p1 - $p0) / $ramp_v_per_s}]
    set tn [expr {$t0 + ($n1 - $n0) / $ramp_v_per_s}]
    set td [expr {$t0 + $dmax / $ramp_v_per_s}]
    set tstop [expr {max($tp, $tn, $td)}]
    set names {}
    set k 0
    foreach vd $drains {
        lappend lines "Vpg$k pg$k 0 pwl(0 [expr {-$p0}] $t0 [expr {-$p0}] $tp [expr {-$p1}])" \
            "Vpd$k pd$k 0 [expr {-$vd}]" [mos_line p$k pd$k pg$k 0 0 pfet_g5v0d10v5 $pw $pl] \
            "Vng$k ng$k 0 pwl(0 $n0 $t0 $n0 $tn $n1)" \
            "Vnd$k nd$k 0 $vd" [mos_line n$k nd$k ng$k 0 0 nfet_g5v0d10v5 $nw $nl]
        lappend names "i(Vpg$k)" "i(Vng$k)"
        incr k
    }
    lappend lines "Vpgd pgd 0 [expr {-$p0}]" \
        "Vpdd pdd 0 pwl(0 0 $t0 0 $td [expr {-$dmax}])" \
        [mos_line pd pdd pgd 0 0 pfet_g5v0d10v5 $pw $pl] \
        "Vngd ngd 0 $n0" "Vndd ndd 0 pwl(0 0 $t0 0 $td $dmax)" \
        [mos_line nd ndd ngd 0 0 nfet_g5v0d10v5 $nw $nl] \
        "Vpdo pdo 0 pwl(0 0 $t0 0 $td [expr {-$dmax}])" \
        [mos_line po pdo 0 0 0 pfet_g5v0d10v5 $pw $pl] \
        "Vndo ndo 0 pwl(0 0 $t0 0 $td $dmax)" \
        [mos_line no ndo 0 0 0 nfet_g5v0d10v5 $nw $nl]
    lappend names "i(Vpgd)" "i(Vngd)" "i(Vpdo)" "i(Vndo)"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" \
        "tran 0.05n [format %.4g $tstop] 0 0.05n" \
        "wrdata $folder/charge.dat [join $names { }]" \
        "echo ld: done = 1" ".endc" ".end"
    return [join $lines "\n"]
}

# The resistor sits at VHV above its substrate terminal, as R1 does: the kit's xhigh_po
# changes with that voltage.
proc ::lissomdrive::devices::deck_passive {header vhv} {
    variable mim_sides
    variable res_lengths
    set lines [list "lissomdrive devices: MIM and xhigh_po" $header]
    set k 0
    foreach side $mim_sides {
        lassign $side w l
        lappend lines "Vc$k c$k 0 dc 0 ac 1" "XC$k c$k 0 sky130_fd_pr__cap_mim_m3_1 W=$w L=$l"
        incr k
    }
    set k 0
    foreach length $res_lengths {
        lappend lines "Vr$k r$k 0 [expr {$vhv + 0.5}]" "Vs$k s$k 0 [expr {$vhv - 0.5}]" \
            "XR$k r$k s$k 0 sky130_fd_pr__res_xhigh_po_0p35 L=$length"
        incr k
    }
    lappend lines ".control" "set noaskquit" "set num_threads=1" "op"
    for {set k 0} {$k < [llength $res_lengths]} {incr k} {
        lappend lines "let r$k = 1/abs(i(Vr$k))" "echo ld: r$k = \$&r$k"
    }
    lappend lines "ac lin 1 1meg 1meg"
    for {set k 0} {$k < [llength $mim_sides]} {incr k} {
        lappend lines "let c$k = abs(i(Vc$k))/(2*pi*1e6)" "echo ld: c$k = \$&c$k"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# ld_ls5 from its own schematic netlist, one instance a load, IN at the corner's VDD.
proc ::lissomdrive::devices::deck_ls5 {header netlist vdd v5} {
    variable ls5_loads
    set period 20e-9
    set lines [list "lissomdrive devices: ld_ls5 transient" $header ".include $netlist" \
        "Vdd vdd 0 $vdd" "V5 v5 0 $v5" \
        "Vin in 0 pulse(0 $vdd 5n 100p 100p [expr {$period / 2 - 100e-12}] $period)"]
    set k 0
    foreach load $ls5_loads {
        lappend lines "X$k in out$k vdd v5 0 ld_ls5" "C$k out$k 0 $load"
        incr k
    }
    set t0 [expr {5e-9 + $period}]
    set t1 [expr {5e-9 + 3 * $period}]
    lappend lines ".control" "set noaskquit" "set num_threads=1" \
        "tran 5p [expr {5e-9 + 3 * $period}] 0 5p" \
        "let lo = 0.1*$v5" "let hi = 0.9*$v5" "let mid5 = 0.5*$v5" "let midin = 0.5*$vdd"
    for {set k 0} {$k < [llength $ls5_loads]} {incr k} {
        foreach {name text} [list \
            rd$k "trig v(in) val=\$&midin rise=2 targ v(out$k) val=\$&mid5 rise=2" \
            fd$k "trig v(in) val=\$&midin fall=2 targ v(out$k) val=\$&mid5 fall=2" \
            rt$k "trig v(out$k) val=\$&lo rise=2 targ v(out$k) val=\$&hi rise=2" \
            ft$k "trig v(out$k) val=\$&hi fall=2 targ v(out$k) val=\$&lo fall=2" \
            mx$k "max v(out$k) from=$t0 to=$t1" \
            mn$k "min v(out$k) from=$t0 to=$t1"] {
            lappend lines "meas tran $name $text" "echo ld: $name = \$&$name"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# ---- running ngspice ----

proc ::lissomdrive::devices::need_ngspice {} {
    if {[auto_execok ngspice] eq ""} { ::lissomdrive::fail "ngspice is not on PATH" }
}

# Runs the decks (a list of deck paths) at most $jobs at once, one thread each; a deck's
# output goes to its .log beside it. Fails on the first deck that ngspice does not finish.
proc ::lissomdrive::devices::run_decks {decks jobs} {
    need_ngspice
    variable pending $decks
    variable running 0
    variable failed {}
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $jobs && $failed eq ""} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set channel [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $channel -blocking 0
            set log [open [file rootname $deck].log w]
            fileevent $channel readable [list ::lissomdrive::devices::drain $channel $log $deck]
            incr running
        }
        if {$failed ne "" && !$running} { break }
        if {$running} { vwait ::lissomdrive::devices::running }
    }
    if {$failed ne ""} { ::lissomdrive::fail $failed }
}

# The fileevent handler of one run. An error here would go to the background and leave
# run_decks waiting for ever, so every path ends by lowering 'running'.
proc ::lissomdrive::devices::drain {channel log deck} {
    variable running
    variable failed
    set logfile [file rootname $deck].log
    try {
        puts -nonewline $log [read $channel]
        if {![eof $channel]} { return }
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        close $log
        if {$status && $failed eq ""} {
            set failed "ngspice failed on $deck (log $logfile)"
        } elseif {$failed eq ""} {
            set text [::lissomdrive::read_file $logfile]
            if {[regexp -line -nocase {^\s*(error\b.*|.*timestep too small.*|.*simulation interrupted.*)$} $text -> line]} {
                set failed "ngspice failed on $deck: [string trim $line] (log $logfile)"
            }
        }
        incr running -1
    } on error {message} {
        catch {close $channel}
        catch {close $log}
        if {$failed eq ""} { set failed "reading ngspice's output of $deck failed: $message" }
        incr running -1
    }
}


# "ld: name = number" lines of a log; any other "ld:" line stops the tool.
proc ::lissomdrive::devices::read_figures {log names} {
    set figures {}
    foreach line [split [::lissomdrive::read_file $log] "\n"] {
        if {![string match "ld:*" [string trimleft $line]]} { continue }
        if {![regexp {^\s*ld:\s+([a-z0-9_]+)\s+=\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            ::lissomdrive::fail "unparsed ngspice line in $log: '$line'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { ::lissomdrive::fail "$log has no figure $name" }
    }
    return $figures
}

# A wrdata file: one row of numbers a line, $columns each.
proc ::lissomdrive::devices::read_columns {path columns} {
    set rows {}
    set number 0
    foreach line [split [::lissomdrive::read_file $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[llength $line] != $columns} {
            ::lissomdrive::fail "unparsed ngspice line $number in $path: $columns columns wanted"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                ::lissomdrive::fail "unparsed ngspice line $number in $path: '$value'"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} { ::lissomdrive::fail "$path holds no data" }
    return $rows
}

# ---- turning runs into tables ----

# A DC sweep's rows (drain inner, gate outer) as a table {x gate-grid y drain-grid z rows},
# per um of width, with the signs of the PMOS folded so both read as V_sg/V_gs and V_sd/V_ds.
proc ::lissomdrive::devices::dc_table {path gate_spec drain_spec width} {
    set gates [grid $gate_spec]
    set drains [grid $drain_spec]
    set rows [read_columns $path 2]
    set expected [expr {[llength $gates] * [llength $drains]}]
    if {[llength $rows] != $expected} {
        ::lissomdrive::fail "$path has [llength $rows] points, $expected wanted"
    }
    set z {}
    set i 0
    foreach gate $gates {
        set row {}
        foreach drain $drains {
            lappend row [expr {[lindex $rows $i 1] / $width}]
            incr i
        }
        lappend z $row
    }
    return [dict create x $gates y $drains z $z]
}

# Cumulative trapezoid integral of column $k (current into a source) over time.
proc ::lissomdrive::devices::integral {rows k} {
    set q 0.0
    set out [list 0.0]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set dt [expr {[lindex $row 0] - [lindex $previous 0]}]
        set q [expr {$q + 0.5 * ([lindex $row $k] + [lindex $previous $k]) * $dt}]
        lappend out $q
        set previous $row
    }
    return $out
}

# Samples q(t) at the times where a charge deck's ramp from $start crosses each grid value.
proc ::lissomdrive::devices::sample {times charges values start} {
    variable ramp_start_s
    variable ramp_v_per_s
    set out {}
    set i 0
    set n [llength $times]
    foreach value $values {
        set t [expr {$ramp_start_s + ($value - $start) / $ramp_v_per_s}]
        while {$i < $n - 2 && [lindex $times [expr {$i + 1}]] < $t} { incr i }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set q0 [lindex $charges $i]
        set q1 [lindex $charges [expr {$i + 1}]]
        lappend out [expr {$q0 + ($q1 - $q0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $out
}

# The charge on each gate as a table over (gate, drain), in C per um, zero at the grid's
# off corner with the drain at 0; and each device's drain charge over the drain, gate off.
proc ::lissomdrive::devices::charge_tables {path} {
    variable pmos
    variable nmos
    variable vsg_grid
    variable vgs_grid
    variable charge_drain_grid
    set drains [grid $charge_drain_grid]
    set n [llength $drains]
    set rows [read_columns $path [expr {1 + 2 * $n + 4}]]
    set times [lmap row $rows {lindex $row 0}]
    set pw [dict get $pmos w]
    set nw [dict get $nmos w]
    # current into a source is the charge that leaves its node: the gate's charge is -integral
    set result {}
    foreach {device gate_spec width column0 off_column} \
        [list pmos $vsg_grid $pw 1 [expr {1 + 2 * $n}] nmos $vgs_grid $nw 2 [expr {2 + 2 * $n}]] {
        set gates [grid $gate_spec]
        set off [integral $rows $off_column]
        set offset [sample $times $off $drains 0.0]
        set columns {}
        set k 0
        foreach drain $drains {
            set q [integral $rows [expr {$column0 + 2 * $k}]]
            set samples [sample $times $q $gates [lindex $gates 0]]
            set base [expr {-[lindex $offset $k]}]
            lappend columns [lmap value $samples {expr {($base - $value) / $width}}]
            incr k
        }
        # rows over the gate grid, each over the drain grid
        set z {}
        for {set i 0} {$i < [llength $gates]} {incr i} {
            lappend z [lmap column $columns {lindex $column $i}]
        }
        dict set result ${device}_gate_charge [dict create x $gates y $drains z $z]
    }
    foreach {device column width} [list pmos [expr {3 + 2 * $n}] $pw nmos [expr {4 + 2 * $n}] $nw] {
        set q [integral $rows $column]
        set samples [sample $times $q $drains 0.0]
        dict set result ${device}_drain_charge [dict create x $drains \
            q [lmap value $samples {expr {-$value / $width}}]]
    }
    return $result
}

proc ::lissomdrive::devices::passive_figures {log} {
    variable mim_sides
    variable res_lengths
    set names {}
    for {set k 0} {$k < [llength $res_lengths]} {incr k} { lappend names r$k }
    for {set k 0} {$k < [llength $mim_sides]} {incr k} { lappend names c$k }
    set figures [read_figures $log $names]
    # R = sheet L / 0.35 + 2 end
    lassign $res_lengths l0 l1
    set r0 [dict get $figures r0]
    set r1 [dict get $figures r1]
    set sheet [expr {($r1 - $r0) / (($l1 - $l0) / 0.35)}]
    set end [expr {($r0 - $sheet * $l0 / 0.35) / 2}]
    # C = area a + perimeter p, least squares over the three sides
    set saa 0.0; set sap 0.0; set spp 0.0; set sac 0.0; set spc 0.0
    set k 0
    foreach side $mim_sides {
        lassign $side w l
        set a [expr {$w * $l}]
        set p [expr {2.0 * ($w + $l)}]
        set c [dict get $figures c$k]
        set saa [expr {$saa + $a * $a}]
        set sap [expr {$sap + $a * $p}]
        set spp [expr {$spp + $p * $p}]
        set sac [expr {$sac + $a * $c}]
        set spc [expr {$spc + $p * $c}]
        incr k
    }
    set det [expr {$saa * $spp - $sap * $sap}]
    set area [expr {($sac * $spp - $spc * $sap) / $det}]
    set perimeter [expr {($saa * $spc - $sap * $sac) / $det}]
    return [dict create mim_area_f_per_um2 $area mim_perimeter_f_per_um $perimeter \
        xhigh_sheet_ohm $sheet xhigh_end_ohm $end figures $figures]
}

proc ::lissomdrive::devices::ls5_figures {log v5} {
    variable ls5_loads
    set names {}
    for {set k 0} {$k < [llength $ls5_loads]} {incr k} {
        lappend names rd$k fd$k rt$k ft$k mx$k mn$k
    }
    set figures [read_figures $log $names]
    set result [dict create loads $ls5_loads]
    foreach {key name} {rise_delay_s rd fall_delay_s fd rise_time_s rt fall_time_s ft} {
        dict set result $key [lmap k [lsearch -all $ls5_loads *] {dict get $figures $name$k}]
    }
    dict set result overshoot_v [lmap k [lsearch -all $ls5_loads *] {
        expr {[dict get $figures mx$k] - $v5}}]
    dict set result undershoot_v [lmap k [lsearch -all $ls5_loads *] {
        expr {-[dict get $figures mn$k]}}]
    return $result
}

# ---- tables ----

proc ::lissomdrive::devices::table_path {folder corner} {
    return [file join $folder "[dict get $corner name]_[dict get $corner temp].tcl"]
}

# The key of one point's table: its models, ld_ls5's sizes and netlist, and this file. The
# netlist's comment lines hold the checkout's path, so they are left out.
proc ::lissomdrive::devices::key {kit corner ls5 netlist} {
    variable generator
    set lines [lsearch -all -inline -not -regexp [split [::lissomdrive::read_file $netlist] "\n"] {^\s*\*}]
    set files [concat [model_files $kit $corner] [list $generator]]
    return [list models [checksum $files [join $lines "\n"]] ls5 $ls5 corner $corner]
}

proc ::lissomdrive::devices::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial.[pid]
    set channel [open $temporary w]
    puts $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::lissomdrive::devices::load_table {path} {
    set text [::lissomdrive::read_file $path]
    if {[catch {dict size $text}] || ![dict exists $text key] || ![dict exists $text pmos]} {
        ::lissomdrive::fail "device table $path is garbled"
    }
    return $text
}

# Builds one point's table in $run (a folder of its own) from the decks' outputs.
proc ::lissomdrive::devices::build_table {run corner key v5} {
    variable pmos
    variable nmos
    variable vsd_grid
    variable vsg_grid
    variable vgs_grid
    foreach deck {dc charge} {
        read_figures $run/$deck.log done
    }
    set table [dict create key $key corner $corner v5 $v5 \
        pmos [dc_table $run/pmos.dat $vsg_grid $vsd_grid [dict get $pmos w]] \
        nmos [dc_table $run/nmos.dat $vgs_grid $vsd_grid [dict get $nmos w]] \
        reference [dict create pmos $pmos nmos $nmos]]
    set table [dict merge $table [charge_tables $run/charge.dat]]
    dict set table passive [passive_figures $run/passive.log]
    dict set table ls5 [ls5_figures $run/ls5.log $v5]
    return $table
}

# Returns a dict point-name -> table for the points, building those missing or stale.
# points: corner dicts with temp set; ls5: ld_ls5's sizes; netlist: its schematic netlist.
proc ::lissomdrive::devices::tables {kit points ls5 netlist folder jobs {force 0}} {
    if {![file readable $netlist]} { ::lissomdrive::fail "ld_ls5 netlist $netlist is missing" }
    set tables {}
    set build {}
    foreach corner $points {
        set key [key $kit $corner $ls5 $netlist]
        set path [table_path $folder $corner]
        # a garbled table counts as stale
        if {!$force && [file exists $path] && ![catch {load_table $path} table]} {
            if {[dict get $table key] eq $key} {
                dict set tables [file rootname [file tail $path]] $table
                continue
            }
        }
        lappend build [list $corner $key $path]
    }
    if {![llength $build]} { return $tables }

    # decks, four a point, in a run folder of this process's own, so that two runs on one
    # tables folder never touch each other's decks
    set runs [file join $folder run [pid]]
    file delete -force $runs
    set decks {}
    foreach item $build {
        lassign $item corner key path
        set run [file join $runs [file rootname [file tail $path]]]
        file mkdir $run
        set header [header $kit $corner]
        set v5 [dict get $corner params v5]
        foreach {name text} [list dc [deck_dc $header $run] charge [deck_charge $header $run] \
                passive [deck_passive $header [dict get $corner params vhv]] \
                ls5 [deck_ls5 $header $netlist [dict get $corner vdd] $v5]] {
            write_atomic $run/$name.sp $text
            lappend decks $run/$name.sp
        }
    }
    run_decks $decks $jobs

    foreach item $build {
        lassign $item corner key path
        set run [file join $runs [file rootname [file tail $path]]]
        set table [build_table $run $corner $key [dict get $corner params v5]]
        write_atomic $path $table
        dict set tables [file rootname [file tail $path]] $table
    }
    file delete -force $runs
    return $tables
}
