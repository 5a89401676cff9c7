* case channel_burst_pmos_worst: pg pulled 5.3 V below VHV while CLK is low (just past 5.25 V) while clk5 peaks at 5.0 V: the PMOS figure is the worst
* bench: burst
* expect: vgs_peak_v 5.3 0.05
* expect: vgs_pmos_peak_v 5.3 0.05
* expect: vgs_nmos_peak_v 5.0 0.05
.param f_dn=0 f_ca=-1 f_da=1n f_cb=-1 f_db=1n f_cd=-1 f_dw=1n f_rise=2.5n f_fall=1.875n f_vo=10 f_ihv=123u f_k=0 f_c5=5 f_pgdip=5.3
.include fake_channel.sp
