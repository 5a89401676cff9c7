# Shared by the tcltests: the package, and tables made from a formula.
package require tcltest 2
namespace import ::tcltest::*

set test_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 $test_root]
package require lissomdrive

# A table {x y z} over two grids {start stop step}, z = the expression in x and y.
proc make_table {xspec yspec expression} {
    set xs [::lissomdrive::devices::grid $xspec]
    set ys [::lissomdrive::devices::grid $yspec]
    set z {}
    foreach x $xs {
        set row {}
        foreach y $ys { lappend row [expr $expression] }
        lappend z $row
    }
    return [dict create x $xs y $ys z $z]
}

# True when a and b agree within a relative tolerance (or an absolute one near zero).
proc near {a b {relative 1e-3} {absolute 1e-12}} {
    return [expr {abs($a - $b) <= max($relative * abs($b), $absolute)}]
}

# Expects a script to fail with the tool's error code; returns its message.
proc tool_error {script} {
    if {![catch {uplevel 1 $script} message options]} { return "no error" }
    if {[dict get $options -errorcode] ne "LISSOMDRIVE"} { return "other error: $message" }
    return $message
}
