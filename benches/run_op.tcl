#!/usr/bin/env tclsh
# lna_amp operating point at every corner of the specification
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

lit::spec load specs/ism24.tcl
set results [lit::op::run -out build/op]
set data [lit::amp::load build/size/lna.tcl]
puts [lit::op::table $results]
puts ""
set failed 0
foreach row [lit::op::check $results $data] {
    lassign $row name corner value bound verdict
    puts [format "%-12s %-14s %9.4f  %-16s %s" $name $corner $value $bound $verdict]
    if {$verdict ne "pass"} { incr failed }
}
set fh [open build/op/table.md w]
puts $fh [lit::op::table $results]
close $fh
exit [expr {$failed > 0}]
