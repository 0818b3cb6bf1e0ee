#!/usr/bin/env tclsh
# The long form of the benches (lit::bench), outside CI, for the datasheet:
#   tclsh flow/bench.tcl [-spec FILE] [-build DIR] [-corners all|"tt ss"] [-mc N] [-seed S]
#       [-workers W] [-form long|short] [ROW ...]
# Without rows, every row of the specification whose bench is written and prints its figure. Writes DIR/bench/table.md
# and DIR/bench/values.tsv.
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-corners all -mc 30 -seed 7 -workers 2 -form long} $argv]
    set rows [dict get $options words]
    lit::spec load [dict get $options -spec]
    if {$rows eq {}} {
        dict for {name row} [lit::spec get limits] {
            lassign [split [dict get $row figure] .] bench figure
            if {[dict exists $lit::bench::prints $bench] && $figure in [dict get $lit::bench::prints $bench]} {
                lappend rows $name
            }
        }
    }
    set start [clock milliseconds]
    set table [lit::bench $rows -spec [dict get $options -spec] -build [dict get $options -build] \
        -corners [dict get $options -corners] -mc [dict get $options -mc] -seed [dict get $options -seed] \
        -workers [dict get $options -workers] -form [dict get $options -form]]
    set fh [open [file join [dict get $options -build] bench table.md]]
    puts [read $fh]
    close $fh
    puts [format "%d rows at %d corners in %.0f s" [llength $rows] [llength [lsort -unique [lmap e $table {dict get $e corner}]]] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set failing [lmap e $table {expr {[dict get $e verdict] eq "fails" ? "[dict get $e row] at [dict get $e corner]" : [continue]}}]
    if {$failing ne {}} { puts "binding rows that fail: [join $failing {, }]" }
}
