#!/usr/bin/env tclsh
# The sizer's models along the accepted axes (make axes; outside CI):
#   tclsh flow/axes.tcl -spec FILE -build DIR     size one specification into DIR and run the
#                                                 benches of make op on it, each step on to the
#                                                 end; writes DIR/axes.tcl, the step summaries
#   tclsh flow/axes.tcl -table FILE DIR ...       the table of the folders' summaries into FILE
# A step that fails its own check is a miss in the summary; a step that cannot be judged (a crash
# without its summary lines) stops the script with its message, and no summary is written.
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-table {} -workers 2} $argv]
    set table [dict get $options -table]
    if {$table ne {}} {
        set rows {}
        foreach dir [dict get $options words] {
            set path [file join $dir axes.tcl]
            if {![file exists $path]} { error "$path is missing: run the case first" }
            set fh [open $path]
            set row [read $fh]
            close $fh
            if {[catch {llength $row} n] || $n != 3} { error "$path is not a row of three items" }
            lappend rows $row
        }
        if {$rows eq {}} { error "no case folders given" }
        set text [lit::axes::table $rows]
        file mkdir [file dirname $table]
        set fh [open $table.part w]
        puts $fh $text
        close $fh
        file rename -force $table.part $table
        puts $text
        exit 0
    }

    if {[dict get $options words] ne {}} { error "unexpected words '[dict get $options words]'" }
    set spec [dict get $options -spec]
    set build [dict get $options -build]
    set name [file rootname [file tail $spec]]
    if {![file exists $spec]} { error "the specification $spec is missing" }
    set out [file join $build axes.tcl]
    file delete -force $out
    file mkdir $build

    # the gm/ID tables (when any is missing), the sizing and the schematics, in the case's folder
    set tclsh [info nameofexecutable]
    set tables [exec $tclsh flow/gmid.tcl -spec $spec -build $build list]
    if {[lsearch -exact [lmap t $tables { file exists $t }] 0] >= 0} {
        set log [file join $build gmid.log]
        if {[catch {exec $tclsh flow/gmid.tcl -spec $spec -build $build -workers [dict get $options -workers] >& $log}]} {
            error "case $name: the gm/ID tables failed (see $log)"
        }
    }
    set log [file join $build size.log]
    if {[catch {exec $tclsh flow/size.tcl -spec $spec -build $build >& $log}]} {
        set fh [open $log]
        set text [read $fh]
        close $fh
        # the sizer's refusal of a specification that no candidate holds; any other failure stops
        if {![regexp -line {^size\.tcl: (lit::size: (?:none of|the \d+ best candidates) .*)$} $text -> reason]} {
            error "case $name: the sizing failed without the sizer's refusal (see $log)"
        }
        set row [list $name [dict create refused $reason] {}]
    } else {
        set summaries [dict create]
        dict for {step entry} $lit::axes::steps {
            lassign $entry script corners
            set log [file join $build $step.log]
            set rc [catch {exec $tclsh $script -spec $spec -build $build {*}$corners >& $log}]
            set fh [open $log]
            set text [read $fh]
            close $fh
            if {[catch {lit::axes::summary $step $text $rc} summary]} {
                error "case $name, step $step: $summary (see $log)"
            }
            dict set summaries $step $summary
        }
        set predictions [lit::size::predictions [file join $build size lna.tcl] schematic]
        set limits [lmap corner {tt ss ff} { dict get $predictions $corner p1db_limit }]
        set row [list $name $summaries $limits]
    }
    set fh [open $out.part w]
    puts $fh $row
    close $fh
    file rename -force $out.part $out
    puts "$name: [expr {[dict exists [lindex $row 1] refused] ? "refused by the sizer" : "judged"}]; wrote $out"
}
