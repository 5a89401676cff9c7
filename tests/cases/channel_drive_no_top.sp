* case channel_drive_no_top: OUT tops out at 8.9 V: no 90 % crossing, rise and fall keep the half period 41.67 ns = 1 / (2 x 12 MHz) (DR-2); swing 8.9 V, past the 9.5 V limit
* bench: drive
* expect: rise_ns 41.67 0.05
* expect: fall_ns 41.67 0.05
* expect: swing_vpp 8.9 0.01
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=1.875n f_vo=8.9 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
