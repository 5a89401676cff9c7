# lissomdrive: the driver's first-cut sizing

The hand sizing that design/sizes.tcl held until the sizing tool wrote it (kept as
tests/cases/first_cut_sizes.tcl), by the equations of architecture section 2, with the
figure that the extracted bench gives beside each. doc/sizing.md describes the search
that replaced it. Device figures come from the
hand-sizing deck benches/sizing/device_data.sp at commit 645d549 (the kit's tt models at
27 degC); `lissomdrive devices` has since replaced that deck, and doc/sizing.md sets the
tool's predictions at all 15 points beside extraction. Extracted figures come from the run
named E below.

- Run P: `signoff sim signoff/channel.toml driver_powerup --at fus=12e6` at commit 58c186e,
  extracted, all 15 points; for the ramps' own stress, which run E's benches did not print.
- Run E: `signoff run signoff/channel.toml` inside `.ci/run` on a clean clone of commit
  e08fae4 (verdict SIGNOFF OPEN; build/signoff/channel/report.json), extracted ld_driver,
  tt, 27 degC, 12 MHz; driver_drive for k, drive, rise, fall, duty, current and delays;
  driver_burst and driver_powerup for the stresses. Worst cases over its 15 points are
  named with their corner.

Inputs: f_US = 12 MHz (T = 83.33 ns), VHV = 10 V, V5 = 5 V, C_load = 1 pF.
Sizes: PMOS 4 x 10 / 0.5 um, NMOS 2 x 4 / 0.5 um (g5v0d10v5), C1 cap_mim_m3_1 12 x 12 um,
R1 four res_xhigh_po_0p35 of 28 um in series; ld_ls5 as in design/sizes.tcl.

## 1. Device figures (the hand-sizing deck, tt, 27 degC)

| figure | value | how |
|---|---|---|
| C1 | 295.2 fF | AC current at 1 MHz; by formula 2 fF/um2 x (12 + 0.15)^2 um2 = 295 fF |
| R1 | 825.1 kOhm | 1 V across the string |
| C_g,edge | 51.1 fF | PMOS gate charge over pg from 12.1 to 7.9 V, drain at 0 V |
| C_g,eff | 72.6 fF | the same plus the drain rising 0 to 10 V with the gate held (Miller) |
| C_db | 13.3 fF | OUT at 5 V, both devices off |
| I_avg,p | 3.45 mA | PMOS at V_sg = 2.1 V, mean over OUT from 1 to 9 V |
| I_avg,n | 6.35 mA | NMOS at V_gs = 5 V, mean over OUT from 9 to 1 V |
| C_p | 5 fF | estimate (pg's wiring and R1's end); run E's extraction gives pg 11.5 fF to nets other than clk5 and 14.4 fF to clk5 |

## 2. Equations, hand figures and extracted figures

| # | quantity | equation | hand | extracted (run E, tt, 27 degC) | apart |
|---|---|---|---|---|---|
| 1 | high-pass corner | f_c = 1 / (2 pi R1 C1) | 653 kHz | - | |
| 2 | coupling ratio | k = C1 / (C1 + C_g,eff + C_p) | 0.792 | 0.769 (k_ratio: pg's step over clk5's, 1 ns before to 5 ns after the clock falls) | -2.9 % |
| 3 | first-edge ratio | k_edge = C1 / (C1 + C_g,edge + C_p) | 0.840 | - | |
| 4 | time constant | tau = R1 (C1 + C_g,eff + C_p) | 0.308 us | - | |
| 5 | largest tau | ff (R + 15 %, C1 + 11.5 %) at -20 degC (R + 11.8 %) | 0.431 us | - (the first-cut benches used 0.45 us; they now take tau_max from design/sizes.tcl) | |
| 6 | half-period droop | d = 1 - exp(-T / (2 tau)) | 12.7 % | - | |
| 7 | settled PMOS drive | V_sg,on = k V5 / (1 + exp(-T / (2 tau))) | 2.11 V at the edge, 1.85 V at the half period's end | 2.06 V (vsg_on_v, 5 ns after the edge); 2.30 V peak before Miller | -2.7 % |
| 8 | PMOS overshoot | V_gs,off = k V5 - V_sg,on; V_gd = VHV + V_gs,off | 1.85 V; 11.85 V | 2.16 V (vgs_pos_peak_v); 12.00 V (vgd_peak_v) | +17 %; +1.3 % |
| 9 | first-cycle stress | V_sg,peak = k_edge V5 | 4.20 V | 4.03 V (driver_burst, vgs_pmos_peak_v) | -4.0 % |
| 10 | power-up stress | V_sg = k VHV (tau / t_r)(1 - exp(-t_r / tau)), t_r = 10 us | 0.24 V (0.34 V at tau_max) | 0.27 V (run P, vgs_vhv_up_v: VHV ramping up, V5 on, clock parked); 0.35 V at ff, -20 degC | +11 % |
| 11 | NMOS stress | V_gs,peak = V5 + overshoot of clk5 | 5.0 V + overshoot | 5.06 V (driver_burst, vgs_nmos_peak_v) | |
| 12 | rise | t_r = (C_load + C_db) 0.8 VHV / I_avg,p | 2.35 ns | 2.60 ns (rise_ns) | +11 % |
| 13 | fall | t_f = (C_load + C_db) 0.8 VHV / I_avg,n | 1.28 ns | 1.51 ns (fall_ns) | +18 % |
| 14 | duty | D = 50 % + (t_pHL - t_pLH) / T | 48.3 % | 48.70 % (duty_pct) | -0.4 points |
| 15 | 10 V current | I_HV = f_US (C_load + C_db) VHV (+ crowbar) | 121.6 uA | 125.9 uA (ihv_avg_ua) | +3.5 % |
| 16 | swing | VHV: both devices reach their rails | 10.0 V | 10.06 V (swing_vpp; OUT overshoots its rails) | +0.6 % |
| 17 | C1 voltage | V_C1 = VHV - V_sg,on (1 - d): pg's highest point with clk5 low, at the end of the low half-period | 8.15 V | 8.18 V (vc1_peak_v, driver_drive) | +0.4 % |

Where hand and extracted differ:
- Fall (+18 %) and rise (+11 %): the hand figure takes the full gate drive from the start
  of the edge; clk5's own edge and, for the rise, the Miller plateau on pg (row 7: the
  drive falls from 2.30 V to 2.06 V as OUT rises) slow the first part of each edge.
- Power-up: over the whole of driver_powerup outside its bursts, the PMOS sees up to
  0.52 V (tt, 27 degC; 0.64 V at fs, -20 degC, run P, vgs_ramp_peak_v), more than the
  equation gives. Its peak falls while V5 is still ramping up with VHV at 0 V (2.9 us
  into the run, V5 near 0.9 V), which by reasoning is clk5 stepping up as ld_ls5's buffer
  starts to work; the equation covers the VHV ramp only. All nodes are then within 1 V of
  ground.
- Overshoot (+17 %), by reasoning, not simulated apart: the hand V_gs,off uses the
  Miller-included k for the rising edge too; when clk5 rises, OUT is still high for the
  first nanosecond, so pg's rising step sees the smaller C_g,edge and overshoots further.
- Duty, hand: t_pLH = ld_ls5's fall delay + 0.625 t_r = 1.19 + 1.47 = 2.66 ns (extracted
  OUT delay 2.24 ns); t_pHL = its rise delay + 0.625 t_f = 0.48 + 0.80 = 1.28 ns (extracted
  1.14 ns). ld_ls5's delays are run E's (ls_fall_delay_ns, ls_rise_delay_ns); 0.625 t(10-90)
  is the 0-50 % time of a linear edge. The hand skew of 1.38 ns (extracted 1.09 ns) is
  inside the 1.5 ns budget of architecture section 2; most of it is ld_ls5's slow rise of
  x1 through its weak latch PMOS (1.19 ns against 0.48 ns; at ss, 85 degC 1.66 ns against
  0.65 ns).

## 3. ld_ls5

| quantity | choice | why |
|---|---|---|
| input inverter | PMOS 2 / 0.5, NMOS 1 / 0.5, on VDD | thick oxide, so one HV region holds the cell; makes inb for the second pull-down |
| pull-downs xmn1, xmn2 | 4 / 0.5 um | their gate sees only VDD (1.62 V at ss): they must overpower the latch PMOS at V_gs = 1.62 V |
| latch PMOS xmp1, xmp2 | 1 / 1 um | weak (long, narrow), so the pull-downs win; their slow pull-up of x1 sets ld_ls5's fall delay |
| buffer | 1/0.5 and 0.5/0.5, 3/0.5 and 1.5/0.5, 2 x 4.5/0.5 and 4.5/0.5 (PMOS/NMOS) | a taper of 3 from x1 to clk5, which carries C1 in series with pg and the NMOS gate |

Run E: ld_ls5's delays (CLK at VDD / 2 to clk5 at V5 / 2) 0.48 ns rising and 1.19 ns
falling at tt, 27 degC; 0.65 ns and 1.66 ns at ss, 85 degC, the worst of the 15 points.
The unequal delays are the larger part of the duty skew (section 2, row 14).

## 4. Over the 15 points (run E)

| row | worst | where | limit |
|---|---|---|---|
| driver_swing | 10.049 V | sf, -20 degC | at least 9.5 V |
| driver_rise | 3.062 ns | sf, 85 degC | at most 5 ns |
| driver_fall | 1.764 ns | ss, 85 degC | at most 5 ns |
| driver_duty | 48.21 % | ss, -20 degC | 46 to 54 % |
| driver_current | 126.0 uA | ff, 85 degC | at most 250 uA |
| driver_stress | 5.068 V | fs, 27 degC | at most 5.25 V |
| driver_stress_powerup | 5.036 V | ff, -20 degC | at most 5.25 V |

The stress rows are bound by the NMOS: clk5 rises 20-70 mV above V5 (by reasoning, the
feedthrough of the buffer's last stage; not simulated apart); the PMOS peaks at 4.15 V
(driver_powerup, sf, 27 degC). That leaves 0.18 V to the 5.25 V limit. Run E's stress
benches stepped over a 0.1 ns spike of clk5 at the start of its fall. The benches of run 27
of doc/runs.md place steps on it, and with the searched sizes read the driver's stress at
5.083 V (fs, -20 degC), 0.17 V from the limit (doc/runs.md, long forms).

Stress the specification does not list (architecture section 1; worst over all three
benches and 15 points, run E):

| figure | worst | bench, where |
|---|---|---|
| PMOS gate to drain, vgd_peak_v | 12.04 V | driver_drive, ff, -20 degC |
| PMOS positive Vgs, vgs_pos_peak_v | 2.18 V | driver_drive, ff, -20 degC |
| C1, vc1_peak_v | 9.68 V | driver_powerup, fs, 85 degC (C1 holds VHV while V5 is off) |

These are not yet set beside the kit's stated operating ranges (lissomdrive:study:device_ranges).

## 5. Operating rules the driver's benches assume

1. VHV ramps 0-10 V and 10-0 V in 10 us or slower (driver_powerup).
2. V5 ramps in 10 us or slower too (the second review, case 3: a 100 ns V5 step with VHV up
   gives the PMOS 2.98 V of positive Vgs against 2.02 V, on the schematic;
   doc/design_review.rst).
3. The clock (later, EN) starts no sooner than 5 tau_max = 2.25 us after the last rail
   settles (the second review, case 2); driver_powerup starts its burst at exactly that wait.
4. The clock parks high: clk5 high, NMOS on, OUT low, pg at VHV (driver_burst stops it high
   for two tau_max and restarts it).
