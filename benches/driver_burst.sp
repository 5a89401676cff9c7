driver_burst: ld_driver from rest, 12 cycles, clock stopped high for two tau, 8 more cycles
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
* the clock as two trains in series, 12 falls from t0 and 8 from t2, parked high between
Vclk clk clkb pulse({vdd} 0 {t0} {tclk} {tclk} {per/2-tclk} {per} 12)
Vclkb clkb 0 pulse(0 {-vdd} {t2} {tclk} {tclk} {per/2-tclk} {per} 8)
xdut clk out vdd v5 vhv vss ld_driver
Cload out 0 1p
* the run length and the period in ns, carried into .control as node voltages
Vend nend 0 {tend*1e9}
Vper nper 0 {1e9*per}
.ic v(xdut.pg)={vhv}
* clk5 kicks up to 0.08 V above V5 for 0.1 ns as it starts to fall. The default trtol steps
* over most of the kick and fixed steps of 25 ps read it up to 13 mV low, so trtol is tight
* and the step is free up to T/20.
.options trtol=0.2
.control
set noaskquit
op
let x = v(nend)*1e-9
set tstop = "$&x"
let x = v(nper)*1e-9/20
set tstep = "$&x"
tran $tstep $tstop 0 $tstep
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
