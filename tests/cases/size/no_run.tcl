# design/calibration.tcl: a copy whose first line names no run
namespace eval ::ld::calibration {
    variable swing_vpp {offset -0.05}
}
