# A size set unlike today's: five R1 segments of 20 um, three PMOS fingers, 3 um NMOS, C1 10 x 10 um.
namespace eval ::ld {
    variable mp_w 10.0 mp_l 0.5 mp_m 3
    variable mn_w 3.0  mn_l 0.5 mn_m 2
    variable c1_w 10.0 c1_l 10.0
    variable r1_w 0.35 r1_l 20.0 r1_n 5
    variable tau_max_s 3.2e-7
    variable mpi_w 2.0 mpi_l 0.5 mpi_m 1
    variable mni_w 1.0 mni_l 0.5 mni_m 1
    variable mn1_w 4.0 mn1_l 0.5 mn1_m 1
    variable mn2_w 4.0 mn2_l 0.5 mn2_m 1
    variable mp1_w 1.0 mp1_l 1.0 mp1_m 1
    variable mp2_w 1.0 mp2_l 1.0 mp2_m 1
    variable mpa_w 1.0 mpa_l 0.5 mpa_m 1
    variable mna_w 0.5 mna_l 0.5 mna_m 1
    variable mpb_w 3.0 mpb_l 0.5 mpb_m 1
    variable mnb_w 1.5 mnb_l 0.5 mnb_m 1
    variable mpc_w 4.5 mpc_l 0.5 mpc_m 2
    variable mnc_w 4.5 mnc_l 0.5 mnc_m 1
}
