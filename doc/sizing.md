# lissomdrive: the sizing tool

The tool predicts every row of the driver from the kit's own device data, so that we can
size the channel from f_US, VHV, V5 and C_load with every equation in code. This page
describes what it measures, the equations it solves, the reference check, its predictions
for today's sizes and for the planted faults, and how those predictions sit beside
signoff's extracted figures. The sizes themselves are still the first cut of
doc/driver.md, and the search that will choose them is the next step.

Runs named here are listed in doc/runs.md with their commit.

## Commands

| command | does | writes |
|---|---|---|
| `lissomdrive devices [-j N] [--force]` | ngspice runs of the kit's models at the 15 locked points (5 corners at -20, 27 and 85 degC), one thread a run, N at once | build/devices/CORNER_TEMP.tcl, one Tcl dict a point |
| `lissomdrive reference` | the 400 fF / 800 kOhm high-pass by the equation and by an AC run of the kit devices that give those values | nothing; exit 1 past 5 % |
| `lissomdrive predict [--sizes FILE] [--fault NAME]` | every driver row at the 15 points, its worst point, and the stress figures no row holds | a table on stdout |
| `lissomdrive compare [REPORT]` | the predictions beside the figures of a signoff run | the generated part of this page, design/calibration.tcl |

Every command takes `--kit` (only sky130), `--config` (signoff/channel.toml, for the
corners and the rows' limits), `--sizes` (design/sizes.tcl) and `--tables` (build/devices).
`predict` also takes `--fus`, `--vhv`, `--v5` and `--cload` (12e6, 10, 5 and 1p by default).

## Device data

`lissomdrive devices` writes four small decks a point into build/devices/run/PID/POINT/,
a folder of its own process, and turns their output into one table a point. The run
folder goes once the tables are written, and stays with its logs when a run fails. The
kit's model files are composed as signoff composes them for that corner (process, and the
low or high R and C of ss and ff).

| figure | how | in the table |
|---|---|---|
| PMOS and NMOS drain current | nested DC sweep of one 10 / 0.5 um PMOS and one 4 / 0.5 um NMOS (the driver's fingers), drain -0.5 to 11 V in 0.25 V, gate in 0.1 V (V_sg -4 to 10 V, V_gs -1 to 6.5 V) | A per um over (gate, drain) |
| gate charge | the gate ramped at 0.1 V/ns with the drain held at each of 0 to 11 V in 0.5 V, plus the drain ramped with the gate off, integrated | C per um over (gate, drain); C_g,edge and C_g,eff over any swing follow from it |
| drain charge | the drain ramped 0 to 11 V with the gate off | C per um over the drain; C_db over OUT's swing |
| MIM | AC current of 5 x 5, 20 x 20 and 5 x 20 um at 1 MHz, fitted | F per um2 and per um of perimeter |
| xhigh_po | 1 V across 10 and 40 um of res_xhigh_po_0p35 sitting at VHV above its substrate | Ohm per square and per end |
| ld_ls5 | a transient of its schematic netlist (build/ld_ls5.spice) into 25 to 400 fF, IN at the corner's VDD | rise and fall delays, clk5's 10-90 % times, overshoot above V5 and undershoot below 0, over the load |

A table is keyed by the checksum of the model files, ld_ls5's sizes and netlist, and the
generator itself. A table that is missing, garbled or keyed otherwise is rebuilt, through
a temporary file and a rename. An ngspice run that fails, a log line that does not parse
or a figure that is missing stops the tool.

At tt, 27 degC (run D1) the PMOS gives 64.5 uA/um at V_sg = 2.1 V and V_sd = 5 V, and its
gate takes 1.279 fF/um over a swing of 2.125 V either side of its source with OUT low, and
1.815 fF/um once OUT has risen (Miller). Those two are the hand deck's 51.1 and 72.6 fF for
40 um (doc/driver.md, section 1). The MIM gives 2.000 fF/um2 and 0.151 fF/um of perimeter,
the resistor 2568 Ohm a square and -118 Ohm an end. The negative end is the kit's
shortened effective length, not a contact. The resistor's value does not move with
temperature in these runs (10 um gives 73.14 kOhm at -20 degC and 73.13 kOhm at
85 degC). By our reading of the model, ngspice evaluates the kit's resistor, an expression
in its voltages, without the model's temperature coefficients. signoff's runs use the same
models and the same simulator, so the extracted benches see the same.

## Equations

lissomdrive/equations.tcl holds one proc an equation, with its unit in its name. Each has
a tcltest against numbers worked in the test (tests/tcl/equations.test).

| quantity | proc | equation | note |
|---|---|---|---|
| high-pass corner | corner_frequency_hz | f_c = 1 / (2 pi R1 C1) | |
| C1, R1 | mim_capacitance_f, resistor_ohm | C = a W L + p 2 (W + L); R = n (R_sq L / W + 2 R_end) | fits of the device data |
| coupling ratio, tau | coupling_ratio, time_constant_s | k = C1 / (C1 + C_g,eff + C_p); tau = R1 (C1 + C_g,eff + C_p) | C_g,eff from the gate charge over the settled swing, Miller included |
| droop | droop_ratio, decay_ratio | d = 1 - a, a = exp(-T_half / tau) | |
| settled PMOS drive | vsg_on_v | V_sg,on = (VHV - V_R1) + k V5 / (1 + a) | pg's mean at the rail R1 returns to (DR-18) |
| positive Vgs peak | vgs_pos_peak_v | k V5 / (1 + a) - (VHV - V_R1) | DR-14 |
| first-edge stress | vsg_first_peak_v | (VHV - V_R1) + k_edge (V5 + clk5's undershoot) | |
| power-up stress | vsg_powerup_v | k VHV (tau / t_r)(1 - exp(-t_r / tau)) | t_r = 10 us |
| NMOS stress | vgs_nmos_peak_v | V5 + clk5's overshoot | |
| duty | duty_pct | 50 % + (t_pHL - t_pLH) / T | |
| current | supply_current_a | f_US times the charge VHV gives in one cycle | includes the crowbar |
| DC crowbar | crowbar_dc_a | OUT where I_p(V_sg, VHV - OUT) = I_n(V_gs, OUT) | DR-18 |
| edge step | edge_vsg_v | pg's charge conserved across an edge: (C1 + C_p)(x - x0) + C1 dclk5 - W dQ_g = 0 | from the gate-charge table |
| settled pg | pg_cycle | the edge steps and the decay over each half, to a periodic cycle | unequal halves allowed |
| swing, rise, fall | out_cycle, half_period | C_out dOUT/dt = I_p(V_sg(t), VHV - OUT) - I_n(clk5(t), OUT) | tcllib's Runge-Kutta step (DR-17) |

The closed forms are the plan's. For the figures that `predict` reports, the tool solves
the same physics with the tables, because the closed forms leave out clk5's finite edge
and the timing of the Miller charge. Take the falling edge of clk5 at tt, 27 degC as an
example (run P1). pg's charge balance across the edge, with OUT still low, moves V_sg from -1.79 V
to 2.38 V, a step of 0.83 times clk5's 5 V. As OUT rises, the PMOS's gate-to-drain charge
pulls pg back up, and V_sg settles at 2.08 V (k 0.774). The tool integrates OUT through
that, with V_sg following clk5's ramp and the Miller charge as OUT moves, all decaying
towards V_R1 with tau. Since the two overlap, V_sg peaks at 2.36 V. Both halves are
integrated until OUT's levels repeat. The closed forms stay in the output as checks
(`vsg_on_eq_v` 2.06 V against the integrated 2.08 V, `first_vsg_eq_v` 4.22 V against
4.17 V).

Inputs that the tool takes from elsewhere, and their limits:
- Wiring capacitance of ld_driver (pg 14.3 fF to clk5, 9.3 fF to ground and 2.1 fF to OUT,
  OUT 14.5 fF, clk5 13.6 fF) comes from Magic's extraction of today's layout in the
  signoff run at commit 645d549, and is kept in lissomdrive/predict.tcl. Other sizes will
  draw other wiring.
- The tables hold L = 0.5 um fingers of 10 um (PMOS) and 4 um (NMOS). Other widths are
  scaled per um, and another length stops the tool.
- ld_ls5's delays come from its schematic. Its extracted wiring (34 fF, ld_ls5.wiring_fF
  of runs.md's run 8) is not in them.

## The reference

`lissomdrive reference` (run R1) takes the tables at tt, 27 degC, draws 400 fF as a
13.992 um square cap_mim_m3_1 and 800 kOhm as 109.06 um of res_xhigh_po_0p35 returning to
VHV, and runs an AC analysis of the two.

| f_c | value |
|---|---|
| by the equation | 497.4 kHz |
| by ngspice AC of the kit devices | 495.4 kHz |
| ratio | 0.996 (limit 5 %) |

The 0.4 % that remains is the resistor's own capacitance to its substrate, which the kit's
model puts at its ends. The same deck with an ideal 800 kOhm in place of the kit resistor
(run R2) gives 497.4 kHz and a passband gain of 1.000, against 0.996 with it.

## Today's sizes, predicted

`lissomdrive predict` (run P1), design/sizes.tcl at f_US 12 MHz, VHV 10 V, V5 5 V, 1 pF:

| row | worst | at | limit |
|---|---|---|---|
| driver_swing | 10.00 V | every point alike | at least 9.5 V |
| driver_rise | 3.06 ns | sf, 85 degC | at most 5 ns |
| driver_fall | 1.79 ns | ss, 85 degC | at most 5 ns |
| driver_duty | 48.56 % | ss, -20 degC | 46 to 54 % |
| driver_current | 125.1 uA | sf, 85 degC | at most 250 uA |
| driver_stress | 5.068 V | fs, -20 degC | at most 5.25 V |
| driver_stress_powerup | 5.068 V | fs, -20 degC | at most 5.25 V |

The stress the specification does not list peaks at 12.05 V gate to drain and 2.26 V of
positive Vgs (both ff, -20 degC), and 8.24 V across C1 (ss, 85 degC). tau_max is 0.411 us
at ff, -20 degC. The driver's benches still use 0.45 us until the tool writes tau_max into
design/sizes.tcl (tests/misses.md).

## Planted faults, predicted

`lissomdrive predict --fault NAME` (runs P2 to P4) plants each fault as the layout would
draw it: c1_quarter halves both sides of C1 (a quarter of its area), pmos_half_width halves
the PMOS's fingers, r1_to_5v returns R1 to V5.

| fault | predicted to fail | predicted to pass |
|---|---|---|
| c1_quarter | rise 10.7 ns (ss, -20 degC) | swing 9.83 V (ss, -20 degC), fall, duty, current, stress |
| pmos_half_width | rise 5.10 ns (sf, 85 degC), 2 % past the limit | swing, fall, duty, current, stress |
| r1_to_5v | swing 3.29 V, rise and fall 41.67 ns (the half period), duty 100 %, current 3147 uA, stress 9.03 V | no row |

So the fault entry c1_quarter_swing is predicted not to be caught, as DR-4 feared: with C1
at a quarter, k falls to 0.47, yet the PMOS still reaches 9.83 V within the half period at
the weakest point. pmos_half_width_rise is predicted to be caught only at sf, 85 degC, by
0.1 ns. The fault runs will confirm or refute both, and the design is not changed to
catch either. For r1_to_5v at tt, 27 degC (run P4) the tool gives a swing of 3.93 V and
2816 uA, where the second review's case 1 run (R1 tied to V5 on the schematic) gave 4.00 V
and 2802 uA.

## Prediction beside extraction

`lissomdrive compare` reads signoff's report.json, its spec/values.csv for the rows, and each
bench's run.log for the figures no row holds (k, the drive, the stress of each device, the
delays). Duty, swing and the NMOS stress are compared as departures with their sign, the
rest relatively. The tolerances are the plan's 10 %, 0.5 points for duty and 0.1 V for
swing. `make test` runs it with `--strict`, which fails CI when swing, rise, fall, duty,
current, k or the PMOS's first-cycle stress is outside its tolerance at tt, 27 degC.

<!-- generated by lissomdrive compare: begin -->
The tables below are written by `lissomdrive compare` from the signoff run at commit 957707c (build/signoff/channel/report.json, verdict OPEN);
edit the generator, not the tables. Apart is the extracted figure over the predicted
one, less 1, or for a departure the extracted one minus the predicted one.

At tt, 27 degC:

| figure | predicted | extracted | apart | tolerance | within |
|---|---|---|---|---|---|
| VHV - swing (V) | +0.000 | -0.040 | -0.040 | 0.1 | yes |
| rise (ns) | 3.661 | 3.587 | -2.0% | 10% | yes |
| fall (ns) | 3.468 | 3.364 | -3.0% | 10% | yes |
| duty - 50 (points) | -0.490 | -0.742 | -0.252 | 0.5 | yes |
| 10 V current (uA) | 124 | 123.9 | -0.0% | 10% | yes |
| coupling ratio k | 0.7527 | 0.7581 | +0.7% | 10% | yes |
| settled PMOS drive (V) | 2.024 | 2.051 | +1.4% | 10% | yes |
| PMOS stress, burst (V) | 4.106 | 3.992 | -2.8% | 10% | yes |
| NMOS stress - V5 (V) | +0.074 | +0.065 | -0.008 | 0.05 | yes |
| PMOS stress, powerup (V) | 4.106 | 4.002 | -2.5% | 10% | yes |
| PMOS stress, VHV ramp (V) | 0.2471 | 0.2692 | +8.9% | 10% | yes |
| stress row (V) | 5.074 | 5.065 | -0.2% | 10% | yes |
| stress_powerup row (V) | 5.074 | 5.003 | -1.4% | 10% | yes |
| PMOS gate to drain (V) | 11.93 | 11.93 | -0.0% | 10% | yes |
| PMOS positive Vgs (V) | 2.246 | 2.19 | -2.5% | 10% | yes |
| C1 voltage (V) | 8.215 | 8.229 | +0.2% | 10% | yes |
| ld_ls5 rise delay (ns) | 0.3975 | 0.4653 | +17.1% | 10% | no |
| ld_ls5 fall delay (ns) | 0.9031 | 1.168 | +29.3% | 10% | no |
| CLK to OUT rising (ns) | 2.332 | 2.54 | +8.9% | 10% | yes |
| CLK to OUT falling (ns) | 1.913 | 1.93 | +0.9% | 10% | yes |

Area of each cell (um2), by the area table and as signoff measured the drawn cell:

| cell | predicted | drawn | apart | tolerance | within |
|---|---|---|---|---|---|
| ld_hv_inverter | 163.1 | 163.1 | -0.0% | 1% | yes |
| ld_rc_shifter | 625.6 | 625.6 | +0.0% | 1% | yes |
| ld_ls5 | 321.3 | 323.3 | +0.6% | 1% | yes |
| ld_driver | 1137.1 | 1137.1 | +0.0% | 1% | yes |

Worst point of each row over the points of the run:

| row | predicted worst | extracted worst | same point |
|---|---|---|---|
| driver_swing | 10 at sf_85 | 10.03 at ss_-20 | no |
| driver_rise | 4.286 at sf_85 | 4.226 at sf_85 | yes |
| driver_fall | 4.033 at ss_85 | 3.93 at ss_85 | yes |
| driver_duty | 49.07 at ss_-20 | 48.71 at ss_-20 | yes |
| driver_current | 124 at sf_85 | 124.1 at ff_85 | no |
| driver_stress | 5.082 at fs_-20 | 5.076 at fs_27 | no |
| driver_stress_powerup | 5.082 at fs_-20 | 5.037 at fs_27 | no |

How far apart at every point (relative, or in the figure's unit for departures):

| figure | tt_-20 | tt_27 | tt_85 | ss_-20 | ss_27 | ss_85 | ff_-20 | ff_27 | ff_85 | sf_-20 | sf_27 | sf_85 | fs_-20 | fs_27 | fs_85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VHV - swing (V) | -0.038 | -0.040 | -0.037 | -0.034 | -0.037 | -0.035 | -0.039 | -0.039 | -0.035 | -0.037 | -0.036 | -0.034 | -0.039 | -0.041 | -0.037 |
| rise (ns) | -2.4% | -2.0% | -1.7% | -2.9% | -2.4% | -2.1% | -2.2% | -1.8% | -1.5% | -2.0% | -1.7% | -1.4% | -2.8% | -2.3% | -2.0% |
| fall (ns) | -3.2% | -3.0% | -2.7% | -3.0% | -2.8% | -2.5% | -3.4% | -3.2% | -2.9% | -3.3% | -3.1% | -2.8% | -3.1% | -2.9% | -2.6% |
| duty - 50 (points) | -0.227 | -0.252 | -0.264 | -0.359 | -0.371 | -0.344 | -0.190 | -0.196 | -0.215 | -0.259 | -0.266 | -0.278 | -0.221 | -0.236 | -0.215 |
| 10 V current (uA) | -0.0% | -0.0% | +0.0% | -0.1% | -0.1% | -0.0% | +0.0% | +0.0% | +0.1% | -0.1% | -0.0% | -0.0% | +0.0% | +0.0% | +0.0% |
| coupling ratio k | +0.4% | +0.7% | +1.0% | +1.7% | +1.9% | +2.2% | -0.4% | -0.1% | +0.2% | +0.9% | +1.2% | +1.4% | -0.2% | +0.2% | +0.6% |
| settled PMOS drive (V) | +0.9% | +1.4% | +1.9% | +3.1% | +3.5% | +3.9% | -0.7% | -0.3% | +0.2% | +1.8% | +2.1% | +2.5% | -0.2% | +0.5% | +1.2% |
| PMOS stress, burst (V) | -2.7% | -2.8% | -2.8% | -2.8% | -2.9% | -2.9% | -2.6% | -2.7% | -2.7% | -2.8% | -2.8% | -2.8% | -2.7% | -2.8% | -2.8% |
| NMOS stress - V5 (V) | -0.007 | -0.008 | -0.006 | +0.004 | +0.008 | +0.009 | -0.006 | -0.004 | -0.002 | -0.011 | -0.009 | -0.005 | -0.007 | -0.003 | -0.004 |
| PMOS stress, powerup (V) | +1.0% | -2.5% | -1.8% | +1.7% | +0.9% | -1.2% | -2.2% | -2.4% | -2.6% | -2.3% | +0.4% | -2.7% | -2.6% | -1.1% | +0.2% |
| PMOS stress, VHV ramp (V) | +8.9% | +8.9% | +8.9% | +9.7% | +9.7% | +9.7% | +8.2% | +8.2% | +8.2% | +8.9% | +8.9% | +8.9% | +8.9% | +8.9% | +8.9% |
| stress row (V) | -0.1% | -0.2% | -0.1% | +0.1% | +0.2% | +0.2% | -0.1% | -0.1% | -0.0% | -0.2% | -0.2% | -0.1% | -0.1% | -0.1% | -0.1% |
| stress_powerup row (V) | -1.3% | -1.4% | -0.8% | -1.0% | -1.1% | -0.7% | -0.9% | -0.7% | -0.6% | -1.0% | -1.1% | -1.1% | -1.6% | -0.8% | -1.0% |
| PMOS gate to drain (V) | -0.0% | -0.0% | -0.1% | -0.1% | -0.1% | -0.1% | -0.0% | -0.0% | -0.0% | -0.0% | -0.0% | -0.0% | -0.1% | -0.1% | -0.1% |
| PMOS positive Vgs (V) | -2.4% | -2.5% | -2.5% | -2.7% | -2.8% | -2.8% | -2.1% | -2.2% | -2.2% | -2.4% | -2.4% | -2.5% | -2.5% | -2.5% | -2.5% |
| C1 voltage (V) | +0.2% | +0.2% | +0.2% | +0.1% | +0.1% | +0.1% | +0.2% | +0.2% | +0.2% | +0.2% | +0.2% | +0.2% | +0.1% | +0.1% | +0.1% |
| ld_ls5 rise delay (ns) | **+17.0%** | **+17.1%** | **+17.3%** | **+22.0%** | **+21.7%** | **+21.5%** | **+13.8%** | **+14.2%** | **+14.5%** | **+15.6%** | **+15.7%** | **+15.9%** | **+19.0%** | **+18.8%** | **+18.9%** |
| ld_ls5 fall delay (ns) | **+29.2%** | **+29.3%** | **+29.4%** | **+34.1%** | **+33.8%** | **+33.7%** | **+26.8%** | **+27.1%** | **+27.3%** | **+30.1%** | **+30.1%** | **+30.0%** | **+28.6%** | **+28.7%** | **+29.0%** |
| CLK to OUT rising (ns) | +8.6% | +8.9% | +9.3% | **+12.6%** | **+12.3%** | **+12.2%** | +6.9% | +7.4% | +7.9% | +8.5% | +8.7% | +8.9% | +9.1% | +9.4% | +9.9% |
| CLK to OUT falling (ns) | +0.6% | +0.9% | +1.3% | +2.3% | +2.5% | +2.7% | -0.3% | +0.1% | +0.5% | +0.2% | +0.6% | +1.0% | +1.1% | +1.4% | +1.7% |
<!-- generated by lissomdrive compare: end -->

Where the two part in run C1, and why:

- VHV - swing is about -0.055 V at every point. OUT overshoots each rail by about 28 mV in
  the bench, as the gates' edges couple through the devices' gate-to-drain charge. The
  tool's OUT equation has no such term, so its swing is 10.00 V. This is inside 0.1 V.
- ld_ls5's delays are 12 to 33 % longer in extraction, so CLK to OUT rising is 9.5 to 16 %
  longer. The tool's transient is ld_ls5's schematic into a lumped load, and the extracted
  cell carries 34 fF of its own wiring on x1, a and b. The same term makes the predicted
  duty 0.16 to 0.36 points high, inside 0.5.
- The VHV ramp's stress is 8 % above the equation. The plan's equation lags pg behind VHV
  by k tau, which is R1 times the part of pg's charge that C1 holds. pg's wiring to ground
  (9.3 fF) and the off PMOS's gate-to-drain charge (OUT held low) do not follow VHV either,
  and add about 8 % by these numbers. That term is not in the equation yet.
- The PMOS's first-cycle stress and its positive Vgs are 3 to 4 % below the prediction at
  every point. We have not traced this further, and it is inside 10 %.

In run C1 the worst points of rise (sf, 85 degC), fall (ss, 85 degC) and duty (ss,
-20 degC) are the ones signoff finds. Swing has no worst point to find in the tool, which gives 10.00 V at
every point, and the extracted swing spans only 12 mV. Current varies by 0.2 % over the 15
points in both, and stress is the NMOS's V5 plus overshoot, 5.05 to 5.07 V, so their worst
points are a matter of millivolts and microamps.

## Calibration

design/calibration.tcl, written by `make compare`, holds the extracted-over-predicted
factor of each figure at tt, 27 degC (an offset for the departures). The search of the
next step multiplies its predictions by these. This step does not use them.
