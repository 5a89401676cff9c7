* case channel_drive_no_pg: a channel whose driver is not named xdrv (no node xdut.xdrv.pg): the shooting cannot read pg, no figure, the run must fail
* bench: drive
* expect: fail
.subckt ld_channel SDI SCLK EN CK0 CK45 CK90 CK135 SDO OUT VDD V5 VHV VSS
Bsdo SDO VSS V = 0
xd CK0 OUT VDD VHV VSS channel_no_pg_drv
.ends
.subckt channel_no_pg_drv CLK OUT VDD VHV VSS
Bclk5 clk5 VSS V = 5 * v(CLK,VSS) / v(VDD,VSS)
Bpg pg VSS V = v(VHV,VSS)
Bo OUT VSS V = v(VHV,VSS) * (1 - v(CLK,VSS) / v(VDD,VSS))
.ends
