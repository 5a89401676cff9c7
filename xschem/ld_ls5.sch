v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ld_ls5: 1.8-to-5 V level shifter (input inverter on VDD, cross-coupled pair on V5) and 5 V buffer x1 -> a -> b -> OUT; sizes mp*_*, mn*_* of design/sizes.tcl} 0 -760 0 0 0.3 0.3 {}
N 220 -450 220 -420 {lab=inb}
N 220 -510 220 -540 {lab=VDD}
N 180 -480 140 -480 {lab=IN}
N 220 -480 260 -480 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -480 0 0 {name=mpi
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 220 -230 220 -260 {lab=inb}
N 220 -170 220 -140 {lab=VSS}
N 180 -200 140 -200 {lab=IN}
N 220 -200 260 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=mni
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 460 -450 460 -420 {lab=x1}
N 460 -510 460 -540 {lab=V5}
N 420 -480 380 -480 {lab=x2}
N 460 -480 500 -480 {lab=V5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -480 0 0 {name=mp1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 460 -230 460 -260 {lab=x1}
N 460 -170 460 -140 {lab=VSS}
N 420 -200 380 -200 {lab=IN}
N 460 -200 500 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -200 0 0 {name=mn1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 700 -450 700 -420 {lab=x2}
N 700 -510 700 -540 {lab=V5}
N 660 -480 620 -480 {lab=x1}
N 700 -480 740 -480 {lab=V5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -480 0 0 {name=mp2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 700 -230 700 -260 {lab=x2}
N 700 -170 700 -140 {lab=VSS}
N 660 -200 620 -200 {lab=inb}
N 700 -200 740 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -200 0 0 {name=mn2
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 940 -450 940 -420 {lab=a}
N 940 -510 940 -540 {lab=V5}
N 900 -480 860 -480 {lab=x1}
N 940 -480 980 -480 {lab=V5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -480 0 0 {name=mpa
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 940 -230 940 -260 {lab=a}
N 940 -170 940 -140 {lab=VSS}
N 900 -200 860 -200 {lab=x1}
N 940 -200 980 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -200 0 0 {name=mna
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1180 -450 1180 -420 {lab=b}
N 1180 -510 1180 -540 {lab=V5}
N 1140 -480 1100 -480 {lab=a}
N 1180 -480 1220 -480 {lab=V5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -480 0 0 {name=mpb
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1180 -230 1180 -260 {lab=b}
N 1180 -170 1180 -140 {lab=VSS}
N 1140 -200 1100 -200 {lab=a}
N 1180 -200 1220 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -200 0 0 {name=mnb
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1420 -450 1420 -420 {lab=OUT}
N 1420 -510 1420 -540 {lab=V5}
N 1380 -480 1340 -480 {lab=b}
N 1420 -480 1460 -480 {lab=V5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -480 0 0 {name=mpc
L=0.5
W=4.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1420 -230 1420 -260 {lab=OUT}
N 1420 -170 1420 -140 {lab=VSS}
N 1380 -200 1340 -200 {lab=b}
N 1420 -200 1460 -200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=mnc
L=0.5
W=4.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -420 1 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} 220 -540 3 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 260 -480 2 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 220 -260 3 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 220 -140 1 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 260 -200 2 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 460 -420 1 0 {name=l9 lab=x1}
C {devices/lab_pin.sym} 460 -540 3 0 {name=l10 lab=V5}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l11 lab=x2}
C {devices/lab_pin.sym} 500 -480 2 0 {name=l12 lab=V5}
C {devices/lab_pin.sym} 460 -260 3 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 460 -140 1 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 500 -200 2 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 700 -420 1 0 {name=l17 lab=x2}
C {devices/lab_pin.sym} 700 -540 3 0 {name=l18 lab=V5}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l19 lab=x1}
C {devices/lab_pin.sym} 740 -480 2 0 {name=l20 lab=V5}
C {devices/lab_pin.sym} 700 -260 3 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 700 -140 1 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l23 lab=inb}
C {devices/lab_pin.sym} 740 -200 2 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 940 -420 1 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 940 -540 3 0 {name=l26 lab=V5}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l27 lab=x1}
C {devices/lab_pin.sym} 980 -480 2 0 {name=l28 lab=V5}
C {devices/lab_pin.sym} 940 -260 3 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 940 -140 1 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l31 lab=x1}
C {devices/lab_pin.sym} 980 -200 2 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1180 -420 1 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1180 -540 3 0 {name=l34 lab=V5}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 1220 -480 2 0 {name=l36 lab=V5}
C {devices/lab_pin.sym} 1180 -260 3 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 1180 -140 1 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 1 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1420 -540 3 0 {name=l42 lab=V5}
C {devices/lab_pin.sym} 1340 -480 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 1460 -480 2 0 {name=l44 lab=V5}
C {devices/lab_pin.sym} 1420 -260 3 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1420 -140 1 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 1460 -200 2 0 {name=l48 lab=VSS}
N 0 -640 60 -640 {lab=IN}
C {devices/ipin.sym} 0 -640 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 60 -640 2 0 {name=lp1 lab=IN}
N 0 -580 60 -580 {lab=OUT}
C {devices/opin.sym} 0 -580 0 0 {name=p2 lab=OUT}
C {devices/lab_pin.sym} 60 -580 2 0 {name=lp2 lab=OUT}
N 0 -520 60 -520 {lab=VDD}
C {devices/iopin.sym} 0 -520 0 0 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 60 -520 2 0 {name=lp3 lab=VDD}
N 0 -460 60 -460 {lab=V5}
C {devices/iopin.sym} 0 -460 0 0 {name=p4 lab=V5}
C {devices/lab_pin.sym} 60 -460 2 0 {name=lp4 lab=V5}
N 0 -400 60 -400 {lab=VSS}
C {devices/iopin.sym} 0 -400 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 60 -400 2 0 {name=lp5 lab=VSS}
