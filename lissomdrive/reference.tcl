# The reference's RC high-pass (400 fF and 800 kOhm, the paper's Section III) two ways: by
# the corner-frequency equation, and by an ngspice AC run of the kit devices that the tables
# say give those values at tt, 27 degC. The two must agree within 5 %.

namespace eval ::lissomdrive::reference {
    variable c_f 400e-15
    variable r_ohm 800e3
    variable tolerance 0.05
}

# R returns the output to VHV, as R1 does in the channel, since the kit's xhigh_po changes
# with its voltage above the substrate.
proc ::lissomdrive::reference::deck {header side_um length_um vhv} {
    return [join [list "lissomdrive reference: 400 fF / 800 kOhm high-pass of kit devices" $header \
        "Vin in 0 dc 0 ac 1" "Vhv vhv 0 $vhv" \
        "XC1 out in sky130_fd_pr__cap_mim_m3_1 W=[format %.4f $side_um] L=[format %.4f $side_um]" \
        "XR1 vhv out 0 sky130_fd_pr__res_xhigh_po_0p35 L=[format %.4f $length_um]" \
        ".control" "set noaskquit" "set num_threads=1" \
        "ac dec 400 1k 1g" \
        "meas ac pass find vm(out) at=1e9" \
        "let corner = pass/sqrt(2)" \
        "meas ac fc when vm(out)=\$&corner rise=1" \
        "echo ld: pass = \$&pass" "echo ld: fc = \$&fc" ".endc" ".end"] "\n"]
}

# The square MIM's side and the resistor's length in $segments equal segments (um) that
# give 400 fF and 800 kOhm by a point's passive figures.
proc ::lissomdrive::reference::drawn {passive {segments 1}} {
    variable c_f
    variable r_ohm
    namespace path ::lissomdrive::equations
    set side [mim_side_um [dict get $passive mim_area_f_per_um2] [dict get $passive mim_perimeter_f_per_um] $c_f]
    set length [resistor_length_um [dict get $passive xhigh_sheet_ohm] [dict get $passive xhigh_end_ohm] 0.35 \
        [expr {$r_ohm / $segments}]]
    return [list $side $length]
}

# Returns a dict of the figures; the caller prints them and judges the ratio.
proc ::lissomdrive::reference::run {kit table folder} {
    variable c_f
    variable r_ohm
    namespace path ::lissomdrive::equations
    set passive [dict get $table passive]
    set by_equation [corner_frequency_hz $r_ohm $c_f]
    lassign [drawn $passive] side length

    file delete -force $folder
    file mkdir $folder
    set header [::lissomdrive::devices::header $kit [dict get $table corner]]
    ::lissomdrive::devices::write_atomic $folder/reference.sp [deck $header $side $length [dict get $table corner params vhv]]
    ::lissomdrive::devices::run_decks [list $folder/reference.sp] 1
    set figures [::lissomdrive::devices::read_figures $folder/reference.log {pass fc}]
    set by_ac [dict get $figures fc]
    return [dict create fc_equation_hz $by_equation fc_ac_hz $by_ac ratio [expr {$by_ac / $by_equation}] \
        side_um $side length_um $length passband [dict get $figures pass]]
}

# Fails when the AC corner is more than the tolerance from the equation's.
proc ::lissomdrive::reference::check {ratio} {
    variable tolerance
    if {abs($ratio - 1.0) > $tolerance} {
        ::lissomdrive::fail [format "the AC corner is %+.1f %% from the equation's (at most %g %%)" \
            [expr {100.0 * ($ratio - 1.0)}] [expr {100.0 * $tolerance}]]
    }
}
