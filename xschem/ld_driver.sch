v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ld_driver: ld_ls5 (CLK to clk5), ld_rc_shifter (clk5 to pg), ld_hv_inverter (OUT); doc/cells.md} 0 -520 0 0 0.3 0.3 {}
N -320 -200 -220 -200 {lab=CLK}
N -60 -200 60 -200 {lab=clk5}
N 60 -200 60 -50 {lab=clk5}
N 60 -200 120 -200 {lab=clk5}
N 280 -200 340 -200 {lab=pg}
N 340 -200 340 -120 {lab=pg}
N 340 -120 420 -120 {lab=pg}
N 60 -50 380 -50 {lab=clk5}
N 380 -50 380 -80 {lab=clk5}
N 380 -80 420 -80 {lab=clk5}
N 580 -100 660 -100 {lab=OUT}
C {ld_ls5.sym} -140 -200 0 0 {name=xls}
C {ld_rc_shifter.sym} 200 -200 0 0 {name=xrc}
C {ld_hv_inverter.sym} 500 -100 0 0 {name=xinv}
C {devices/ipin.sym} -320 -200 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 660 -100 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=V5}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=VHV}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} -160 -270 1 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 -270 1 0 {name=l2 lab=V5}
C {devices/lab_pin.sym} -140 -130 3 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 200 -270 1 0 {name=l4 lab=VHV}
C {devices/lab_pin.sym} 200 -130 3 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 500 -170 1 0 {name=l6 lab=VHV}
C {devices/lab_pin.sym} 500 -30 3 0 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 0 -200 0 0 {name=l8 lab=clk5}
C {devices/lab_wire.sym} 320 -200 0 0 {name=l9 lab=pg}
