driver_drive: ld_driver settled at {fus}, one 1.8 V clock, OUT into 1 pF
* Settled state by shooting on pg (architecture section 4, with the second review's fix of
* case 1): the preset of pg is moved until pg is equal one cycle apart, with no reference
* to VHV, so a bias fault on pg shows in the figures instead of being hidden by the preset.
* Round k presets pg = p at t = 0 (clock high), samples q1 = pg(T) and q2 = pg(2T), and
* stops when |q2 - q1| < 5 mV; else the next preset extrapolates the geometric settling
* (ratio r = (q2 - q1) / (q1 - p)): p' = q2 + (q2 - q1) r / (1 - r). At most 4 rounds; the
* figures come from cycles 2 to 5 of the converged round. No convergence: no figure, and
* the run is void. Crossing measures that never cross print a finite failing value (DR-2).
.param tclk = 100p
* first guess with the clock high: VHV + k V5 / 2 with a round k = 0.85 (doc/driver.md
* gives 0.79); the shooting moves it
.param pgic = {vhv + 0.85*v5/2}
Vdd vdd 0 {vdd}
V5 v5 0 {v5}
Vhv vhv 0 {vhv}
Vss vss 0 0
* the clock starts high (parked) and falls at T/4: cycle n spans n T .. (n+1) T
Vclk clk 0 pulse({vdd} 0 {0.25/fus} {tclk} {tclk} {0.5/fus-tclk} {1/fus})
xdut clk out vdd v5 vhv vss ld_driver
Cload out 0 1p
* the period (ns) and the first guess, carried into .control as node voltages
Vper nper 0 {1e9/fus}
Vguess nguess 0 {pgic}
.ic v(xdut.pg)={pgic}
* LTE tolerance tightened from 7: at steps of T/250 the default steps over pg's dip when
* the clock falls, and reads its peak-to-peak 0.13 V high (doc/runs.md, long forms)
.option trtol=1
.control
set noaskquit
op
let x = v(nper)*1e-9
set per = "$&x"
let x = v(nguess)
set pnext = "$&x"
let x = v(vhv)
set vhvv = "$&x"
let x = 6*$per
set tstop = "$&x"
let x = $per/250
set tstep = "$&x"
set conv = 0
set k = 0
* round 0 runs on the deck as read, later rounds re-read it with the new preset
repeat 4
  if $k > 0
    alterparam pgic = $pnext
    reset
  end
  tran $tstep $tstop 0 $tstep
  let t1 = $per
  let t2 = 2*$per
  meas tran q1 find v(xdut.pg) at=$&t1
  meas tran q2 find v(xdut.pg) at=$&t2
  let e2 = q2 - q1
  let x = abs(e2)*1000
  echo "shooting: round $k preset $pnext V, pg drift over one cycle $&x mV"
  if abs(e2) < 5m
    set conv = 1
    break
  end
  let e1 = q1 - $pnext
  let r = 0.9
  if abs(e1) > 1u
    let r = e2/e1
  end
  if r > 0.98
    let r = 0.98
  end
  if r < 0
    let r = 0
  end
  let x = q2 + e2*r/(1 - r)
  set pnext = "$&x"
  let x = $k + 1
  set k = "$&x"
end
if $conv = 0
  echo "shooting did not converge in 4 rounds: no figure (run void)"
  quit 1
end
* figures over cycles 2 to 5
let per = $per
let vhvv = $vhvv
let ta = 2*per
let tb = 6*per
let lo = 0.1*vhvv
let hi = 0.9*vhvv
let mid = 0.5*vhvv
meas tran omax max v(out) from=$&ta to=$&tb
meas tran omin min v(out) from=$&ta to=$&tb
let swing_vpp = omax - omin
* rise after the clock falls (n T + T/4), fall after it rises (n T + 3T/4); a crossing that
* never happens keeps the half period, a finite failing value
let half = per/2
let rise_s = 0
let fall_s = 0
let n = 2
while n < 6
  let tr = half
  let tf = half
  let td1 = n*per
  let td2 = n*per + half
  meas tran tr trig v(out) val=$&lo td=$&td1 rise=1 targ v(out) val=$&hi td=$&td1 rise=1
  meas tran tf trig v(out) val=$&hi td=$&td2 fall=1 targ v(out) val=$&lo td=$&td2 fall=1
  if tr > rise_s
    let rise_s = tr
  end
  if tf > fall_s
    let fall_s = tf
  end
  let n = n + 1
end
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
* duty: time above VHV/2 over the 4 cycles, OUT taken as straight between time points, so
* each crossing is interpolated (never fails)
let last = length(time) - 1
let before = last - 1
let s0 = time[0,$&before]
let s1 = time[1,$&last]
let v0 = v(out)[0,$&before]
let v1 = v(out)[1,$&last]
let c0 = s0 + (ta - s0)*(s0 lt ta)
let c0 = c0 + (tb - c0)*(c0 gt tb)
let c1 = s1 + (ta - s1)*(s1 lt ta)
let c1 = c1 + (tb - c1)*(c1 gt tb)
let h = s1 - s0
let slope = (v1 - v0)/(h + (h eq 0))
let a = v0 + slope*(c0 - s0) - mid
let b = v0 + slope*(c1 - s0) - mid
let pa = a ge 0
let pb = b ge 0
let high = (c1 - c0)*(pa*pb + (pa ne pb)*(pa*a + pb*b)/(abs(a - b) + (a eq b)))
let duty_pct = 100*mean(high)*length(high)/(tb - ta)
meas tran ihv avg i(vhv) from=$&ta to=$&tb
let ihv_avg_ua = -1e6*ihv
let vgd = v(xdut.pg) - v(out)
let vgsp = v(xdut.pg) - v(vhv)
let vc1 = abs(v(xdut.pg) - v(xdut.clk5))
meas tran m_vgd max vgd from=$&ta to=$&tb
meas tran m_vgsp max vgsp from=$&ta to=$&tb
meas tran m_vc1 max vc1 from=$&ta to=$&tb
meas tran m_pgmin min v(xdut.pg) from=$&ta to=$&tb
meas tran m_pgmax max v(xdut.pg) from=$&ta to=$&tb
let vgd_peak_v = m_vgd
let vgs_pos_peak_v = m_vgsp
let vc1_peak_v = m_vc1
* for the hand figures (doc/driver.md): the coupling ratio k at the clock's fall in cycle 3,
* pg's step over clk5's from 1 ns before to 5 ns after, once OUT has risen (Miller included);
* the settled PMOS drive V_sg,on 5 ns after that fall; its peak; pg's peak-to-peak swing
let te = 3*per + per/4
let tk0 = te - 1n
let tk1 = te + 5n
meas tran m_pg0 find v(xdut.pg) at=$&tk0
meas tran m_pg1 find v(xdut.pg) at=$&tk1
meas tran m_c50 find v(xdut.clk5) at=$&tk0
meas tran m_c51 find v(xdut.clk5) at=$&tk1
let k_ratio = (m_pg0 - m_pg1)/(m_c50 - m_c51)
* delays in cycle 3 for the duty budget (doc/driver.md): CLK at VDD / 2 to clk5 at V5 / 2
* (ld_ls5) and to OUT at VHV / 2 (the whole driver); a crossing never made keeps T / 2
let vddv = v(vdd)[0]
let v5v = v(v5)[0]
let c_mid = vddv/2
let c5_mid = v5v/2
let tc0 = 3*per
let tc1 = 3*per + half
let dfl = half
let drl = half
let dfo = half
let dro = half
meas tran dfl trig v(clk) val=$&c_mid td=$&tc0 fall=1 targ v(xdut.clk5) val=$&c5_mid td=$&tc0 fall=1
meas tran drl trig v(clk) val=$&c_mid td=$&tc1 rise=1 targ v(xdut.clk5) val=$&c5_mid td=$&tc1 rise=1
meas tran dro trig v(clk) val=$&c_mid td=$&tc0 fall=1 targ v(out) val=$&mid td=$&tc0 rise=1
meas tran dfo trig v(clk) val=$&c_mid td=$&tc1 rise=1 targ v(out) val=$&mid td=$&tc1 fall=1
let ls_fall_delay_ns = dfl*1e9
let ls_rise_delay_ns = drl*1e9
let out_rise_delay_ns = dro*1e9
let out_fall_delay_ns = dfo*1e9
let vsg_on_v = vhvv - m_pg1
let vsg_on_peak_v = vhvv - m_pgmin
let pg_pp_v = m_pgmax - m_pgmin
print swing_vpp rise_ns fall_ns duty_pct ihv_avg_ua vgd_peak_v vgs_pos_peak_v vc1_peak_v k_ratio vsg_on_v vsg_on_peak_v pg_pp_v
print ls_rise_delay_ns ls_fall_delay_ns out_rise_delay_ns out_fall_delay_ns
.endc
.end
