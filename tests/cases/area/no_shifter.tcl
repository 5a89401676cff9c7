# An area table without the shifter's forms.
namespace eval ::area {
    variable fixed {mp_l 0.5 mn_l 0.5 r1_w 0.35}
    variable ranges {mp_w {4 10} mp_m {1 8} mn_w {2 8} mn_m {1 4} c1_w {6 24} c1_l {6 24} r1_n {2 8} r1_l {10 60}}
    variable forms {
        ld_hv_inverter {
            w {{const 7.28 mp_m 0.79 mn_m 0.79}}
            h {{const 5.62 mp_w 1} {const 4.68 mn_w 1}}
        }
    }
    variable ld_ls5 {w 20.37 h 15.775}
    variable ls5_sizes {mpc_w 4.5}
    variable floorplan {gap 0.3 channel 0.8}
    variable residual_um 0.000
    variable points {}
    variable drivers {}
    variable undrawn {}
}
