* case drive_current_past: 251 uA from VHV, just past the 250 uA limit
* bench: driver_drive
* expect: ihv_avg_ua 251 0.5
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=251u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
