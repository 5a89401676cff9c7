* case powerup_pmos_worst: pg pulled 5.3 V below VHV in each burst (just past 5.25 V) while clk5 sits at 5.0 V: the PMOS figure is the worst; over the VHV ramp pg lags by R1 C1 dVHV/dt = 800 kOhm x 300 fF x 1 V/us = 0.24 V
* bench: driver_powerup
* expect: vgs_peak_v 5.3 0.05
* expect: vgs_vhv_up_v 0.24 0.01
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0 f_c5=5 f_pgoff=0 f_pgdip=5.3
.include fake_driver.sp
