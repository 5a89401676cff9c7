# layout/ld_driver.tcl: places ld_ls5, ld_rc_shifter and ld_hv_inverter (build/*.mag) as
# subcells and wires them. Run by scripts/layout.sh in build/; writes ld_driver.mag,
# ld_driver.gds and ld_driver.lef.
# Floorplan (every coordinate comes from the children's bounding boxes and port labels):
#   bottom: ld_rc_shifter mirrored left-right, so C1 (bottom plate clk5) lies on the right
#   top:    ld_ls5 on the left, a channel, ld_hv_inverter upside down on the right (PG and NG
#           face the shifter's PG row; VHV and VSS at the top edge, OUT at the right edge)
#   clk5: ls5 OUT -> metal3 down the channel onto C1's bottom plate; metal4 across to NG
#   pg:   inverter PG -> metal3 straight down onto the shifter's PG row (short, 0.4 um)
#   VSS:  ls5's and the shifter's rails joined in the gap; inverter VSS by a metal3 column
#   VHV:  shifter VHV -> metal4 column -> inverter VHV rail at the top

namespace eval ::ld::drv {
    variable u 200.0        ;# Magic internal units per um (5 nm grid)
    variable g 0.3          ;# gap between the shifter and the top row (metal2 space, 0.14)
    variable c 0.8          ;# channel between ls5 and the inverter: clk5's metal3 column
}

# ---- units and painting: um in, internal units out ----
proc ::ld::drv::i {um} { variable u; return [expr {int(round($um * $u))}] }
proc ::ld::drv::um {iu} { variable u; return [expr {$iu / $u}] }
proc ::ld::drv::box_um {x0 y0 x1 y1} {
    box values [i $x0]i [i $y0]i [i $x1]i [i $y1]i
}
proc ::ld::drv::rect {layer x0 y0 x1 y1} {
    box_um [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
# the kit's via helpers on a box centred at (x, y): via2 0.28 um, via3 0.32 um (minimum)
proc ::ld::drv::via {kind x y {w 0} {h 0}} {
    set m [expr {$kind eq "via2" ? 0.28 : 0.32}]
    set w [expr {max($w, $m) / 2.0}]; set h [expr {max($h, $m) / 2.0}]
    box_um [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    sky130::${kind}_draw
}
proc ::ld::drv::mid {b} {
    lassign $b x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# ---- what a child offers: its bbox and its port labels' boxes (um, own coordinates) ----
proc ::ld::drv::child {cell} {
    load $cell
    select top cell
    set geo [dict create bbox [lmap v [box values] {um $v}]]
    select area labels
    foreach t [setlabel text] b [setlabel box] {
        if {![dict exists $geo $t]} { dict set geo $t [lmap v $b {um $v}] }
    }
    select clear
    return $geo
}
# bbox (um) of one layer inside an area of the loaded cell, {} if none
proc ::ld::drv::area_bbox {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set bb [select bbox]
    select clear
    if {$bb eq {} || [lindex $bb 0] >= [lindex $bb 2]} { return {} }
    return [lmap v $bb {um $v}]
}

# Place $cell in the edit cell, turned by orient (0, h = mirrored left-right, v = upside
# down), its bbox's lower-left corner at (x, y) um; names the instance.
proc ::ld::drv::place {cell orient x y name} {
    box_um $x $y $x $y
    set inst [getcell $cell $orient]
    select cell $inst
    lassign [lmap v [box values] {um $v}] bx0 by0
    if {abs($bx0 - $x) > 1e-6 || abs($by0 - $y) > 1e-6} {
        error "ld_driver: $cell landed at $bx0 $by0, not $x $y"
    }
    identify $name
    select clear
}
# A box of child geo (own coordinates) in the parent, for the child placed as above.
proc ::ld::drv::xf {geo orient x y b} {
    lassign [dict get $geo bbox] cx0 cy0 cx1 cy1
    lassign $b x0 y0 x1 y1
    if {$orient in {h 180}} {
        set nx0 [expr {$x + $cx1 - $x1}]; set nx1 [expr {$x + $cx1 - $x0}]
    } else {
        set nx0 [expr {$x + $x0 - $cx0}]; set nx1 [expr {$x + $x1 - $cx0}]
    }
    if {$orient in {v 180}} {
        set ny0 [expr {$y + $cy1 - $y1}]; set ny1 [expr {$y + $cy1 - $y0}]
    } else {
        set ny0 [expr {$y + $y0 - $cy0}]; set ny1 [expr {$y + $y1 - $cy0}]
    }
    return [list $nx0 $ny0 $nx1 $ny1]
}
proc ::ld::drv::port_um {name index class use b} {
    box_um {*}$b
    label $name c metal2
    port make $index
    port $name class $class
    port $name use $use
}
proc ::ld::drv::need {cond msg} { if {![uplevel 1 [list expr $cond]]} { error "ld_driver: $msg" } }

namespace eval ::ld::drv {
    # ---- the children as built ----
    set L [child ld_ls5]
    set V [child ld_hv_inverter]
    set R [child ld_rc_shifter]
    # C1's bottom plate: the metal3 beside the CLK5 label, across the cell
    lassign [dict get $R bbox] rx0 ry0 rx1 ry1
    lassign [dict get $R CLK5] l0 l1 l2 l3
    dict set R plate [area_bbox metal3 $rx0 $l1 $rx1 $l3]
    dict set R capm [area_bbox mimcap $rx0 $ry0 $rx1 $ry1]
    # the PG row: the metal2 beside the PG label, across the cell
    lassign [dict get $R PG] l0 l1 l2 l3
    dict set R row [area_bbox metal2 $rx0 [expr {$l1 + 0.05}] $rx1 [expr {$l3 - 0.05}]]

    set top ld_driver
    cellname create $top
    load $top
    proc wh {geo} { lassign [dict get $geo bbox] a b c d; return [list [expr {$c - $a}] [expr {$d - $b}]] }
    lassign [wh $L] wl hl
    lassign [wh $V] wi hi
    lassign [wh $R] wr hr

    # ---- placement ----
    set y1 [expr {$hr + $g}]            ;# the top row's bottom
    set xi [expr {$wl + $c}]            ;# the inverter's left edge
    place ld_rc_shifter h 0 0 xrc
    place ld_ls5 0 0 $y1 xls
    place ld_hv_inverter v $xi $y1 xinv
    proc at {who port} {
        upvar L L V V R R y1 y1 xi xi
        switch $who {
            ls5 { return [xf $L 0 0 $y1 [dict get $L $port]] }
            inv { return [xf $V v $xi $y1 [dict get $V $port]] }
            rc  { return [xf $R h 0 0 [dict get $R $port]] }
        }
    }
    set wcell [expr {max($wr, $xi + $wi)}]
    set xri [expr {$xi + $wi}]          ;# the inverter's right edge

    # ---- clk5: ls5 OUT -> metal3 column down the channel -> C1's bottom plate ----
    lassign [at ls5 OUT] ox0 oy0 ox1 oy1
    set ccx [expr {($wl + $xi) / 2.0}]
    set oyc [expr {($oy0 + $oy1) / 2.0}]
    rect metal2 $ox0 $oy0 $ccx $oy1
    via via2 $ccx $oyc
    lassign [at rc plate] px0 py0 px1 py1
    set cw 0.3                          ;# half width of the column
    if {$ccx - $cw >= $px0 && $ccx + $cw <= $px1} {
        set ybot [expr {$py1 - 0.3}]
    } else {
        # the channel misses the plate: a metal3 jog along the plate's top inside it
        set ybot [expr {$py1 - 1.0}]
        set xj [expr {$ccx < $px0 ? $px0 + 0.6 : $px1 - 0.6}]
        rect metal3 $ccx $ybot $xj [expr {$py1 - 0.4}]
    }
    rect metal3 [expr {$ccx - $cw}] $ybot [expr {$ccx + $cw}] [expr {$oyc + 0.3}]
    # ... and metal4 across the inverter's bottom edge to NG (over pg's via only)
    lassign [at inv NG] nx0 ny0 nx1 ny1
    lassign [mid [list $nx0 $ny0 $nx1 $ny1]] ncx nyc
    need {$ny1 - $ny0 >= 0.38} "NG label [expr {$ny1 - $ny0}] um tall, too short for via2"
    via via3 $ccx $nyc
    via via2 $ncx $nyc
    via via3 $ncx $nyc
    rect metal3 [expr {$ncx - 0.3}] [expr {$nyc - 0.25}] [expr {$ncx + 0.3}] [expr {$nyc + 0.25}]
    rect metal4 $ccx [expr {$nyc - 0.2}] [expr {$ncx + 0.2}] [expr {$nyc + 0.2}]
    box_um [expr {$ccx - $cw}] [expr {$oyc - 2.0}] [expr {$ccx + $cw}] [expr {$oyc - 1.0}]
    label clk5 c metal3

    # ---- pg: inverter PG -> metal3 straight down to the shifter's PG row (narrow) ----
    lassign [at inv PG] gx0 gy0 gx1 gy1
    lassign [mid [list $gx0 $gy0 $gx1 $gy1]] gcx gcy
    lassign [at rc row] wx0 wy0 wx1 wy1
    set wyc [expr {($wy0 + $wy1) / 2.0}]
    need {$gcx - 0.2 >= $wx0 && $gcx + 0.2 <= $wx1} "the PG row ($wx0..$wx1) misses the inverter's PG at $gcx"
    via via2 $gcx $gcy
    via via2 $gcx $wyc
    rect metal3 [expr {$gcx - 0.2}] [expr {$wyc - 0.165}] [expr {$gcx + 0.2}] [expr {$gcy + 0.165}]
    box_um [expr {$gcx - 0.2}] [expr {$wyc + 1.0}] [expr {$gcx + 0.2}] [expr {$wyc + 2.0}]
    label pg c metal3
    # C1's top plate (capm) keeps 1.34 um from unrelated metal3 (capm.11)
    lassign [at rc capm] mx0 my0 mx1 my1
    need {$wyc - 0.165 - $my1 >= 1.34} "pg's via2 on the PG row is within 1.34 um of C1"

    # ---- VSS: ls5's bottom rail and the shifter's top rail joined across the gap ----
    lassign [at ls5 VSS] lx0 ly0 lx1 ly1
    lassign [at rc VSS] sx0 sy0 sx1 sy1
    set vss [list 0 $sy0 [expr {min($lx1, $sx1)}] $ly1]
    rect metal2 {*}$vss
    # the inverter's VSS rail (top right) by a 1 um metal3 column onto the shifter's rail
    lassign [at inv VSS] ix0 iy0 ix1 iy1
    set kx1 [expr {$ix1 - 0.1}]; set kx0 [expr {$kx1 - 1.0}]
    need {$kx0 >= $ncx + 0.3 + 0.3} "the VSS column runs into clk5's via at NG"
    # an inverter wider than the shifter's rail: the rail goes on in metal2 under it
    if {$kx1 > $sx1 - 0.1} { rect metal2 [expr {$sx1 - 0.5}] $sy0 [expr {$kx1 + 0.1}] $sy1 }
    need {$kx0 >= $sx0 + 0.1} "the VSS column misses the shifter's VSS rail"
    rect metal3 $kx0 $sy0 $kx1 [expr {$iy1 - 0.1}]
    via via2 [expr {($kx0 + $kx1) / 2.0}] [expr {($iy0 + $iy1) / 2.0}] 0.7 [expr {$iy1 - $iy0 - 0.4}]
    via via2 [expr {($kx0 + $kx1) / 2.0}] [expr {($sy0 + $sy1) / 2.0}] 0.7 [expr {$sy1 - $sy0 - 0.1}]

    # ---- VHV: shifter's VHV -> metal4 column beside VSS's -> the inverter's VHV rail ----
    lassign [at rc VHV] hx0 hy0 hx1 hy1
    set hcx [expr {$hx0 + 0.2}]; set hcy [expr {($hy0 + $hy1) / 2.0}]
    need {$sy0 - ($hy1 + 0.3) >= 0} "the shifter's VHV is too close to its VSS rail for the via island"
    via via2 $hcx $hcy
    via via3 $hcx $hcy
    rect metal3 [expr {$hcx - 0.3}] [expr {$hcy - 0.25}] [expr {$hcx + 0.3}] [expr {$hcy + 0.25}]
    lassign [at inv VHV] vx0 vy0 vx1 vy1
    set tyc [expr {$vy1 - 0.7}]        ;# the metal4 run along the top edge
    rect metal4 [expr {min($kx0, $hcx - 0.2)}] [expr {$hcy - 0.25}] [expr {max($kx1, $hcx + 0.2)}] [expr {$hcy + 0.25}]
    rect metal4 $kx0 [expr {$hcy - 0.25}] $kx1 [expr {$tyc + 0.5}]
    rect metal4 [expr {$vx0 + 0.1}] [expr {$tyc - 0.5}] $kx1 [expr {$tyc + 0.5}]
    via via2 [expr {($vx0 + $vx1) / 2.0}] $tyc [expr {$vx1 - $vx0 - 0.3}] 0.8
    via via3 [expr {($vx0 + $vx1) / 2.0}] $tyc [expr {$vx1 - $vx0 - 0.3}] 0.8
    need {$kx0 - ($ncx + 0.2) >= 0.3} "the VHV column runs into clk5's metal4"

    # ---- ports on metal2, in the order CLK OUT VDD V5 VHV VSS ----
    set b [at ls5 IN];  rect metal2 {*}$b; port_um CLK 1 input signal $b
    lassign [at inv OUT] ux0 uy0 ux1 uy1
    set b [list $ux0 $uy0 $wcell $uy1]; rect metal2 {*}$b; port_um OUT 2 output signal $b
    set b [at ls5 VDD]; rect metal2 {*}$b; port_um VDD 3 inout power $b
    set b [at ls5 V5];  rect metal2 {*}$b; port_um V5 4 inout power $b
    set b [at inv VHV]; rect metal2 {*}$b; port_um VHV 5 inout power $b
    lassign $vss a0 a1 a2 a3
    port_um VSS 6 inout ground [list $a0 $a1 [expr {$a0 + 1.0}] $a3]

    select top cell
    lassign [lmap v [box values] {um $v}] cx0 cy0 cx1 cy1
    puts "ld_driver: [format %.2f [expr {$cx1 - $cx0}]] x [format %.2f [expr {$cy1 - $cy0}]] um"
    save $top
    gds write $top.gds
    # the abstract for the level above (Magic: ports as PINs, other metal as OBS)
    lef write $top
}
