#!/usr/bin/env tclsh
# lna_amp operating point at every corner of the specification:
#   tclsh benches/run_op.tcl [-spec FILE] [-build DIR]
source [file join [file dirname [info script]] .. flow common.tcl]

flow::main {
    set options [flow::options {} $argv]
    set build [dict get $options -build]
    lit::spec load [dict get $options -spec]
    set sizing [file join $build size lna.tcl]
    set results [lit::op::run -sizing $sizing -schematic [file join $build netlist lna_amp.spice] \
        -out [file join $build op]]
    set data [lit::amp::load $sizing]
    puts [lit::op::table $results]
    puts ""
    set failed 0
    foreach row [lit::op::check $results $data [expr {[lit::spec get idd_max] * 1e3}]] {
        lassign $row name corner value bound verdict
        puts [format "%-12s %-14s %9.4f  %-16s %s" $name $corner $value $bound $verdict]
        if {$verdict ne "pass"} { incr failed }
    }
    set fh [open [file join $build op table.md] w]
    puts $fh [lit::op::table $results]
    close $fh
    exit [expr {$failed > 0}]
}
