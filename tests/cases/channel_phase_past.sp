* case channel_phase_past: code 3 through a 0.9375 ns line, the others through none: its error 4.05 deg = 360 x 0.9375 ns x 12 MHz, just past the 4 deg limit; codes 2 and 4 stay at 0; duty +- 0.02 points, as channel_duty_reading reads it
* bench: phase
* expect: phase_err_deg@3 0 0.01
* expect: phase_err_deg@4 4.05 0.01
* expect: phase_err_deg@5 0 0.01
* judge: phase_err_deg -4 4 fail 4.05 0.01
* judge: duty_pct 46 54 pass 50 0.02
.param f_dn=0 f_ca=3 f_da=0.9375n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
