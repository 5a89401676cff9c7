* case channel_duty_high: code 5's high half widened by 3.416667 ns: duty 54.1 % = 50 + 100 x 3.416667 ns x 12 MHz, just past 54 %; its pulse's centre moves half that, an error of 7.38 deg = 360 x 1.708333 ns x 12 MHz; duty +- 0.02 points, as channel_duty_reading reads it
* bench: phase
* expect: duty_pct@5 50 0.02
* expect: duty_pct@6 54.1 0.02
* expect: phase_err_deg@6 7.38 0.01
* judge: duty_pct 46 54 fail 54.1 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=5 f_dw=3.416667n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
