#!/usr/bin/env tclsh
# Writes the device table of doc/lna_amp.md from a sizing: tclsh doc/lna_amp_devices.tcl [-build DIR]
source [file join [file dirname [info script]] .. flow common.tcl]

flow::main {
    set options [flow::options {} $argv]
    set sizing [file join [dict get $options -build] size lna.tcl]
    set table [lit::amp::device_table [lit::amp::load $sizing]]
    set path doc/lna_amp.md
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [lit::amp::splice $text $lit::amp::table_begin $lit::amp::table_end $table]
    set fh [open $path.tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $path.tmp $path
    puts "wrote the device table of $path from $sizing"
}
