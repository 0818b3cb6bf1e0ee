package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]

# steps from columns; S11 and Re(Zin) default to harmless values
proc sweep {vctls gains {s11s {}} {rezins {}}} {
    set steps {}
    foreach v $vctls g $gains s $s11s r $rezins {
        if {$s eq {}} { set s -15.0 }
        if {$r eq {}} { set r 40.0 }
        lappend steps [dict create vctl $v gain $g s11 $s rezin $r i2 1.0 irep 0.1 vnc 0.3 vg2 0.6]
    }
    return $steps
}

proc figures {count} {
    set figures [dict create]
    for {set k 0} {$k < $count} {incr k} {
        foreach name $lit::span::quantities { dict set figures ${name}_$k [expr {1.2 - 0.1 * $k}] }
    }
    return $figures
}

proc sizing_with_span {span} {
    set path [sizes_with {}]
    set fh [open $path a]
    puts $fh [list set schematic_span $span]
    close $fh
    return $path
}

set vctls {1.2 1.0 0.8 0.6 0.4}
set gains {20.0 19.0 17.0 12.0 5.0}
set model {vctl_min 0.7 range_db 5.5 steps {{1.2 0.0 -20} {0.7 5.5 -19}}}

test span-1.1 {the sweep figures become steps in order} -body {
    set steps [lit::span::steps [figures 3] 3]
    list [llength $steps] [format %.2f [dict get [lindex $steps 2] vctl]] [format %.2f [dict get [lindex $steps 1] vg2]]
} -result {3 1.00 1.10}

test span-1.2 {a missing sweep figure fails and names it} -body {
    lit::span::steps [dict remove [figures 3] rezin_2] 3
} -returnCodes error -result {sweep figure rezin_2 is missing}

test span-1.3 {a garbled sweep figure fails and names it} -body {
    lit::span::steps [dict replace [figures 3] gain_1 1.2x] 3
} -returnCodes error -result {sweep figure gain_1 is not a number: '1.2x'}

test span-1.4 {a sweep whose vctl does not fall fails} -body {
    lit::span::steps [dict replace [figures 3] vctl_2 1.1] 3
} -returnCodes error -result {sweep step 2: vctl 1.1 V does not fall from the step before}

test span-2.1 {the model of a corner is read from the sizing file} -body {
    set path [sizing_with_span [list tt $model ss {vctl_min 0.6 range_db 12 steps {{1.14 0 -18} {0.6 12 -17}}}]]
    dict get [lit::span::model $path ss] range_db
} -result 12

test span-2.2 {a sizing file without the span fails and names it} -body {
    lit::span::model [sizes_with {}] tt
} -returnCodes error -match glob -result {sizing file */sizes.tcl: 'schematic_span' is not set}

test span-2.2b {a span that is not a dictionary of corners fails and names it} -body {
    lit::span::model [sizing_with_span {tt {vctl_min 0.7} ss}] tt
} -returnCodes error -match glob -result {sizing file *: 'schematic_span' is not a dictionary of corners}

test span-2.3 {a span without the corner fails} -body {
    lit::span::model [sizing_with_span [list tt $model]] ff
} -returnCodes error -match glob -result {sizing file *: 'schematic_span' has no corner ff}

test span-2.4 {a garbled model step fails and names it} -body {
    lit::span::model [sizing_with_span {tt {vctl_min 0.7 range_db 5.5 steps {{1.2 0.0 -20} {0.7 5.5}}}}] tt
} -returnCodes error -match glob -result {sizing file *: 'schematic_span', corner tt: step 1 is not {vctl range_db s11_db}: '0.7 5.5'}

test span-2.5 {a vctl_min that is not a number fails} -body {
    lit::span::model [sizing_with_span {tt {vctl_min 0.7V range_db 5.5 steps {{1.2 0.0 -20} {0.7 5.5 -19}}}}] tt
} -returnCodes error -match glob -result {sizing file *: 'schematic_span', corner tt: vctl_min is not a number: '0.7V'}

test span-2.6 {a model without its range fails} -body {
    lit::span::model [sizing_with_span {tt {vctl_min 0.7 steps {{1.2 0.0 -20} {0.7 5.5 -19}}}}] tt
} -returnCodes error -match glob -result {sizing file *: 'schematic_span', corner tt: range_db is missing}

test span-3.1 {range, gap and slope at vctl_min are interpolated between steps} -body {
    set r [lit::span::compare [sweep $vctls $gains] [dict replace $model range_db 6.0]]
    lmap key {range_db gap_db slope_db_10mv} { format %.4f [dict get $r $key] }
} -result {5.5000 0.5000 0.2500}

test span-3.2 {the worst S11 is found in both orders, and a step past vctl_min is left out} -body {
    list [dict get [lit::span::compare [sweep $vctls $gains {-15 -9 -12 -13 -5}] $model] s11_max_db] \
         [dict get [lit::span::compare [sweep $vctls $gains {-15 -12 -13 -9 -5}] $model] s11_max_db]
} -result {-9 -9}

test span-3.3 {the least Re(Zin) is found in both orders, and a step past vctl_min is left out} -body {
    list [dict get [lit::span::compare [sweep $vctls $gains {} {30 2 40 35 -1}] $model] rezin_min] \
         [dict get [lit::span::compare [sweep $vctls $gains {} {30 40 35 2 -1}] $model] rezin_min]
} -result {2 2}

test span-3.4 {the worst gap keeps its sign and is found in both orders} -body {
    set early {vctl_min 0.7 range_db 5.5 steps {{1.2 0.0 -20} {1.0 3.0 -20} {0.8 3.5 -20} {0.7 5.5 -19}}}
    set late {vctl_min 0.7 range_db 5.5 steps {{1.2 0.0 -20} {1.0 1.5 -20} {0.8 0.5 -20} {0.7 5.5 -19}}}
    lmap m [list $early $late] {
        set r [lit::span::compare [sweep $vctls $gains] $m]
        format "%.2f at %.1f" [dict get $r gap_worst_db] [dict get $r gap_worst_vctl]
    }
} -result {{2.00 at 1.0} {-2.50 at 0.8}}

test span-3.5 {a sweep that stops above vctl_min fails} -body {
    lit::span::compare [sweep {1.2 1.0 0.8} {20 19 17}] $model
} -returnCodes error -result {the sweep (1.200 to 0.800 V) does not reach vctl 0.700 V}

test span-3.6 {the vctl of a range is interpolated, and a range never reached gives none} -body {
    set steps [sweep $vctls $gains]
    list [format %.3f [lit::span::reach $steps 10]] [lit::span::reach $steps 16]
} -result {0.543 {}}

test span-3.7 {a vctl or a range in the last segment of the sweep is found there} -body {
    set steps [sweep $vctls $gains]
    list [lit::span::segment $steps 0.5] [format %.3f [lit::span::slope $steps 0.5]] \
        [format %.4f [lit::span::reach $steps 14]] [lit::span::segment $steps 0.4]
} -result {4 0.350 0.4286 4}

proc verdicts {args} {
    set result [dict merge {range_db 12 s11_max_db -15 rezin_min 40 gap_db 0} $args]
    lmap row [lit::span::check $result] { lindex $row 3 }
}

test span-4.1 {the range passes at 10 dB and fails just under} -body {
    list [verdicts range_db 10.0] [verdicts range_db 9.999]
} -result {{pass pass pass pass} {fail pass pass pass}}

test span-4.2 {S11 passes at -8 dB and fails just over} -body {
    list [verdicts s11_max_db -8.0] [verdicts s11_max_db -7.999]
} -result {{pass pass pass pass} {pass fail pass pass}}

test span-4.3 {Re(Zin) passes just over zero and fails at zero} -body {
    list [verdicts rezin_min 0.001] [verdicts rezin_min 0.0]
} -result {{pass pass pass pass} {pass pass fail pass}}

test span-4.4 {the gap passes at 1 dB either way and fails just past} -body {
    list [verdicts gap_db 1.0] [verdicts gap_db -1.0] [verdicts gap_db 1.001] [verdicts gap_db -1.001]
} -result {{pass pass pass pass} {pass pass pass pass} {pass pass pass fail} {pass pass pass fail}}

test span-4.5 {a result without a number fails and names it} -body {
    lit::span::check {range_db 12 s11_max_db -15 rezin_min {} gap_db 0}
} -returnCodes error -result {the span result has no number rezin_min}

test span-5.1 {a short sweep of the deck at tt parses, and gain and current fall with vctl} -body {
    set steps [lit::span::run -corner tt -vstep 0.2 -low 0.5 -out [scratch] \
        -deck [file join $::root benches lna_amp_span.sp] \
        -sizing [file join $::root tests cases lna_sizes.tcl] -schematic [file join $::root schematic lna_amp.spice]]
    set falling 1
    for {set k 1} {$k < [llength $steps]} {incr k} {
        foreach key {gain i2} {
            if {[dict get [lindex $steps $k] $key] >= [dict get [lindex $steps $k-1] $key]} { set falling 0 }
        }
    }
    list [lmap step $steps { format %.2f [dict get $step vctl] }] $falling \
        [expr {[dict get [lindex $steps 0] gain] > 15}] [expr {[dict get [lindex $steps 0] rezin] > 0}]
} -result {{1.20 1.00 0.80 0.60} 1 1 1}

cleanupTests
