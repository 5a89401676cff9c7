* case drive_nominal: every figure of a plain ideal driver: rise 2.0 ns, fall 1.5 ns, duty 49.63 %, 123 uA, k 0.85 less 6 ns of droop (tau 0.24 us); delays: OUT 50 % at 0.5 ns + half its edge after CLK 50 % (50 ps into its edge), clk5 in step with CLK
* bench: driver_drive
* expect: rise_ns 2.0 0.02
* expect: fall_ns 1.5 0.02
* expect: swing_vpp 10 0.01
* expect: duty_pct 49.625 0.05
* expect: ihv_avg_ua 123 0.5
* expect: k_ratio 0.84 0.01
* expect: out_rise_delay_ns 1.70 0.02
* expect: out_fall_delay_ns 1.3875 0.02
* expect: ls_rise_delay_ns 0 0.01
* expect: ls_fall_delay_ns 0 0.01
.param f_rise=2.5n f_rise_slow=2.5n f_slow=-1 f_fall=1.875n f_shift=0 f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgoff=0 f_pgdip=0
.include fake_driver.sp
