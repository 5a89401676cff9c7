powerup: ld_channel parked while VHV and V5 ramp in both orders, 8 cycles after the wait rule
* Long form: main's deck at b4a7604 with trtol 0.05, its steps unchanged.
* VDD is up from the start and code 0 is shifted in at once; EN is low and the clocks are
* stopped low through every ramp. VHV ramps 0-10-0 V in 10 us each (architecture section 1)
* and V5 in 10 us too, as the operating rules of doc/driver.md state.
* Part A, V5 first: V5 up, VHV up, wait 5 tau_max, then the clocks start and EN rises (the
* wait rule of the second review, case 2), 8 cycles, EN falls with CLK high, the clocks
* stop, wait 5 tau_max, VHV down, V5 down. Part B, V5 last: VHV up, V5 up, the same wait
* and burst, V5 down, VHV down.
* vgs_peak_v is the peak |Vgs| of either driver transistor over the whole run (the row's);
* vgs_ramp_peak_v is the PMOS's outside the bursts and their 5 tau_max of settling.
* tau_max comes from design/sizes.tcl through build/sizes.spice ([spice] include).
.param tclk = 100p
.param tsclk = 10n
.param tramp = 10u
.param twait = {5*tau_max}
* the stress_powerup row names no frequency; the bursts run at the design's 12 MHz
.param fburst = 12e6
.param per = {1/fburst}
* part A; the clocks start one period before EN rises, at a whole number of periods
.param t_a1 = 1u
.param t_a2 = {t_a1 + tramp}
.param t_a3 = {t_a2 + tramp}
.param t_ac = {ceil((t_a3 + twait)/per)*per}
.param t_a4 = {t_ac + 11*per + twait}
.param t_a5 = {t_a4 + tramp}
.param t_a6 = {t_a5 + tramp}
* part B
.param t_b1 = {t_a6 + twait}
.param t_b2 = {t_b1 + tramp}
.param t_b3 = {t_b2 + tramp}
.param t_bc = {ceil((t_b3 + twait)/per)*per}
.param t_b4 = {t_bc + 11*per + twait}
.param t_b5 = {t_b4 + tramp}
.param t_b6 = {t_b5 + tramp}
.param tend = {t_b6 + twait}
Vdd vdd 0 {vdd}
V5 v5 0 pwl(0 0 {t_a1} 0 {t_a2} {v5} {t_a5} {v5} {t_a6} 0 {t_b2} 0 {t_b3} {v5} {t_b4} {v5} {t_b5} 0)
Vhv vhv 0 pwl(0 0 {t_a2} 0 {t_a3} {vhv} {t_a4} {vhv} {t_a5} 0 {t_b1} 0 {t_b2} {vhv} {t_b5} {vhv} {t_b6} 0)
Vss vss 0 0
* each phase is two trains of 11 periods in series, one for each burst, so that nothing
* switches through the ramps; CK0 rises at t_ac and t_bc, and EN is retimed one period on
Vck0 ck0 ck0b pulse(0 {vdd} {t_ac - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck0b ck0b 0 pulse(0 {vdd} {t_bc - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck45 ck45 ck45b pulse(0 {vdd} {t_ac + per/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck45b ck45b 0 pulse(0 {vdd} {t_bc + per/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck90 ck90 ck90b pulse(0 {vdd} {t_ac + per*2/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck90b ck90b 0 pulse(0 {vdd} {t_bc + per*2/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck135 ck135 ck135b pulse(0 {vdd} {t_ac + per*3/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vck135b ck135b 0 pulse(0 {vdd} {t_bc + per*3/8 - tclk/2} {tclk} {tclk} {per/2-tclk} {per} 11)
Vsclk sclk 0 pulse(0 {vdd} {tsclk/2 - tclk/2} {tclk} {tclk} {tsclk/2-tclk} {tsclk} 3)
Vsdi sdi 0 0
* EN: up 3T/4 before the retiming edge, down with CLK high after 8 cycles
Ven en 0 pwl(0 0 {t_ac+0.25*per} 0 {t_ac+0.25*per+tclk} {vdd} {t_ac+9.25*per} {vdd} {t_ac+9.25*per+tclk} 0
+ {t_bc+0.25*per} 0 {t_bc+0.25*per+tclk} {vdd} {t_bc+9.25*per} {vdd} {t_bc+9.25*per+tclk} 0)
xdut sdi sclk en ck0 ck45 ck90 ck135 sdo out vdd v5 vhv vss ld_channel
Cload out 0 1p
Vend nend 0 {tend*1e9}
* the bursts' windows (ns), so that the ramps' own stress is printed apart
Vwa nwa 0 {t_ac*1e9}
Vwb nwb 0 {t_a4*1e9}
Vwc nwc 0 {t_bc*1e9}
Vwd nwd 0 {t_b4*1e9}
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
* a 10 ns step limit through the ramps; the sources' edges set finer steps in the bursts
tran 2n $tstop 0 10n
let vgsp = abs(v(xdut.xdrv.pg) - v(vhv))
let vgsn = abs(v(xdut.xdrv.clk5) - v(vss))
meas tran m_vgsp max vgsp
meas tran m_vgsn max vgsn
let vgs_peak_v = m_vgsp
if m_vgsn > m_vgsp
  let vgs_peak_v = m_vgsn
end
let vgd = v(xdut.xdrv.pg) - v(out)
let vgspos = v(xdut.xdrv.pg) - v(vhv)
let vc1 = abs(v(xdut.xdrv.pg) - v(xdut.xdrv.clk5))
meas tran m_vgd max vgd
meas tran m_vgspos max vgspos
meas tran m_vc1 max vc1
let vgd_peak_v = m_vgd
let vgs_pos_peak_v = m_vgspos
let vc1_peak_v = m_vc1
let vgs_pmos_peak_v = m_vgsp
let vgs_nmos_peak_v = m_vgsn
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
print vgs_peak_v vgs_pmos_peak_v vgs_nmos_peak_v vgd_peak_v vgs_pos_peak_v vc1_peak_v vgs_ramp_peak_v
.endc
.end
