# sizes with a width that is not a number
namespace eval ::ld {
    variable mp_w 10x mp_l 0.5 mp_m 4
}
