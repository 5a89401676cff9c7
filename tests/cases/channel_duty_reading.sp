* case channel_duty_reading: code 5's high half widened by 3.416667 ns as in channel_duty_high: OUT is above VHV / 2 for 54.1 % = 50 + 100 x 3.416667 ns x 12 MHz of the window exactly (straight edges, crossings of the written waveform), and the bench must read it within 0.02 points from interpolated crossings of VHV / 2
* bench: phase
* expect: duty_pct@6 54.1 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=5 f_dw=3.416667n f_rise=2.5n f_fall=2.5n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
