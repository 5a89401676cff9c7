* case channel_pg_drifts: pg climbs 83 mV a cycle (1 V/us) and never settles: the shooting does not converge at code 0, no figure, the run must fail
* bench: phase
* expect: fail
.subckt ld_channel SDI SCLK EN CK0 CK45 CK90 CK135 SDO OUT VDD V5 VHV VSS
Bsdo SDO VSS V = 0
xdrv CK0 OUT VDD VHV VSS channel_drift_drv
.ends
.subckt channel_drift_drv CLK OUT VDD VHV VSS
Bclk5 clk5 VSS V = 5 * v(CLK,VSS) / v(VDD,VSS)
Bpg pgx VSS V = v(VHV,VSS) + 1e6*time
Rpg pgx pg 1
Cpg pg VSS 1p
Bo OUT VSS V = v(VHV,VSS) * (1 - v(CLK,VSS) / v(VDD,VSS))
.ends
