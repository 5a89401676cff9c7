* case channel_duty_no_mid: OUT swings to 4 V only, never reaching VHV / 2: no crossing to interpolate, duty 0 % at every code, and the duty row fails
* bench: phase
* expect: duty_pct@1 0 0.02
* expect: duty_pct@8 0 0.02
* judge: duty_pct 46 54 fail 0 0.02
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=2.5n f_vo=4 f_ihv=123u f_k=0.85 f_c5=5 f_pgdip=0
.include fake_channel.sp
