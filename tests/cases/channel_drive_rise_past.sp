* case channel_drive_rise_past: rise 5.05 ns = 0.8 x 6.3125 ns, just past its 5 ns limit
* bench: drive
* expect: rise_ns 5.05 0.02
* expect: fall_ns 1.5 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=6.3125n f_fall=1.875n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
