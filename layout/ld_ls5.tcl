# layout/ld_ls5.tcl: draws ld_ls5 (1.8-to-5 V level shifter + 5 V buffer) from ::ld.
# Run by scripts/layout.sh in build/; writes ld_ls5.mag, ld_ls5.gds and the abstract ld_ls5.lef.
# Floorplan: six columns, PMOS row on top (xmpi in the VDD n-well, the rest in the V5 n-well),
# NMOS row below in one p+ guard ring on VSS, a routing channel of four tracks between them:
#   t0 m2 x1 strap, m1 x1 to the buffer | t1 m2 x2 strap | t2 m1 IN, m2 drain straps, m1 links
#   | t3 m2 inb strap, m1 inb
# Columns: 0 input inverter, 1 xmp2/xmn2, 2 xmp1/xmn1 (mirror of 1), 3..5 buffer a, b, OUT;
# x1 drains sit next to the buffer, so its branch to the buffer is short.
# Ports on metal2 reaching the cell edge: IN left, OUT right, VDD and V5 top, VSS bottom;
# the n-wells stay 1.5 um inside the edge. Origin at the lower-left corner.
# Every coordinate comes from the generated devices' own geometry, so sizes may move.

namespace eval ::ld::ls5 {
    variable u 200.0        ;# Magic internal units per um (5 nm grid)
    variable ndev 0
    variable insts {}       ;# generated cells placed in ld_ls5, flattened at the end
}

# ---- units and painting (internal units, integers) ----
proc ::ld::ls5::box_i {x0 y0 x1 y1} { box values ${x0}i ${y0}i ${x1}i ${y1}i }
proc ::ld::ls5::rect {layer x0 y0 x1 y1} {
    box_i [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
# via1 centred at (x, y): the 0.26 um cut box, m1 grown 0.05 um north/south, m2 east/west
proc ::ld::ls5::via1 {x y} {
    set h 26; set e 10
    rect m1 [expr {$x-$h}] [expr {$y-$h-$e}] [expr {$x+$h}] [expr {$y+$h+$e}]
    rect m2 [expr {$x-$h-$e}] [expr {$y-$h}] [expr {$x+$h+$e}] [expr {$y+$h}]
    rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# horizontal wire of half-height 26 (0.26 um) on a track, vertical wire of half-width w
proc ::ld::ls5::hwire {layer x0 x1 y} { rect $layer $x0 [expr {$y-26}] $x1 [expr {$y+26}] }
proc ::ld::ls5::vwire {layer x y0 y1 {hw 20}} { rect $layer [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }

# Bounding box (internal) of some layers in the loaded cell, {} if none.
proc ::ld::ls5::layer_bbox {layers} {
    box values -40000i -40000i 40000i 40000i
    select clear
    if {$layers eq ""} { select area } else { select area $layers }
    set bb [select bbox]
    select clear
    if {$bb eq {} || [lindex $bb 0] >= [lindex $bb 2]} { return {} }
    return $bb
}

# Draw one MOS with the kit's generator into its own cell (no guard ring: the rings are shared).
# Returns its geometry in the cell's own coordinates (internal units):
#   name, all (bbox with well), core (without well), cols (contact column x, nf+1 of them),
#   cy (contact y0 y1), pad (gate-contact m1 y0 y1), gates (gate x, nf of them)
proc ::ld::ls5::mos {kind w l nf topc botc} {
    variable ndev
    set dev sky130_fd_pr__${kind}fet_g5v0d10v5
    set name ld_ls5_dev[incr ndev]
    cellname create $name
    load $name
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] \
        [list w $w l $l m 1 nf $nf guard 0 topc $topc botc $botc]]
    set dc [layer_bbox mv${kind}diffc]
    set pc [layer_bbox polycont]
    set all [layer_bbox ""]
    set core [layer_bbox mv${kind}diff,mv${kind}diffc,poly,polycont,locali,metal1]
    lassign $dc x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 34) / double($nf)}]
    set cols {}; set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {int(round($x0 + 17 + $k * $pitch))}]
        if {$k < $nf} { lappend gates [expr {int(round($x0 + 17 + ($k + 0.5) * $pitch))}] }
    }
    # the generator's gate-contact metal1 overhangs the poly contact by 0.03 um north/south
    set pad [list [expr {[lindex $pc 1] - 6}] [expr {[lindex $pc 3] + 6}]]
    return [dict create name $name all $all core $core cols $cols gates $gates \
                cy [list $y0 $y1] pad $pad]
}

# Move geometry dict g (own coordinates) by (dx, dy).
proc ::ld::ls5::shift {g dx dy} {
    foreach k {all core} {
        lassign [dict get $g $k] a b c d
        dict set g $k [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
    }
    foreach k {cols gates} { dict set g $k [lmap x [dict get $g $k] {expr {$x + $dx}}] }
    foreach k {cy pad} { dict set g $k [lmap y [dict get $g $k] {expr {$y + $dy}}] }
    return $g
}

# Place device g in cell top with its core centred on x = xc and its core edge at y:
# edge "bottom" puts the core bottom at y (PMOS row), "top" the core top (NMOS row).
proc ::ld::ls5::place {top g xc y edge} {
    lassign [dict get $g core] cx0 cy0 cx1 cy1
    set dx [expr {$xc - ($cx0 + $cx1) / 2}]
    set dy [expr {$edge eq "bottom" ? $y - $cy0 : $y - $cy1}]
    load $top
    lassign [dict get $g all] ax0 ay0
    box_i [expr {$ax0 + $dx}] [expr {$ay0 + $dy}] [expr {$ax0 + $dx}] [expr {$ay0 + $dy}]
    variable insts
    lappend insts [getcell [dict get $g name]]
    select clear
    return [shift $g $dx $dy]
}

# The kit's guard ring (sky130::guard_ring) around the box x0 y0 x1 y1, its tap 0.40 um from
# the box; kind p: n+ ring in an n-well; kind n: p+ ring on the substrate. side (t or b) carries
# the metal1 rail. Drawn in its own cell. Returns c (contact centrelines) and all (its bbox).
proc ::ld::ls5::ring {top kind x0 y0 x1 y1 side} {
    variable ndev
    variable u
    set clr [expr {80 + 29}]    ;# 0.40 um to the tap, + half the 0.29 um tap
    set rx0 [expr {$x0 - $clr}]; set ry0 [expr {$y0 - $clr}]
    set rx1 [expr {$x1 + $clr}]; set ry1 [expr {$y1 + $clr}]
    if {$kind eq "p"} {
        set d [dict create plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell \
                   guard_sub_surround 0.33]
    } else {
        set d [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub]
    }
    set dev sky130_fd_pr__${kind}fet_g5v0d10v5
    set d [dict merge $sky130::ruleset [sky130::${dev}_defaults] $d \
               [list viagt [expr {$side eq "t" ? 100 : 0}] viagb [expr {$side eq "b" ? 100 : 0}]]]
    set name ld_ls5_ring[incr ndev]
    cellname create $name
    load $name
    box_i 0 0 0 0
    sky130::guard_ring [expr {($rx1 - $rx0) / $u}] [expr {($ry1 - $ry0) / $u}] $d
    lassign [layer_bbox ""] a0 b0 a1 b1
    # guard_ring sets FIXED_BBOX (its contact centrelines); getcell places by that box
    lassign [property FIXED_BBOX] f0 f1
    load $top
    # drawn centred on its origin: the cell goes where the ring's centre is
    set cx [expr {($rx0 + $rx1) / 2}]; set cy [expr {($ry0 + $ry1) / 2}]
    box_i [expr {$f0 + $cx}] [expr {$f1 + $cy}] [expr {$f0 + $cx}] [expr {$f1 + $cy}]
    variable insts
    lappend insts [getcell $name]
    select clear
    return [dict create name $name c [list $rx0 $ry0 $rx1 $ry1] \
                all [list [expr {$a0 + $cx}] [expr {$b0 + $cy}] [expr {$a1 + $cx}] [expr {$b1 + $cy}]]]
}

# ---- the cell ----
namespace eval ::ld::ls5 {
    set top ld_ls5
    cellname create $top
    # one column per inverter stage; xmp2/xmn2 and xmp1/xmn1 are the cross-coupled pair
    set cols {{mpi mni} {mp2 mn2} {mp1 mn1} {mpa mna} {mpb mnb} {mpc mnc}}
    foreach c $cols {
        lassign $c p n
        # PMOS: gate contacts below (towards the channel); NMOS: above
        set gp($p) [mos p [set ::ld::${p}_w] [set ::ld::${p}_l] [set ::ld::${p}_m] 0 1]
        set gn($n) [mos n [set ::ld::${n}_w] [set ::ld::${n}_l] [set ::ld::${n}_m] 1 0]
    }
    load $top

    # ---- x: column centres from the devices' widths ----
    # half widths rounded up, so that centred cores never come closer than the gaps below
    proc half {g} { lassign [dict get $g core] x0 y0 x1 y1; return [expr {($x1 - $x0 + 1) / 2}] }
    proc span {g} { set c [dict get $g cols]; return [expr {([lindex $c end] - [lindex $c 0]) / 2}] }
    set hw {}; set hc {}
    foreach c $cols {
        lassign $c p n
        lappend hw [expr {max([half $gp($p)], [half $gn($n)])}]
        lappend hc [expr {max([span $gp($p)], [span $gn($n)])}]
    }
    set wellgap 820   ;# VDD and V5 n-wells: 2 x (0.40 + 0.29 + 0.33) + 2.0 um HV well spacing
    set colgap 120    ;# 0.6 um between the cores of neighbouring columns
    set xc [list 0]
    lappend xc [expr {[lindex $hw 0] + $wellgap + [lindex $hw 1]}]
    # between the pair: the two gate stubs s1 (x1, of xmp2) and s2 (x2, of xmp1), 0.5 um from the
    # outer contacts of their columns and 0.45 um apart, so the pair is a mirror image
    set s1 [expr {[lindex $xc 1] + [lindex $hc 1] + 100}]
    set s2 [expr {$s1 + 90}]
    lappend xc [expr {$s2 + 100 + [lindex $hc 2]}]
    for {set k 3} {$k < 6} {incr k} {
        lappend xc [expr {[lindex $xc end] + [lindex $hw [expr {$k-1}]] + $colgap + [lindex $hw $k]}]
    }

    # ---- y: PMOS cores bottom-aligned at 0, NMOS cores top-aligned 2.2 um lower ----
    # four tracks 0.52 um apart, the outer ones 0.14 um (metal spacing) from the gate contacts
    # beside a 0.36 um via pad; 2.2 um also holds both rings and the n-well to p+ tap space
    set yP 0
    set yN -440
    for {set k 0} {$k < 4} {incr k} { set t($k) [expr {$yP - 64 - 104 * $k}] }

    set k 0
    foreach c $cols {
        lassign $c p n
        set gp($p) [place $top $gp($p) [lindex $xc $k] $yP bottom]
        set gn($n) [place $top $gn($n) [lindex $xc $k] $yN top]
        incr k
    }

    # ---- wells and guard rings ----
    proc union {boxes} {
        set u [lindex $boxes 0]
        foreach b $boxes {
            set u [list [expr {min([lindex $u 0],[lindex $b 0])}] [expr {min([lindex $u 1],[lindex $b 1])}] \
                       [expr {max([lindex $u 2],[lindex $b 2])}] [expr {max([lindex $u 3],[lindex $b 3])}]]
        }
        return $u
    }
    set rVDD [ring $top p {*}[dict get $gp(mpi) core] t]
    set rV5 [ring $top p {*}[union [lmap p {mp1 mp2 mpa mpb mpc} {dict get $gp($p) core}]] t]
    set rVSS [ring $top n {*}[union [lmap n {mni mn1 mn2 mna mnb mnc} {dict get $gn($n) core}]] b]

    set nw [union [list [dict get $rVDD all] [dict get $rV5 all]]]
    set ed [union [list $nw [dict get $rVSS all]]]
    # the cell edge: n-wells 1.5 um inside it (the parent's VHV n-well comes close)
    set xL [expr {min([lindex $nw 0] - 300, [lindex $ed 0])}]
    set xR [expr {max([lindex $nw 2] + 300, [lindex $ed 2])}]
    set yT [expr {[lindex $nw 3] + 300}]

    # ---- per device: sources to the rail (m1), drains up or down to a channel track (m2) ----
    set topV5 [lindex [dict get $rV5 c] 3]
    set topVDD [lindex [dict get $rVDD c] 3]
    set botVSS [lindex [dict get $rVSS c] 1]
    # drain columns: parity of the last column (the rightmost is a drain), except in column 1
    # whose first is (the mirror of column 2)
    proc drains {g par} {
        set d {}; set s {}
        set k 0
        foreach x [dict get $g cols] {
            if {($k % 2) == $par} { lappend d $x } else { lappend s $x }
            incr k
        }
        return [list $d $s]
    }
    # track of each column's drains
    set trk {3 1 0 2 2 2}
    set dx {}
    set k 0
    foreach c $cols {
        lassign $c p n
        set ty $t([lindex $trk $k])
        set ds {}
        foreach {g role} [list $gp($p) p $gn($n) n] {
            set par [expr {$k == 1 ? 0 : [llength [dict get $g gates]] % 2}]
            lassign [drains $g $par] d s
            lassign [dict get $g cy] cy0 cy1
            if {$role eq "p"} {
                set rail [expr {$k == 0 ? $topVDD : $topV5}]
                foreach x $s { rect m1 [expr {$x-23}] $cy1 [expr {$x+23}] $rail }
                foreach x $d { via1 $x [expr {$cy0 + 26}]; vwire m2 $x [expr {$cy0 + 26}] $ty 26 }
            } else {
                foreach x $s { rect m1 [expr {$x-23}] $cy0 [expr {$x+23}] $botVSS }
                foreach x $d { via1 $x [expr {$cy1 - 26}]; vwire m2 $x [expr {$cy1 - 26}] $ty 26 }
            }
            lappend ds {*}$d
            # gate contacts of several fingers joined by a metal1 strap
            set gx [dict get $g gates]
            lassign [dict get $g pad] py0 py1
            rect m1 [lindex $gx 0] $py0 [lindex $gx end] $py1
        }
        set ds [lsort -integer $ds]
        lappend dx [list [lindex $ds 0] [lindex $ds end]]
        incr k
    }
    proc padc {g} { lassign [dict get $g pad] a b; return [expr {($a + $b) / 2}] }

    # ---- gates: straight metal1 from the PMOS to the NMOS gate contacts (inverter columns) ----
    foreach k {0 3 4 5} {
        lassign [lindex $cols $k] p n
        vwire m1 [lindex $xc $k] [padc $gp($p)] [padc $gn($n)]
    }

    # ---- the cross-coupled pair, mirror-symmetric about (s1 + s2) / 2 ----
    lassign [dict get $gp(mp2) pad] py0 py1
    rect m1 [lindex [dict get $gp(mp2) gates] 0] $py0 [expr {$s1 + 26}] $py1
    rect m1 [expr {$s2 - 26}] $py0 [lindex [dict get $gp(mp1) gates] end] $py1
    # both stubs run down to t1, so each gate carries the same metal1
    vwire m1 $s1 [padc $gp(mp2)] [expr {$t(1) - 36}] 26
    vwire m1 $s2 [padc $gp(mp1)] [expr {$t(1) - 36}] 26
    via1 $s1 $t(0)
    via1 $s2 $t(1)
    # x1: xmp1/xmn1 drains -> gate of xmp2 (t0); x2: xmp2/xmn2 drains -> gate of xmp1 (t1)
    hwire m2 [expr {$s1 - 36}] [expr {[lindex $dx 2 1] + 36}] $t(0)
    hwire m2 [expr {[lindex $dx 1 0] - 36}] [expr {$s2 + 36}] $t(1)
    # x1 on to the buffer's input, from its last drain
    via1 [lindex $dx 2 1] $t(0)
    hwire m1 [expr {[lindex $dx 2 1] - 26}] [expr {[lindex $xc 3] + 20}] $t(0)
    # NMOS gates of the pair: inb (t3) and IN (t2)
    vwire m1 [lindex $xc 1] [padc $gn(mn2)] [expr {$t(3) + 26}]
    vwire m1 [lindex $xc 2] [padc $gn(mn1)] [expr {$t(2) + 26}]

    # ---- drain straps (m2) and links to the next gate (m1): inb on t3, a and b on t2 ----
    foreach k {0 3 4} to {1 4 5} tr {3 2 2} {
        lassign [lindex $dx $k] d0 d1
        hwire m2 [expr {$d0 - 36}] [expr {$d1 + 36}] $t($tr)
        via1 $d1 $t($tr)
        hwire m1 [expr {$d1 - 26}] [expr {[lindex $xc $to] + 20}] $t($tr)
    }
    # OUT: the last drains, on to the right edge
    hwire m2 [expr {[lindex $dx 5 0] - 36}] $xR $t(2)

    # ---- IN: metal2 from the left edge, metal1 along t2 to both input gates ----
    # the via sits 0.5 um left of every contact column of column 0, clear of its drains' metal2
    set xin [expr {min([lindex [dict get $gp(mpi) cols] 0], [lindex [dict get $gn(mni) cols] 0]) - 100}]
    via1 $xin $t(2)
    hwire m1 [expr {$xin - 26}] [expr {[lindex $xc 2] + 20}] $t(2)
    hwire m2 $xL [expr {$xin + 36}] $t(2)

    # ---- rails: metal1 over the ring side, via1 every 0.6 um, metal2 to the cell edge ----
    proc rail {r y ytop} {
        lassign [dict get $r c] x0 y0 x1 y1
        rect m1 $x0 [expr {$y - 36}] $x1 [expr {$y + 36}]
        set n [expr {max(1, ($x1 - $x0 - 60) / 120)}]
        set pitch [expr {($x1 - $x0 - 60) / double($n)}]
        for {set j 0} {$j <= $n} {incr j} { via1 [expr {int($x0 + 30 + $j * $pitch)}] $y }
        rect m2 [expr {$x0 - 36}] [expr {$y - 36}] [expr {$x1 + 36}] $ytop
    }
    rail $rVDD $topVDD $yT
    rail $rV5 $topV5 $yT
    rail $rVSS $botVSS [expr {$botVSS + 36}]
    rect m2 $xL [expr {$botVSS - 50}] $xR [expr {$botVSS + 50}]

    # ---- one flat cell: devices and rings painted in place ----
    variable insts
    foreach inst $insts {
        set def [instance list celldef $inst]
        flatten -doinplace $inst
        cellname delete $def
    }
    select clear

    # ---- ports on metal2 at the cell edge, in the order IN OUT VDD V5 VSS ----
    proc port_i {name index class use x0 y0 x1 y1} {
        box_i $x0 $y0 $x1 $y1
        label $name c metal2
        port make $index
        port $name class $class
        port $name use $use
    }
    port_i IN 1 input signal $xL [expr {$t(2) - 26}] [expr {$xL + 52}] [expr {$t(2) + 26}]
    port_i OUT 2 output signal [expr {$xR - 52}] [expr {$t(2) - 26}] $xR [expr {$t(2) + 26}]
    lassign [dict get $rVDD c] x0 y0 x1 y1
    port_i VDD 3 inout power [expr {$x0 - 36}] [expr {$yT - 52}] [expr {$x1 + 36}] $yT
    lassign [dict get $rV5 c] x0 y0 x1 y1
    port_i V5 4 inout power [expr {$x0 - 36}] [expr {$yT - 52}] [expr {$x1 + 36}] $yT
    port_i VSS 5 inout ground $xL [expr {$botVSS - 50}] $xR [expr {$botVSS + 50}]

    # origin at the lower-left corner, so that the parent reads port places straight off
    select top cell
    select area
    move to 0i 0i
    select clear
    select top cell
    puts "ld_ls5: cell [lmap v [box values] {expr {$v / $u}}] um"
    save $top
    gds write $top.gds
    # the hand-over abstract: ports as pins, every other shape as obstruction
    lef write $top.lef -pinonly
}
