* case channel_phase_inside: code 6 straight through, the others through a 0.914352 ns line = 3.95 / (360 x 12 MHz), code 1 through 1.817130 ns = 7.85 deg: code 1 at +3.9 deg, code 6 at -3.95 deg: all inside, the worst is -3.95 (nearest an edge), which passes
* bench: phase
* expect: phase_err_deg@2 3.9 0.01
* expect: phase_err_deg@7 -3.95 0.01
* judge: phase_err_deg -4 4 pass -3.95 0.01
.param f_dn=0.914352n f_ca=1 f_da=1.817130n f_cb=6 f_db=0 f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
