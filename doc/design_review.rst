lissomdrive: review table
=========================

Every finding of the plan's reviews has one row here, with what now covers it in this
project or what will. DR-1 to DR-13 are the first table of the plan's design review, the
four cases of its second review follow, DR-14 to DR-18 come from its section Review of the
sizing tool, and DR-19 to DR-25 from its review of the channel's schematic and of the
plan's change for an array. RV-1 and on are the findings of one reviewer who was given
only the specification, architecture sections 1 and 4 and ld_logic's schematic after that
change. EW-1 was found after the reviews, with the kit cells' extracted netlists. We tried
each case of the second review with a short run, and the figures of those runs are in the
sections under the table. Names in brackets in the state column are rows of
signoff/pending.

We grade a finding high when its failing case could damage a device or let a chip outside
the specification pass sign-off, medium when it would stop sign-off from running, void a
run, hide a planted fault or leave a design that fails a row only late, and low when it
touches neither the chip nor sign-off's verdict.

.. list-table::
   :header-rows: 1
   :widths: 6 14 22 8 22 22 12

   * - \#
     - finding
     - failing case
     - severity
     - fix or reason for none
     - the test or run that covers it
     - state
   * - DR-1
     - CI cannot finish
     - One bench settling pg for each of 8 codes, 100 cycles or more a code, in about 100
       runs takes hours on 2 cores.
     - medium
     - Four short benches, the settled state reached by shooting on pg's preset, a run
       budget of 15 s for drive and 60 s for phase (architecture section 4).
     - driver_drive shoots to the settled state (at most 4 rounds of 6 cycles), and
       driver_burst and driver_powerup run one stretch each. The channel's drive and phase
       benches shoot the same way. A switch holds pg at the preset until the first cycle,
       the preset and the code move without re-reading the deck, phase presets each code
       from the last and reads one settled cycle, and the steps are T/50 at trtol 1. Each
       cheaper bench is held against its long form at three points (``make longform``).
       Each bench's cost per run on one core, CI's time on 2 cores and the budget for the
       whole release are in doc/runs.md, and ``.ci/run`` prints CI's time. CI took
       24 min 17 s on 2 cores (run 27, 46 min 16 s before), and the budget for the whole
       release comes to 52.6 minutes on 2 cores. With the larger steps, duty is read from
       crossings of VHV/2 interpolated between time points, so channel_duty_reading now
       passes within 0.02 points and tests/misses.md lists it as mended.
     - covered on the schematic, open for the extracted channel (channel:spec:phase,
       channel:spec:phase_mc)
   * - DR-2
     - A planted fault voids the run instead of failing a row
     - With R1 on 5 V, OUT never falls below 10 %, the fall measure fails and the run is
       void, which is no catch. C1 / 4 at ss gives no 90 % crossing, with the same result.
     - medium
     - Every crossing measure prints a finite failing value when the level is never
       reached. Swing is max - min, current is an integral, and duty is the time above
       VHV/2 from interpolated crossings, 0 or 100 % when there is none.
     - driver_drive and the channel's drive keep the half period when a level is never
       reached, phase is a DFT and duty a sum of times between interpolated crossings. Tests drive_no_top, drive_rise_past,
       drive_fall_past and the channel_* cases (tests/run.sh). R1 on V5 on the schematic
       fails all five drive rows with finite figures (the second review, case 1). On
       ld_channel's schematic at ss, -20 degC, R1 on V5 and C1 cut to a quarter both give
       finite failing figures (doc/runs.md, runs F1 to F5).
     - covered for the benches, the planted faults open (lissomdrive:fault:\*)
   * - DR-3
     - Three fault entries cannot test five row failures
     - signoff runs one row per fault entry, so "C1 / 4 fails swing and rise" needs two.
     - medium
     - Five named fault entries, added with the channel benches they test.
     - None yet.
     - open (lissomdrive:fault:\*)
   * - DR-4
     - C1 / 4 may not fail the swing row
     - At k near 0.9, C1 / 4 gives k near 0.69 and about 1.7 V of PMOS drive. OUT still
       reaches 9.5 V inside the half period, and only rise fails.
     - medium
     - The sizing tool predicts each fault's rows, and the fault runs confirm or refute it.
       A fault that survives is a listed miss, never a reason to weaken the design.
     - With the first cut, ``lissomdrive predict --fault c1_quarter`` predicted rise to fail
       (10.7 ns) and swing to pass (9.83 V, both at ss, -20 degC). With the searched sizes
       (C1 206 fF, k 0.76) it predicts swing 8.64 V and rise 41.67 ns, both failing at ss,
       -20 degC (doc/sizing.md, run P5). The search was not steered to this: its objective
       is area and current. The fault runs are not written yet.
     - predicted caught, open (lissomdrive:fault:c1_quarter_swing)
   * - DR-5
     - PMOS gate-to-drain overstress on every cycle, seen by no row
     - pg's cycle mean is VHV, so while OUT is low pg sits near 12 V, about 12 V gate to
       drain and +2 V gate to source.
     - high
     - The benches print vgd_peak_v and vgs_pos_peak_v, and the datasheet sets them beside
       the kit's stated ranges.
     - driver_drive, driver_burst and driver_powerup print vgd_peak_v and vgs_pos_peak_v,
       and doc/driver.md gives the worst of the three. They are not yet set beside the
       kit's stated ranges.
     - printed, open (lissomdrive:study:device_ranges)
   * - DR-6
     - C1 holds 7 to 10 V
     - C1 sits between clk5 (0 to 5 V) and pg (about 8 to 12 V), and the kit states a
       narrower range for the MIM.
     - high
     - vc1_peak_v printed and set beside the kit's stated range in the datasheet. A series
       split of C1 is the alternative to study there.
     - All three driver benches print vc1_peak_v, and doc/driver.md gives the worst (C1
       holds about VHV while V5 is off, in driver_powerup). The kit's range and a series
       split are not studied yet.
     - printed, open (lissomdrive:study:device_ranges)
   * - DR-7
     - A fast 10 V ramp breaks the PMOS gate
     - With EN low and clk5 high, VHV ramping 0 to 10 V in 200 ns leaves pg held down by C1,
       about 7.5 V of Vsg.
     - high
     - A power-up bench with 10 us ramps up and down in both orders with V5, a binding row
       at the stress limit, and the ramp stated in the datasheet.
     - driver_powerup (VHV and V5 ramps of 10 us, both orders) and the row
       driver_stress_powerup at 15 points. The ramp is an operating rule in doc/driver.md.
     - covered for the driver, the datasheet open (lissomdrive:views:datasheet)
   * - DR-8
     - A stopped clock leaves the channel unparked
     - Clocks stop with clk5 low and OUT floats at 10 V. EN low does nothing because the
       retime flop needs an edge, and the restart drives pg to about 14 V while OUT falls.
     - high
     - EN falling acts at once and EN rising is retimed. The burst bench stops and restarts
       the clock.
     - ld_logic's retime flop (xretime, a dfrtp) takes EN rising on the chosen clock and
       is reset at once by EN falling, so CLK goes high without a clock edge. The burst
       bench drops EN with CLK low, stops the four clocks for two tau_max, restarts them and
       raises EN again (row stress on ld_channel's schematic at 15 points). driver_burst
       does the same for the driver alone.
     - covered on the schematic, the layout open (lissomdrive:cell:ld_logic)
   * - DR-9
     - The worst corners for rise and stress were not in the table
     - ss with high R and C gives the strongest coupling, not the weakest. At ss with low R
       and C, rise grows about 15 %, and duty is worst at sf and fs.
     - high
     - Corners ss with low R and C, ff with high R and C, sf and fs, 5 corners by 3
       temperatures, in the locked table.
     - Every driver row runs at the locked 5 corners by 3 temperatures after extraction.
     - covered
   * - DR-10
     - Duty cycle had no budget
     - At ss, -20 degC, rise-fall mismatch, pg's lag and the shifter's skew add to about
       2.9 ns against 3.3 ns at 12 MHz and 2.7 ns at 15 MHz.
     - medium
     - A skew equation in the sizing model with a 1.5 ns budget, NMOS and shifter matched
       to the PMOS.
     - Row driver_duty at 15 points. The tool's duty (equations.test, duty and out_duty)
       is within 0.16 to 0.36 points of extraction at all 15 points, with the same worst
       point (doc/sizing.md, run C1). The logic adds its own skew, which the tool does not
       model: on ld_channel's schematic the duty row holds all 8 codes at 15 points, and
       codes 4 to 7, which take the inverter, read 0.07 to 1.11 points nearer 50 % than
       codes 0 to 3 (doc/channel.md).
     - covered on the schematic
   * - DR-11
     - A channel issue cannot fit three hours
     - One fault entry is a rebuild and 15 runs, so a whole channel with faults and whole
       sign-off runs goes far past three hours.
     - low
     - The work is split into the driver cells, the sizing tool, the logic, the channel top
       and the faults with their benches.
     - This step lands the driver cells only.
     - covered
   * - DR-12
     - The Verilog-A model would misbehave under the installed OpenVAF
     - Event bodies run at every time point and variables keep no state, so a code shifted
       on a crossing changes at every step.
     - low
     - The code as three static pins, and state on internal nodes (pg with ddt).
     - No model yet.
     - open (lissomdrive:views:verilog_a)
   * - DR-13
     - The DLL's taps follow the reference duty
     - Locking tap 4 to the reference's falling edge gives D x 90 deg per stage, so a 47 %
       reference gives 4.05 deg of channel phase error.
     - high
     - Eight stages locked over one whole period, rising to rising, with taps 0 to 3.
     - The DLL is not built. Its description (doc/dll.md) adds a duty rule per tap (the
       second review, case 4).
     - open (lissomdrive:dll:\*)
   * - second review, case 1
     - The settling loop assumed the bias it should prove
     - Shooting that moves pg's preset until pg's mean is VHV converges near the healthy
       preset with R1 on V5, whose true mean is 5 V, and reads partly sagged cycles.
     - medium
     - driver_drive shoots for periodicity, with no reference to VHV.
     - The run under case 1 below (all five drive rows fail with R1 on V5), and
       driver_plain against driver_drive at tt, 27 degC (``make check-shooting``, in CI).
     - covered for the bench, the planted fault open (lissomdrive:fault:r1_to_5v_current,
       lissomdrive:fault:r1_to_5v_stress)
   * - second review, case 2
     - Enabling soon after the VHV ramp stacks two stresses
     - With the plan's tau of 2 us, pg is 1.6 V below VHV after a 10 us ramp, and the first
       edge adds k V5.
     - high
     - The clock starts no sooner than 5 tau_max after the last rail settles (doc/driver.md,
       operating rules).
     - driver_powerup starts an 8-cycle burst at exactly that wait in both rail orders, and
       the row driver_stress_powerup holds it to 5.25 V. Runs under case 2 below.
     - covered for the driver, open for EN (lissomdrive:cell:ld_logic)
   * - second review, case 3
     - Gate-drain and C1 stress peak outside the drive bench
     - A 100 ns V5 step with VHV up gives the PMOS 12.98 V gate to drain and 2.98 V of
       positive Vgs, against 11.95 V and 2.02 V with the 10 us ramp.
     - high
     - All three driver benches print vgd_peak_v, vgs_pos_peak_v and vc1_peak_v, and V5
       ramps in 10 us as VHV does.
     - driver_burst and driver_powerup print the three figures, and doc/driver.md takes
       the worst of all three benches. Runs under case 3 below.
     - printed, open (lissomdrive:study:device_ranges, lissomdrive:views:datasheet)
   * - second review, case 4
     - Nothing holds the duty of the DLL taps
     - Locking rising edges leaves each tap at the reference's duty, and a 42 % reference
       gives OUT 58 % high on code 0, outside the duty row's 46 to 54 %.
     - high
     - Every tap holds 50 +- 1 % (doc/dll.md), and the channel's benches run at both ends.
     - None yet, there is no DLL. The pending row lissomdrive:dll:bench_taps names the rule.
     - open (lissomdrive:dll:bench_taps)
   * - DR-14
     - The overshoot equation gave the end-of-half value, and the search was rewarded for
       lowering R1
     - The plan gave k V5 a / (1 + a) for the positive Vgs peak, 1.85 V against 2.11 V at
       the built sizes. At R1 = 50 kOhm it would report 0.38 V against 3.58 V while rise
       improves.
     - high
     - In the plan, V_gs,pos = k V5 / (1 + a), and the search bounds droop (15 %) and
       positive Vgs.
     - vgs_pos_peak_v in lissomdrive/equations.tcl, tested against the end-of-half value
       (equations.test, vgs_pos_peak). ``predict`` reports the integrated peak, 2.25 V at
       tt, 27 degC against driver_drive's 2.16 V, and within 4 % at all 15 points
       (doc/sizing.md, run C1). ``lissomdrive size`` holds the droop at 15 % and the
       positive Vgs at 4.75 V (size.test, held_limits and excess_just_past). The droop
       sets R1 of the chosen design, 14.96 %, with 2.21 V of positive Vgs (run Z4).
     - covered
   * - DR-15
     - Search margins were smaller than the accepted prediction error
     - Margin 15 % and compare tolerance 20 %, while the fall equation reads 18 % low, so a
       fall sized to 4.25 ns extracts near 5.02 ns.
     - medium
     - In the plan, per-figure calibration from the last signoff run, and a compare
       tolerance of 10 % after calibration.
     - ``lissomdrive compare`` writes design/calibration.tcl and fails CI (``--strict``)
       when swing, rise, fall, duty, current, k or the PMOS's first-cycle stress is outside
       its tolerance at tt, 27 degC. ``lissomdrive size`` holds rise, fall and current 15 %
       inside their limits (size.test, held_limits). The plan's calibration at tt alone
       left rise 13 % inside its limit in run 10, as rise's error was 2.8 % at sf,
       -20 degC and 0.9 % at tt. So compare writes each point's factor too, and the search
       takes the point's own (judging.test, compare_calibration_points; size.test,
       calibrate_at_point). Every row of run 13 is inside its margin.
     - covered
   * - DR-16
     - A relative compare cannot catch a swapped sense or a factor of 2 near a fixed value
     - Duty with the skew's sign swapped predicts 51.66 % against 48.70 %, 6 % apart. The
       stress row is always the NMOS (5.02 to 5.07 V), hiding a factor of 2.2 in the PMOS
       power-up figure.
     - medium
     - In the plan, departures compared with sign and an absolute tolerance, and stress
       compared device by device.
     - ``lissomdrive compare`` takes duty - 50, VHV - swing and the NMOS's overshoot as
       departures, and the PMOS's burst, power-up and ramp stress apart from the NMOS's.
       judging.test, compare_duty_sense (the swapped skew is 2.96 points apart) and
       compare_factor_two.
     - covered
   * - DR-17
     - No swing equation, so the swing row and the C1 / 4 swing fault were never predicted
     - C1 / 4 at tt gives k 0.49 and a drive of 1.42 V falling to 1.02 V, while the tool
       printed 10.0 V at every size.
     - medium
     - In the plan, OUT integrated over the half period with the decaying drive from the
       DC tables, and swing as high minus low level.
     - out_cycle and half_period in lissomdrive/equations.tcl (equations.test, out_rise,
       out_fall, out_swing, out_never_reaches). C1 / 4 was predicted to swing 9.83 V at its
       weakest point with the first cut, and 8.64 V with the searched sizes (doc/sizing.md,
       runs P2 and P5).
     - covered
   * - DR-18
     - R1 on V5 was predicted with equations that assume pg's mean is VHV
     - The tool would predict that both r1_to_5v rows pass, while in the circuit the parked
       PMOS has 5 V of Vsg and the crowbar averages above 1.7 mA.
     - medium
     - In the plan, pg's mean is V_R1 in every drive and stress equation, with a DC crowbar
       term.
     - Every drive and stress proc takes V_R1 (equations.test, vsg_on, pg_cycle_r1_on_v5,
       crowbar). ``predict --fault r1_to_5v`` predicts every row to fail. At tt, 27 degC it
       gives 3.93 V of swing and 2816 uA (doc/runs.md, run P4), where the second review's
       case 1 run gave 4.00 V and 2802 uA (predict.test, fault_r1_to_5v).
     - covered

   * - DR-19
     - SDO's path to the next channel had no hold gate, and no bench read SDO
     - Two ld_logic chained, the second's SCLK late: at ff, -20 degC, 1.98 V 200 ps of skew
       loaded, and at 250 ps code 5 was read as 7, where the internal gated stages held
       400 ps.
     - high
     - SDO leaves through a delay gate (xhold_sdo) like the stages inside, and the array
       runs SCLK from the far end of the chain, against the data (doc/cells.md, ld_logic).
     - The chain bench and our row chain_skew, 0.375 ns, met on the schematic at the 15 points
       (doc/runs.md, runs K1 to K15, and run 28), with the old buf_1 at 0.200 ns (run K18).
       Stand-in cases chain_* in tests/run.sh.
     - covered on the schematic (channel:spec:chain_*)
   * - DR-20
     - Channels on one EN started out of code order
     - Eight codes on one EN, EN 0.3 T after CK0 at tt: codes 3 to 7 started a period early
       (code 3 at 1.883 T, meant 2.883 T), and EN's fall cut codes 3 to 6 to 0.77, 0.60,
       0.35 and 0.10 of a half period. The benches hid it by shifting the clocks by the code.
     - high
     - EN is sampled on CK135's fall (xsample), then retimed on each channel's chosen clock
       (xretime), so code k starts at t0 + k T / 8 (doc/cells.md, ld_logic). The drive,
       phase, phase_cross and burst benches now raise EN before a CK135 fall and start a
       period later.
     - array_enable and our rows array_start (0.1 ns) and array_first_half (90 %), met on
       the schematic at the 15 points in run 28. Its first form found codes 4 to 7 early by
       up to 0.34 ns (run E4), which the inverses' own mux4 mended (run M1). Stand-in cases
       array_enable_* in tests/run.sh, among them a code a period early and every code a
       period late.
     - covered on the schematic (channel:spec:array_*)
   * - DR-21
     - Code 7's chosen clock rises on the sampling edge
     - By the Liberty tables the sample (dfrtn_1, 0.28 ns at ff) leads code 7's clock
       through mux4, inv and mux2 (0.46 ns) by more than setup at every corner, so code 7
       would start a period early.
     - high
     - Two delay gates (xhold_en1, xhold_en2) between the sample and the retime flop, past
       code 7's edge at ff and ahead of code 0's at ss; starts are read unwrapped.
     - array_enable reads code 7's start against code 0's at every point (run 28), and
       array_window gives the gates' margin past code 7's edge (runs E1 and E10).
     - covered on the schematic; the margin after layout is listed in tests/misses.md
   * - DR-22
     - A sampled stop would let the register reload under a running clock
     - EN falling just after CK135's fall: code 6 would run 1.875 T on while SCLK already
       shifts, so the multiplexers switch under a running clock.
     - medium
     - EN's fall still parks at once, asynchronously (xsample and xretime cleared). The
       last half of a code can be cut, and array_enable prints the cut for the datasheet.
     - array_enable prints last_half_pct, and doc/channel.md (the cut of the last half)
       gives the statement for the datasheet.
     - covered; the datasheet is not built (lissomdrive:views:datasheet)
   * - DR-23
     - The 2-core budget did not close on the plan's figures
     - 194 CPU minutes estimated, plus mux2_swapped on 15 phase runs and VDD last, where 2
       cores give 120. CI then measured 88.5 CPU minutes (46 min on 2 cores), since the
       estimate summed runs taken under 8-way sharing.
     - medium
     - Budget from the measured CI, the benches made cheaper against their long forms, and
       the latency row on drive so its fault costs drive runs.
     - doc/runs.md records CI under ``taskset -c 0,1`` (run 29) with each new bench's
       cost, and the budget for the whole release.
     - open: the release's budget does not hold yet (doc/runs.md)
   * - DR-24
     - "A tenth of each row's margin" left phase and stress without a tolerance
     - Phase has no search margin, and the NMOS's share of stress has none, so a tenth of
       it is zero.
     - medium
     - A tenth of the long form's distance to the limit at that point, never looser than
       0.15 deg or 0.15 points.
     - scripts/compare_longform.py with its tests in tests/longform.sh (phase_past.case
       shifts code 3's phase just past 0.15 deg and must fail); `make longform`, run L3.
     - covered
   * - DR-25
     - No bench needed the asynchronous park, so a channel without one would pass
     - With the clocks running the retime flop parks within two periods; powerup stops the
       clocks from the start, and burst stops them on a parked channel. DR-8's case (clocks
       stopped in a CLK-low half, then EN low) had no test.
     - high
     - A park bench and rows of our own (park_clk5, park_out, park_stress), and a fault
       no_park that they must catch.
     - The park bench and our rows park_clk5, park_out and park_stress, met on the schematic
       at the 15 points (runs Q3 and 28); stand-in cases park_*, among them a channel
       without the clear (f_sync), which fails park_clk5 and park_out.
     - covered on the schematic (channel:spec:park_*); the no_park fault entry is not planted yet

   * - RV-1
     - Each channel samples the shared EN with its own flop, so channels whose EN lands on
       either side of the flip point start a whole period apart
     - The reviewer's deck at tt, 27 degC, EN reaching the even codes 15 ps before the flip
       point and the odd codes 15 ps after it: start order 0, 2, 4, 6, 1, 3, 5, 7. The flip
       point moves by about 70 ps over the corners and by about 75 ps when EN's edge slows
       from 100 ps to 1 ns. array_enable gives all eight channels one ideal EN, so it
       cannot show this.
     - high
     - The datasheet's window (doc/cells.md, ld_logic) holds EN at every channel of the
       array, its skew against CK135 and its slew included, and EN is launched on a phase
       edge far from CK135's fall. One sample flop for the array, whose sample feeds every
       channel's gates, would remove the case.
     - none yet: array_enable has no skew or slew of EN per channel (tests/misses.md)
     - open
   * - RV-2
     - An EN low pulse shorter than the clear of en_h lets xretime restart while en_h is
       still high, a period early
     - The reviewer's deck at ss, 1.62 V, -20 degC: EN low for 0.90 ns, en_h falling 1.64 ns
       after EN; code 0 restarted in cycle 3 and codes 1 to 7 in cycle 4.
     - medium
     - The datasheet requires EN low for at least one period (doc/cells.md, ld_logic).
       Gating xretime's D with en_s would remove the case, and costs only delay on the
       rising path, which has 7 ns of setup to spare.
     - none yet: no bench pulses EN low for less than a period (tests/misses.md)
     - open
   * - RV-3
     - CK135 also clocks xsample, so each channel loads it about twice as much as the other
       phases
     - Liberty tt gives 3.267 fF a channel on CK135 against 1.438 to 1.525 fF on the others.
       With one clkbuf_4 a phase and 64 channels at ss, CK135 comes 423 ps late, 1.83 deg at
       12 MHz, on codes 3 and 7.
     - low
     - The array's phase drivers must carry the load, or CK0, CK45 and CK90 get a dummy
       load. The phase bench drives the phases from ideal sources.
     - none yet (tests/misses.md)
     - open
   * - RV-4
     - The cells' SPICE netlists run faster than their Liberty tables, so every margin here
       will move after extraction
     - At tt, 27 degC a dlygate4sd3_1 takes 0.36 ns in SPICE against 0.50 ns in Liberty;
       the hold past code 7's edge is 0.415 ns in SPICE at ff, -20 degC, 0.606 ns by
       Liberty.
     - low
     - Run chain, array_enable and park on the extracted ld_logic and ld_channel, which
       signoff does once they are laid out.
     - the rows chain_skew, array_start, array_first_half and park_* after extraction
     - open until ld_logic is laid out (lissomdrive:cell:ld_logic)
   * - RV-5
     - An SCLK edge near EN's rise falls in edfxtp_1's load-enable window, so a bit can be
       caught mid-change
     - Not run. Liberty at ss, -40 degC, 1.60 V gives a DE setup of 0.63 to 3.21 ns with
       the DE edge's slew and a hold of up to 0.87 ns.
     - low
     - The datasheet requires no rising SCLK edge from 4 ns before EN's rise to 1 ns after
       it (doc/cells.md, ld_logic), past Liberty's worst setup and hold.
     - the benches' last SCLK edge comes 4.2 ns or more before EN's rise (drive and phase
       at 15 MHz)
     - covered by a rule
   * - RV-6
     - EN falling inside a driven half cuts it to a runt of any width
     - The reviewer's deck at ff, 1.98 V, -20 degC, code 0: EN 250 ps after CK0's fall dips
       CLK to 1.75 V, and 300 ps gives a 92 ps low pulse.
     - low
     - The datasheet states the cut (doc/channel.md, the cut of the last half), and the
       operating rule drops EN while CLK is high where a whole last half matters.
     - array_enable prints last_half_pct at three cut points; what ld_ls5 and OUT make of a
       runt is not run (tests/misses.md)
     - open
   * - EW-1
     - EN's stated window fails on the kit cells' extracted netlists
     - At ss, -20 degC an EN rise 0.1 ns after CK135's fall is taken by that fall.
     - medium
     - The window is stated as known on the schematic only.
     - none yet (tests/misses.md)
     - open

The runs below are on the schematic of ld_driver at commit e636100 (sizes of
design/sizes.tcl, C1 295 fF, R1 825 kOhm, tau 0.31 us at tt and 0.43 us at its largest).
Each is ``signoff sim signoff/channel.toml BENCH --schematic --at fus=12e6`` on that commit
with the edit named. Rows and benches named are in signoff/channel.toml.

Second review, case 1: the settling loop assumed the bias it should prove
--------------------------------------------------------------------------
Held for the plan. Shooting that moves pg's preset until pg's cycle mean is VHV presumes
R1 returns pg to VHV. With R1 on V5 the true mean is 5 V, yet such a loop converges near
the healthy preset and reads figures from a few cycles that have sagged only partly.

Fixed. driver_drive now shoots for periodicity: the preset moves until pg is equal one
cycle apart (under 5 mV), with no reference to VHV. Run, xrc's VHV pin tied to V5 in
build/ld_driver.spice, driver_drive at tt, 27 degC: converged in 3 rounds at a preset of
6.95 V; swing 4.00 V, rise and fall 41.67 ns (no crossing: the half period), duty 100 %,
current 2802 uA; all five drive rows fail, as they should. The shooting is checked at one
point against a plain 40-cycle transient (driver_plain, ``make check-shooting``, in CI).
The planted fault itself (r1_to_5v_current, r1_to_5v_stress) is not planted yet; it stays
on the pending list.

Second review, case 2: enabling soon after the VHV ramp stacks two stresses
----------------------------------------------------------------------------
Held for the plan (tau 2 us leaves pg 1.6 V below VHV after a 10 us ramp, and the first
edge adds k V5). With this design's tau it stays inside the limit. Run, driver_powerup with
the clock started at the end of each ramp (no wait), ff, ss and tt at -20, 27, 85 degC:
PMOS \|Vgs\| peak 4.54 V (ff, -20 degC), against 4.23 V with the wait below; limit 5.25 V.

Fixed as a rule and a bench: start the clock (later, raise EN) no sooner than 5 tau_max
(2.25 us) after the last rail settles (doc/driver.md, operating rules). driver_powerup
starts an 8-cycle burst at exactly that wait in both rail orders, and the row
driver_stress_powerup holds it to 5.25 V. The channel's EN is not built yet; the rule
goes into its description when it is (lissomdrive:cell:ld_logic stays pending).

Second review, case 3: gate-drain and C1 stress peak outside the drive bench
-----------------------------------------------------------------------------
Held for the plan. driver_burst and driver_powerup now print vgd_peak_v, vgs_pos_peak_v
and vc1_peak_v as well, and doc/driver.md takes the worst over all three benches. The V5
ramp is now stated (10 us, as VHV's) and used in driver_powerup. Run, driver_powerup with
V5 stepped up in 100 ns in the V5-last order, tt, 27 degC: PMOS gate to drain 12.98 V and
positive Vgs 2.98 V, against 11.95 V and 2.02 V with the 10 us ramp; C1 peaks at 9.49 V in
either case (C1 holds VHV while clk5 is low with V5 off), above the drive bench's 8.1 V.
Setting these beside the kit's stated ranges stays open
(lissomdrive:study:device_ranges); the datasheet is not built yet
(lissomdrive:views:datasheet).

Second review, case 4: nothing holds the duty of the DLL taps
--------------------------------------------------------------
Held for the plan, by reasoning; not built yet. Locking rising edges leaves each tap at
the reference's duty, and OUT takes it through the channel. The rule is in the DLL's
description (doc/dll.md: every tap 50 +- 1 %, the channel's benches at both ends), and
the pending row lissomdrive:dll:bench_taps now names it. No simulation: there is no DLL.
