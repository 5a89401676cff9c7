# design/calibration.tcl: a copy cut short
namespace eval ::ld::calibration {
    variable swing_vpp {offset -0.05
