* case drive_rise_past: rise just past its 5 ns limit
* bench: driver_drive
* expect: rise_ns 5.05 0.02
.param f_rise=6.3125n f_rise_slow=6.3125n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
