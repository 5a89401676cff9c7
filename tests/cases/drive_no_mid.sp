* case drive_no_mid: OUT tops out at 4 V, never reaching VHV / 2: duty 0 %, OUT's delays keep the half period
* bench: driver_drive
* expect: duty_pct 0 0.01
* expect: out_rise_delay_ns 41.67 0.05
* expect: out_fall_delay_ns 41.67 0.05
* expect: swing_vpp 4 0.01
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=4 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
