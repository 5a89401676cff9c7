# Known misses

Test cases that fail and stay in, and weaknesses found by probes or by reasoning. A case
named in the table is run by tests/run.sh and reported as a miss; it does not fail CI.

| case | what it shows | why it is not mended yet |
|---|---|---|
| channel_phase_wrap | code 2, 179.5 deg late, reads 179.29 deg against 179.5 +- 0.05 deg. Its stand-in's edges come 117 ps before the next clock edge, and at the bench's steps of T/50 the stand-in's ideal lines are misplaced by about 48 ps. Code 5's wrap to -179.5 deg reads within 0.001 deg | the error is the stand-in's simulation, not the measure: the sign, the wrap and the other codes read right. A stand-in with breakpoints at every delayed edge would mend it |
| channel_duty_high | code 5's high half widened by 3.42 ns reads a phase error of 7.397 deg against 7.38 +- 0.01 deg. Its duty reads right | since the benches start on the chosen clock's rise at 3T/2 for the sampled enable, and the stand-ins run at the benches' trtol of 1, the stand-in reads every code up to 0.018 deg late against code 0 (channel_phase_nominal). Each case that expects a phase within 0.01 deg then misses by about that much. A stand-in with breakpoints at every delayed edge would mend it |
| channel_duty_low | code 2's high half narrowed by 3.42 ns reads a phase error of 7.398 deg against 7.38 +- 0.01 deg. Its duty reads right | as channel_duty_high |
| channel_phase_worst_ba | code 1 at -4.1 deg, the worst of the 8 codes, reads -4.115 deg against -4.1 +- 0.01 deg, and the verdict (fail) is right | as channel_duty_high |

Cases mended since they were listed here:

| case | what changed |
|---|---|
| channel_duty_reading | drive, phase and driver_drive took duty through a comparator ramp 1 V wide, which read this case at 54.24 % against 54.10 %. They now sum the time above VHV / 2 between crossings interpolated on the straight pieces between time points, and read it at 54.100 %, within the case's 0.02 points. The channel cases' duty tolerances went from 0.3 to 0.02 points with it |

Weaknesses found by reasoning, with no failing case written yet:

| weakness | what could go wrong | what would mend it |
|---|---|---|
| driver_drive's k_ratio reads pg 5 ns after the clock falls | the droop of those 6 ns lowers k by about 1 % at tau = 0.31 us; a much smaller tau would lower it more | read the droop-free step by fitting pg's decay, or report k at its cycle-start level |
| the shooting is compared with a plain transient only at tt, 27 degC | a corner where the shooting converges to a wrong state would pass | a plain run at the corner of each row's worst figure |
| ld_ls5's delays in the device tables come from its schematic, without the cell's own wiring (34 fF extracted) | the tool's ld_ls5 delays read 12 to 33 % short and its duty 0.16 to 0.36 points high (doc/sizing.md, run C1); a larger shifter would be misjudged by more | characterise ld_ls5 with an estimate of its wiring, or from its extracted netlist once the search draws it |
| the wiring capacitance in lissomdrive/predict.tcl is the extraction of the first cut's layout (commit 645d549) | the search weighs every candidate with that wiring, though each draws its own (the chosen design's ld_driver extracts 90.7 fF of wiring in run 10) | fit the wiring to the drawn cells' sizes, as the area table is |
| the search's calibration at each point comes from the last signoff run, of the design before | a resize moves the prediction's error at a point too (rise's at sf, -20 degC went from 2.8 % in run 10 to 3.8 % in run 11 as the PMOS grew by 2 um), and only the margin holds that | iterate the search and the sign-off until the sizes stop moving, or fit the error against the sizes |
| the drawable rule for ld_driver (lissomdrive/area.tcl) rests on the three drivers that run A1 could not draw | a PMOS with another finger count than 4 or 8 may put the inverter's PG at another place than the rule's straight line, so a design the rule passes might not draw | read the PG feed's place from the drawn inverters of make area |
| the search's C1 side comes from a bounded minimiser on a staircase, with two drawn steps either side of its answer tried | a side further away with less area would be missed; nothing scans every side | try every drawn side once the per-side search is cheap enough, and compare with the minimiser's answer |
| the device tables hold ld_ls5 at the corners' V5 of 5 V | `predict --v5 4.5` takes ld_ls5's delays and overshoot at 5 V | characterise ld_ls5 at the V5 asked for, and key the tables by it |
| the power-up equation lags pg by k tau alone | the VHV ramp's stress reads 8 % low against extraction, since pg's wiring to ground and the off PMOS's gate-to-drain charge do not follow VHV | add those charges to the ramp's lag |
| the tool's OUT has no gate-to-drain feedthrough | it predicts a swing of 10.00 V everywhere, against 10.05 to 10.06 V extracted; a design whose swing is set by the edges' feedthrough would be misjudged | add the NMOS's and PMOS's gate-to-drain charge to OUT's equation |
| the phase bench's DFT is compared with crossing times only at tt, 27 degC, for code 5 (`make check-phase`) | a corner where the two computations part would pass; latency already differs by about 1 deg at tt, from the shape of OUT's edges | run phase_cross at the corner of the phase row's worst figure too |
| powerup brings VDD up last in one order only, VHV before V5, and without mismatch | with VDD down, ld_ls5's latch takes a state from the ramps that depends on the point and the order. Where it holds clk5 low, pg steps up when VDD comes up, and the PMOS's gate to drain reaches 13.84 V against drive's 12.05 V (ff, -20 degC, the run times' run Q4). With V5 before VHV it reads up to 0.3 V higher at 7 of the 15 points (14.08 V, run Q5), and a mismatch sample could settle either way | a park that needs no VDD, which removes the step in any order, or a supply order in the datasheet; until then both orders in powerup |
| the register's hold margin rests on the delay gates of ld_logic, seen on the schematic only | the laid-out SCLK wiring may skew the three flops' clocks by more than the gates' 0.4 ns | check the extracted register's hold at ff, -20 degC, the weakest corner for hold (doc/runs.md, run K7), once ld_logic is drawn; the chain bench reads the SDO stage's hold at every point |
| EN's setup and hold window against CK135's fall comes from array_window on ld_logic's schematic, codes 0 and 7, with no mismatch samples (run times, section Array enable, run E1) | the kit cells' own parasitics already move the point where the sample moves to the next fall past the stated 0.1 ns at ss and -20 degC, a failing case, and mismatch, CK135's slew and the wiring can move it further (on the schematic 63 ps of margin on the hold side, about 80 ps on the setup side), and channels of one array would then start a period apart | array_window on mismatch samples at tt and on the extracted ld_logic at ss and ff |
| `.ci/run` installs tcllib with `apt-get install`, which does nothing when the package is installed but damaged (a file of it removed) | CI then stops with the probe's message instead of mending the install | `apt-get install --reinstall` when the package is installed and its probe fails |
| the stress benches find clk5's 0.1 ns spike at the start of its fall through trtol 0.2 alone, held against fixed fine steps only at tt 27 degC, ss -20 degC and ff 85 degC and burst at 15 MHz (doc/runs.md, R1 to R13) | a corner or a resize where the spike is narrower could be stepped over again, and the stress row would read low, as it did at 505c931 by 0.09 V. The stand-ins cannot show it, since their clk5 comes from B sources, which hold no charge | a fixed fine-step run at each stress row's worst point |
| burst's gate-to-drain and C1 peaks are printed as notes in the long-form comparison, not held | its 8 cycles end before pg settles, so they read 0.07 to 0.20 V below the long form. drive's settled cycles give the higher peaks today, and a design where the first cycles after the restart peak higher would be missed | a burst long enough for pg to settle, or a row on drive's peaks |
| the long-form comparison's tolerances for figures that no row reads (0.05 V for gate to drain, C1, vsg_on and pg's swing, 0.05 ns for the driver's delays, 0.005 for k) are our own choices, and latency takes the phase's 0.15 deg until its band is set | a tolerance chosen too loose lets a shortened bench move a study figure unseen | take them from the device-range study and the latency band once those exist |
| `make longform` keeps a long run while its deck, configuration, point and the design's sources are the same, but not the kit's, signoff's or ngspice's version | a new simulator or kit would compare short forms against stale long forms | put the versions into the cache key |
| `.ci/run` does not check for python3 3.11 or later, which scripts/compare_longform.py needs (tomllib) | on an older python3, tests/longform.sh stops with its own message instead of `.ci/run` installing a newer one | probe python3's version in `.ci/run` |
| the chain bench tries the hold side only, with xdut2's SCLK late, and SCLK slots of 5 ns | the array runs SCLK against the data, so a channel's SCLK leads that of the neighbour feeding it and the skew eats into setup. At a fast SCLK that could break the chain, and no bench tries it | a sweep with xdut2's SCLK early at the fastest SCLK that the datasheet will state |
| chain_skew runs at the corners without mismatch | the two channels' hold gates and flops differ by local mismatch, which could lower the figure at ff and -20 degC, where the figure lies 25 ps over the row in steps of 25 ps (run K7) | the chain bench with mismatch samples at ff and -20 degC, and the row's margin set against their spread |
| the retime flop of code 7 takes the sample 0.575 ns after its chosen clock rises at ss and -20 degC (0.17 ns before the inverses had their own mux4), on the schematic and at that point alone (run times, section Array enable, runs E1 and E10) | the layout's wiring on ckp or en_h could eat that margin, and code 7 would then start a period early | array_enable on the extracted ld_logic reads it, once ld_logic is drawn |
| array_enable holds code 0 to the period of its sample edge by rounding, so a delay common to every code and shorter than half a period reads 0 | until drive's latency row exists, a fault that delays every channel's CLK alike passes array_start | the latency row of our own on drive (architecture section 4) |
| array_enable gives the eight channels one ideal EN (the review table, RV-1) | in an array EN reaches each channel with its own skew and slew against CK135, and channels on either side of the flip point start a period apart, which the bench cannot show | a skew and a slew of EN for each channel in array_enable, at the window's edges |
| no bench pulses EN low for less than a period (RV-2) | a short low pulse restarts xretime while en_h is still high, a period early; the datasheet rules it out | a short-pulse episode in array_enable, and xretime's D gated with en_s |
| the phase and array benches drive CK0 to CK135 from ideal sources (RV-3) | CK135 carries twice the other phases' load a channel, so an array's phase drivers delay codes 3 and 7 | the array's phase drivers and loads in the phase bench |
| array_enable cuts the last half at three points, and no bench sends a runt of CLK through ld_ls5 (RV-6) | a cut that leaves a 100 ps pulse or a partial one may give a short or partial pulse on OUT | sweep EN's fall across CLK's fall in the burst bench |
| the chain bench sweeps the skew in steps of 75 ps | a load that fails only inside a band narrower than a step, between two skews of the sweep, is stepped over, and the figure reads up to 75 ps under the true boundary | steps of 25 ps (runs K1 to K15), at twice the cost |
