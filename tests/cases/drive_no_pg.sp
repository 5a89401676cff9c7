* case drive_no_pg: a stand-in with no net pg: the shooting cannot read pg, the run must fail
* bench: driver_drive
* expect: fail
.subckt ld_driver CLK OUT VDD V5 VHV VSS
R1 OUT VSS 1k
R2 VHV VSS 100k
.ends
