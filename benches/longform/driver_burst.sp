driver_burst: ld_driver from rest, 12 cycles, clock stopped high for two tau, 8 more cycles
* Long form: main's deck at b4a7604 with trtol 0.05; its 25 ps step is T/3333 at 12 MHz.
* From rest: clock parked high, clk5 high, OUT low, pg at VHV. The clock starts after 2
* parked cycles, runs 12 cycles, stops high for ceil(2 tau_max / T) cycles, restarts for 8
* cycles and parks again. vgs_peak_v is the peak |Vgs| of either driver transistor over the
* whole run (PMOS: pg - VHV either sign; NMOS: clk5); the other stress figures are printed
* too (the second review, case 3). tau_max, R1 (C1 + C_g,eff + C_p) at its largest point,
* comes from design/sizes.tcl through build/sizes.spice ([spice] include of channel.toml).
.param tclk = 100p
.param per = {1/fus}
.param nstop = {ceil(2*tau_max/per)}
.param t0 = {2*per}
.param t1 = {t0 + 12*per}
.param t2 = {t1 + nstop*per}
.param t3 = {t2 + 8*per}
.param tend = {t3 + 2*per}
Vdd vdd 0 {vdd}
V5 v5 0 {v5}
Vhv vhv 0 {vhv}
Vss vss 0 0
* free-running clock, falling at t0 + n T; the gate switches only while it is high
Vp p 0 pulse({vdd} 0 {t0} {tclk} {tclk} {per/2-tclk} {per})
Vg g 0 pwl(0 0 {t0-per/4} 0 {t0-per/4+1n} 1 {t1-per/4} 1 {t1-per/4+1n} 0
+ {t2-per/4} 0 {t2-per/4+1n} 1 {t3-per/4} 1 {t3-per/4+1n} 0)
Bclk clk 0 V = v(g) > 0.5 ? v(p) : {vdd}
xdut clk out vdd v5 vhv vss ld_driver
Cload out 0 1p
* the run length in ns, carried into .control as a node voltage
Vend nend 0 {tend*1e9}
.ic v(xdut.pg)={vhv}
* the clk5 spike at the start of its fall lasts about 0.1 ns: only a tight LTE tolerance
* places steps on it
.option trtol=0.05
.control
set noaskquit
op
let x = v(nend)*1e-9
set tstop = "$&x"
tran 25p $tstop 0 25p
let vgsp = abs(v(xdut.pg) - v(vhv))
let vgsn = abs(v(xdut.clk5) - v(vss))
meas tran m_vgsp max vgsp
meas tran m_vgsn max vgsn
let vgs_peak_v = m_vgsp
if m_vgsn > m_vgsp
  let vgs_peak_v = m_vgsn
end
let vgd = v(xdut.pg) - v(out)
let vgspos = v(xdut.pg) - v(vhv)
let vc1 = abs(v(xdut.pg) - v(xdut.clk5))
meas tran m_vgd max vgd
meas tran m_vgspos max vgspos
meas tran m_vc1 max vc1
let vgd_peak_v = m_vgd
let vgs_pos_peak_v = m_vgspos
let vc1_peak_v = m_vc1
let vgs_pmos_peak_v = m_vgsp
let vgs_nmos_peak_v = m_vgsn
print vgs_peak_v vgs_pmos_peak_v vgs_nmos_peak_v vgd_peak_v vgs_pos_peak_v vc1_peak_v
.endc
.end
