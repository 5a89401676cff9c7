# sizes without C1's sides
namespace eval ::ld {
    variable mp_w 10.0 mp_l 0.5 mp_m 4
    variable mn_w 4.0 mn_l 0.5 mn_m 2
    variable r1_w 0.35 r1_l 28.0 r1_n 4
}
