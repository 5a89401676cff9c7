# sizes whose namespace block is never closed
namespace eval ::ld {
    variable mp_w 10.0 mp_l 0.5 mp_m 4
    variable mn_w 4.0 mn_l 0.5 mn_m 2
