* case channel_duty_wraps_low: code 2's high half cut to where it meets a copy 50 ns later, so OUT is high only from 50 ns to 58.33 ns after its own rise: duty 10 % = 100 x (58.33 - 50) ns x 12 MHz; the worst of the 8 codes fails the duty row
* bench: phase
* expect: duty_pct@2 50 0.02
* expect: duty_pct@3 10 0.02
* judge: duty_pct 46 54 fail 10 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=2 f_dw=-50n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
