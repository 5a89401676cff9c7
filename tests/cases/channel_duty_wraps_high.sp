* case channel_duty_wraps_high: code 5's high half joined by a copy 50 ns later, which runs past the next cycle's start: OUT is low only from 41.67 ns to 50 ns of each cycle, so duty is 90 % = 100 - 100 x (50 - 41.67) ns x 12 MHz, with OUT high where the window opens; the worst of the 8 codes fails the duty row
* bench: phase
* expect: duty_pct@5 50 0.02
* expect: duty_pct@6 90 0.02
* judge: duty_pct 46 54 fail 90 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=5 f_dw=50n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
