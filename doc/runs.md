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

Run 20 gives the extracted netlist's cost over the schematic's for the driver, 19.5 s over
17.3 s, 1.127. The budget for the whole release is in the section on cheaper benches below.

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

### Array enable

These runs are behind array_enable and its rows, array_start and array_first_half, on
ld_logic's schematic (the channel on its schematic, section The array enable, gives what the
datasheet takes from them). The decks are those of commits d9578ca (array_enable) and
e714a83 (array_window), run through `signoff sim signoff/channel.toml BENCH --corner C --at
temp=T --at fus=12e6 --schematic --samples 0 -j 1`, two at a time on the shared machine,
with the bench entries and rows of the commit after e714a83 in the configuration. The step
study ran ngspice alone on the run.sp that signoff wrote, with its step, LTE tolerance,
integration or length changed.

Run E1 is array_window at seven points. At each it bisects EN's offset from CK135's fall
(half-way points) down to 1 ps, to where the sample moves to the next fall, and then runs
codes 0 and 7 in full at offsets about that point and at 5T/16 ahead of the fall. Each point
took 104 to 117 s.

| point | the sample moves on at | clock to en_s, EN 5T/16 ahead | 50 ps ahead of the move | en_h after code 7's edge | en_h before code 0's edge |
|---|---|---|---|---|---|
| tt, 27 degC | +21.3 ps | 0.220 ns | 0.228 ns | 0.55 ns | 9.67 ns |
| ss, -20 degC | +36.6 ps | 0.372 ns | 0.394 ns | 0.17 ns | 9.83 ns |
| ss, 27 degC | +25.7 ps | 0.361 ns | 0.385 ns | 0.22 ns | 9.82 ns |
| ss, 85 degC | +12.4 ps | 0.345 ns | 0.364 ns | 0.27 ns | 9.80 ns |
| ff, -20 degC | +21.9 ps | 0.156 ns | 0.161 ns | 0.38 ns | 9.92 ns |
| ff, 27 degC | +17.5 ps | 0.156 ns | 0.161 ns | 0.40 ns | 9.90 ns |
| ff, 85 degC | +11.8 ps | 0.157 ns | 0.162 ns | 0.43 ns | 9.88 ns |

20 ps ahead of the move the clock to output has grown by 8 to 21 %, and 1 ps ahead by up to
144 % (ss, -20 degC, 0.907 ns). From 1 ps past the move en_s peaks below 2 mV in the half
period after the fall, and the next fall takes EN with the clock to output of the first
column. From these the datasheet states EN's window as 0.1 ns either side of the fall, and
array_enable's episodes 1 and 2 put EN at its two edges.

Runs E2 and E3 are the step study. E2 is an earlier form of array_enable, with the same
measures over 11 periods, at tt and 27 degC. Its first episode's codes 4 to 7 read as below,
and codes 1 to 3 within 20 ps of 0, but for code 3 in E2a at -0.084 ns.

| run | step | trtol | codes 4 to 7 | time |
|---|---|---|---|---|
| E2a | T/50 | 7 | -0.248, -0.243, -0.242, -0.243 ns | 80 s |
| E2b | T/1000 | 7 | -0.120, -0.122, -0.122, -0.124 ns | 247 s |
| E2c | T/50 | 1 | -0.134, -0.135, -0.135, -0.139 ns | 133 s |
| E2d | T/1000 | 1 | -0.138, -0.133, -0.133, -0.136 ns | 295 s |

E3 is the committed deck's first episode, 4 periods long, at ss and -20 degC, where the
simulator is least accurate, and its reference at tt and 27 degC. The Newton iterations give
the cost, since the machine was shared.

| run | point | step | integration, trtol | codes 1 to 3 | codes 4 to 7 | iterations |
|---|---|---|---|---|---|---|
| E3a | ss, -20 degC | T/4000 | trapezoidal, 1 | 0.001, 0.001, 0.002 ns | -0.331, -0.332, -0.332, -0.335 ns | 49371 |
| E3b | ss, -20 degC | T/1000 | Gear, 0.5 | 0.002, 0.005, 0.005 ns | -0.333, -0.337, -0.336, -0.338 ns | 20067 |
| E3c | ss, -20 degC | T/50 | trapezoidal, 1 | 0.018, 0.003, 0.028 ns | -0.312, -0.307, -0.301, -0.302 ns | 7716 |
| E3d | ss, -20 degC | T/50 | trapezoidal, 0.5 | -0.001, -0.003, 0.012 ns | -0.330, -0.326, -0.333, -0.334 ns | 9756 |
| E3e | ss, -20 degC | T/50 | Gear, 1 | -0.001, 0.005, 0.005 ns | -0.323, -0.327, -0.326, -0.331 ns | 10519 |
| E3f | ss, -20 degC | T/50 | Gear, 2 | -0.011, 0.008, 0.010 ns | -0.330, -0.339, -0.347, -0.339 ns | 8170 |
| E3g | tt, 27 degC | T/4000 | trapezoidal, 1 | 0.000, 0.001, 0.002 ns | -0.148, -0.149, -0.149, -0.149 ns | |

At ngspice's default trtol of 7, codes 4 to 7 read 0.11 ns early at tt (E2a), as much as the
row's limit. At trtol 1 they read up to 33 ps late at ss and -20 degC (E3c against E3a), a
third of the limit. At 0.5 (E3d) every code reads within 10 ps of E3a, and E4's first
episode at tt and 27 degC within 11 ps of E3g, so the bench first took trtol 0.5, at 26 %
more iterations than 1. Since the inverses have their own mux4 it takes 1 (run E9 below).

Run E4 is array_enable at the 15 points. Every code starts in its period in all 45 episodes
(code 0's check reads 0 throughout), and every first half is met. Codes 0 to 3 keep
together, and codes 4 to 7 start early everywhere.

| point | codes 1 to 3 | codes 4 to 7 | least first half | array_start | time |
|---|---|---|---|---|---|
| tt, -20 degC | -0.001 to 0.004 ns | -0.166 to -0.156 ns | 98.97 % | missed | 211 s |
| tt, 27 degC | 0.000 to 0.004 ns | -0.149 to -0.139 ns | 99.04 % | missed | 193 s |
| tt, 85 degC | -0.001 to 0.003 ns | -0.130 to -0.127 ns | 99.11 % | missed | 146 s |
| ss, -20 degC | -0.003 to 0.012 ns | -0.338 to -0.326 ns | 97.98 % | missed | 157 s |
| ss, 27 degC | -0.001 to 0.001 ns | -0.306 to -0.293 ns | 98.15 % | missed | 148 s |
| ss, 85 degC | -0.005 to 0.004 ns | -0.272 to -0.263 ns | 98.30 % | missed | 140 s |
| ff, -20 degC | -0.001 to 0.000 ns | -0.083 to -0.082 ns | 99.42 % | met | 163 s |
| ff, 27 degC | 0.001 to 0.002 ns | -0.077 to -0.075 ns | 99.44 % | met | 170 s |
| ff, 85 degC | 0.000 to 0.001 ns | -0.072 to -0.071 ns | 99.47 % | met | 150 s |
| sf, -20 degC | 0.001 to 0.003 ns | -0.214 to -0.211 ns | 98.61 % | missed | 175 s |
| sf, 27 degC | 0.000 to 0.004 ns | -0.190 to -0.184 ns | 98.73 % | missed | 154 s |
| sf, 85 degC | 0.000 to 0.001 ns | -0.163 to -0.157 ns | 98.87 % | missed | 171 s |
| fs, -20 degC | 0.003 to 0.003 ns | -0.105 to -0.103 ns | 99.27 % | missed | 154 s |
| fs, 27 degC | 0.001 to 0.002 ns | -0.099 to -0.091 ns | 99.30 % | met | 145 s |
| fs, 85 degC | 0.003 to 0.004 ns | -0.091 to -0.086 ns | 99.32 % | met | 156 s |

Run E5 is the same at tt, 27 degC and 15 MHz, the stretch rows' frequency. Codes 4 to 7 read
-0.148 to -0.139 ns, first halves from 98.80 %, in 158 s. Run E6 is array_enable at the four
crossings of signoff/crossings.toml. ld_logic has no resistor or capacitor of the kit, so
slow and cold, slow against high R and C and fast against low R and C read exactly as the
locked ss at -20 degC, ss at 85 degC and ff at -20 degC. Fast and hot at the low logic
supply (ff, 1.62 V, 85 degC) reads codes 4 to 7 at -0.118 to -0.112 ns and first halves from
99.17 %, so the start would miss 0.1 ns there too.

Run E7 is the one-core cost. `taskset -c 5` on the same command at tt and 27 degC, with no
other run of ours, took 137.6 s, where the budget (cheaper benches, budget for the whole
release) took 74 s from run A3. The deck runs 10 periods, the least for three episodes that
each let every code drive a whole half, and the tight trtol costs a quarter more than 1. At
137.6 s, 15 points extracted (1.127) come to 2326 s where the budget has 1251 s. On two
cores at 1.01 that adds 9.0 minutes to the 52.6, so CI would take about 61.6 minutes, past
its 60.

Run E8 takes the stages' delays apart, at four points, with ngspice alone on E4's run.sp,
its .control replaced by measures of xdut0's and xdut4's inner nodes in the first episode,
at steps of T/1000 and trtol 0.5. Code 0 starts on CK0's fall and code 4 on its rise.

| point | mux4 falls | mux4 rises | inv_1 falls | mux2 falls, A0 and A1 | or2b falls | code 4 against code 0 |
|---|---|---|---|---|---|---|
| tt, 27 degC | 300 ps | 138 ps | 18 ps | 163 ps, 162 ps | 225 ps, 225 ps | -145 ps |
| ss, -20 degC | 576 ps | 212 ps | 33 ps | 295 ps, 294 ps | 428 ps, 423 ps | -336 ps |
| ff, -20 degC | 194 ps | 97 ps | 13 ps | 104 ps, 107 ps | 148 ps, 149 ps | -81 ps |
| sf, -20 degC | 353 ps | 127 ps | 17 ps | 205 ps, 206 ps | 293 ps, 292 ps | -209 ps |

The mux4's rise is faster than its fall by more than the inverter, and that difference is
the whole of codes 4 to 7's early start.

### The multiplexer of the inverses

ld_logic now takes codes 4 to 7 from a second mux4_1 over the four phases' inverses
(doc/cells.md, ld_logic), so that every code starts on a falling edge of a mux4. Run M1 is
array_enable, its deck at d9578ca, on that schematic at commit e8da831, at the three points
where E4 read worst, through `signoff sim` with the deck as an extra bench, three at a time.

| point | start_err_ns, E4 | start_err_ns, M1 | first_half_pct, M1 |
|---|---|---|---|
| ss, -20 degC | -0.338 to 0.012 ns | -0.015 to 0.017 ns | 97.82 to 97.93 % |
| sf, -20 degC | -0.214 to 0.003 ns | -0.003 to 0.003 ns | 98.49 to 98.61 % |
| ff, -20 degC | -0.083 to 0.000 ns | -0.001 to 0.002 ns | 99.35 to 99.43 % |

Run E9 is the same bench at ss and -20 degC at trtol 1 and at trtol 0.5, the two started
together on the shared machine. Every start read within 23 ps at 1 and within 17 ps at 0.5,
and the runs took 203 s and 245 s. We keep 1, at which the stand-ins of tests/run.sh also
finish (at 0.5 one case ran past 11 minutes).

Run E10 is array_window at ss and -20 degC on the same schematic, through `signoff sim` at
commit af40c30. The sample moves to the next fall when EN rises 37.8 ps after it, as in E1,
and the gates now hold the sample 0.575 ns past code 7's chosen clock, where E1 read
0.17 ns. Code 7's clock rises sooner, since the inverses' mux4 rises fast. The sample
reaches code 0's retime flop 9.80 ns ahead of its clock.

## Cheaper benches

The review at 505c931 measured `.ci/run` on a clean clone with an empty HOME under
`taskset -c 0,1` at 46 min 16 s, exit 0, with 88.5 CPU minutes, and the sign-off's spec
check alone at 2444 s. That is our baseline. We then made each bench cheaper without
dropping a row, point, code, sample or stretch row, and held each against its long form.

### Cost of one run

Runs B1 and B2 time one run of each bench at tt, 27 degC and 12 MHz (powerup has no
frequency), one after another on one core with nothing else running:
`taskset -c 7 signoff sim signoff/channel.toml BENCH --corner tt --at temp=27 --at
fus=12e6 -j 1`, with `--schematic --samples 0` for the channel's benches. Each time is
wall clock and includes signoff's own work for the run. B1 ran at b4a7604, whose benches
are those of 505c931, and B2 at 47a1d7b.

| bench | runs in CI | B1, before | B2, after | what changed |
|---|---|---|---|---|
| drive | 30 | 9.95 s | 4.76 s | pg held at its preset by a switch and moved by `alter` with no reset, the code shifted in within 15 ns, steps of T/50 at trtol 1 with KLU, figures over cycles 1 and 2 |
| phase | 70 | 29.76 s | 19.34 s | as drive, each code's clocks and bits moved by `alter`, figures over cycle 1 |
| burst | 30 | 21.04 s | 15.77 s | 8 cycles before the stop and 2 after the restart, clocks as pulse trains, steps of T/20 at trtol 0.2 |
| powerup | 15 | 19.53 s | 23.45 s | step limit 200 ns where it was 10 ns, and trtol 0.2, which places steps on clk5's spike |
| driver_drive | 15 | 11.08 s | 2.77 s | steps of T/250 where they were T/4000, at trtol 1, and the first round without a reset |
| driver_burst | 15 | 25.53 s | 3.06 s | clocks as pulse trains and trtol 0.2, with the same 12 cycles, stop and 8 cycles |
| driver_powerup | 15 | 15.21 s | 2.74 s | clock as two 8-pulse trains, step limit 200 ns where it was 2 ns, trtol 0.2 |
| phase_cross | 1 (`make check-phase`) | 11.15 s | 7.10 s | as phase |
| driver_plain | 1 (`make check-shooting`) | 35.07 s | 5.65 s | steps of T/250 at trtol 1 |

powerup got dearer. Its deck at 505c931 stepped over the 0.1 ns spike of clk5 at the start
of its fall and read the stress row about 0.09 V low, and the tolerance that finds the
spike costs more than the larger step saves. Summed over the runs that CI makes (the spec
check's, and one more of phase and of driver_drive for the two check targets), these costs
come to 2485 s of one core after and 4170 s before.

The tests outside the sign-off got cheaper too. `tests/run.sh` and the tcltests run JOBS
cases at a time, and `make unit` builds the device tables once for the tcltests,
`make check-generated`'s search, `lissomdrive reference` and `lissomdrive compare`. Under
`taskset -c 0,1` from a clean build, `make unit` with `make check-generated` took 192.4 s
and 199.3 s at b4a7604, and 160.6 s and 161.0 s at c975332 (runs U1 to U4, two of each,
taken in turn).

Run B3 times the same points with the benches of ed75bec under `taskset -c 7`,
one after another, while CI ran on cores 0 and 1 and nothing else. Wall clock:

| bench | runs in CI | B2 | B3 | what changed |
|---|---|---|---|---|
| drive | 30 | 4.76 s | 9.09 s | a period more for the sampled enable, and ld_logic's new cells |
| phase | 70 | 19.34 s | 34.43 s | the same |
| burst | 30 | 15.77 s | 26.84 s | a period more before the stop, and the new cells |
| powerup | 15 | 23.45 s | 64.03 s | the VDD-last order, and the new cells |
| chain | 15 | | 38.24 s | new, steps of 75 ps |
| array_enable | 15 | | 184.11 s | new, eight ld_logic |
| park | 15 | | 12.74 s | new |

ld_logic's sample flop, its three delay gates, the four inverters and the second mux4 add
about 40 % to its transistors, and the logic's edges, not the driver, set most of each
run's steps, so every channel bench got dearer, burst by 1.7 times with only a period more.
Summed over CI's runs these come to about 8100 s of one core, 68 minutes on two cores
before the rest of CI, so `.ci/run` on two cores now runs past the hour on the schematic
alone (the budget below).

### The step study

The phase deck first read code 0's latency 0.2 deg apart from its long form at tt 27 degC,
so we ran one point of the decks at other steps and tolerances. Runs S1 to S11 are our
phase deck at commit f62b63b (the run.sp that signoff wrote for it, ngspice alone, code 0
only for S5 to S10), and S12 to S14 are the deck at 505c931 through `signoff sim`, S12 in
run B1, S13 in run L0 and S14 at T/4000. At 12 MHz a degree is 231 ps.

| run | deck | step | trtol | code 0's latency | codes 4 to 7's errors |
|---|---|---|---|---|---|
| S1 | ours | T/50 | 1 | 12.084 deg | 0.160, 0.152, 0.159, 0.155 deg |
| S2 | ours | T/100 | 1 | 12.091 deg | 0.160, 0.151, 0.156, 0.157 deg |
| S3 | ours | T/200 | 1 | 12.081 deg | 0.150, 0.137, 0.139, 0.140 deg |
| S4 | ours | T/50 | 0.5 | 12.078 deg | 0.109, 0.109, 0.110, 0.119 deg |
| S5 | ours | T/1000 | 1 | 12.067 deg | |
| S6 | ours | T/4000 | 1 | 12.072 deg | |
| S7 | ours | T/4000 | 7 | 12.071 deg | |
| S8 | ours | T/1000 | 7 | 12.283 deg | |
| S9 | ours | T/100 | 7 | 12.375 deg | |
| S10 | ours | T/50 | 7 | 12.547 deg | |
| S11 | ours | T/50 | 1, with KLU | 12.084 deg | 0.160, 0.152, 0.160, 0.155 deg |
| S12 | 505c931 | T/100 | 7 | 12.313 deg | |
| S13 | 505c931 | T/1000 | 7 | 12.273 deg | 0.181, 0.163, 0.168, 0.156 deg |
| S14 | 505c931 | T/4000 | 7 | 12.065 deg | 0.133, 0.132, 0.134, 0.135 deg |

At trtol 7 the latency moves with the step and reaches the settled answer only at T/4000
(S7, S14). At trtol 1 it stays within 0.03 deg of that at every step (S1 to S6). In S5 the
DFT of the exact straight pieces and the trapezoids of the products read 12.067 and
12.066 deg, so the DFT is not the cause. Code 0's latency over cycles 1, 2, 3 and 4 of
one S1 run read 12.084, 12.087, 12.079 and 12.078 deg, and over cycles 1 to 5 of the
505c931 deck at T/100 it was the same to 0.003 deg, so one settled cycle stands for the
others. The same S1 deck with the old timeline (SCLK at 10 ns, EN at 3T/4) read 12.080 deg.
With KLU (S11) the figures moved by 0.004 deg at most, and ngspice alone on one core took
17.4 s where S1 took 20.4 s.

We also tried reading phase from cycle 0, the cycle right after the held preset, and
stopping each converged round at 7T/4, through `signoff sim` on a shared machine. At tt
and 27 degC that phase run took 15.2 s (run S15) against 21.9 s for S1's deck (S16). At ss
-20 degC codes 1 and 3 then read 0.063 and 0.050 deg (S17) against 0.005 and 0.009 deg
from cycle 1 (S18), with pg's drift under 0.5 mV. The first cycle after the park is not
yet the settled one, so we kept cycle 1.

### Long forms

doc/channel.md gives the long forms and the rule. Run L1 is `make longform JOBS=6` at
47a1d7b on 8 cores with nothing else running. It ran the 21 long runs at tt 27 degC,
ss -20 degC and ff 85 degC in 448 s, then the 21 short ones in 38 s. Every figure came
within its tolerance. 198 figures were held, and 6 were printed as notes (burst's
gate-to-drain and C1 peaks). The table gives the largest share of a tolerance that each
bench used.

| bench | figure | point | long | short | difference | tolerance |
|---|---|---|---|---|---|---|
| drive | rise_ns | ff 85 degC | 3.075 ns | 3.140 ns | 0.066 ns | 0.193 ns |
| phase | code 7's phase_err_deg | ss -20 degC | 0.301 deg | 0.389 deg | 0.089 deg | 0.15 deg |
| burst | vgs_pos_peak_v | ff 85 degC | 2.122 V | 1.920 V | -0.202 V | 0.313 V |
| powerup | vgs_peak_v | ff 85 degC | 5.089 V | 5.087 V | -0.002 V | 0.016 V |
| driver_drive | out_rise_delay_ns | ss -20 degC | 3.024 ns | 3.014 ns | -0.010 ns | 0.05 ns |
| driver_burst | vgs_peak_v | ff 85 degC | 5.068 V | 5.065 V | -0.003 V | 0.018 V |
| driver_powerup | vgs_peak_v | ff 85 degC | 5.069 V | 5.065 V | -0.004 V | 0.018 V |

Run L0 came first, at ca9e799. It held the benches of 505c931 against long forms at
T/1000. It failed at 39 figures. 21 were powerup's, whose long runs stopped at
36.079 us. The other 18 show that the 505c931 benches themselves missed the rule at
ss -20 degC, for example drive's duty at 48.04 % against 48.35 % and phase's codes 4 to 7
by 0.18 to 0.32 deg, and missed the stress at ff 85 degC by 0.034 V.

Runs L2 to L20 are powerup's long form at tt and 27 degC, ngspice alone on the run.sp of
L0, each with one change. With steps of T/1001, T/1003, T/1017, T/1024, T/1037 or T/2000,
fixed steps of 80 ps, a first step of 2 ns, Gear integration, itl4 of 100 or 1000 (the
latter with Gear), reltol 1e-4, abstol 1e-11, minbreak 1e-12 or rshunt 1e12 (L2 to L16)
it stopped with "timestep too small" at 36.079 us. With ramps of 2 us instead of 10 us
(L17 and L18), or steps of T/500 (L19, 5.0253 V) and T/250 (L20, 5.0017 V), it ran
through.

The burst and powerup decks were held against finer references too, at 1ffd886, with
ngspice on the run.sp that signoff writes. The references are the new burst deck at fixed
steps of T/10000, the powerup deck of 505c931 at trtol 0.05, the new driver_burst deck at
fixed steps of 2.5 ps and the driver_powerup deck of 505c931 at trtol 0.05. Each row is one
run of a reference, R1 to R13, beside the long form at T/1000 (L0's, and for R4 the same
deck at 15 MHz) and the new deck.

| run | bench | point | long form at T/1000 | finer reference | new deck |
|---|---|---|---|---|---|
| R1 | burst | tt 27 degC | 5.0148 V | 5.0979 V | 5.0967 V |
| R2 | burst | ss -20 degC | 5.0377 V | 5.1007 V | 5.1001 V |
| R3 | burst | ff 85 degC | 5.0424 V | 5.0889 V | 5.0862 V |
| R4 | burst at 15 MHz | tt 27 degC | 5.0238 V | 5.0980 V | 5.0967 V |
| R5 | powerup | tt 27 degC | 5.0145 V | 5.0982 V | 5.0967 V |
| R6 | powerup | ss -20 degC | 5.0352 V | 5.1015 V | 5.1003 V |
| R7 | powerup | ff 85 degC | 5.0399 V | 5.0891 V | 5.0868 V |
| R8 | driver_burst | tt 27 degC | 5.0654 V | 5.0782 V | 5.0746 V |
| R9 | driver_burst | ss -20 degC | 5.0732 V | 5.0820 V | 5.0786 V |
| R10 | driver_burst | ff 85 degC | 5.0633 V | 5.0694 V | 5.0651 V |
| R11 | driver_powerup | tt 27 degC | 5.0552 V | 5.0777 V | 5.0746 V |
| R12 | driver_powerup | ss -20 degC | 5.0341 V | 5.0810 V | 5.0782 V |
| R13 | driver_powerup | ff 85 degC | 5.0480 V | 5.0686 V | 5.0649 V |

Run R14 is the new burst deck at trtol 0.05 instead of 0.2 at tt 27 degC, and read
5.0981 V against R1's 5.0979 V, so a tight tolerance reaches what fixed fine steps do.
That is why the long forms of the stress benches take trtol 0.05.

The stress rows at 505c931 therefore read up to 0.09 V low on the channel and 0.02 V low on
the driver. Every row is still met, with about 0.15 V of margin on the channel where we
had quoted 0.2 V.

Run L3 is `make longform JOBS=2` at af40c30, with the sampled enable, the inverses' own mux4,
drive, phase and burst a period longer, park and powerup's VDD-last order, on a machine
shared with run 28. Every figure came within its tolerance: 225 were held and 6 printed as
notes (burst's gate-to-drain and C1 peaks, as in L1). The largest share of a tolerance was
burst's positive Vgs at ff 85 degC, 0.20 V of 0.31 V, as in L1, and then phase's latency at
ss -20 degC, 0.089 deg of 0.15 deg.

### CI on two cores

| # | run | commit | cores | time |
|---|---|---|---|---|
| 27 | `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, nothing else running, with the tests, the device tables, check-generated, the build, check-shooting, check-phase, the whole `signoff run`, reference and compare | 47a1d7b | 2 | 24 min 17 s |
| 30 | `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, beside run 31 on the other six cores for its first 25 minutes | e7d568f | 2 | 65 min 17 s |
| 31 | `.ci/run` on a clean clone with an empty HOME under `taskset -c 2-7`, beside run 30 | e7d568f | 6 | 24 min 41 s |
| I1 | `.ci/run` on a clean clone with tcllib removed (`apt-get remove tcllib`) and `make` stubbed out, an empty HOME | 47a1d7b | 8 | 3.4 s |

Run 27 exited 0 with 47.1 CPU minutes, against 46 min 16 s and 88.5 CPU minutes for the
baseline. Its spec check took 1239 s, against 2444 s. The one-core costs of B2 over the
spec check's 190 runs sum to 2450 s, so on two cores each run took 1.01 times its cost at
tt and 27 degC. The rest of CI, the tests, the tables, the search and the checks, took
about 3.6 minutes.

Run 28 is the whole `signoff run signoff/channel.toml -j 5` at af40c30, on a machine shared
with run L3 and other workers: 39 min 31 s, SIGNOFF OPEN, with every row met on the
schematic at every point and every failing item on signoff/pending. doc/channel.md takes
its figures from it.

In run I1 the probe found no json package, `.ci/run` installed tcllib 2.0+dfsg-4 with
apt-get, probed again, ran the stubbed `make test` and exited 0. Afterwards every package
it probes loaded in tclsh. tests/ci_run.sh covers the other probes on stand-ins in
`make unit`.

### Budget for the whole release

The release adds to run 27 the extracted channel, the five faults of the specification and
two entries of our own, and the benches of this step: park, chain, array_enable, powerup's
VDD-last order, and a period more in drive, phase and phase_cross for the sampled enable.
We take each bench's cost from B2 or from its own runs, and extraction's factor from run
20, 19.5 s over 17.3 s, 1.127. Run 27 gives the factor for two cores, 1.01 times the
one-core cost.

| part | runs | one core |
|---|---|---|
| run 27 as it stands, on two cores | | 24.3 min on two cores |
| extraction of the channel, 0.127 of drive, phase, burst, powerup and phase_cross in run 27 (2348 s) | 147 | 298 s |
| a period more in drive and phase, 4/15 of B2's 4.76 s and 19.34 s a run, extracted | 100 | 454 s |
| four faults on drive, each at 15 points, a faulted run taken as 1.5 times 4.76 s since it shoots in 3 or 4 rounds where a healthy one takes 2 (F6, F7), extracted | 60 | 483 s |
| one fault on burst at 15 points, 15.77 s extracted | 15 | 267 s |
| mux2_swapped on drive's latency row at 15 points, extracted | 15 | 80 s |
| park at 15 points, 7.9 s alone (run Q11) and extracted | 15 | 134 s |
| no_park on the park bench at 15 points | 15 | 134 s |
| powerup's VDD-last order, 12.8 s more a run (run Q11), extracted | 15 | 217 s |
| chain at 15 points in steps of 75 ps, about 33 s a run (runs K23 and K24), extracted | 15 | 558 s |
| array_enable at 15 points, 137.6 s a run at trtol 0.5 (run E7) and 1.2 times less at 1 (run E9), extracted | 15 | 1940 s |
| seven rebuilds, one for each fault entry, taken as 30 s with ld_logic drawn, where netlists and layouts from source take 2.3 s and the four cells' drc, lvs and pex 14 s | | 210 s |
| drc, lvs, pex and lef of ld_logic and ld_channel | | 30 s |
| additions, on two cores at 1.01 | | 4805 s, 40.4 min |
| total on two cores | | 64.7 min |

Runs A2 and A3, from which the last step's budget took the chain's and array_enable's
costs, are ngspice alone on one core at tt and 27 degC, on ld_logic's schematic from run
27's netlist, with KLU. In A2, 20 runs of two chained ld_logic for 200 ns took 55.6 s, and
in A3, 5 runs of eight ld_logic for 300 ns took 92.7 s.

The budget does not hold: it is 4.7 minutes over the hour on these costs, and array_enable
alone takes 16 minutes of it. Run B3 puts it further over, since every channel bench now
costs 1.7 to 1.9 times its B2 figure: CI's spec check alone comes to about 68 minutes on
two cores. Run 30 measured the whole `.ci/run` on two cores at 65 min 17 s, exit 0, which
is past the hour. It took 125 CPU minutes of user time, and its spec check took 3582 s. The
chain's steps of 75 ps already halved its share. The mends we see are array_enable with two
episodes, at EN's two window edges, in place of three (about a third of its cost), and the
phase bench's extra period, which a code-dependent EN time could halve. The earlier
estimate of 194 CPU minutes summed run times taken while eight runs shared the machine (run
21), about twice what `/usr/bin/time` gave for CI at 505c931, and this budget replaces it.

### Chain

The chain bench sweeps the lateness of the second channel's SCLK from 0 to 1 ns in steps
of 25 ps in one transient, and the transient ends at the first skew that does not load
(doc/channel.md, chain). Runs K1 to K15 are `signoff sim signoff/channel.toml chain
--corner C --at temp=T --schematic --samples 0 -j 1` at commit bba99e7, two at a time on a
machine shared with other workers. The row takes no frequency, since the bench runs none
of the channel's clocks, and signoff refuses a fus that a deck does not use, so these runs
leave out `--at fus=12e6`. Times are wall clock from `/usr/bin/time`, and each run's user
time was within 0.8 s of it.

| run | point | skew_max_ns | first skew read wrong | skews run | time |
|---|---|---|---|---|---|
| K1 | tt, -20 degC | 0.600 ns | 0.625 ns | 26 | 69.2 s |
| K2 | tt, 27 degC | 0.650 ns | 0.675 ns | 28 | 65.9 s |
| K3 | tt, 85 degC | 0.650 ns | 0.675 ns | 28 | 64.6 s |
| K4 | ss, -20 degC | 0.725 ns | 0.750 ns | 31 | 74.1 s |
| K5 | ss, 27 degC | 0.750 ns | 0.775 ns | 32 | 77.6 s |
| K6 | ss, 85 degC | 0.775 ns | 0.800 ns | 33 | 78.0 s |
| K7 | ff, -20 degC | 0.400 ns | 0.425 ns | 18 | 55.0 s |
| K8 | ff, 27 degC | 0.425 ns | 0.450 ns | 19 | 53.6 s |
| K9 | ff, 85 degC | 0.450 ns | 0.475 ns | 20 | 52.3 s |
| K10 | sf, -20 degC | 0.650 ns | 0.675 ns | 28 | 84.2 s |
| K11 | sf, 27 degC | 0.650 ns | 0.675 ns | 28 | 80.2 s |
| K12 | sf, 85 degC | 0.650 ns | 0.675 ns | 28 | 74.4 s |
| K13 | fs, -20 degC | 0.625 ns | 0.650 ns | 27 | 75.9 s |
| K14 | fs, 27 degC | 0.625 ns | 0.650 ns | 27 | 71.5 s |
| K15 | fs, 85 degC | 0.650 ns | 0.675 ns | 28 | 72.8 s |

The 15 runs sum to 1049 s, about 2.4 to 3.0 s for each skew a run reaches. At the first
skew that failed, every point read xdut2's code 5 as 7 and xdut1's 2 right.

| run | what | skew_max_ns | time |
|---|---|---|---|
| K16 | `signoff sim signoff/crossings.toml chain --corner ss_cold --schematic --samples 0 -j 1`, slow and cold (the locked ss point at -20 degC) | 0.725 ns, as K4 | 74.0 s |
| K17 | the same at ff_hot_low_vdd, fast and hot at the low logic supply | 0.650 ns | 60.3 s |
| K18 | ff, -20 degC, as K7, on a copy of the project in the run folder whose xhold_sdo is the buf_1 that SDO had before cb04f91 | 0.200 ns, 0.225 ns read 5 as 7 | 27.8 s |
| K19 | K7's run.sp with ngspice alone, the sweep from 0.38 ns in steps of 5 ps, time steps of at most 10 ps and trtol 1 | 0.420 ns loads, 0.425 ns does not | 139.2 s |
| K20 | the same at the bench's time steps (at most 0.5 ns, the default trtol) | 0.425 ns loads, 0.430 ns does not | 37.8 s |
| K21 | K2's run.sp with ngspice alone, beside K22 | 0.650 ns | 76.0 s |
| K22 | the same without KLU | 0.650 ns | 96.0 s |
| K23 | chain with steps of 75 ps, 15 skews to 1.05 ns, at ff, -20 degC, commit after af40c30, beside K24 and CI run 29 | 0.375 ns | 27.5 s |
| K24 | the same at ss, 85 degC | 0.750 ns | 39.0 s |

The hold gate doubles the skew that the chain holds at the weakest point, from 0.200 ns
(K18) to 0.400 ns (K7). K19 and K20 place the boundary at ff and -20 degC within 5 ps of
each other, so the bench's time steps are fine enough for steps of 25 ps, and K7's
0.400 ns is the last step below that boundary. KLU took a fifth less time (K21, K22). With
steps of 75 ps the sweep still holds chain_skew's 0.375 ns and stops at the first step
past the boundary, at about half the cost a run (K23 and K24 against K7 and K6).

The first form of the deck loaded the swapped codes with six edges at no skew before each
skew's load and ran the whole sweep, and took 161.7 s at ff and -20 degC for the same
0.400 ns. One swapping edge and the stop at the first failure brought that to 55.0 s (K7).
The chain costs 1049 s of one core on the schematic at the 15 points, about three times
the 335 s that the budget above first took for it. Were CI to need the time, steps of
100 ps up to the allowed skew and 25 ps above it would save about a third.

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

We ran them again with the cheaper benches: X11 to X14 at f62b63b (drive and phase, before
KLU), and X15 to X30 at 1ffd886 (burst, powerup, driver_burst and driver_powerup at the
four crossings of signoff/crossings.toml, on ld_channel's schematic and the extracted
ld_driver).

| run | bench | crossing | figures | rows |
|---|---|---|---|---|
| X11 | drive | slow and cold | swing 10.04 V, rise 3.43 ns, fall 3.28 ns, duty 48.32 %, 122.8 uA | met |
| X12 | drive | fast and hot at the low logic supply | swing 10.03 V, rise 3.09 ns, fall 3.70 ns, duty 49.39 %, 122.9 uA | met |
| X13 | phase | slow and cold | errors 0.00 to 0.39 deg, duty 48.32 to 49.18 %, latency 14.61 deg | met |
| X14 | phase | fast and hot at the low logic supply | errors -0.01 to 0.13 deg, duty 49.38 to 49.77 %, latency 12.37 deg | met |
| X15 to X18 | burst | each of the four | stress 5.086 to 5.100 V, PMOS 4.04 to 4.24 V | met |
| X19 to X22 | powerup | each of the four | stress 5.087 to 5.100 V, ramps 0.42 to 0.54 V | met |
| X23 to X26 | driver_burst | each of the four | stress 5.067 to 5.079 V | met |
| X27 to X30 | driver_powerup | each of the four | stress 5.067 to 5.078 V | met |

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

| F6 | R1 on V5 | drive, at f62b63b | swing 2.43 V, rise and fall 41.67 ns, duty 100 %, 2067 uA, shooting converged in its fourth round |
| F7 | C1 cut to a quarter | drive, at f62b63b | swing 7.90 V, rise and fall 41.67 ns, duty 45.77 %, 96.4 uA, third round |
| F8 | R1 on V5 | phase, at f62b63b | duty 100 % for every code, phase errors -0.01 to 0.32 deg, code 0 in its fourth round |
| F9 | C1 cut to a quarter | phase, at f62b63b | duty 45.75 to 46.39 %, phase errors -0.01 to 0.20 deg |

Every figure is finite, and each fault fails its rows. F6 to F9 repeat F1 to F5 with the
cheaper benches, whose shooting holds pg at the preset and moves it by the secant. F1 first ran with the plan's 4
rounds and was void (6.6 mV of drift after the fourth), so drive and phase now allow 6.
F3 and F5 ran the phase bench at steps of T/250 and F4 and F5 with 4 rounds, before those
two changes.


## Park and VDD last

These runs hold the park bench and powerup's third order, VDD last, on ld_channel's
schematic, at 3bf4ab9 (powerup's deck has only its comments changed since). Each ran with
`signoff sim` and `--schematic --samples 0 -j 1`, two at a time, beside other workers'
runs on the same machine. The names in brackets are the runs' folders, which are not kept
in the repository.

| run | what | points | figures |
|---|---|---|---|
| Q1 | powerup with part C as V5, VHV, then VDD up (explore/powerup_tt_27) | tt 27 degC | part C's PMOS 1.97 V with all rails near 0 V, gate to drain 10.00 V, no step at VDD's rise |
| Q2 | powerup with part C as VHV, V5, then VDD up, the bench's order (explore/powerup_vhvfirst_tt_27) | tt 27 degC | part C's PMOS 2.84 V, gate to drain 12.84 V |
| Q3 | park (park_C_T) | the 15 | every row met: clk5 4.998 to 4.999 V, OUT 0.5 to 0.9 mV, stress 5.000 V (the NMOS), PMOS 3.90 to 4.10 V, gate to drain 13.58 to 13.84 V |
| Q4 | powerup (powerup_C_T) | the 15 | stress_powerup met, 5.082 to 5.108 V (fs, -20 degC, NMOS); ramps 0.40 to 0.63 V; VDD last steps at 11 points, PMOS up to 3.86 V and gate to drain up to 13.84 V (ff, -20 degC) |
| Q5 | powerup with V5 before VHV in part C (powerup_v5_first_C_T) | the 15 | stress as Q4; VDD last steps at 9 points, gate to drain up to 14.08 V (ff, -20 degC) |
| Q6 | powerup's deck at 482e280 (powerup_main_tt_27) | tt 27 degC | for the cost |
| Q7 | drive (drive_C_T) | the 15 | gate to drain 11.95 to 12.05 V, positive Vgs up to 2.27 V |
| Q8 | park and powerup at the four crossings of signoff/crossings.toml (cross_BENCH_CORNER) | 4 each | every row met; park's gate to drain up to 13.86 V (ss_rc_high); VDD last steps at three of the four, gate to drain up to 13.59 V (ss_cold) |
| Q9 | `BENCHES="powerup park" bash scripts/longform.sh long` and `short` (longform/) | tt 27, ss -20, ff 85 degC | every figure within its tolerance |
| Q10 | `bash tests/run.sh 2`, and `bash tests/longform.sh` | | 81 passed with 4 known misses, and 35 passed |
| Q11 | powerup and powerup's deck at 482e280 started together, then park and burst (cost_BENCH_tt_27) | tt 27 degC | for the cost |
| Q12 | `signoff run signoff/channel.toml --only spec -j 2` at b0ebbbb (spec_run) | all rows | SIGNOFF PARTIAL, the spec check open only on pending rows; every row, park's too, met on the schematic; 205 runs in 1965 s, 3874 s of CPU beside other workers' runs |

Q1 and Q2 chose the order of part C. Q3 to Q5 give the per-point figures in the channel's
document (the park and VDD last). In Q1 the latch of ld_ls5 turned clk5 low as V5 passed
2.8 V, with VHV still at 0 V, and high again as VHV passed 5 V, so VDD's rise moved nothing.
In Q2 clk5 stayed low until VDD came up and then rose in 80 ns, and pg stepped by 2.84 V.
Q5 showed that neither order holds the worst at every point, as the channel's document
says.

### Cost

The one-core cost of a run is /usr/bin/time's user time. Beside the other workers' runs it
varies with their load, so we took the cost against known decks started at the same time
(Q11). There powerup took 42.34 s against 27.42 s for the deck at 482e280, 1.54 times, and
park took 10.68 s against burst's 21.19 s. From B2's 23.45 s and 15.77 s alone, powerup now
costs about 36.2 s alone and park about 7.9 s. Over the 15 points, Q3 took 9.9 to 19.3 s a
park run and Q4 38.5 to 48.5 s a powerup run, under the load of that hour.

The budget for the whole release had taken park at 12 s a run, extracted. At 7.9 s times
1.127, 8.9 s, its entry and no_park's each come to 134 s where they were 203 s. powerup's
third order adds 12.8 s to each of its 15 runs, 217 s with extraction's factor. The budget's
table now holds these costs, and the release comes to 53.2 minutes on two cores, 0.6 more
than before.

### Long forms

park's long form takes steps of T/1000 at trtol 0.05 and holds the clocks stopped for
10 tau_max, so it also shows that 5 tau_max brings pg close enough to VHV. powerup's long
form is its deck at b4a7604 with trtol 0.05, as before, with part C added. Run Q9 took
86.5 to 95.2 s a long powerup run and 107.6 to 111.4 s a long park run. The table gives the
largest share of a tolerance that each bench used.

| bench | figure | point | long | short | difference | tolerance |
|---|---|---|---|---|---|---|
| powerup | vgs_peak_v | ff 85 degC | 5.0884 V | 5.0868 V | -0.0016 V | 0.0162 V |
| powerup | vgd_vdd_last_v | ff 85 degC | 12.0597 V | 12.0635 V | 0.0039 V | 0.05 V |
| park | vgd_peak_v | ff 85 degC | 13.8483 V | 13.8417 V | -0.0066 V | 0.05 V |
| park | vgs_pmos_peak_v | ff 85 degC | 4.1044 V | 4.0982 V | -0.0062 V | 0.1146 V |

powerup's long form ran through at all three points, since its VHV ramps keep their own
steps at trtol 0.05 (the long forms above). The comparison's fixtures for powerup and park
now come from Q9, and those of the other benches from L0 as before.
