v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ld_hv_inverter: driver PMOS (source, n-well VHV) and NMOS, drain OUT; sizes mp_*, mn_* of design/sizes.tcl} 120 -460 0 0 0.3 0.3 {}
N 420 -330 420 -370 {lab=VHV}
N 420 -300 460 -300 {lab=VHV}
N 380 -300 340 -300 {lab=PG}
N 420 -270 420 -225 {lab=OUT}
N 420 -225 420 -180 {lab=OUT}
N 420 -225 500 -225 {lab=OUT}
N 380 -150 340 -150 {lab=NG}
N 420 -150 460 -150 {lab=VSS}
N 420 -120 420 -80 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=mp
L=0.5
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -150 0 0 {name=mn
L=0.5
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/ipin.sym} 340 -300 0 0 {name=p1 lab=PG}
C {devices/ipin.sym} 340 -150 0 0 {name=p2 lab=NG}
C {devices/opin.sym} 500 -225 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 420 -370 3 0 {name=p4 lab=VHV}
C {devices/iopin.sym} 420 -80 1 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l1 lab=VHV}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l2 lab=VSS}
