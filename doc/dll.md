# lissomdrive: the array-edge DLL (not built yet)

Status: no schematic and no bench yet; signoff/pending holds lissomdrive:dll:schematic,
lissomdrive:dll:bench_lock and lissomdrive:dll:bench_taps. The plan is architecture
section 6; the limits are the locked dll.limits.toml (tap_spacing, lock_time, stretch rows).

## What it must do
1. Eight equal current-starved stages locked over one whole period, tap 8 rising against
   the reference rising; taps 0-3 give CK0, CK45, CK90 and CK135.
   Acceptance: dll.tap_spacing_err_deg within +-3 deg at every corner (stretch row).
2. Duty of every tap (the second review, case 4, by reasoning; nothing simulated). Locking
   rising edges leaves each tap's duty equal to the reference's, and the channel passes it
   to OUT: a 42 % reference gives OUT 58 % high on code 0 and 42 % on code 4, both outside
   the duty row's 46-54 %, and cuts the settled PMOS drive (pg's mean sits at VHV, so
   V_sg,on scales with the low fraction of the clock).
   Rule: CK0-CK135 each hold 50 +- 1 % duty at VHV / 2 of the channel's input levels; the
   DLL either takes a reference within that tolerance (stated in the datasheet) or corrects
   duty per tap. Acceptance: the dll bench prints each tap's duty_pct and holds it to
   49-51 %; the channel's drive and phase benches run at both ends of that tolerance.
   The 1 % budget leaves the channel 3 points of the duty row's 4 for its own skew
   (doc/driver.md, duty).
