# The sizer's models along the accepted axes of the specification: each specification of
# tests/cases sized and run through the operating-point, AC, noise, P1dB and gain-control
# benches of make op, and one row a specification of the verdicts that those benches print
# (flow/axes.tcl, make axes; outside CI).
namespace eval lit::axes {
    # the bench scripts of make op, in its order, with the corners each runs
    variable steps {
        op {benches/run_op.tcl {}}
        ac {benches/run_ac.tcl {tt ss ff}}
        noise {benches/run_noise.tcl {tt ss}}
        p1db {benches/run_p1db.tcl {tt ss ff}}
        span {benches/run_span.tcl {tt ss ff}}
    }
}

# the figures and verdict of one step from what its script printed and its exit status rc.
# Returns a dict with verdict (fail where the script exited non-zero or printed a fail) and, by
# step: ac f0_err_pct and corner; p1db diff_db, corner and per corner {simulated predicted};
# span gap_db (the greatest in magnitude, keeping its sign) and corner; op the check rows that
# failed. A log without the lines that its step prints is an error, whatever the exit status.
proc lit::axes::summary {step text rc} {
    if {![string is integer -strict $rc]} { error "the exit status '$rc' of step $step is not a number" }
    set result [dict create]
    switch -- $step {
        ac {
            if {![regexp -line {^f0 against the prediction: worst ([-+0-9.]+) % at (\S+), (pass|fail)$} $text -> value corner verdict]} {
                error "the ac log has no line 'f0 against the prediction'"
            }
            set result [dict create f0_err_pct $value corner $corner verdict $verdict]
        }
        p1db {
            if {![regexp -line {^P1dB against the prediction: worst ([-+0-9.]+) dB at (\S+), (pass|fail)$} $text -> value corner verdict]} {
                error "the p1db log has no line 'P1dB against the prediction'"
            }
            set corners [dict create]
            foreach {- c sim pred} [regexp -all -line -inline {^\| (\w+) \| [-0-9.]+ \| [-0-9.]+ \| ([-0-9.]+) \| ([-0-9.]+) \| [-+0-9.]+ \|$} $text] {
                dict set corners $c [list $sim $pred]
            }
            if {![dict size $corners]} { error "the p1db log has no table of corners" }
            set result [dict create diff_db $value corner $corner verdict $verdict corners $corners]
        }
        span {
            set worst {}
            set verdict pass
            foreach line [split $text \n] {
                if {![regexp {^(\w+): range [-0-9.]+ dB at vctl_min .*, gap ([-0-9.]+) dB .*; range_db (\w+), s11_max_db (\w+), rezin_min (\w+), gap_db (\w+); range } \
                        $line -> corner gap v1 v2 v3 v4]} {
                    continue
                }
                foreach v [list $v1 $v2 $v3 $v4] {
                    if {$v ni {pass fail}} { error "the span log's line for $corner has the verdict '$v'" }
                    if {$v eq "fail"} { set verdict fail }
                }
                if {$worst eq {} || abs($gap) > abs([lindex $worst 1])} { set worst [list $corner $gap] }
            }
            if {$worst eq {}} { error "the span log has no line of a corner's range and gap" }
            set result [dict create gap_db [lindex $worst 1] corner [lindex $worst 0] verdict $verdict]
        }
        op {
            set rows [regexp -all -line -inline {^(\w+)\s+(\w+)\s+([-0-9.eE+]+)\s+(.+?)\s+(pass|fail)$} $text]
            if {$rows eq {}} { error "the op log has no rows of checks" }
            set failed {}
            foreach {- name corner value bound verdict} $rows {
                if {$verdict eq "fail"} { lappend failed "$name $value at $corner ($bound)" }
            }
            set result [dict create verdict [expr {$failed eq {} ? "pass" : "fail"}] failed $failed]
        }
        noise {
            if {![regexp -line {^\| NF from the analysis, dB \| [-0-9.]+ \|} $text]} { error "the noise log has no table of terms" }
            set result [dict create verdict pass]
        }
        default { error "no step '$step'" }
    }
    if {$rc != 0} { dict set result verdict fail }
    return $result
}

# the markdown table of the rows {name summaries limits} where summaries holds a summary a step
# (or the key refused with the sizer's message)
proc lit::axes::table {rows} {
    set lines [list "| specification | f0 worst (%) | P1dB tt / ss / ff simulated (dBm) | P1dB worst difference (dB) | limiting node tt / ss / ff | span gap worst (dB) | op, noise | held |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name s limits
        if {[dict exists $s refused]} {
            lappend lines "| $name | refused by the sizer: [dict get $s refused] |  |  |  |  |  | refused |"
            continue
        }
        set misses {}
        foreach step [dict keys $lit::axes::steps] {
            if {![dict exists $s $step]} { error "the row of $name has no $step summary" }
        }
        foreach step [dict keys $lit::axes::steps] {
            if {![dict exists $s $step verdict]} { error "the $step summary of $name has no verdict" }
            if {[dict get $s $step verdict] ne "pass"} { lappend misses $step }
        }
        set ac [dict get $s ac]
        set p [dict get $s p1db]
        set span [dict get $s span]
        set sims {}
        foreach c {tt ss ff} {
            if {[dict exists $p corners $c]} {
                lappend sims [format %.2f [lindex [dict get $p corners $c] 0]]
            } else {
                lappend sims -
            }
        }
        set other [list]
        if {[dict get $s op verdict] ne "pass"} { lappend other "op fails: [join [dict get $s op failed] {; }]" }
        if {[dict get $s noise verdict] ne "pass"} { lappend other "noise fails" }
        set other [expr {$other eq {} ? "pass" : [join $other {; }]}]
        lappend lines [format "| %s | %.2f at %s, %s | %s | %+.2f at %s, %s | %s | %+.2f at %s, %s | %s | %s |" $name \
            [dict get $ac f0_err_pct] [dict get $ac corner] [dict get $ac verdict] [join $sims { / }] \
            [dict get $p diff_db] [dict get $p corner] [dict get $p verdict] [join $limits { / }] \
            [dict get $span gap_db] [dict get $span corner] [dict get $span verdict] $other \
            [expr {$misses eq {} ? "yes" : "miss: [join $misses {, }]"}]]
    }
    return [join $lines \n]
}
