# lissomdrive

A Tcl sizing tool for pitch-matched ultrasound transmit channels on SKY130, proved on a
real laid-out channel: a 3-bit phase code, a 1.8-to-5 V level shifter, an RC high-pass
level shifter (C1, R1, no diode) that moves the 5 V clock onto the high-side PMOS gate, and
an HV inverter that drives 1 pF from 10 V at 12 MHz. The plan is the project's architecture
document (lissomdrive: architecture); the specification is the locked table in
signoff/channel.limits.toml and signoff/dll.limits.toml.

This release holds the driver: ld_ls5, ld_rc_shifter, ld_hv_inverter and ld_driver, drawn
in xschem, laid out in Magic, and signed off alone (doc/cells.md, doc/driver.md). The
logic, the channel top, the sizing tool, the planted faults, the re-measurement, the
hand-over views and the DLL are not built yet: signoff/pending lists each of them.

## Tools the project needs

- `signoff`: the project's sign-off command (`signoff help`). Its last line decides: only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands in
  signoff/pending.
- Magic, netgen, xschem, ngspice and KLayout, and the sky130A kit under $PDK_ROOT.
- make, bash, tclsh and awk (`.ci/run` installs what is missing).

## Use

1. `make run`: builds every netlist (xschem) and layout (Magic, from design/sizes.tcl) from
   source into build/, then runs `signoff run signoff/channel.toml` and prints its table.
   Acceptance: the last line is SIGNOFF OPEN or SIGNOFF PASS.
2. `make test`: everything CI checks: the tests of the benches' measures (tests/run.sh), the
   build, the whole `signoff run signoff/channel.toml` (fails on SIGNOFF FAIL or ERROR), then
   prints signoff/pending. Acceptance: exit 0.
3. `make sizing-data`: the ngspice device figures behind the hand sizing in doc/driver.md.

## Layout of the repository

| path | what |
|---|---|
| design/sizes.tcl | the sizes, one source for the layout scripts |
| xschem/ | schematics and symbols of the cells |
| layout/ | Magic Tcl, one script per cell |
| benches/ | ngspice decks that signoff runs; benches/sizing/ for the hand sizing |
| signoff/ | channel.toml, the locked limits, pending |
| tests/ | tests of the benches' measures (cases/, run.sh, misses.md) |
| doc/ | cells.md (ports, devices, layout rules), driver.md (sizing, hand against extracted), runs.md (run times), dll.md (the DLL, not built), design_review.rst (the review table: each finding of the plan's reviews and what covers it) |
| scripts/ | netlisting (xschem), layout (Magic), the shooting comparison |
