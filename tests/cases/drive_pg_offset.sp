* case drive_pg_offset: R1 returns pg to VHV - 5 V (as R1 on V5 would): pg settles 5 V below the first guess; the shooting takes rounds and converges; V_sg,on = 5 + 4.25 / (1 + exp(-41.67 ns / 0.24 us)) = 7.31 V
* bench: driver_drive
* expect: rise_ns 2.0 0.02
* expect: k_ratio 0.84 0.01
* expect: vsg_on_peak_v 7.31 0.05
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=5 f_pgdip=0
.include fake_driver.sp
