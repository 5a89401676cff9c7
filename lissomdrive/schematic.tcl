# The sizes written into the channel's xschem schematics. Each drawing is kept here as
# code with the coordinates, pins and labels of the committed schematic, so that the sizes
# and R1's segment count are all that change between two writes. ld_driver only places
# the three cells and is not written; ld_channel places ld_logic and ld_driver and names
# the driver's sizes in its text.

namespace eval ::lissomdrive::schematic {
    variable cells {ld_hv_inverter ld_rc_shifter ld_ls5 ld_channel}

    # ld_ls5's devices in drawing order (name, type, column x, drain, gate, rail)
    variable ls5_devices {
        mpi pfet  200 inb IN  VDD
        mni nfet  200 inb IN  VSS
        mp1 pfet  440 x1  x2  V5
        mn1 nfet  440 x1  IN  VSS
        mp2 pfet  680 x2  x1  V5
        mn2 nfet  680 x2  inb VSS
        mpa pfet  920 a   x1  V5
        mna nfet  920 a   x1  VSS
        mpb pfet 1160 b   a   V5
        mnb nfet 1160 b   a   VSS
        mpc pfet 1400 OUT b   V5
        mnc nfet 1400 OUT b   VSS
    }
    variable ls5_ports {IN ipin OUT opin VDD iopin V5 iopin VSS iopin}
}

proc ::lissomdrive::schematic::command {arguments} {
    set spec {{out.arg xschem "folder the schematics are written into"}}
    set parsed [::lissomdrive::cli::options schematic $arguments $spec ""]
    if {[llength [dict get $parsed arguments]]} {
        ::lissomdrive::fail "takes no arguments, not '[dict get $parsed arguments]'"
    }
    set kit [dict get $parsed kit]
    if {$kit ne "sky130"} { ::lissomdrive::fail "unknown kit '$kit' (this tool knows sky130)" }
    set path [::lissomdrive::cli::path [dict get $parsed sizes]]
    set sizes [::lissomdrive::read_sizes $path]
    set folder [::lissomdrive::cli::path [dict get $parsed out]]
    foreach {cell state} [write $sizes $folder [source_name $path $folder]] {
        puts "$state [file join [dict get $parsed out] $cell.sch]"
    }
}

# The sizes file that a written schematic names, relative to the tree it is written into
# (the folder above --out) when inside it, so that a copy regenerated into build/ names
# design/sizes.tcl as the project's own does.
proc ::lissomdrive::schematic::source_name {path folder} {
    set path [file normalize $path]
    set tree [file dirname [file normalize $folder]]/
    if {[string first $tree $path] == 0} { return [string range $path [string length $tree] end] }
    return $path
}

# Every schematic's text first, so that a size that cannot be drawn stops the tool before
# any file changes. Returns each cell with "wrote" or "unchanged".
proc ::lissomdrive::schematic::write {sizes folder source} {
    variable cells
    check $sizes
    set texts {}
    foreach cell $cells {
        dict set texts $cell [$cell $sizes $source]
    }

    if {[file exists $folder] && ![file isdirectory $folder]} {
        ::lissomdrive::fail "--out $folder is not a folder"
    }
    if {[catch {file mkdir $folder} message]} {
        ::lissomdrive::fail "cannot make the folder $folder: $message"
    }
    set changed {}
    set states {}
    dict for {cell text} $texts {
        set target [file join $folder $cell.sch]
        if {[file isdirectory $target]} { ::lissomdrive::fail "$target is a folder" }
        if {[file exists $target] && [::lissomdrive::read_file $target] eq $text} {
            lappend states $cell unchanged
        } else {
            dict set changed $cell $target
            lappend states $cell wrote
        }
    }

    # every temporary file is written before the first rename
    set temporaries {}
    try {
        dict for {cell target} $changed {
            set temporary [file join $folder .$cell.sch.[pid].tmp]
            set channel [open $temporary w]
            lappend temporaries $temporary
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel [dict get $texts $cell]
            close $channel
        }
    } on error {message} {
        catch {close $channel}
        foreach temporary $temporaries { file delete -force $temporary }
        ::lissomdrive::fail "cannot write into $folder: $message"
    }
    foreach temporary $temporaries target [dict values $changed] {
        if {[catch {file rename -force $temporary $target} message]} {
            foreach path $temporaries { file delete -force $path }
            ::lissomdrive::fail "cannot write $target: $message"
        }
    }
    return $states
}

# ---- the sizes a schematic draws ----

proc ::lissomdrive::schematic::mos_names {} {
    variable ls5_devices
    set names {mp mn}
    foreach {name type x drain gate rail} $ls5_devices { lappend names $name }
    return $names
}

proc ::lissomdrive::schematic::check {sizes} {
    set keys {c1_w c1_l r1_w r1_l r1_n}
    foreach name [mos_names] { lappend keys ${name}_w ${name}_l ${name}_m }
    foreach key $keys {
        if {![dict exists $sizes $key]} { ::lissomdrive::fail "the sizes have no $key" }
        if {[dict get $sizes $key] <= 0} { ::lissomdrive::fail "size $key is not positive" }
    }
    foreach name [mos_names] { count $sizes ${name}_m }
    if {[count $sizes r1_n] < 2} {
        ::lissomdrive::fail "r1_n [value [dict get $sizes r1_n]] is below 2 segments"
    }

    # The resistor's symbol has no width, since res_xhigh_po_0p35 is 0.35 um wide.
    if {abs([dict get $sizes r1_w] - 0.35) > 1e-9} {
        ::lissomdrive::fail "r1_w [value [dict get $sizes r1_w]] is not res_xhigh_po_0p35's 0.35 um"
    }
}

proc ::lissomdrive::schematic::count {sizes key} {
    set number [dict get $sizes $key]
    if {$number != round($number)} {
        ::lissomdrive::fail "$key [value $number] is not a whole number"
    }
    return [expr {int(round($number))}]
}

# One form for every value, so that 10.0 and 10 write the same text.
proc ::lissomdrive::schematic::value {number} {
    return [format %.12g $number]
}

# ---- pieces of a drawing ----

proc ::lissomdrive::schematic::header {source statement_x statement_y} {
    set statement "generated by lissomdrive schematic from $source, so edit the sizes or\
        lissomdrive/schematic.tcl and not this file"
    return [join [list "v {xschem version=3.4.5 file_version=1.2" "}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {$statement} $statement_x $statement_y 0 0 0.3 0.3 {}"] "\n"]
}

proc ::lissomdrive::schematic::mos {type name x y sizes} {
    set template {C {sky130_fd_pr/@TYPE@_g5v0d10v5.sym} @X@ @Y@ 0 0 {name=@NAME@
L=@L@
W=@W@
nf=1
mult=@M@
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=@TYPE@_g5v0d10v5
spiceprefix=X
}}
    return [string map [list @TYPE@ $type @NAME@ $name @X@ $x @Y@ $y \
        @L@ [value [dict get $sizes ${name}_l]] @W@ [value [dict get $sizes ${name}_w]] \
        @M@ [count $sizes ${name}_m]] $template]
}

proc ::lissomdrive::schematic::resistor {name x y length} {
    return [join [list "C {sky130_fd_pr/res_xhigh_po_0p35.sym} $x $y 0 0 {name=$name" "L=$length" \
        "model=res_xhigh_po_0p35" "spiceprefix=X" "mult=1}"] "\n"]
}

proc ::lissomdrive::schematic::finish {lines} {
    return "[join $lines \n]\n"
}

# ---- the cells ----

proc ::lissomdrive::schematic::ld_hv_inverter {sizes source} {
    set lines [list [header $source 120 -490]]
    lappend lines \
        "T {ld_hv_inverter: driver PMOS (source, n-well VHV) and NMOS, drain OUT; sizes mp_*, mn_* of design/sizes.tcl} 120 -460 0 0 0.3 0.3 {}" \
        "N 420 -330 420 -370 {lab=VHV}" \
        "N 420 -300 460 -300 {lab=VHV}" \
        "N 380 -300 340 -300 {lab=PG}" \
        "N 420 -270 420 -225 {lab=OUT}" \
        "N 420 -225 420 -180 {lab=OUT}" \
        "N 420 -225 500 -225 {lab=OUT}" \
        "N 380 -150 340 -150 {lab=NG}" \
        "N 420 -150 460 -150 {lab=VSS}" \
        "N 420 -120 420 -80 {lab=VSS}" \
        [mos pfet mp 400 -300 $sizes] \
        [mos nfet mn 400 -150 $sizes] \
        "C {devices/ipin.sym} 340 -300 0 0 {name=p1 lab=PG}" \
        "C {devices/ipin.sym} 340 -150 0 0 {name=p2 lab=NG}" \
        "C {devices/opin.sym} 500 -225 0 0 {name=p3 lab=OUT}" \
        "C {devices/iopin.sym} 420 -370 3 0 {name=p4 lab=VHV}" \
        "C {devices/iopin.sym} 420 -80 1 0 {name=p5 lab=VSS}" \
        "C {devices/lab_pin.sym} 460 -300 2 0 {name=l1 lab=VHV}" \
        "C {devices/lab_pin.sym} 460 -150 2 0 {name=l2 lab=VSS}"
    return [finish $lines]
}

# R1's segments stand in one column at x = 600, r1_1 at the top on VHV and the last one
# on PG. The column grows upwards from PG, and the texts move up with it past 4 segments.
proc ::lissomdrive::schematic::ld_rc_shifter {sizes source} {
    set segments [count $sizes r1_n]
    set pitch 80
    set top [expr {-370 - $pitch * ($segments - 1)}]
    set lift [expr {max(0, $pitch * ($segments - 4))}]
    set length [value [dict get $sizes r1_l]]

    set lines [list [header $source 120 [expr {-730 - $lift}]]]
    lappend lines \
        "T {ld_rc_shifter: C1 (c1_w x c1_l, top plate PG, bottom plate CLK5) and R1 = r1_n x res_xhigh_po_0p35 (r1_l each) from VHV to PG} 120 [expr {-700 - $lift}] 0 0 0.3 0.3 {}" \
        "T {sizes from design/sizes.tcl: c1_w c1_l r1_l r1_n} 120 [expr {-670 - $lift}] 0 0 0.3 0.3 {}" \
        "N 400 -280 400 -320 {lab=PG}" \
        "N 400 -320 600 -320 {lab=PG}" \
        "N 400 -220 400 -180 {lab=CLK5}" \
        "N 340 -180 400 -180 {lab=CLK5}" \
        "N 600 -320 600 -340 {lab=PG}" \
        "N 600 -320 680 -320 {lab=PG}"

    # the nets between segments, numbered from PG upwards as xschem names them
    for {set net 1} {$net < $segments} {incr net} {
        set y [expr {-400 - $pitch * ($net - 1)}]
        lappend lines "N 600 $y 600 [expr {$y - 20}] {lab=net$net}"
    }
    lappend lines "N 600 [expr {$top - 30}] 600 [expr {$top - 50}] {lab=VHV}"
    for {set segment $segments} {$segment >= 1} {incr segment -1} {
        set y [expr {$top + $pitch * ($segment - 1)}]
        lappend lines "N 580 $y 560 $y {lab=VSS}"
    }

    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=c1 model=cap_mim_m3_1\
        W=[value [dict get $sizes c1_w]] L=[value [dict get $sizes c1_l]] MF=1 spiceprefix=X}"
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend lines [resistor r1_$segment 600 [expr {$top + $pitch * ($segment - 1)}] $length]
    }
    lappend lines \
        "C {devices/ipin.sym} 340 -180 0 0 {name=p1 lab=CLK5}" \
        "C {devices/opin.sym} 680 -320 0 0 {name=p2 lab=PG}" \
        "C {devices/iopin.sym} 600 [expr {$top - 50}] 3 0 {name=p3 lab=VHV}" \
        "C {devices/iopin.sym} 500 -300 1 0 {name=p4 lab=VSS}"
    set label 0
    for {set segment $segments} {$segment >= 1} {incr segment -1} {
        set y [expr {$top + $pitch * ($segment - 1)}]
        lappend lines "C {devices/lab_pin.sym} 560 $y 0 0 {name=l[incr label] lab=VSS}"
    }
    return [finish $lines]
}

# Each device stands in a column, PMOS at y = -480 and NMOS at -200, with a stub of wire
# and a label on every terminal. The ports stand at the left.
proc ::lissomdrive::schematic::ld_ls5 {sizes source} {
    variable ls5_devices
    variable ls5_ports
    set lines [list [header $source 0 -790]]
    lappend lines "T {ld_ls5: 1.8-to-5 V level shifter (input inverter on VDD, cross-coupled pair on V5) and 5 V buffer x1 -> a -> b -> OUT; sizes mp*_*, mn*_* of design/sizes.tcl} 0 -760 0 0 0.3 0.3 {}"

    set labels {}
    foreach {name type x drain gate rail} $ls5_devices {
        set y [expr {$type eq "pfet" ? -480 : -200}]
        set sign [expr {$type eq "pfet" ? 1 : -1}]
        set d [expr {$x + 20}]
        set drain_y [expr {$y + 60 * $sign}]
        set rail_y [expr {$y - 60 * $sign}]
        lappend lines \
            "N $d [expr {$y + 30 * $sign}] $d $drain_y {lab=$drain}" \
            "N $d [expr {$y - 30 * $sign}] $d $rail_y {lab=$rail}" \
            "N [expr {$x - 20}] $y [expr {$x - 60}] $y {lab=$gate}" \
            "N $d $y [expr {$x + 60}] $y {lab=$rail}" \
            [mos $type $name $x $y $sizes]
        lappend labels \
            [list $d $drain_y [expr {$type eq "pfet" ? 1 : 3}] $drain] \
            [list $d $rail_y [expr {$type eq "pfet" ? 3 : 1}] $rail] \
            [list [expr {$x - 60}] $y 0 $gate] \
            [list [expr {$x + 60}] $y 2 $rail]
    }
    set number 0
    foreach label $labels {
        lassign $label x y rotation net
        lappend lines "C {devices/lab_pin.sym} $x $y $rotation 0 {name=l[incr number] lab=$net}"
    }

    set number 0
    foreach {port kind} $ls5_ports {
        set y [expr {-640 + 60 * $number}]
        incr number
        lappend lines \
            "N 0 $y 60 $y {lab=$port}" \
            "C {devices/$kind.sym} 0 $y 0 0 {name=p$number lab=$port}" \
            "C {devices/lab_pin.sym} 60 $y 2 0 {name=lp$number lab=$port}"
    }
    return [finish $lines]
}

# ld_logic at the left and ld_driver at the right, a label on every pin of both. The
# pins' places are those of xschem/ld_logic.sym and xschem/ld_driver.sym.
proc ::lissomdrive::schematic::ld_channel {sizes source} {
    set summary [format "driver sizes from %s: PMOS %d x %s/%s um, NMOS %d x %s/%s um, C1 %s x %s um, R1 %d x %s/%s um" \
        $source [count $sizes mp_m] [value [dict get $sizes mp_w]] [value [dict get $sizes mp_l]] \
        [count $sizes mn_m] [value [dict get $sizes mn_w]] [value [dict get $sizes mn_l]] \
        [value [dict get $sizes c1_w]] [value [dict get $sizes c1_l]] \
        [count $sizes r1_n] [value [dict get $sizes r1_l]] [value [dict get $sizes r1_w]]]
    set lines [list [header $source -600 -520]]
    lappend lines \
        "T {ld_channel: ld_logic (phase register, multiplexers, enable) drives CLK of ld_driver; doc/cells.md} -600 -490 0 0 0.3 0.3 {}" \
        "T {$summary} -600 -460 0 0 0.3 0.3 {}" \
        "C {ld_logic.sym} -200 0 0 0 {name=xlogic}" \
        "C {ld_driver.sym} 300 -100 0 0 {name=xdrv}"

    set pins {
        -340 -180 0 SDI  -340 -160 0 SCLK  -340 -140 0 EN  -340 -100 0 CK0  -340 -80 0 CK45
        -340 -60 0 CK90  -340 -40 0 CK135  -60 -180 2 SDO  -60 -100 2 clk  -200 -220 1 VDD
        -200 220 3 VSS  200 -100 0 clk  400 -100 2 OUT  260 -180 1 VDD  300 -180 1 V5
        340 -180 1 VHV  300 -20 3 VSS
    }
    set number 0
    foreach {x y rotation net} $pins {
        lappend lines "C {devices/lab_pin.sym} $x $y $rotation 0 {name=l[incr number] lab=$net}"
    }

    set number 0
    foreach port {SDI SCLK EN CK0 CK45 CK90 CK135 SDO OUT VDD V5 VHV VSS} {
        set kind [expr {$port in {SDO OUT} ? "opin" : ($port in {VDD V5 VHV VSS} ? "iopin" : "ipin")}]
        set y [expr {-400 + 30 * $number}]
        incr number
        lappend lines "C {devices/$kind.sym} -700 $y 0 0 {name=p$number lab=$port}"
    }
    return [finish $lines]
}
