package ifneeded lissomdrive 0.1 [list apply {{dir} {
    foreach file {config devices equations predict area size schematic reference compare cli} {
        source [file join $dir $file.tcl]
    }
    package provide lissomdrive 0.1
}} $dir]
