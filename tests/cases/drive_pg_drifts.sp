* case drive_pg_drifts: pg climbs 83 mV a cycle and never settles: no figure, the run must fail
* bench: driver_drive
* expect: fail
.subckt ld_driver CLK OUT VDD V5 VHV VSS
Bpg pgx VSS V = v(VHV,VSS) + 1e6*time
Rpg pgx pg 1
Cpg pg VSS 1p
R1 OUT VSS 1k
.ends
