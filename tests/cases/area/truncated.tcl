# An area table that stops inside its forms.
namespace eval ::area {
    variable fixed {mp_l 0.5 mn_l 0.5 r1_w 0.35}
    variable ranges {mp_w {4 10} mp_m {1 8} mn_w {2 8} mn_m {1 4} c1_w {6 24} c1_l {6 24} r1_n {2 8} r1_l {10 60}}
    variable forms {
        ld_hv_inverter {
            w {{const 7.28 mp_m 0.79 mn_m 0.79}}
