# layout/ld_rc_shifter.tcl: draws ld_rc_shifter (C1 MIM + R1 = r1_n xhigh_po segments) from ::ld.
# Run by scripts/layout.sh in build/; writes ld_rc_shifter.mag and ld_rc_shifter.gds.
# C1 at the bottom left (bottom plate metal3 = CLK5, top plate capm/metal4 = PG); R1 above it,
# segments lying along x in a p+ ring on VSS. Ports at the cell's edge: CLK5 (metal3, left),
# PG (metal2, left; its row reaches the right edge too), VHV (metal2, left), VSS (metal2, top).
# Coordinates come from the devices' bounding boxes.

# ---- the cell ----
set top ld_rc_shifter
cellname create $top
set n $::ld::r1_n
if {$n < 2} { error "ld_rc_shifter: r1_n = $n; the zig-zag needs at least 2 segments" }
if {abs($::ld::r1_w - 0.35) > 1e-6} { error "ld_rc_shifter: r1_w = $::ld::r1_w, but R1 is res_xhigh_po_0p35" }

set sp3 1.40       ;# PG metal3 pad to C1's capm (capm.11: 1.34 to unrelated metal3)
set wm 0.50        ;# metal2 feeds of VHV and PG

# C1: one cap_mim_m3_1 of c1_w x c1_l; the generator also lifts the bottom plate to a metal4
# strip at its right side (CLK5).
set cg [::ld::gen ${top}_c1 sky130_fd_pr__cap_mim_m3_1 \
    [list w $::ld::c1_w l $::ld::c1_l nx 1 ny 1] {metal3 mimcap mimcapcontact}]
# R1: r1_n segments of r1_l side by side in one p+ ring (the substrate terminal, VSS), with
# mcon and metal1 on the ring's long sides; turned 90 degrees so that the segments lie along x.
set rg [::ld::gen ${top}_r1 sky130_fd_pr__res_xhigh_po_0p35 \
    [list w $::ld::r1_w l $::ld::r1_l nx $n m 1 viagl 100 viagr 100] {}]

# vertical plan: C1 from y = 0; above its capm the PG pad row; then R1's ring
set ypad0 [expr {[lindex [dict get $cg mimcap] 3] - [lindex [dict get $cg all] 1] + $sp3}]
set ypad1 [expr {$ypad0 + 1.0}]
set yr0 [expr {$ypad1 + 0.6}]           ;# R1's ring (p-well marker) bottom

# R1 first, while the cell holds nothing else, so that its layers are measured in place
set rg [::ld::place $top ${top}_r1 $rg 0 $yr0 90]
set rall [::ld::layer_bbox pwell]
lassign [::ld::layer_bbox xpolycontact] px0 py0 px1 py1
lassign [::ld::layer_bbox xpolyres] bx0 by0 bx1 by1
lassign [::ld::layer_bbox psubdiffcont] tx0 ty0 tx1 ty1
set pitch [expr {($py1 - $py0 - 0.35) / ($n - 1)}]
# series segment k (0 = VHV end) lies in row n-1-k, counted from the bottom
proc ::ld::row_y {k} {
    upvar n n py0 py0 pitch pitch
    return [expr {$py0 + 0.175 + ($n - 1 - $k) * $pitch}]
}
set xl [expr {($px0 + $bx0) / 2.0}]     ;# centre of the left end contacts
set xrt [expr {($bx1 + $px1) / 2.0}]    ;# centre of the right end contacts

set cg [::ld::place $top ${top}_c1 $cg 0 0]
lassign [dict get $cg metal3] m3x0 m3y0 m3x1 m3y1
lassign [dict get $cg mimcapcontact] tpx0 tpy0 tpx1 tpy1

# R1 in series: segments k and k+1 meet at the right ends for even k, at the left for odd k
for {set k 0} {$k < $n - 1} {incr k} {
    if {$k % 2 == 0} { set c0 $bx1; set c1 $px1 } else { set c0 $px0; set c1 $bx0 }
    ::ld::paint_um metal1 [expr {$c0 + 0.10}] [expr {[::ld::row_y [expr {$k + 1}]] - 0.125}] \
        [expr {$c1 - 0.10}] [expr {[::ld::row_y $k] + 0.125}]
}
# free ends: segment 0's left end is VHV; the last one's (left for even n, right for odd) is PG
set yv [::ld::row_y 0]
set yp [::ld::row_y [expr {$n - 1}]]
set xp [expr {$n % 2 ? $xrt : $xl}]
::ld::via_um via1 [expr {$xl - 0.13}] [expr {$yv - 0.13}] [expr {$xl + 0.13}] [expr {$yv + 0.13}]
::ld::via_um via1 [expr {$xp - 0.13}] [expr {$yp - 0.13}] [expr {$xp + 0.13}] [expr {$yp + 0.13}]
# VHV: metal2 from segment 0's left end to the left edge
::ld::paint_um metal2 0 [expr {$yv - $wm / 2}] [expr {$xl + 0.18}] [expr {$yv + $wm / 2}]
# PG: metal2 down from the last segment's free end to the pad row, which runs across the
# cell, so that the level above can reach PG from the left or the right edge
::ld::paint_um metal2 [expr {$xp - $wm / 2}] $ypad0 [expr {$xp + $wm / 2}] [expr {$yp + 0.18}]
::ld::paint_um metal2 0 $ypad0 [lindex $rall 2] $ypad1
# PG pad: metal3 island above C1 with via2 (to the metal2 row) and via3 (to the top plate's metal4)
set xs [expr {$m3x0 + 0.5}]
::ld::paint_um metal3 $xs $ypad0 [expr {$xs + 2.0}] $ypad1
::ld::via_um via2 [expr {$xs + 0.25}] [expr {$ypad0 + 0.3}] [expr {$xs + 0.65}] [expr {$ypad1 - 0.3}]
::ld::via_um via3 [expr {$xs + 1.25}] [expr {$ypad0 + 0.3}] [expr {$xs + 1.65}] [expr {$ypad1 - 0.3}]
# top plate's metal4 up to the via3
::ld::paint_um metal4 [expr {$xs + 1.0}] [expr {$tpy1 - 1.0}] [expr {$xs + 2.0}] $ypad1
# VSS: via1 along the ring's top side (metal1 strap widened for it), metal2 rail to the top edge
set yt [expr {$ty1 - 0.085}]
::ld::paint_um metal1 $tx0 [expr {$yt - 0.2}] $tx1 [expr {$yt + 0.2}]
::ld::via_um via1 [expr {$tx0 + 0.3}] [expr {$yt - 0.13}] [expr {$tx1 - 0.3}] [expr {$yt + 0.13}]
set ytop [expr {max([lindex $rall 3], $yt + 0.18) + 0.3}]
::ld::paint_um metal2 [expr {$tx0 + 0.25}] [expr {$yt - 0.18}] [expr {$tx1 - 0.25}] $ytop

# ports in the order of doc/cells.md: CLK5 PG VHV VSS
::ld::port_um CLK5 1 metal3 input signal $m3x0 $m3y0 [expr {$m3x0 + 1.0}] $m3y1
::ld::port_um PG 2 metal2 output signal 0 $ypad0 1.0 $ypad1
::ld::port_um VHV 3 metal2 inout power 0 [expr {$yv - $wm / 2}] 0.5 [expr {$yv + $wm / 2}]
::ld::port_um VSS 4 metal2 inout ground [expr {$tx0 + 0.25}] [expr {$ytop - 0.5}] [expr {$tx1 - 0.25}] $ytop

select top cell
lassign [lmap v [box values] {::ld::um $v}] cx0 cy0 cx1 cy1
puts "ld_rc_shifter: [format %.2f [expr {$cx1 - $cx0}]] x [format %.2f [expr {$cy1 - $cy0}]] um, origin [format %.2f $cx0] [format %.2f $cy0]"
save $top
gds write $top.gds
# the abstract for the level above (Magic: ports as PINs, other metal as OBS)
lef write $top
