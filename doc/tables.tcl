#!/usr/bin/env tclsh
# Writes the generated sections of the design notes from a sizing: tclsh doc/tables.tcl [-spec FILE] [-build DIR]
# the device table of doc/lna_amp.md and the layer study of doc/spirals.md
source [file join [file dirname [info script]] .. flow common.tcl]

flow::main {
    set options [flow::options {} $argv]
    lit::spec load [dict get $options -spec]
    set sizing [file join [dict get $options -build] size lna.tcl]
    set data [lit::amp::load $sizing]
    set sections [list doc/lna_amp.md {device table} [lit::amp::device_table $data] \
        doc/spirals.md {layer study} [lit::spiral::study [lit::amp::tanks $data]]]
    foreach {path name body} $sections {
        set fh [open $path]
        set text [read $fh]
        close $fh
        set text [lit::amp::splice $text {*}[lit::amp::markers $name] $body]
        set fh [open $path.tmp w]
        puts -nonewline $fh $text
        close $fh
        file rename -force $path.tmp $path
        puts "wrote the $name of $path from $sizing"
    }
}
