#!/usr/bin/env tclsh
# Sizing and schematic of the default specification: tclsh flow/size.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

lit::spec load specs/ism24.tcl
set result [lit::size -topology folded -f0 [lit::spec get f0] -vdd [lit::spec get vdd] -idd [lit::spec get idd_max]]
foreach miss [dict get $result misses] { puts "predicted miss: $miss" }
dict for {corner p} [dict get $result predictions] {
    puts [format "%-11s f0 %.3f GHz  gain %5.2f dB  S11 %6.2f dB  NF %5.2f dB  idd %5.3f mA" $corner \
        [expr {[dict get $p f0] / 1e9}] [dict get $p gain_db] [dict get $p s11_max_db] [dict get $p nf_max_db] \
        [expr {[dict get $p idd] * 1e3}]]
}
puts "wrote [lit::netlist -sizing build/size/lna.tcl -out build/netlist/lna_amp.spice]"
