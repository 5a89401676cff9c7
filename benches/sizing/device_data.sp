device_data: ngspice device figures behind the hand sizing of doc/driver.md (tt, 27 degC)
* Run by `make sizing-data`, which puts the kit's tt models in build/sizing/models.sp.
* Sizes as design/sizes.tcl: PMOS 4 x 10/0.5, NMOS 2 x 4/0.5, C1 12 x 12 um, R1 4 x 28 um.
.include models.sp
.param k_guess = 0.85
.param vsg_on = 2.1
* R1: four xhigh_po_0p35 segments, 1 V across the string
Vr ra 0 1
XR1 ra r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=28
XR2 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=28
XR3 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p35 L=28
XR4 r3 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=28
* C1: 1 V AC across the MIM
Vc ca 0 dc 0 ac 1
XC1 ca 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* gate charge of the PMOS: the gate falls VHV + k V5/2 -> VHV - k V5/2 with the drain at 0,
* then the drain rises 0 -> 10 V with the gate held (Miller), 20 ns each
Vsg sg 0 pwl(0 {10+k_guess*2.5} 20n {10+k_guess*2.5} 40n {10-k_guess*2.5})
Vsd sd 0 pwl(0 0 60n 0 80n 10)
Vsh sh 0 10
XPQ sd sg sh sh sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=4
* drive currents over OUT from 1 to 9 V: PMOS at V_sg,on, NMOS at V_gs = 5 V
Vpo po 0 5
Vpg pgd 0 {10-vsg_on}
XPI po pgd sh sh sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=4
Vno no 0 5
Vng ng 0 5
XNI no ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=2
* drain capacitance at OUT with both devices off, OUT at 5 V
Vco co 0 dc 5 ac 1
XPC co sh sh sh sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=4
XNC co 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=2
.control
set noaskquit
op
let r1_kohm = 1/abs(i(Vr))/1000
print r1_kohm
ac lin 1 1meg 1meg
let c1_ff = abs(i(Vc))/(2*pi*1e6)*1e15
let cdb_ff = abs(i(Vco))/(2*pi*1e6)*1e15
print c1_ff cdb_ff
tran 0.05n 80n
let dv = 5*0.85
meas tran qedge integ i(Vsg) from=20n to=40n
meas tran qmiller integ i(Vsg) from=60n to=80n
let cg_edge_ff = abs(qedge)/dv*1e15
let cg_eff_ff = (abs(qedge)+abs(qmiller))/dv*1e15
print cg_edge_ff cg_eff_ff
dc Vpo 9 1 -0.05
meas dc ip avg i(Vpo) from=1 to=9
let ip_avg_ma = abs(ip)*1000
print ip_avg_ma
dc Vno 9 1 -0.05
meas dc in avg i(Vno) from=1 to=9
let in_avg_ma = abs(in)*1000
print in_avg_ma
.endc
.end
