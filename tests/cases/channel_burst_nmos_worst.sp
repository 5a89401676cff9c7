* case channel_burst_nmos_worst: clk5 peaks at 5.3 V (just past 5.25 V) while pg is pulled 4.2 V below VHV: the NMOS figure is the worst
* bench: burst
* expect: vgs_peak_v 5.3 0.05
* expect: vgs_pmos_peak_v 4.2 0.05
* expect: vgs_nmos_peak_v 5.3 0.05
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=1.875n f_vo=10 f_ihv=123u f_k=0 f_c5=5.3 f_pgdip=4.2
.include fake_channel.sp
