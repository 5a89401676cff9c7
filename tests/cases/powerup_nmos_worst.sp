* case powerup_nmos_worst: clk5 at 5.3 V (just past 5.25 V) while the bursts pull pg 4.2 V below VHV: the NMOS figure is the worst
* bench: driver_powerup
* expect: vgs_peak_v 5.3 0.05
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0 f_c5=5.3 f_pgoff=0 f_pgdip=4.2
.include fake_driver.sp
