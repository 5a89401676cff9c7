* case drive_no_dut: no ld_driver at all: the run must fail
* bench: driver_drive
* expect: fail
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
