* case drive_worst_first: the slow rise in the first measured cycle (2) is the worst
* bench: driver_drive
* expect: rise_ns 4.0 0.02
.param f_rise=2.5n f_rise_slow=5n f_slow=2 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
