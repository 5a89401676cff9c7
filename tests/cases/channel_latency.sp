* case channel_latency: code 0 through a 2 ns line, the others through none: latency 14.04 deg = 360 x 12 MHz x (2 ns line + 2.5 ns / 2 from CLK's half-way point to OUT's); every other code then reads -8.64 deg = 360 x -2 ns x 12 MHz
* bench: phase
* expect: latency_deg 14.04 0.02
* expect: phase_err_deg@1 0 0.01
* expect: phase_err_deg@2 -8.64 0.01
* expect: phase_err_deg@8 -8.64 0.01
* judge: phase_err_deg -4 4 fail -8.64 0.01
.param f_dn=0 f_ca=0 f_da=2n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
