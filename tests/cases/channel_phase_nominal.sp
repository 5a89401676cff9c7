* case channel_phase_nominal: every code straight through (no line): each code's error 0 (+- 0.05 deg = 11.6 ps, the DFT, exact for OUT straight between time points), duty 50 %; latency 5.4 deg = 360 x 12 MHz x 2.5 ns / 2 (CLK's half-way point to OUT's); duty +- 0.02 points, as channel_duty_reading reads it
* bench: phase
* expect: phase_err_deg@1 0 0.05
* expect: phase_err_deg@2 0 0.05
* expect: phase_err_deg@3 0 0.05
* expect: phase_err_deg@4 0 0.05
* expect: phase_err_deg@5 0 0.05
* expect: phase_err_deg@6 0 0.05
* expect: phase_err_deg@7 0 0.05
* expect: phase_err_deg@8 0 0.05
* expect: duty_pct@1 50 0.02
* expect: duty_pct@8 50 0.02
* expect: latency_deg 5.4 0.02
* judge: phase_err_deg -4 4 pass 0 0.05
* judge: duty_pct 46 54 pass 50 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
