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

Each time includes signoff's own work for that run (copying the extracted netlist and the
models header); runs 1-3 are one point each of the 15 that each row runs.
Not measured: `.ci/run` on a 2-core machine; by runs 6 and 7 it should take about 6
minutes there.
