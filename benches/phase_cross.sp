phase_cross: ld_channel at codes 0 and 5 settled at {fus}, phase of OUT by crossing times
* The second computation of the phase bench's figures at one point, by measures written apart
* from its DFT. scripts/compare_phase.sh compares the two at tt, and no row reads it.
* The stimulus and the shooting are phase's. Code 5 takes the inverse path (b2 = 1) on CK45.
* In each of the 4 cycles of phase's window, 13T/4 to 29T/4, the middle of OUT's high pulse
* (crossings of VHV/2) less that of CK0 (VDD/2) is a delay angle, and the 4 are averaged. For
* a square wave this is the phase of the fundamental.
* cross_phase_err_deg is code 5's relative phase less code 0's less 5 x 45. cross_latency_deg
* is code 0's lag of OUT's high middle behind CK0's low middle, CK0's high middle plus T/2.
* Both are wrapped to (-180, 180] as in phase. A crossing missing from the window voids the run.
.param tclk = 100p
.param per = {1/fus}
.param tsclk = 10n
.param b2 = 0 b1 = 0 b0 = 0 kcode = 0
.param pgic = {vhv + 0.85*v5/2}
Vdd vdd 0 {vdd}
V5 v5 0 {v5}
Vhv vhv 0 {vhv}
Vss vss 0 0
Vck0 ck0 0 pulse(0 {vdd} {per*(1 - kcode/8) - tclk/2} {tclk} {tclk} {per/2-tclk} {per})
Vck45 ck45 0 pulse(0 {vdd} {per*(1 - kcode/8 + 1/8) - tclk/2} {tclk} {tclk} {per/2-tclk} {per})
Vck90 ck90 0 pulse(0 {vdd} {per*(1 - kcode/8 + 2/8) - tclk/2} {tclk} {tclk} {per/2-tclk} {per})
Vck135 ck135 0 pulse(0 {vdd} {per*(1 - kcode/8 + 3/8) - tclk/2} {tclk} {tclk} {per/2-tclk} {per})
Vsclk sclk 0 pulse(0 {vdd} {tsclk/2 - tclk/2} {tclk} {tclk} {tsclk/2-tclk} {tsclk} 3)
Vsdi sdi 0 pwl(0 {b2*vdd} {tsclk} {b2*vdd} {tsclk+tclk} {b1*vdd} {2*tsclk} {b1*vdd}
+ {2*tsclk+tclk} {b0*vdd} {3*tsclk} {b0*vdd} {3*tsclk+tclk} 0)
Ven en 0 pwl(0 0 {0.75*per} 0 {0.75*per+tclk} {vdd})
xdut sdi sclk en ck0 ck45 ck90 ck135 sdo out vdd v5 vhv vss ld_channel
Cload out 0 1p
Vper nper 0 {1e9*per}
Vguess nguess 0 {pgic}
Vtau ntau 0 {1e9*tau_max}
.ic v(xdut.xdrv.pg)={pgic}
.control
set noaskquit
op
let x = v(nper)*1e-9
set per = "$&x"
let x = v(nguess)
set pnext = "$&x"
let x = exp(-1.25*v(nper)/v(ntau))
set gain = "$&x"
let x = v(vhv)
set vhvv = "$&x"
let x = v(vdd)
set vddv = "$&x"
let x = 29*$per/4
set tstop = "$&x"
let x = $per/100
set tstep = "$&x"
let x = 13*$per/4 + $per/50
set tcheck = "$&x"
foreach code 0 5
  let x = floor($code/4)
  set bit2 = "$&x"
  let x = floor(($code - 4*$bit2)/2)
  set bit1 = "$&x"
  let x = $code - 4*$bit2 - 2*$bit1
  set bit0 = "$&x"
  alterparam b2 = $bit2
  alterparam b1 = $bit1
  alterparam b0 = $bit0
  alterparam kcode = $code
  set conv = 0
  set k = 0
  set pold = 0
  set qold = 0
* each round stops just past q2; only a converged round is resumed to its end (the stop
* is set after reset, which clears it)
  repeat 6
    alterparam pgic = $pnext
    reset
    stop when time > $tcheck
    tran $tstep $tstop 0 $tstep
    let t0 = 5*$per/4
    let t1 = 9*$per/4
    let t2 = 13*$per/4
    meas tran q0 find v(xdut.xdrv.pg) at=$&t0
    meas tran q1 find v(xdut.xdrv.pg) at=$&t1
    meas tran q2 find v(xdut.xdrv.pg) at=$&t2
    let e2 = q2 - q1
    let x = abs(e2)*1000
    echo "shooting: code $code round $k preset $pnext V, pg drift over one cycle $&x mV"
    if abs(e2) < 5m
      set conv = 1
      delete all
      resume
      break
    end
    let e1 = q1 - q0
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
    let qs = q2 + e2*r/(1 - r)
    let g = $gain
    if $k > 0
      let dp = $pnext - $pold
      if abs(dp) > 1m
        let g = (q0 - $qold)/dp
      end
    end
    if g < 0.05
      let g = 0.05
    end
    if g > 1
      let g = 1
    end
    set gain = "$&g"
    set pold = "$pnext"
    let x = q0
    set qold = "$&x"
    let x = $pnext + (qs - q0)/g
    set pnext = "$&x"
    let x = $k + 1
    set k = "$&x"
    delete all
  end
  if $conv = 0
    echo "shooting did not converge in 6 rounds at code $code: no figure (run void)"
    quit 1
  end

* the i-th rising and falling crossing after ta, for i = 1 to 4
  let per = $per
  let ta = 13*per/4
  let mid_out = 0.5*$vhvv
  let mid_ck = 0.5*$vddv
  let sum = 0
  let n = 1
  while n < 5
    let out_rise = -1
    let out_fall = -1
    let ck_rise = -1
    let ck_fall = -1
    meas tran out_rise when v(out)=$&mid_out rise=$&n td=$&ta
    meas tran out_fall when v(out)=$&mid_out fall=$&n td=$&ta
    meas tran ck_rise when v(ck0)=$&mid_ck rise=$&n td=$&ta
    meas tran ck_fall when v(ck0)=$&mid_ck fall=$&n td=$&ta
    let found = (out_rise ge ta)*(out_fall ge ta)*(ck_rise ge ta)*(ck_fall ge ta)
    if found = 0
      echo "crossing $&n of OUT or CK0 missing after 13T/4 at code $code: no figure (run void)"
      quit 1
    end

* middle of the high pulse, T/2 past the low pulse's middle when the fall comes first
    let out_mid = (out_rise + out_fall)/2 + (out_fall lt out_rise)*per/2
    let ck_mid = (ck_rise + ck_fall)/2 + (ck_fall lt ck_rise)*per/2

* each cycle's delay is kept within T/2 of the first cycle's, so no cycle wraps apart
    let delay = out_mid - ck_mid
    if n = 1
      let first = delay
    end
    let delay = delay - per*floor((delay - first)/per + 0.5)
    let sum = sum + delay
    let n = n + 1
  end
  let rel = 360*(sum/4)/per

* the figures, with code 0's latency kept in a variable since vectors live in each run's plot
  if $code = 0
    let x = rel - 180
    let cross_latency_deg = x - 360*ceil((x - 180)/360)
    print cross_latency_deg
    let x = cross_latency_deg
    set latency = "$&x"
  end
  if $code = 5
    let x = rel - ($latency + 180) - 5*45
    let cross_phase_err_deg = x - 360*ceil((x - 180)/360)
    print cross_phase_err_deg
  end
end
.endc
.end
