* case channel_phase_wrap: code 2 a further 179.5 deg late (a 41.550926 ns line = 179.5 / (360 x 12 MHz), the others none) prints +179.5; code 5 a further 180.5 deg late (41.782407 ns) wraps to -179.5
* bench: phase
* expect: phase_err_deg@3 179.5 0.05
* expect: phase_err_deg@6 -179.5 0.05
* expect: phase_err_deg@8 0 0.05
* judge: phase_err_deg -4 4 fail
.param f_dn=0 f_ca=2 f_da=41.550926n f_cb=5 f_db=41.782407n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
