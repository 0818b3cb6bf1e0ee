#!/usr/bin/env tclsh
# gm/ID tables of a specification:
#   tclsh flow/gmid.tcl [-spec FILE] [-build DIR] [-workers N]   builds DIR/gmid/*.tsv
#   tclsh flow/gmid.tcl ... list                                prints the tables it builds
#   tclsh flow/gmid.tcl ... speed                               one process per corner against one per sweep
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-workers 2} $argv]
    set out [file join [dict get $options -build] gmid]
    set workers [dict get $options -workers]
    set mode [dict get $options words]
    if {$mode ni {{} list speed}} { error "unknown mode '$mode' (list or speed)" }
    lit::spec load [dict get $options -spec]
    set corners [dict keys [lit::spec get corners]]
    set devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

    switch -- $mode {
        list {
            foreach device $devices {
                foreach corner $corners { puts [file join $out ${device}_$corner.tsv] }
            }
        }
        speed {
            set times {}
            foreach split {corner sweep} {
                set start [clock milliseconds]
                foreach device {nfet_01v8 pfet_01v8} {
                    lit::gmid build -device $device -corners {tt ss ff sf fs} -workers $workers \
                        -split $split -out [file join [dict get $options -build] gmid_speed $split]
                }
                dict set times $split [expr {([clock milliseconds] - $start) / 1000.0}]
                puts "split by $split: [dict get $times $split] s with $workers worker(s)"
            }
            puts "ratio: [format %.2f [expr {[dict get $times sweep] / [dict get $times corner]}]]"
        }
        default {
            foreach device $devices {
                foreach table [lit::gmid build -device $device -corners $corners -workers $workers -out $out] {
                    puts "wrote $table"
                }
            }
        }
    }
}
