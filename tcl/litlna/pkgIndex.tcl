package ifneeded litlna 0.1 [list apply {{dir} {
    foreach file {amp.tcl op.tcl} {
        source [file join $dir $file]
    }
    package provide litlna 0.1
}} $dir]
