package ifneeded litlna 0.1 [list apply {{dir} {
    foreach file {files.tcl spec.tcl kit.tcl diffusion.tcl amp.tcl op.tcl axes.tcl gmid.tcl spiral.tcl size.tcl netlist.tcl p1db.tcl span.tcl noise.tcl readback.tcl allowance.tcl extracted.tcl bench.tcl bias.tcl} {
        source [file join $dir $file]
    }
    package provide litlna 0.1
}} $dir]
