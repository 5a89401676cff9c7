* case drive_no_top: OUT tops out at 8.9 V: no 90 % crossing, rise and fall keep the half period; swing just past 9.5 V
* bench: driver_drive
* expect: rise_ns 41.67 0.05
* expect: fall_ns 41.67 0.05
* expect: swing_vpp 8.9 0.01
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=8.9 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
