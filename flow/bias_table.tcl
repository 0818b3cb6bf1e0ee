#!/usr/bin/env tclsh
# The characterisation table of lna_bias that the sizer reads: the bias bench at every corner of
# the specification on the sized schematic.
#   tclsh flow/bias_table.tcl [-spec FILE] [-build DIR] [-out FILE]
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-out models/lna_bias_table.tcl} $argv]
    if {[dict get $options words] ne {}} { error "unexpected words '[dict get $options words]'" }
    set build [dict get $options -build]
    lit::spec load [dict get $options -spec]
    set sizing [file join $build size lna.tcl]
    set netlist [list [file join $build netlist bias_pnp.spice] [file join $build netlist lna_bias.spice]]
    set results [dict create]
    foreach corner [dict keys [lit::spec get corners]] {
        dict set results $corner [lit::bench::one bias -corner $corner -sizing $sizing -netlist $netlist \
            -out [file join $build bench table $corner]]
    }
    set out [dict get $options -out]
    lit::write_files [list $out [lit::bias::table_text $results $sizing]]
    dict for {corner figures} $results {
        puts [format "%-11s %8.2f uA  %6.2f %%" $corner [dict get $figures ibias_ua] [dict get $figures ibias_dev_pct]]
    }
    puts "wrote $out"
}
