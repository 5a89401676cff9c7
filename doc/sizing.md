# lissomdrive: the sizing tool

The tool sizes the driver from f_US, VHV, V5 and C_load, with every equation in code and
every device figure measured with ngspice on the kit's own models. This page describes
what it measures, the equations it solves, the reference check, the search that chose
design/sizes.tcl, the schematics it writes, its predictions for the planted faults, and
how its predictions sit beside signoff's extracted figures.

Runs named here are listed in doc/runs.md with their commit.

## Commands

| command | does | writes |
|---|---|---|
| `lissomdrive devices [-j N] [--force]` | ngspice runs of the kit's models at the 15 locked points (5 corners at -20, 27 and 85 degC), one thread a run, N at once | build/devices/CORNER_TEMP.tcl, one Tcl dict a point |
| `lissomdrive reference` | the 400 fF / 800 kOhm high-pass by the equation and by an AC run of the kit devices that give those values | nothing; exit 1 past 5 % |
| `lissomdrive predict [--sizes FILE] [--fault NAME]` | every driver row at the 15 points, its worst point, and the stress figures no row holds | a table on stdout |
| `lissomdrive size [--margin M] [--sweep]` | the least-area sizes that hold every row with margin, on calibrated predictions, and with `--sweep` C1 against the figures | design/sizes.tcl (the file named by `--sizes`) |
| `lissomdrive schematic [--out FOLDER]` | the sizes of design/sizes.tcl in the channel's schematics | xschem/ld_hv_inverter.sch, ld_rc_shifter.sch, ld_ls5.sch, ld_channel.sch |
| `lissomdrive compare [REPORT]` | the predictions beside the figures of a signoff run, and each cell's drawn area beside the area table | the generated part of this page, design/calibration.tcl |
| `make area` | Magic draws the cells over the search's ranges, and fits their sizes | design/area.tcl |

Every command takes `--kit` (only sky130), `--config` (signoff/channel.toml, for the
corners and the rows' limits), `--sizes` (design/sizes.tcl) and `--tables` (build/devices).
`predict` and `size` also take `--fus`, `--vhv`, `--v5` and `--cload` (12e6, 10, 5 and 1p
by default), and `size` and `compare` take `--calibration` and `--area`.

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

## The first cut, predicted

Before the search, design/sizes.tcl held the first cut of doc/driver.md, kept now as
tests/cases/first_cut_sizes.tcl for the tests. `lissomdrive predict` on it (run P1) gave
rise 3.06 ns (sf, 85 degC), fall 1.79 ns (ss, 85 degC), duty 48.56 % (ss, -20 degC),
125.1 uA and a stress row of 5.07 V, and tau_max of 0.411 us. Run C1 set those figures
beside the first cut's extraction (run 8), and this page's calibration began there.

## The search

`lissomdrive size` chooses the driver's PMOS and NMOS (finger width and count), C1's side
and R1's segments (count and length). ld_ls5 is a fixed cell, whose sizes the search
carries through. The search holds each driver row at its worst point inside its limit by
the margins below, on calibrated predictions, and among the designs that do so it takes
the least drawn area of ld_driver, then the least 10 V current.

| row or bound | limit | held at | margin |
|---|---|---|---|
| driver_swing | at least 9.5 V | at least 9.65 V | 0.15 V, 1.5 times its compare tolerance |
| driver_rise, driver_fall | at most 5 ns | at most 4.25 ns | 15 % of the limit |
| driver_duty | 46 to 54 % | 48 to 52 % | a quarter of the band from either edge |
| driver_current | at most 250 uA | at most 212.5 uA | 15 % of the limit |
| the PMOS's share of driver_stress and driver_stress_powerup | at most 5.25 V | at most 4.75 V | 0.5 V |
| the NMOS's share of the same rows | at most 5.25 V | at most 5.25 V | none, as V5 and clk5's overshoot set it and no size moves it |
| half-period droop | | at most 15 % | the plan's bound (DR-14) |
| the PMOS's positive Vgs | | at most 4.75 V | held as the negative one, since it stresses the same gate |

`--margin M` multiplies every margin, so `--margin 0` holds the limits themselves. The
held values are tested in size.test.

The sizes move in the steps that the generators draw. Each range is the range that
`make area` drew.

| size | range | step |
|---|---|---|
| PMOS finger width, count | 4 to 10 um, 1 to 8 | 0.5 um, 1 |
| NMOS finger width, count | 2 to 8 um, 1 to 4 | 0.5 um, 1 |
| C1's side (square) | 6 to 24 um | 0.5 um |
| R1's segments, length | 2 to 8, 10 to 60 um | 1, 0.5 um |

For one side of C1 the search goes round three steps until none moves. First R1 takes the
least resistance that holds the droop, scaled from tau at the droop's worst point. Then the
PMOS takes the least width that holds swing, rise, the low side of duty and its stress, and
the NMOS the least width that holds fall and the high side of duty. Each width comes from
tcllib's regula falsi between a width that holds and one that does not, with the device as
one finger of that width. The width is then drawn as the fingers that give the least area.
tcllib's bounded minimiser (math::optimize::min_bound_1d) then takes C1's side, and the
drawn sides either side of its answer are tried too, since the area is a staircase in the
side.

Each step predicts only at the worst points of the rows it holds, as the last design that
was checked everywhere had them. The chosen design is then predicted at all 15 points. A
row whose worst point has moved joins its list, and the search runs again. Predictions are
spread over `-j` worker processes (tclsh on pipes, each with the device tables loaded) and
kept, so that no design is predicted twice at one point. A design too weak for OUT to
settle counts as failing every row.

Every prediction is calibrated first. design/calibration.tcl holds, for each figure, the
extracted over predicted ratio (or the difference, for a departure) at every point of the
last signoff run, and the search uses the point's own. The plan took the ratio at tt,
27 degC alone. In run 10 rise extracted 2.8 % above its prediction at sf, -20 degC,
against 0.9 % at tt, so a design held at 4.25 ns on paper gave 4.33 ns, and the next one
(run 11) 4.32 ns. So compare now writes every point, and the search takes each point's
own ratio (DR-15).

An input that no drawn size can meet stops the tool with the row and its best figure, and
writes nothing. For example, `lissomdrive size --cload 5p` (run Z8, 14 s) stops with
`no size in the search's ranges holds driver_rise: best rise_ns 6.525 at sf_85, held at
most 4.25 (limit 5)`, the figure of the best side it tried with eight 10 um PMOS fingers.
cli.test runs the same case.

## Area

The search weighs each design by the area Magic draws for it. `make area` (run A1, 16 s on
8 cores) draws ld_hv_inverter and ld_rc_shifter for 197 sizes across the search's ranges,
each in a Magic process and a folder of its own under build/area/, and ld_driver for twelve
of them. It fits each cell's width and height to closed forms in the device sizes, and
writes them to design/area.tcl with every drawn point and its residual. Every drawn point
lies on the forms.

| cell | width (um) | height (um) |
|---|---|---|
| ld_hv_inverter | 7.28 + 0.79 (mp_m + mn_m) | the larger of 5.62 + mp_w and 4.68 + mn_w |
| ld_rc_shifter | the larger of 1.86 + c1_w and 5.82 + r1_l | 4.68 + c1_l + 0.83 r1_n |
| ld_ls5 | 20.37 | 15.775 |
| ld_driver | the larger of the shifter's, and ld_ls5, the 0.8 um channel and the inverter side by side | the shifter, the 0.3 um gap and the taller of ld_ls5 and the inverter |

So the inverter never sets ld_driver's height inside the ranges, and R1 in fewer, longer
segments saves height for as long as the shifter stays narrower than the top row. For example, the first cut's
33.82 by 36.08 um comes out as the shifter's 33.82 um (R1's 28 um segments) by
20.00 + 0.3 + 15.775 um.

ld_driver.tcl cannot draw every design. Three of run A1's drivers stopped because the
inverter's PG fell outside the shifter's PG row, which runs under R1's ring only. The
search therefore takes only designs whose PG feed (25.395 um from ld_driver's left edge at
4 PMOS fingers, 0.395 um more a finger) lands 0.3 um inside that row, and it lengthens R1's
segments where that needs it. tests/misses.md lists that the rule rests on three points.

## The chosen design

`lissomdrive size` at 12 MHz, 10 V, 5 V and 1 pF chose these sizes (run Z4), and they are
design/sizes.tcl, laid out and signed off in run 13.

| part | first cut (doc/driver.md) | chosen |
|---|---|---|
| PMOS | 4 fingers of 10 um (40 um) | 3 fingers of 10 um (30 um) |
| NMOS | 2 fingers of 4 um (8 um) | 1 finger of 3.5 um |
| C1 | 12 x 12 um, 295 fF | 10 x 10 um, 206 fF |
| R1 | 4 segments of 28 um, 825 kOhm | 6 segments of 26 um, 1143 kOhm |
| tau_max | 0.411 us (ff, -20 degC) | 0.416 us (ff, -20 degC) |
| ld_driver | 33.82 x 36.08 um, 1220 um2 | 31.82 x 35.73 um, 1137 um2 |

Each row at its worst point, as the search that chose these sizes predicted it (run Z4,
calibrated by run 12) and as run 13 extracted it:

| row or bound | held at | predicted (run Z4) | at | extracted (run 13) | at |
|---|---|---|---|---|---|
| driver_swing | at least 9.65 V | 9.96 V | fs, 27 degC | 10.03 V | ss, -20 degC |
| driver_rise | at most 4.25 ns | 4.20 ns | sf, 85 degC | 4.23 ns | sf, 85 degC |
| driver_fall | at most 4.25 ns | 3.93 ns | ss, 85 degC | 3.93 ns | ss, 85 degC |
| driver_duty | 48 to 52 % | 48.72 % | ss, -20 degC | 48.71 % | ss, -20 degC |
| driver_current | at most 212.5 uA | 124.1 uA | ff, 85 degC | 124.1 uA | ff, 85 degC |
| driver_stress | at most 5.25 V | 5.08 V | fs, 27 degC | 5.08 V | fs, 27 degC |
| its PMOS share | at most 4.75 V | 4.08 V | ff, -20 degC | 4.07 V | ff, -20 degC |
| driver_stress_powerup | at most 5.25 V | 5.08 V | fs, 27 degC | 5.04 V | fs, 27 degC |
| its PMOS share | at most 4.75 V | 4.16 V | tt, -20 degC | 4.15 V | tt, -20 degC |
| droop | at most 15 % | 14.96 % | ss, 85 degC | no bench figure | |
| positive Vgs | at most 4.75 V | 2.21 V | ff, -20 degC | 2.21 V | ff, -20 degC |

Every row of run 13 is inside its limit by its margin. Rise sets the PMOS, the droop sets
R1, fall sets the NMOS, and no stress bound comes near.

The search did not arrive here at once. The first search used the calibration of the first
cut's run at tt, 27 degC, and chose 4 fingers of 9.5 um with C1 of 9 um. Run 10 met every
row but extracted rise 4.33 ns at sf, -20 degC, 13 % inside the limit, not 15 %. Its
calibration moved the PMOS to 10 um fingers (run 11), which extracted 4.32 ns. A wider
PMOS loads pg, so k fell from 0.670 to 0.658 and the drive with it. Calibrating at every
point (see the search above) then chose C1 of 10.5 um with 3 fingers (run 12, 4.04 ns),
and its calibration C1 of 10 um (run 13, 4.23 ns). The calibration of run 13 gives the
same sizes again (run Z5), so the sizes and the calibration they came from are one pair.

## C1 against the figures

For the chosen PMOS, NMOS and R1 (1143 kOhm), `lissomdrive size --sweep` (run Z5) sets C1
against the figures at their worst points. The 13.992 um row is the reference's 400 fF
with R1 at 800 kOhm.

| C1 side | C1 | k (tt, 27 degC) | droop | settled drive (least) | rise (worst) | PMOS stress | C1's area | ld_driver |
|---|---|---|---|---|---|---|---|---|
| 8 um | 133 fF | 0.669 | 19.3 % | 1.82 V | 5.15 ns | 3.76 V | 64 um2 | 1073 um2 |
| 10 um, chosen | 206 fF | 0.758 | 15.0 % | 2.02 V | 4.23 ns | 4.07 V | 100 um2 | 1137 um2 |
| 12 um | 295 fF | 0.818 | 11.7 % | 2.15 V | 3.79 ns | 4.28 V | 144 um2 | 1201 um2 |
| 13.992 um, the reference | 400 fF | 0.860 | 13.1 % | 2.26 V | 3.45 ns | 4.42 V | 196 um2 | 1256 um2 |
| 16 um | 522 fF | 0.890 | 7.5 % | 2.29 V | 3.41 ns | 4.53 V | 256 um2 | 1328 um2 |
| 20 um | 812 fF | 0.929 | 5.2 % | 2.36 V | 3.24 ns | 4.65 V | 400 um2 | 1455 um2 |

C1 sets k against the PMOS's gate and pg's wiring, and k sets the drive. Below 10 um the
drive falls fast, and at 8 um the droop passes 15 % and rise passes the limit itself. Above it,
each um of side costs about 32 um2 of ld_driver, while rise gains less and less, since k
tends to 1. The PMOS's stress rises with k and reaches 4.65 V at 20 um, 0.1 V inside its
bound. So 10 um is the least side the search found to hold rise with 30 um of PMOS, and
the droop with an R1 that fits the shifter's width. A wider PMOS with a smaller C1 helps
little, since its gate lowers k. From run 10 to run 11, 2 um more PMOS took rise from 4.33
to 4.32 ns. The reference's 400 fF buys 0.8 ns of rise for 119 um2 of area.

## Sizes and schematics written by the tool

`lissomdrive size` writes design/sizes.tcl through a temporary file and a rename. Its first
line names the command and its inputs, for example
`lissomdrive size --fus 12e6 --vhv 10 --v5 5 --cload 1p --margin 1` from
design/calibration.tcl (and the run that file comes from) and design/area.tcl. tau_max,
the largest R1 (C1 + C_g,eff + C_p) over the 15 points, goes in as `tau_max_s`.
scripts/sizes_spice.tcl turns it into build/sizes.spice, which signoff/channel.toml's
`[spice] include` gives every bench, so driver_burst's stop of two tau and
driver_powerup's wait of 5 tau follow the sizes.

`lissomdrive schematic [--sizes FILE] [--out FOLDER]` writes the sizes into
xschem/ld_hv_inverter.sch, ld_rc_shifter.sch and ld_ls5.sch, and writes
xschem/ld_channel.sch, which places ld_logic and ld_driver and names the driver's sizes in
its text. All four are generated files. We edit design/sizes.tcl or lissomdrive/schematic.tcl, not the schematics.
The tool keeps each drawing as code with the first cut's coordinates, pins and labels, and
draws R1 as one res_xhigh_po_0p35 instance a segment, in a column from VHV down to PG that
grows upwards past four segments. Each value is written in one form, so 10.0 and 10 both
give W=10, and a schematic whose text would not change is left alone. All four texts are
made before any file is written, each through a temporary file and a rename. A sizes file
that lacks a drawn size, does not load, gives a finger count or r1_n that is not a whole
number, an r1_n below 2 or an r1_w other than 0.35 um stops the tool before any file
changes. With the first cut's sizes the written schematics netlist exactly as the drawn
ones did, apart from comment lines (run S1). The layout scripts read design/sizes.tcl as
before, and LVS holds the two together.

`make check-generated`, part of `make test`, runs the command on design/sizes.tcl's first
line into build/generated/, writes the schematics from that copy, and fails when any of
the four files differs from the committed one. tests/generated.sh then applies
tests/cases/generated/pmos_one_finger_more.patch (the PMOS given one more finger) to a copy
of the committed files and sees the same comparison fail.

## Planted faults, predicted

`lissomdrive predict --fault NAME` (runs P5 to P7, design/sizes.tcl) plants each fault as
the layout would draw it. c1_quarter halves both sides of C1, a quarter of its area.
pmos_half_width halves the PMOS's fingers in number, or in width when their number is odd,
as the chosen 3 fingers are (3 of 5 um). r1_to_5v returns R1 to V5. Each of the five fault
entries of signoff/pending, with the predicted figure at its worst point:

| fault entry | row it must fail | predicted | at | caught |
|---|---|---|---|---|
| c1_quarter_swing | swing, at least 9.5 V | 8.64 V | ss, -20 degC | yes |
| c1_quarter_rise | rise, at most 5 ns | 41.67 ns (OUT never reaches 90 %) | ss, -20 degC | yes |
| r1_to_5v_current | current, at most 250 uA | 2168 uA | fs, -20 degC | yes |
| r1_to_5v_stress | stress, at most 5.25 V | 8.99 V | ff, 27 degC | yes |
| pmos_half_width_rise | rise, at most 5 ns | 7.11 ns | sf, 85 degC | yes |

c1_quarter also fails fall (OUT's high level never reaches 90 %, so no fall is timed), and
passes duty (46.92 %), current and stress. pmos_half_width passes every other row.
r1_to_5v fails every row. The fault runs themselves are the next step, and they will
confirm or refute each line.

With the first cut (runs P2 to P4), c1_quarter was predicted to swing 9.83 V and pass the
swing row, and pmos_half_width to fail rise by 0.1 ns only. Both are now predicted to be
caught with room. We did not size for that. The search's objective is area and current,
and the smaller C1 and PMOS leave the faulted driver weaker.

## Other inputs

`lissomdrive size --fus 15e6` (run Z6), the stretch frequency, keeps the devices and C1
and shortens R1, since a 33 ns half needs less tau for the same droop. It is not laid out.

| part or row | 12 MHz (run Z5) | 15 MHz (run Z6) |
|---|---|---|
| PMOS, NMOS | 3 x 10 um, 1 x 3.5 um | 3 x 10 um, 1 x 3.5 um |
| C1 | 10 x 10 um | 10 x 10 um |
| R1 | 6 x 26 um, 1143 kOhm | 5 x 25 um, 916 kOhm |
| ld_driver | 31.82 x 35.73 um, 1137 um2 | 31.61 x 34.91 um, 1103 um2 |
| rise (worst) | 4.23 ns, sf, 85 degC | 4.22 ns, sf, 85 degC |
| fall (worst) | 3.93 ns | 3.93 ns |
| duty (worst) | 48.71 % | 48.49 % |
| current (worst) | 124.1 uA | 155.0 uA |
| droop | 14.96 % | 14.88 % |
| tau_max | 0.416 us | 0.333 us |

Both use the calibration of run 13, a 12 MHz run, and the 15 MHz figures are not yet set
beside an extracted 15 MHz run.

The search covers low frequencies too. At 1 MHz (run Z7) the droop of a 500 ns half
needs tau of 3.1 us, and the search takes C1 of 24 um, the top of its range, with R1 of
8 segments of 54 um (3.2 MOhm) and 6 PMOS fingers of 9 um, for an ld_driver of 59.82 x
51.39 um.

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

Where the two part in run 13, and why:

- VHV - swing is -0.034 to -0.041 V at every point. OUT overshoots each rail by a few tens
  of millivolts in the bench, as the gates' edges couple through the devices'
  gate-to-drain charge. The tool's OUT equation has no such term, so its swing is 10.00 V.
  This is inside 0.1 V.
- ld_ls5's delays are 14 to 34 % longer in extraction, so CLK to OUT rising is 7 to 13 %
  longer. The tool's transient is ld_ls5's schematic into a lumped load, and the extracted
  cell carries 34 fF of its own wiring on x1, a and b. The same term makes the predicted
  duty 0.19 to 0.37 points high, inside 0.5.
- The VHV ramp's stress is 8 to 10 % above the equation. The plan's equation lags pg
  behind VHV by k tau, which is R1 times the part of pg's charge that C1 holds. pg's
  wiring to ground and the off PMOS's gate-to-drain charge (OUT held low) do not follow
  VHV either. That term is not in the equation yet.
- Rise and fall read 1.4 to 3.4 % below the prediction, the PMOS's first-cycle stress
  2.6 to 2.9 % and its positive Vgs 2.1 to 2.8 %. In runs 10 and 11, with C1 of 9 um,
  rise read 0.0 to 3.8 % above it. The sign of rise's error thus moves with the design,
  which is why the search takes each point's calibration from the last run and still
  keeps its margin.

In run 13 the worst points of rise (sf, 85 degC), fall (ss, 85 degC) and duty (ss,
-20 degC) are the ones signoff finds. Swing has no worst point to find in the tool, which
gives 10.00 V at every point, and the extracted swing spans 7 mV. Current varies by
0.2 % over the 15 points in both, and stress is the NMOS's V5 plus overshoot, 5.06 to
5.08 V, so their worst points are a matter of millivolts and microamps. Each cell's drawn
area is within 0.6 % of the area table, and ld_driver's 1137.1 um2 matches it.

## Calibration

design/calibration.tcl, written by `make compare`, holds for each figure the
extracted-over-predicted factor (an offset for the departures) at tt, 27 degC and at each
point of the run. The search multiplies each point's prediction by that point's factor.
The committed file comes from run 13, the sign-off of the sizes it gives back (run Z5),
so the regeneration check in CI finds the committed sizes again. After a change that
moves the sizes, we lay out and sign off again, then `make compare` and `make size`,
until the sizes stop moving.
