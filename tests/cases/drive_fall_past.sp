* case drive_fall_past: fall just past its 5 ns limit
* bench: driver_drive
* expect: fall_ns 5.05 0.02
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=6.3125n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
