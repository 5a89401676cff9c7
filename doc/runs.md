# lissomdrive: run times

Measured on this machine (8 cores, `nproc`), wall-clock seconds from `/usr/bin/time`.
The plan's budget (architecture section 4): a drive run under 15 s on one core for the
extracted channel; the whole `signoff run` inside CI's 60 minutes on 2 cores.

| # | run | commit | cores | time |
|---|---|---|---|---|
| 1 | `signoff sim signoff/channel.toml driver_drive --corner tt --at temp=27 --at fus=12e6 -j 1`, extracted ld_driver, one run (shooting converged in 2 rounds) | e08fae4 | 1 | 11.9 s |
| 2 | the same for driver_burst (36 cycles and a stop of 11 cycles) | e08fae4 | 1 | 25.0 s |
| 3 | the same for driver_powerup (about 95 us, two 8-cycle bursts) | e08fae4 | 1 | 16.7 s |
| 4 | the same for driver_plain (40 cycles; `make check-shooting` only) | e08fae4 | 1 | 36.1 s |
| 5 | whole `signoff run signoff/channel.toml` (drc, lvs, pex, lef of 4 cells; 45 bench runs) | 18585d1 | 8 | 91 s |
| 6 | the same with `-j 2` | 18585d1 | 2 | 270 s |
| 7 | `.ci/run` on a clean clone with an empty HOME (run E of doc/driver.md): tests, build, check-shooting, whole signoff run | e08fae4 | 8 | 150 s |
| 8 | `.ci/run` on a clean clone with an empty HOME: as run 7, plus the tool's tcltests (building the tt at 27 degC table), `lissomdrive reference` and `lissomdrive compare --strict` (building the other 14 tables) | 9dad889 | 8 | 6 min 45 s |
| 9 | the same under `taskset -c 0,1`, where `nproc` gives 2 and make's JOBS follows it | 6ab1253 | 2 | 16 min 28 s |
| 10 | `make signoff` with the first sizes of the search (run Z1): PMOS 4 x 9.5 um, C1 9 um | 08e0a5a | 8 | spec check 233 s |
| 11 | the same with the sizes of run Z2 (PMOS 4 x 10 um) | d06f9b1 | 8 | spec check 218 s |
| 12 | the same with the sizes of run Z3 (PMOS 3 x 10 um, C1 10.5 um) | 47cb6ef | 8 | spec check 206 s |
| 13 | the same with the sizes of run Z4 (C1 10 um, R1 6 x 26 um), the sizes of design/sizes.tcl | 957707c | 8 | spec check 217 s |
| 14 | `.ci/run` on a clean clone with an empty HOME: as run 8, plus `make check-generated` (the search again, the schematics, the planted patch) and size's cases in cli.test | 5019753 | 8 | 7 min 23 s |
| 15 | the same under `taskset -c 0,1` | 9affed2 | 2 | 18 min 17 s |

Each time includes signoff's own work for that run (copying the extracted netlist and the
models header); runs 1-3 are one point each of the 15 that each row runs.
Run 9 stands in for a 2-core machine: the processes had two of this machine's cores, but
the memory and disk of the whole machine. Its sign-off spec check took 730 s, against 216 s
in run 8 and 270 s for the whole of run 6, so the driver's benches are slower on two real
cores than `-j 2` on eight suggested. The channel's budget should be planned from run 9.

## The channel on its schematic

These runs time one point of each channel bench with nothing else running, on
ld_channel's schematic (`signoff sim signoff/channel.toml BENCH --corner tt --at temp=27
--at fus=12e6 --schematic --samples 0`), at the commit that adds the benches.

| # | run | cores | time |
|---|---|---|---|
| 16 | drive, code 0 (shooting in 3 rounds, the first two stopped after 3 cycles) | 1 | 14.3 s |
| 17 | phase, 8 codes (code 0 in 3 rounds, each other code in 1), time steps of T/100 | 1 | 45.2 s |
| 18 | burst (49 cycles with the stop) | 1 | 33.7 s |
| 19 | powerup (about 95 us, two bursts) | 1 | 30.7 s |
| 20 | driver_drive on ld_driver's schematic, then extracted | 1 | 17.3 s, 19.5 s |
| 21 | whole `signoff run signoff/channel.toml`, the channel on its schematic (below) | 8 | 20 min 16 s |
| 22 | `.ci/run` on a clean clone with an empty HOME, at commit 30c4e17: as run 14, plus the channel's tests, `make check-phase` and the channel's benches in the sign-off | 8 | 26 min 32 s |

The phase bench first took time steps of T/250, 63.4 s at the same point. In run 26 we ran
its deck at one point (tt, 27 degC, before the logic had its delay gates) with steps of
T/100, T/250, T/500 and T/1000. Against T/1000, T/100 read each code's error within 0.13 deg and
duty within 0.14 points, T/250 within 0.13 deg and 0.09 points, and T/500 within 0.21 deg
and 0.11 points. The spread does not shrink with the step, so it is the simulator's
accuracy, a twentieth of the phase row's 4 deg or less, and we took T/100.

Three short runs with ngspice alone checked the shift register's hold (doc/cells.md,
ld_logic).

| # | run | what it gave |
|---|---|---|
| 23 | phase's deck at sf, -20 degC, 12 MHz, steps of T/250, before ld_logic had its delay gates (codes 0 and 1) | code 1 loaded as code 3 |
| 24 | the same with steps of T/2000 | code 1 loaded as code 1 |
| 25 | a deck of dlygate4sd3_1 alone driving one edfxtp_1, tt, 27 degC, input edges of 100 ps | delay 0.38 ns rising, 0.40 ns falling |

Run 20 gives the extracted netlist's cost over the schematic's for the driver, 1.12. We
take 1.2 for the whole channel, whose logic has more wired nodes, and 1.15 more for the
corners, where codes 4 to 7 often take a second round.

### The whole sign-off once the channel is extracted

| part | runs | estimate (CPU) |
|---|---|---|
| drive, 15 points at 12 MHz and 15 at 15 MHz | 30 | 10 min |
| phase, 15 + 15 points and 40 mismatch samples | 70 | 73 min |
| burst, 15 + 15 points | 30 | 23 min |
| powerup, 15 points | 15 | 11 min |
| driver_drive, driver_burst, driver_powerup (run 13's spec check, 217 s on 8 cores) | 45 | 25 min |
| five faults, each a rebuild and its row at 15 points (four on drive, one on burst) | 75 | 47 min |
| drc, lvs, pex and lef of the cells, ld_logic and ld_channel included | | 5 min |
| total | | 194 min |

That is about 97 minutes on 2 cores. On 8 it is 29 minutes with run 9's loss to shared
memory, or 35 minutes with run 21's, where each run took 1.45 times its time alone. It
passes 45 minutes on 2 cores, and the phase bench is 38 % of it. We would shorten
phase first, in two ways. Its figures can come from cycles 1 to 4 instead of 2 to 5, since
the shooting's test already holds cycle 1 within 5 mV of cycle 2, and the code can be
shifted in within 15 ns with EN rising at T/4, so that a converged round takes 5.75 T
instead of 7.25 T, 21 % less. The driver's own rows (driver_*) would go once the channel's
rows hold on the extracted channel, since the same limits then hold the whole channel,
which saves another 25 minutes. Even so the run stays near 77 minutes on 2 cores, so the
budget of architecture section 4 will need either more cores in CI or the faults run at
each row's worst point only. We have not made either change yet. CI of this step on the
schematic, run 22, already used 172 CPU minutes, so on 2 cores it would take about 86
minutes, and the same cuts apply to it.

Run 21 is the whole `signoff run signoff/channel.toml` of this step, on ld_channel's
schematic, with a test worker's ngspice runs beside it: 20 min 16 s on 8 cores, 141 CPU
minutes, SIGNOFF OPEN. With eight runs at once, each channel run took about 1.45 times its
time alone (phase 64.7 s on average at the 12 MHz points, against run 17's 45.2 s).

| bench | runs | sum of run times |
|---|---|---|
| drive | 15 + 15 at 15 MHz | 9.8 min |
| phase | 15 + 15 at 15 MHz + 40 samples | 80.7 min |
| burst | 15 + 15 at 15 MHz | 28.7 min |
| powerup | 15 | 13.6 min |
| driver_drive, driver_burst, driver_powerup | 45 | 27.9 min |

## The sizing tool

These runs are named in doc/sizing.md. Each is `bin/lissomdrive` at commit c063b35, whose
tool code the later commits of this step change only in compare's wording; wall-clock
times from `/usr/bin/time` with nothing else running.

| run | command | cores | time | what it gave |
|---|---|---|---|---|
| D1 | `devices -j 8` into an empty tables folder (15 points, 60 ngspice runs) | 8 | 35.6 s | the device tables |
| D2 | the same with `-j 2` | 2 | 73.4 s | |
| R1 | `reference`, tt at 27 degC's table already built | 1 | 0.3 s | 497.4 kHz by the equation, 495.4 kHz by AC |
| R2 | R1's deck (build/reference/reference.sp) with `R1 vhv out 800k` in place of the kit resistor, `ngspice -b`, at commit b31bd24 | 1 | under 1 s | 497.4 kHz, passband gain 1.000 (0.996 with the kit resistor) |
| P1 | `predict`, tables built | 1 | 8.0 s | the driver rows at 15 points |
| P2 | `predict --fault c1_quarter` | 1 | 8.5 s | |
| P3 | `predict --fault pmos_half_width` | 1 | 7.7 s | |
| P4 | `predict --fault r1_to_5v` at commit 67de774, where the first edge starts from OUT's settled low level; OUT's levels take many damped rounds at each point | 1 | 76.6 s | stress 9.03 V (78.1 s and 9.11 V at c063b35) |
| T1 | `tclsh tests/tcl/all.tcl`, tables built (118 tcltests; predict.test builds tt at 27 degC three times) | 8 | 50.0 s | |
| C1 | `compare` of run 8's report (commit 9dad889), tables built | 1 | 9.5 s | the generated part of doc/sizing.md, design/calibration.tcl |

Runs of the search and the area table. Times are wall-clock with nothing else running,
unless the row says otherwise.

| run | command | commit | cores | time | what it gave |
|---|---|---|---|---|---|
| A1 | `make area` (210 Magic processes) | 67990e5 with the area table's scripts | 8 | 16.2 s | design/area.tcl (47.6 s with JOBS=2) |
| S1 | the three written schematics and the drawn ones netlisted by scripts/netlist.sh, first cut's sizes | 67990e5 with lissomdrive/schematic.tcl | 1 | | the same netlists apart from comment lines |
| Z1 | `lissomdrive size -j 8`, calibration of run 8 (tt only) | the tool of 08e0a5a | 8 | 82.5 s | 147 candidates, 409 point predictions; the sizes of run 10 |
| Z2 | the same, calibration of run 10 | d06f9b1 | 8 | 91.3 s | the sizes of run 11 |
| Z3 | the same, each point's calibration of run 11 | 47cb6ef | 8 | 172.9 s | 398 candidates, 1567 point predictions; the sizes of run 12 |
| Z4 | the same, calibration of run 12 | 47cb6ef | 8 | not timed | 172 candidates; the sizes of run 13 |
| Z5 | `lissomdrive size -j 8 --sweep`, calibration of run 13 | 5c8bb9f | 8 | 66.2 s | the sizes of run 13 again, and C1 against the figures |
| Z6 | `lissomdrive size -j 8 --fus 15e6`, calibration of run 13 | 5c8bb9f | 8 | 74.2 s | the 15 MHz design |
| Z7 | `lissomdrive size -j 8 --fus 1e6` | the same | 8 | 148.7 s | the 1 MHz design |
| Z8 | `lissomdrive size -j 8 --cload 5p` | the same | 8 | 14.0 s | exit 1, driver_rise cannot be held |
| P5 | `lissomdrive predict --fault c1_quarter`, design/sizes.tcl, three P runs at once | the same | 1 | 13.0 s | |
| P6 | `lissomdrive predict --fault pmos_half_width` | the same | 1 | 6.6 s | |
| P7 | `lissomdrive predict --fault r1_to_5v` | the same | 1 | 39.7 s | |
| G1 | `make check-generated JOBS=8` | 5c8bb9f | 8 | 63.2 s | the four files as the tool writes them; the planted patch fails |

## Crossings

Before the driver's corners count as closed, we ran its shortest benches once at the
crossings that the locked corners leave out (signoff/crossings.toml), on the extracted
ld_driver of run 13, at 12 MHz, one point each with `signoff sim`. Slow and cold is the
locked ss point at -20 degC already, and is run again here for the row.

| run | bench | crossing | process, vdd, temp, R and C | figures | rows |
|---|---|---|---|---|---|
| X1 | driver_drive | slow and cold | ss, 1.62 V, -20 degC, low | swing 10.03 V, rise 3.89 ns, fall 3.20 ns, duty 48.71 %, 123.9 uA, k 0.742 | met, inside every margin |
| X2 | driver_drive | fast and hot at the low logic supply | ff, 1.62 V, 85 degC, high | swing 10.04 V, rise 3.26 ns, fall 3.62 ns, duty 49.42 %, 124.1 uA, k 0.777 | met, inside every margin |
| X3 | driver_drive | slow devices against high R and C | ss, 1.62 V, 85 degC, high | swing 10.04 V, rise 3.98 ns, fall 3.93 ns, duty 48.98 %, 124.0 uA, k 0.791 | met, inside every margin |
| X4 | driver_drive | fast devices against low R and C | ff, 1.98 V, -20 degC, low | swing 10.04 V, rise 3.20 ns, fall 2.97 ns, duty 49.50 %, 123.9 uA, k 0.721 | met, inside every margin |
| X5 | driver_burst | fast devices against low R and C | as X4 | stress 5.068 V (NMOS), PMOS 3.88 V, positive Vgs 2.16 V, gate to drain 11.86 V, C1 8.31 V | met |
| X6 | driver_burst | slow devices against high R and C | as X3 | stress 5.068 V (NMOS), PMOS 4.09 V, positive Vgs 2.02 V, gate to drain 11.79 V, C1 7.96 V | met |

No crossing broke a bench or missed a row, so no case was added to the rows.

For the channel we ran drive and phase at the two crossings that the developers' guide
names, on ld_channel's schematic, at 12 MHz, with the benches of this step. Phase errors
and duties are given over the 8 codes.

| run | bench | crossing | process, vdd, temp, R and C | figures | rows |
|---|---|---|---|---|---|
| X7 | drive | slow and cold | ss, 1.62 V, -20 degC, low | swing 10.01 V, rise 3.35 ns, fall 3.27 ns, duty 48.04 %, 122.7 uA | met |
| X8 | phase | slow and cold | as X7 | errors -0.02 to 0.13 deg, duty 48.10 to 49.27 %, latency 15.30 deg | met |
| X9 | drive | fast and hot at the low logic supply | ff, 1.62 V, 85 degC, high | swing 10.01 V, rise 3.04 ns, fall 3.67 ns, duty 49.45 %, 122.9 uA | met |
| X10 | phase | fast and hot at the low logic supply | as X9 | errors -0.07 to 0.03 deg, duty 49.20 to 49.77 %, latency 12.53 deg | met |

None broke a bench or missed a row. An earlier phase run of the locked sf point at -20 degC
did break: the logic then had no delay gates, and with steps of 333 ps xreg1 took b0's new
value on the same SCLK edge, so code 1 was loaded as code 3 and its shooting ran away. We
mended the logic (doc/cells.md, ld_logic) rather than the bench, and that point is one of
the 15 that the phase row runs, so no row was added.

## Planted faults on the schematic

DR-2 asks that no measure void a run under a planted fault. The faults are not signoff
entries yet, so we changed one line of a copy of build/ld_channel.spice with sed (xrc's
VHV to V5, or C1's W and L to 5) outside the project, and ran each bench once on it at ss,
-20 degC and 12 MHz.

| run | fault | bench | figures |
|---|---|---|---|
| F1 | R1 on V5 | drive | swing 2.40 V, rise and fall 41.67 ns (the half period), duty 100 %, 2092 uA, shooting converged in its fifth round |
| F2 | R1 on V5 | burst | stress 9.02 V (PMOS) |
| F3 | R1 on V5 | phase | duty 100 % for every code, phase errors -0.26 to 0 deg |
| F4 | C1 cut to a quarter (5 x 5 um) | drive | swing 7.94 V, rise and fall 41.67 ns, duty 45.45 %, 97.0 uA |
| F5 | C1 cut to a quarter | phase | duty 45.45 to 46.42 %, phase errors -0.52 to 0.01 deg |

Every figure is finite, and each fault fails its rows. F1 first ran with the plan's 4
rounds and was void (6.6 mV of drift after the fourth), so drive and phase now allow 6.
F3 and F5 ran the phase bench at steps of T/250 and F4 and F5 with 4 rounds, before those
two changes.

