package ifneeded lissomdrive 0.1 [list apply {{dir} {
    foreach file {config devices equations predict reference compare cli} {
        source [file join $dir $file.tcl]
    }
    package provide lissomdrive 0.1
}} $dir]
