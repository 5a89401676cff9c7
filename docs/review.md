# lissomdrive: review table

One row for each finding of the plan's design review (design-review.md of the project's
shared folder, DR-1 to DR-13): what now covers it in this project, or 'open' and what will
cover it. The cases of the second review (issue 4) are in doc/design_review.rst.

| # | finding | covered by | state |
|---|---|---|---|
| DR-1 | CI cannot finish | Short benches: driver_drive reaches the settled state by shooting (at most 4 rounds of 6 cycles), driver_burst and driver_powerup run one stretch each; run times in docs/runs.md; `.ci/run` prints CI's time. The channel's phase bench and its 40 mismatch samples do not exist yet. | covered for the driver; open for the channel (phase bench, pending channel:spec:phase*) |
| DR-2 | A planted fault voids the run instead of failing a row | driver_drive's crossings keep the half period when a level is never reached; swing is max - min; current and duty are integrals. Tests drive_no_top, drive_rise_past, drive_fall_past (tests/run.sh). R1 on V5 on the schematic fails all five drive rows with finite figures (doc/design_review.rst, case 1). | covered for the driver benches; the planted faults are open (lissomdrive:fault:*) |
| DR-3 | Three fault entries cannot test five row failures | Five named [[fault]] entries, added with the channel benches they test. | open (lissomdrive:fault:*) |
| DR-4 | C1 / 4 may not fail the swing row | The sizing tool's fault prediction and the fault runs. | open (lissomdrive:size:fault_prediction, lissomdrive:fault:c1_quarter_swing) |
| DR-5 | PMOS gate-to-drain overstress, seen by no row | driver_drive, driver_burst and driver_powerup print vgd_peak_v and vgs_pos_peak_v; docs/driver.md gives the worst of the three. Setting them beside the kit's stated ranges is not done. | printed; open (lissomdrive:study:device_ranges) |
| DR-6 | C1 holds 7 to 10 V | vc1_peak_v printed by all three driver benches; docs/driver.md gives the worst (C1 holds about VHV while V5 is off, in driver_powerup). The kit's range and a series split of C1 are not studied. | printed; open (lissomdrive:study:device_ranges) |
| DR-7 | A fast 10 V ramp breaks the PMOS gate | driver_powerup (VHV and V5 ramps of 10 us, both orders) and the row driver_stress_powerup at 15 points; the ramp is an operating rule in docs/driver.md. | covered for the driver; the datasheet is open (lissomdrive:views:datasheet) |
| DR-8 | A stopped clock leaves the channel unparked | driver_burst stops the clock high for two tau_max and restarts it (row driver_stress). The asynchronous EN fall is in the logic, not built yet. | covered for the driver; open for EN (lissomdrive:cell:ld_logic) |
| DR-9 | The worst corners were not in the table | Every driver row runs at the locked 5 corners x 3 temperatures after extraction. | covered |
| DR-10 | Duty cycle had no budget | Row driver_duty at 15 points; the skew budget as a hand calculation in docs/driver.md (section 2, row 14). The sizing tool's skew equation is not written. | covered by the row; open in the sizing tool (lissomdrive:size:*) |
| DR-11 | A channel issue cannot fit three hours | The work is split: this step lands the driver cells only. | covered |
| DR-12 | The Verilog-A model would misbehave under OpenVAF | No model yet. | open (lissomdrive:views:verilog_a) |
| DR-13 | The DLL's taps follow the reference duty | The DLL is not built; its description (docs/dll.md) adds a duty rule per tap (issue 4 case 4). | open (lissomdrive:dll:*) |
