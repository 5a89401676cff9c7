# layout/common.tcl: read by every layout script (run by scripts/layout.sh in build/).
# Loads the one source of sizes; procs shared by more than one cell belong here.
source [file join $::ld_root design sizes.tcl]
