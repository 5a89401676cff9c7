# The first-cut sizes of doc/driver.md, which design/sizes.tcl held until the sizing tool wrote it.
# One source of sizes for the layout scripts in layout/; the xschem schematics carry the
# same values and LVS holds the two together.
# Units: um. Names: <instance>_<w|l|m>; every MOS is thick oxide (g5v0d10v5), L >= 0.5 um.
namespace eval ::ld {
    # ld_hv_inverter: driver PMOS (gate pg, source and n-well VHV) and NMOS (gate clk5)
    variable mp_w 10.0 mp_l 0.5 mp_m 4
    variable mn_w 4.0  mn_l 0.5 mn_m 2
    # ld_rc_shifter: C1 cap_mim_m3_1 (top plate pg, bottom plate clk5); R1 res_xhigh_po_0p35,
    # r1_n equal segments in series from VHV to pg, substrate terminal VSS
    variable c1_w 12.0 c1_l 12.0
    variable r1_w 0.35 r1_l 28.0 r1_n 4
    # ld_ls5: input inverter on VDD (thick oxide, so one HV region holds every device)
    variable mpi_w 2.0 mpi_l 0.5 mpi_m 1
    variable mni_w 1.0 mni_l 0.5 mni_m 1
    # cross-coupled shifter: pull-downs driven from IN and inb, weak PMOS latch on V5
    variable mn1_w 4.0 mn1_l 0.5 mn1_m 1
    variable mn2_w 4.0 mn2_l 0.5 mn2_m 1
    variable mp1_w 1.0 mp1_l 1.0 mp1_m 1
    variable mp2_w 1.0 mp2_l 1.0 mp2_m 1
    # 5 V buffer x1 -> a -> b -> OUT (clk5), taper 3
    variable mpa_w 1.0 mpa_l 0.5 mpa_m 1
    variable mna_w 0.5 mna_l 0.5 mna_m 1
    variable mpb_w 3.0 mpb_l 0.5 mpb_m 1
    variable mnb_w 1.5 mnb_l 0.5 mnb_m 1
    variable mpc_w 4.5 mpc_l 0.5 mpc_m 2
    variable mnc_w 4.5 mnc_l 0.5 mnc_m 1
}
