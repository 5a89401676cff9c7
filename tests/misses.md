# Known misses

Test cases that fail and stay in, and weaknesses found by probes or by reasoning. A case
named in the table is run by tests/run.sh and reported as a miss; it does not fail CI.

| case | what it shows | why it is not mended yet |
|---|---|---|

Weaknesses found by reasoning, with no failing case written yet:

| weakness | what could go wrong | what would mend it |
|---|---|---|
| tau_max is a constant in driver_burst and driver_powerup (0.45 us, from doc/driver.md section 2, row 5) | a resize that lengthens tau (larger R1 or C1) shortens the burst's two-tau stop and the power-up wait below what the plan asks, and no check says so | the sizing tool writes tau_max beside the sizes, and a test compares it with R1 (C1 + C_g,eff) of the built netlist |
| driver_drive's k_ratio reads pg 5 ns after the clock falls | the droop of those 6 ns lowers k by about 1 % at tau = 0.31 us; a much smaller tau would lower it more | read the droop-free step by fitting pg's decay, or report k at its cycle-start level |
| the shooting is compared with a plain transient only at tt, 27 degC | a corner where the shooting converges to a wrong state would pass | a plain run at the corner of each row's worst figure |
