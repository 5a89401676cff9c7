* case channel_drive_fall_past: fall 5.05 ns = 0.8 x 6.3125 ns, just past its 5 ns limit
* bench: drive
* expect: rise_ns 2.0 0.02
* expect: fall_ns 5.05 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=6.3125n f_vo=10 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
