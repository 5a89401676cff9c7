driver_powerup: ld_driver with the clock parked high while VHV and V5 ramp in both orders
* Long form: main's deck at b4a7604 with trtol 0.05, its steps unchanged.
* VHV ramps 0-10-0 V in 10 us each, with the clock parked high (architecture section 1).
* V5 ramps in 10 us too: the plan set no V5 ramp, and a fast V5 step with VHV up lifts pg
* by k V5 (the second review, case 3), so the operating rules (doc/driver.md) state 10 us
* for both.
* Part A, V5 first: V5 up, VHV up, wait 5 tau_max, 8 clock cycles (the operating rule of
* the second review, case 2: start the clock no sooner than 5 tau after the last rail
* settles), park, VHV down, V5 down. Part B, V5 last: VHV up, V5 up, wait, 8 cycles, park,
* V5 down, VHV down.
* vgs_peak_v is the peak |Vgs| of either driver transistor over the whole run (the row's);
* vgs_ramp_peak_v is the PMOS's outside the bursts, from the ramps alone, and vgs_vhv_up_v
* the PMOS's over part A's VHV ramp up alone (doc/driver.md, power-up stress).
* tau_max comes from design/sizes.tcl through build/sizes.spice ([spice] include).
.param tclk = 100p
.param tramp = 10u
.param twait = {5*tau_max}
.param per = {1/fus}
* part A
.param t_a1 = 1u
.param t_a2 = {t_a1 + tramp}
.param t_a3 = {t_a2 + tramp}
.param t_ac = {t_a3 + twait}
.param t_a4 = {t_ac + 8*per + twait}
.param t_a5 = {t_a4 + tramp}
.param t_a6 = {t_a5 + tramp}
* part B
.param t_b1 = {t_a6 + twait}
.param t_b2 = {t_b1 + tramp}
.param t_b3 = {t_b2 + tramp}
.param t_bc = {t_b3 + twait}
.param t_b4 = {t_bc + 8*per + twait}
.param t_b5 = {t_b4 + tramp}
.param t_b6 = {t_b5 + tramp}
.param tend = {t_b6 + twait}
Vdd vdd 0 {vdd}
V5 v5 0 pwl(0 0 {t_a1} 0 {t_a2} {v5} {t_a5} {v5} {t_a6} 0 {t_b2} 0 {t_b3} {v5} {t_b4} {v5} {t_b5} 0)
Vhv vhv 0 pwl(0 0 {t_a2} 0 {t_a3} {vhv} {t_a4} {vhv} {t_a5} 0 {t_b1} 0 {t_b2} {vhv} {t_b5} {vhv} {t_b6} 0)
Vss vss 0 0
* two 8-cycle bursts, each starting 5 tau_max after the last rail settled
Vpa pa 0 pulse({vdd} 0 {t_ac} {tclk} {tclk} {per/2-tclk} {per})
Vpb pb 0 pulse({vdd} 0 {t_bc} {tclk} {tclk} {per/2-tclk} {per})
Vg g 0 pwl(0 0 {t_ac-per/4} 0 {t_ac-per/4+1n} 1 {t_ac+8*per-per/4} 1 {t_ac+8*per-per/4+1n} 0
+ {t_bc-per/4} 0 {t_bc-per/4+1n} 2 {t_bc+8*per-per/4} 2 {t_bc+8*per-per/4+1n} 0)
Bclk clk 0 V = v(g) > 1.5 ? v(pb) : (v(g) > 0.5 ? v(pa) : {vdd})
xdut clk out vdd v5 vhv vss ld_driver
Cload out 0 1p
Vend nend 0 {tend*1e9}
* the bursts' windows (ns), so that the ramps' own stress is printed apart
Vwa nwa 0 {(t_ac - per/4)*1e9}
Vwb nwb 0 {t_a4*1e9}
Vwc nwc 0 {(t_bc - per/4)*1e9}
Vwd nwd 0 {t_b4*1e9}
* part A's VHV ramp up, with V5 on and the clock parked: the case of the hand equation
Vwe nwe 0 {t_a2*1e9}
Vwf nwf 0 {t_ac*1e9}
* the clk5 spike at the start of its fall lasts about 0.1 ns: only a tight LTE tolerance
* places steps on it
.option trtol=0.05
.control
set noaskquit
op
let x = v(nend)*1e-9
set tstop = "$&x"
let x = v(nwa)*1e-9
set wa = "$&x"
let x = v(nwb)*1e-9
set wb = "$&x"
let x = v(nwc)*1e-9
set wc = "$&x"
let x = v(nwd)*1e-9
set wd = "$&x"
let x = v(nwe)*1e-9
set we = "$&x"
let x = v(nwf)*1e-9
set wf = "$&x"
tran 1n $tstop 0 2n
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
* the PMOS |Vgs| from the ramps alone: the run outside each burst and its 5 tau_max of settling
meas tran m_r1 max vgsp from=0 to=$wa
meas tran m_r2 max vgsp from=$wb to=$wc
meas tran m_r3 max vgsp from=$wd to=$tstop
let vgs_ramp_peak_v = m_r1
if m_r2 > vgs_ramp_peak_v
  let vgs_ramp_peak_v = m_r2
end
if m_r3 > vgs_ramp_peak_v
  let vgs_ramp_peak_v = m_r3
end
meas tran m_vhvup max vgsp from=$we to=$wf
let vgs_vhv_up_v = m_vhvup
print vgs_peak_v vgs_pmos_peak_v vgs_nmos_peak_v vgd_peak_v vgs_pos_peak_v vc1_peak_v vgs_ramp_peak_v vgs_vhv_up_v
.endc
.end
