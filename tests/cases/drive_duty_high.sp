* case drive_duty_high: OUT high 54.1 %, just over the 54 % limit
* bench: driver_drive
* expect: duty_pct 54.10 0.05
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=3.73n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
