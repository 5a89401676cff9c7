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

Each time includes signoff's own work for that run (copying the extracted netlist and the
models header); runs 1-3 are one point each of the 15 that each row runs.
Run 9 stands in for a 2-core machine: the processes had two of this machine's cores, but
the memory and disk of the whole machine. Its sign-off spec check took 730 s, against 216 s
in run 8 and 270 s for the whole of run 6, so the driver's benches are slower on two real
cores than `-j 2` on eight suggested. The channel's budget should be planned from run 9.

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
