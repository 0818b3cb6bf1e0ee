#!/usr/bin/env tclsh
# Writes the lna_amp schematic from the sizes file: tclsh schematic/write_lna_amp.tcl [OUT]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna

set sizes layout/lna_amp_sizes.tcl
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $root schematic lna_amp.spice]}]
set data [lit::amp::load [file join $root $sizes]]
file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh [lit::amp::spice $data $sizes]
close $fh
