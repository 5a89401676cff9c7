driver_plain: ld_driver by a plain transient of 40 cycles, the second simulation of driver_drive
* The second review, case 1, asks that the shooting of driver_drive be checked at one point
* against a plain transient longer than 5 tau: 40 cycles are 3.3 us, over 8 tau_max
* (doc/driver.md).
* pg starts at VHV, with no preset of its settled level; the figures come from the last 4
* cycles, by measures written apart from driver_drive's (crossings by 'when').
* Run by `make check-shooting` at tt, with driver_drive; no row reads it.
.param tclk = 100p
Vdd vdd 0 {vdd}
V5 v5 0 {v5}
Vhv vhv 0 {vhv}
Vss vss 0 0
Vclk clk 0 pulse({vdd} 0 {0.25/fus} {tclk} {tclk} {0.5/fus-tclk} {1/fus})
xdut clk out vdd v5 vhv vss ld_driver
Cload out 0 1p
Vper nper 0 {1e9/fus}
.ic v(xdut.pg)={vhv}
* LTE tolerance tightened from 7: at steps of T/250 the default steps over pg's dip when
* the clock falls, and reads its peak-to-peak 0.13 V high (doc/runs.md, long forms)
.option trtol=1
.control
set noaskquit
op
let x = v(nper)*1e-9
set per = "$&x"
let x = 40*$per
set tstop = "$&x"
let x = $per/250
set tstep = "$&x"
tran $tstep $tstop 0 $tstep
let per = $per
let vh = v(vhv)[0]
let ta = 36*per
let tb = 40*per
* the last cycle (39): the clock falls at 39 T + T/4, rises at 39 T + 3T/4
let tr0 = 39*per
let tf0 = 39*per + per/2
let lo = 0.1*vh
let hi = 0.9*vh
meas tran r10 when v(out)=$&lo rise=1 td=$&tr0
meas tran r90 when v(out)=$&hi rise=1 td=$&tr0
meas tran f90 when v(out)=$&hi fall=1 td=$&tf0
meas tran f10 when v(out)=$&lo fall=1 td=$&tf0
let plain_rise_ns = (r90 - r10)*1e9
let plain_fall_ns = (f10 - f90)*1e9
meas tran hmax max v(out) from=$&ta to=$&tb
meas tran hmin min v(out) from=$&ta to=$&tb
let plain_swing_vpp = hmax - hmin
let mid = 0.5*vh
meas tran c50r when v(out)=$&mid rise=1 td=$&tr0
meas tran c50f when v(out)=$&mid fall=1 td=$&tf0
let plain_duty_pct = 100*(c50f - c50r)/per
meas tran iav avg i(vhv) from=$&ta to=$&tb
let plain_ihv_avg_ua = -1e6*iav
meas tran pgmn min v(xdut.pg) from=$&ta to=$&tb
meas tran pgmx max v(xdut.pg) from=$&ta to=$&tb
let plain_vsg_on_peak_v = vh - pgmn
let plain_pg_pp_v = pgmx - pgmn
* pg one cycle apart at the last two cycle starts: near zero once settled
meas tran pgs1 find v(xdut.pg) at=$&ta
let t39 = 39*per
meas tran pgs2 find v(xdut.pg) at=$&t39
let plain_pg_drift_mv = 1000*(pgs2 - pgs1)/3
print plain_rise_ns plain_fall_ns plain_swing_vpp plain_duty_pct plain_ihv_avg_ua plain_vsg_on_peak_v plain_pg_pp_v plain_pg_drift_mv
.endc
.end
