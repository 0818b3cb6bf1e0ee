#!/usr/bin/env tclsh
# gm/ID tables of the default specification: tclsh flow/gmid.tcl [WORKERS]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

set workers [expr {$argc > 0 ? [lindex $argv 0] : 2}]
lit::spec load specs/ism24.tcl
foreach device {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
    foreach table [lit::gmid build -device $device -corners {tt ss ff sf fs} -workers $workers] {
        puts "wrote $table"
    }
}
