#!/usr/bin/env tclsh
# Table build time, one ngspice process per corner against one per (L, VDS) sweep
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

set workers [expr {$argc > 0 ? [lindex $argv 0] : 1}]
lit::spec load specs/ism24.tcl
set times {}
foreach split {corner sweep} {
    set start [clock milliseconds]
    foreach device {nfet_01v8 pfet_01v8} {
        lit::gmid build -device $device -corners {tt ss ff sf fs} -workers $workers \
            -split $split -out build/gmid_speed/$split
    }
    dict set times $split [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "split by $split: [dict get $times $split] s with $workers worker(s)"
}
puts "ratio: [format %.2f [expr {[dict get $times sweep] / [dict get $times corner]}]]"
