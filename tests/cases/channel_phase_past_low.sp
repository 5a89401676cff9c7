* case channel_phase_past_low: code 5 straight through, the others (code 0 too) through a 0.9375 ns line: its error -4.05 deg = 360 x -0.9375 ns x 12 MHz, just past the -4 deg limit
* bench: phase
* expect: phase_err_deg@6 -4.05 0.01
* judge: phase_err_deg -4 4 fail -4.05 0.01
.param f_dn=0.9375n f_ca=5 f_da=0 f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
