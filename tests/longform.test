package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# lit::bench, the long form: the names it takes, the specification it uses and its progress lines

lit::spec load [file join $::root specs ism24.tcl]

test longform-1.1 {bench and figure names map to the specification's rows} -body {
    lmap name {s11 gain nf p1db gainctl iip3 idd f0} { dict keys [lit::bench::rows [list $name]] }
} -result {s11 gain nf p1db {gainctl_range gainctl_s11} iip3 idd f0_prediction}

test longform-1.2 {the session's names give each row once} -body {
    dict keys [lit::bench::rows {s11 gain nf p1db gainctl}]
} -result {gain gainctl_range gainctl_s11 nf p1db s11}

test longform-1.3 {a bench name takes every row that the bench measures} -body {
    list [dict keys [lit::bench::rows {noise}]] [dict keys [lit::bench::rows {sp}]]
} -result {{bias_noise nf nf_methods nf_stretch} {s11 s12}}

test longform-1.4 {a name that is neither a row nor a bench fails with the names that it takes} -body {
    list [catch {lit::bench::rows {s21}} message] [string match "'s21' is neither a row of the specification nor a bench*benches: op, sp*also f0*" $message]
} -result {1 1}

test longform-1.5 {a bench that measures no row of the specification fails} -body {
    lit::bench::rows {loop}
} -returnCodes error -result {the loop bench measures no row of the specification}

test longform-2.1 {the long form uses the specification that is loaded, not the default} -setup {
    set case [file join $::root tests cases spec_load600.tcl]
    lit::spec load $case
} -body {
    set status [catch {lit::bench {s11} -sizing [file join [scratch] nofile.tcl]} message]
    list $status $message [expr {[lit::spec file] eq [file normalize $case]}]
} -cleanup {
    lit::spec load [file join $::root specs ism24.tcl]
} -match glob -result {1 {the sizing */nofile.tcl cannot be read (make size)} 1}

test longform-2.2 {with no specification loaded the long form stops and names the remedy} -setup {
    set saved $lit::spec::current
    set lit::spec::current {}
} -body {
    lit::bench {s11}
} -cleanup {
    set lit::spec::current $saved
} -returnCodes error -result {no specification is loaded (lit::spec load FILE)}

proc report {key done total failures} { lappend ::reported [list $key $done $total $failures] }

test longform-3.1 {the pool reports each run as it ends, with the count of failures so far} -body {
    set ::reported {}
    set dir [scratch]
    set ok [write_file [file join $dir ok.tcl] {puts "a = 1"}]
    set bad [write_file [file join $dir bad.tcl] {exit 1}]
    set tclsh [info nameofexecutable]
    set jobs [list [list {sp tt 0} [list $tclsh $ok] [file join $dir 1.err]] \
        [list {sp ff 0} [list $tclsh $bad] [file join $dir 2.err]] \
        [list {sp ss 0} [list $tclsh $ok] [file join $dir 3.err]]]
    set results [lit::bench::pool $jobs 1 report]
    list [lmap r $::reported {lrange $r 1 end}] [lsort [lmap r $::reported {lindex $r 0 1}]] [dict get $results {sp ff 0}]
} -result {{{1 3 0} {2 3 1} {3 3 1}} {ff ss tt} {1 {}}}

test longform-3.2 {the progress line gives runs done of the total, failures and the last run} -body {
    set ch [open |[list [info nameofexecutable] << "lappend auto_path [file join $::root tcl]; package require litlna; lit::bench::progress {noise ff 9} 4 186 1"]]
    set line [string trim [read $ch]]
    close $ch
    set line
} -result {lit::bench: 4 of 186 runs done, 1 failed; last noise at ff seed 9}

cleanupTests
