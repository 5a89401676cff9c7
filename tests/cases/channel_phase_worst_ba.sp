* case channel_phase_worst_ba: code 1 straight through, the others through a 0.949074 ns line = 4.1 / (360 x 12 MHz), code 6 through 1.643519 ns = 7.1 deg: code 1 at -4.1 deg, code 6 at +3.0 deg: the worst of the 8 is -4.1 in this order too, which fails
* bench: phase
* expect: phase_err_deg@2 -4.1 0.01
* expect: phase_err_deg@7 3.0 0.01
* judge: phase_err_deg -4 4 fail -4.1 0.01
.param f_dn=0.949074n f_ca=1 f_da=0 f_cb=6 f_db=1.643519n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
