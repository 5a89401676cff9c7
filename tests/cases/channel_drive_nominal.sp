* case channel_drive_nominal: a plain ideal channel at code 0: rise 2.0 ns = 0.8 x 2.5 ns, fall 1.5 ns = 0.8 x 1.875 ns, swing 10 V, duty 49.625 % = 50 - 100 x (2.5 - 1.875) ns / 2 x 12 MHz (OUT half-way at CLK's + half the edge), 123 uA planted from VHV, nothing from VDD; pg's high-pass of 0.85 x 5 V peaks at 4.25 V / (1 + exp(-41.67 ns / 0.24 us)) = 2.31 V above VHV; duty +- 0.02 points, as channel_duty_reading reads it
* bench: drive
* expect: rise_ns 2.0 0.02
* expect: fall_ns 1.5 0.02
* expect: swing_vpp 10 0.01
* expect: duty_pct 49.625 0.02
* expect: ihv_avg_ua 123 0.5
* expect: idd_avg_ua 0 0.5
* expect: vgs_pos_peak_v 2.31 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=1.875n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
