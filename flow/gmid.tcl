#!/usr/bin/env tclsh
# gm/ID tables of the default specification: tclsh flow/gmid.tcl [WORKERS] [speed]
# With 'speed' it times the build split by corner against one ngspice run per (L, VDS) sweep.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

set workers [expr {$argc > 0 ? [lindex $argv 0] : 2}]
lit::spec load specs/ism24.tcl
set corners [dict keys [lit::spec get corners]]

if {[lindex $argv 1] eq "speed"} {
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
    exit 0
}

foreach device {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
    foreach table [lit::gmid build -device $device -corners $corners -workers $workers] {
        puts "wrote $table"
    }
}
