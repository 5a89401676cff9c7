v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ld_rc_shifter: C1 (c1_w x c1_l, top plate PG, bottom plate CLK5) and R1 = r1_n x res_xhigh_po_0p35 (r1_l each) from VHV to PG} 120 -700 0 0 0.3 0.3 {}
T {sizes from design/sizes.tcl: c1_w c1_l r1_l r1_n} 120 -670 0 0 0.3 0.3 {}
N 400 -280 400 -320 {lab=PG}
N 400 -320 600 -320 {lab=PG}
N 400 -220 400 -180 {lab=CLK5}
N 340 -180 400 -180 {lab=CLK5}
N 600 -320 600 -340 {lab=PG}
N 600 -320 680 -320 {lab=PG}
N 600 -400 600 -420 {lab=net1}
N 600 -480 600 -500 {lab=net2}
N 600 -560 600 -580 {lab=net3}
N 600 -640 600 -660 {lab=VHV}
N 580 -370 560 -370 {lab=VSS}
N 580 -450 560 -450 {lab=VSS}
N 580 -530 560 -530 {lab=VSS}
N 580 -610 560 -610 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=c1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -610 0 0 {name=r1_1
L=28
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -530 0 0 {name=r1_2
L=28
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -450 0 0 {name=r1_3
L=28
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -370 0 0 {name=r1_4
L=28
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/ipin.sym} 340 -180 0 0 {name=p1 lab=CLK5}
C {devices/opin.sym} 680 -320 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} 600 -660 3 0 {name=p3 lab=VHV}
C {devices/iopin.sym} 500 -300 1 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 560 -450 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 560 -610 0 0 {name=l4 lab=VSS}
