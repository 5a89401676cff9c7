# layout/ld_hv_inverter.tcl: draws ld_hv_inverter (driver PMOS + NMOS, drains on OUT) from ::ld.
# Run by scripts/layout.sh in build/; writes ld_hv_inverter.mag and ld_hv_inverter.gds.
# Ports on metal2 at the cell's edge: PG and NG at the top, OUT at the right, VHV and VSS at
# the bottom. Every coordinate below comes from the generated devices' bounding boxes.

# MOS geometry in the names this script uses: all, sd (source/drain contacts), pc (gate
# contacts), tap (guard-ring contacts).
proc ::ld::mos_gen {name dev params sdtype taptype} {
    set g [::ld::gen $name $dev $params [list $sdtype polycont $taptype]]
    return [dict create all [dict get $g all] sd [dict get $g $sdtype] \
                pc [dict get $g polycont] tap [dict get $g $taptype]]
}
# Centres (um) of the nf+1 source/drain contact columns of a finger row (column 0 is a drain).
proc ::ld::sd_columns {sd nf} {
    lassign $sd x0 y0 x1 y1
    set c 0.17
    set pitch [expr {($x1 - $x0 - $c) / $nf}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x0 + $c / 2.0 + $k * $pitch}] }
    return $cols
}

# ---- wiring of one MOS row, shared by both devices ----
# Sources (odd columns) run down on metal1 to the guard ring's bottom side, which gets a
# metal1 strap with via1 to a metal2 rail; drains (even columns) get via1 along their whole
# length under a metal2 plate (OUT); the gate contacts get one metal1 bar.
# Returns the ring's bottom contact centre y (um).
proc ::ld::wire_row {geo nf wbar} {
    lassign [dict get $geo sd] sx0 sy0 sx1 sy1
    lassign [dict get $geo tap] tx0 ty0 tx1 ty1
    lassign [dict get $geo pc] cx0 cy0 cx1 cy1
    set yrb [expr {$ty0 + 0.085}]
    # guard ring bottom side: metal1 strap with a via1 row up to metal2
    ::ld::paint_um metal1 $tx0 [expr {$yrb - $wbar / 2}] $tx1 [expr {$yrb + $wbar / 2}]
    ::ld::via_um via1 [expr {$tx0 + 0.1}] [expr {$yrb - 0.13}] [expr {$tx1 - 0.1}] [expr {$yrb + 0.13}]
    set k 0
    foreach x [::ld::sd_columns [dict get $geo sd] $nf] {
        if {$k % 2} {
            ::ld::paint_um metal1 [expr {$x - 0.115}] $yrb [expr {$x + 0.115}] $sy0
        } else {
            ::ld::via_um via1 [expr {$x - 0.13}] $sy0 [expr {$x + 0.13}] $sy1
            if {$k == 0} { set xd0 $x }
            set xd1 $x
        }
        incr k
    }
    ::ld::paint_um metal2 [expr {$xd0 - 0.18}] [expr {$sy0 - 0.05}] [expr {$xd1 + 0.18}] [expr {$sy1 + 0.05}]
    # gate bar over the poly contacts' metal1 pads
    ::ld::paint_um metal1 [expr {$cx0 - 0.06}] [expr {$cy0 - 0.03}] [expr {$cx1 + 0.06}] [expr {$cy1 + 0.03}]
    return $yrb
}

# ---- the cell ----
set top ld_hv_inverter
cellname create $top

set edge 1.5       ;# n-well to cell edge, so the parent can hold HV well spacing
set gap 1.0        ;# PMOS n-well to the NMOS's p-well marker
set wbar 0.40      ;# metal1 gate risers and ring straps
set m2w 0.60       ;# metal2 feeds of PG and NG

# PMOS: mp_m fingers of mp_w (one per schematic device), gate contacts on top only, n+ ring on VHV.
set pg [::ld::mos_gen ${top}_mp sky130_fd_pr__pfet_g5v0d10v5 \
    [list w $::ld::mp_w l $::ld::mp_l nf $::ld::mp_m m 1 topc 1 botc 0 viagb 100] \
    mvpdiffc mvnsubdiffcont]
# NMOS: mn_m fingers of mn_w, gate contacts on top only, p+ ring on VSS.
set ng [::ld::mos_gen ${top}_mn sky130_fd_pr__nfet_g5v0d10v5 \
    [list w $::ld::mn_w l $::ld::mn_l nf $::ld::mn_m m 1 topc 1 botc 0 viagb 100] \
    mvndiffc mvpsubdiffcont]

# PMOS n-well at (edge, edge); NMOS to its right with its source/drain row level with the PMOS's.
set pg [::ld::place $top ${top}_mp $pg $edge $edge]
lassign [dict get $pg all] pwx0 pwy0 pwx1 pwy1
set nx [expr {$pwx1 + $gap}]
set ny [expr {[lindex [dict get $pg sd] 1] - ([lindex [dict get $ng sd] 1] - [lindex [dict get $ng all] 1])}]
set ng [::ld::place $top ${top}_mn $ng $nx $ny]
lassign [dict get $ng all] nwx0 nwy0 nwx1 nwy1

set xr [expr {$nwx1 + 0.5}]            ;# cell's right edge
# cell's top edge: the PMOS n-well's margin, or above the NMOS's gate via if that is higher
set yt [expr {max($pwy1 + $edge, [lindex [dict get $ng tap] 3] + 1.0)}]
# OUT: the drain rows overlap in [yo0, yo1]
set yo0 [lindex [dict get $pg sd] 1]
set yo1 [expr {min([lindex [dict get $pg sd] 3], [lindex [dict get $ng sd] 3])}]
if {$yo1 - $yo0 < 0.3} { error "ld_hv_inverter: drain rows overlap by [expr {$yo1 - $yo0}] um only" }

set yrp [::ld::wire_row $pg $::ld::mp_m $wbar]
set yrn [::ld::wire_row $ng $::ld::mn_m $wbar]

# OUT: the two drain plates joined by a wide metal2 bar over [yo0, yo1], out to the right edge
set pcols [::ld::sd_columns [dict get $pg sd] $::ld::mp_m]
::ld::paint_um metal2 [expr {[lindex $pcols 0] - 0.18}] [expr {$yo0 - 0.05}] $xr [expr {$yo1 + 0.05}]
# VHV and VSS: metal2 rails from the ring straps down to the bottom edge
set ptx1 [lindex [dict get $pg tap] 2]
set ntx0 [lindex [dict get $ng tap] 0]
::ld::paint_um metal2 0 0 [expr {$ptx1 - 0.05}] [expr {$yrp + 0.18}]
::ld::paint_um metal2 [expr {$ntx0 + 0.05}] 0 $xr [expr {$yrn + 0.18}]

# PG and NG: a metal1 riser from the gate bar over the ring, via1, metal2 up to the top edge
foreach geo [list $pg $ng] name {PG NG} {
    lassign [dict get $geo pc] cx0 cy0 cx1 cy1
    set ty1 [lindex [dict get $geo tap] 3]
    set xm [expr {($cx0 + $cx1) / 2.0}]
    set yv [expr {$ty1 + 0.10}]
    ::ld::paint_um metal1 [expr {$xm - $wbar / 2}] [expr {$cy0 - 0.03}] [expr {$xm + $wbar / 2}] [expr {$yv + 0.26}]
    ::ld::via_um via1 [expr {$xm - 0.13}] $yv [expr {$xm + 0.13}] [expr {$yv + 0.26}]
    ::ld::paint_um metal2 [expr {$xm - $m2w / 2}] $yv [expr {$xm + $m2w / 2}] $yt
    set feed($name) $xm
}

# ports in the order of doc/cells.md: PG NG OUT VHV VSS
::ld::port_um PG 1 metal2 input signal [expr {$feed(PG) - $m2w / 2}] [expr {$yt - 0.5}] [expr {$feed(PG) + $m2w / 2}] $yt
::ld::port_um NG 2 metal2 input signal [expr {$feed(NG) - $m2w / 2}] [expr {$yt - 0.5}] [expr {$feed(NG) + $m2w / 2}] $yt
::ld::port_um OUT 3 metal2 output signal [expr {$xr - 0.5}] $yo0 $xr $yo1
::ld::port_um VHV 4 metal2 inout power 0 0 1.0 [expr {$yrp + 0.18}]
::ld::port_um VSS 5 metal2 inout ground [expr {$xr - 1.0}] 0 $xr [expr {$yrn + 0.18}]

puts "ld_hv_inverter: [format %.2f $xr] x [format %.2f $yt] um"
save $top
gds write $top.gds
# the abstract for the level above (Magic: ports as PINs, other metal as OBS)
lef write $top
