Design review: cases of the second review of the plan
======================================================

Cases filed in issue 4, found by reading the plan; each was tried here with the shortest
simulation that shows it, on the schematic of ld_driver at commit e636100 (sizes of
design/sizes.tcl: C1 295 fF, R1 825 kOhm, tau 0.31 us at tt and 0.43 us at its largest).
"Runs" below are ``signoff sim signoff/channel.toml BENCH --schematic --at fus=12e6`` on
that commit with the edit named. Rows and benches named are in signoff/channel.toml.

Case 1: the settling loop assumed the bias it should prove
------------------------------------------------------------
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

Case 2: enabling soon after the VHV ramp stacks two stresses
-------------------------------------------------------------
Held for the plan (tau 2 us leaves pg 1.6 V below VHV after a 10 us ramp, and the first
edge adds k V5). With this design's tau it stays inside the limit. Run, driver_powerup with
the clock started at the end of each ramp (no wait), ff, ss and tt at -20, 27, 85 degC:
PMOS |Vgs| peak 4.54 V (ff, -20 degC), against 4.23 V with the wait below; limit 5.25 V.

Fixed as a rule and a bench: start the clock (later, raise EN) no sooner than 5 tau_max
(2.25 us) after the last rail settles (docs/driver.md, operating rules). driver_powerup
starts an 8-cycle burst at exactly that wait in both rail orders, and the row
driver_stress_powerup holds it to 5.25 V. The channel's EN is not built yet; the rule
goes into its description when it is (lissomdrive:cell:ld_logic stays pending).

Case 3: gate-drain and C1 stress peak outside the drive bench
-------------------------------------------------------------
Held for the plan. driver_burst and driver_powerup now print vgd_peak_v, vgs_pos_peak_v
and vc1_peak_v as well, and docs/driver.md takes the worst over all three benches. The V5
ramp is now stated (10 us, as VHV's) and used in driver_powerup. Run, driver_powerup with
V5 stepped up in 100 ns in the V5-last order, tt, 27 degC: PMOS gate to drain 12.98 V and
positive Vgs 2.98 V, against 11.95 V and 2.02 V with the 10 us ramp; C1 peaks at 9.49 V in
either case (C1 holds VHV while clk5 is low with V5 off), above the drive bench's 8.1 V.
Setting these beside the kit's stated ranges stays open
(lissomdrive:study:device_ranges); the datasheet is not built yet
(lissomdrive:views:datasheet).

Case 4: nothing holds the duty of the DLL taps
----------------------------------------------
Held for the plan, by reasoning; not built yet. Locking rising edges leaves each tap at
the reference's duty, and OUT takes it through the channel. The rule is in the DLL's
description (docs/dll.md: every tap 50 +- 1 %, the channel's benches at both ends), and
the pending row lissomdrive:dll:bench_taps now names it. No simulation: there is no DLL.
