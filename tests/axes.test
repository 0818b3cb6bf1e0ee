package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# the summaries of the make op steps along the accepted axes (lit::axes), on the lines that the
# bench scripts print

set ac_log "| tt | f0_ghz | 2.430 | 2.452 |\n\nf0 against the prediction: worst 1.22 % at ff, pass\n"
set p1db_log [join {
    "| corner | AC gain (dB) | gain at -32 dBm (dB) | P1dB simulated (dBm) | P1dB predicted (dBm) | difference (dB) |"
    "|---|---|---|---|---|---|"
    "| tt | 28.69 | 28.60 | -16.35 | -15.86 | -0.49 |"
    "| ss | 25.81 | 25.70 | -16.08 | -14.54 | -1.54 |"
    ""
    "P1dB against the prediction: worst -1.54 dB at ss, fail"
} \n]
proc span_line {corner gap {verdict pass}} {
    format "%s: range 13.98 dB at vctl_min 0.490 V, model 13.96 dB, gap %s dB (worst -1.00 dB at 0.580 V), slope 1.24 dB per 10 mV,\
        worst S11 -14.67 dB, least Re(Zin) 38.20 ohm; range_db pass, s11_max_db pass, rezin_min pass, gap_db %s;\
        range 10 dB at 0.524 V (1.08 dB per 10 mV), 12 dB at 0.506 V (1.16 dB per 10 mV); 2.7 s" $corner $gap $verdict
}
set op_log "idd_ma       ff_hot            5.3363  <= 6.0           pass\nm1_margin    ss_reslow         -0.0010  > 0              fail\n"

test axes-1.1 {ac and p1db give their worst line, the p1db corners, and the verdict printed} -body {
    set a [lit::axes::summary ac $::ac_log 0]
    set p [lit::axes::summary p1db $::p1db_log 1]
    list [dict get $a f0_err_pct] [dict get $a corner] [dict get $a verdict] \
        [dict get $p diff_db] [dict get $p corner] [dict get $p verdict] [dict get $p corners]
} -result {1.22 ff pass -1.54 ss fail {tt {-16.35 -15.86} ss {-16.08 -14.54}}}

test axes-1.2 {span keeps the gap greatest in magnitude with its sign, in either order of the corners} -body {
    set a [lit::axes::summary span "[span_line tt -0.02]\n[span_line ss -0.19]\n[span_line ff 0.79]\n" 0]
    set b [lit::axes::summary span "[span_line ff 0.79]\n[span_line tt -0.95]\n[span_line ss -0.19]\n" 0]
    list [dict get $a gap_db] [dict get $a corner] [dict get $b gap_db] [dict get $b corner] [dict get $b verdict]
} -result {0.79 ff -0.95 tt pass}

test axes-1.3 {a gap just past its bound, failed by the span script, is a fail; so is a non-zero exit with a pass printed} -body {
    set a [lit::axes::summary span "[span_line tt 1.01 fail]\n[span_line ss 0.99]\n" 1]
    set b [lit::axes::summary ac $::ac_log 1]
    list [dict get $a verdict] [dict get $a gap_db] [dict get $b verdict]
} -result {fail 1.01 fail}

test axes-1.4 {op lists the checks that failed} -body {
    lit::axes::summary op $::op_log 1
} -result {verdict fail failed {{m1_margin -0.0010 at ss_reslow (> 0)}}}

test axes-1.5 {a log without its step's lines, a garbled verdict or exit status, or an unknown step fails} -body {
    lmap args [list {ac "" 0} [list p1db "P1dB against the prediction: worst -1.54 dB at ss, fail\n" 1] \
        [list span "tt: range 13.98 dB at vctl_min\n" 1] [list span [string map {"gap_db pass" "gap_db maybe"} [span_line tt 0.1]] 0] \
        {op "Segmentation fault\n" 139} {noise "| tt | simulated | predicted |\n" 0} [list ac $::ac_log x] {resim "" 0}] {
        catch {lit::axes::summary {*}$args} message
        set message
    }
} -result {{the ac log has no line 'f0 against the prediction'} {the p1db log has no table of corners}\
    {the span log has no line of a corner's range and gap} {the span log's line for tt has the verdict 'maybe'}\
    {the op log has no rows of checks} {the noise log has no table of terms} {the exit status 'x' of step ac is not a number}\
    {no step 'resim'}}

test axes-2.1 {the table gives a case's figures and names the steps that missed; a refused case is its own row} -body {
    set s [dict create op {verdict pass failed {}} noise {verdict pass} \
        ac {f0_err_pct 1.22 corner ff verdict pass} p1db {diff_db -1.54 corner ss verdict fail corners {tt {-16.35 -15.86} ss {-16.08 -14.54} ff {-16.97 -16.69}}} \
        span {gap_db 0.79 corner ff verdict pass}]
    set lines [split [lit::axes::table [list [list spec_a $s {rf_out rf_out input}] [list refused_b {refused {lit::size: none of 40 candidates}} {}]]] \n]
    lrange $lines 2 end
} -result {{| spec_a | 1.22 at ff, pass | -16.35 / -16.08 / -16.97 | -1.54 at ss, fail | rf_out / rf_out / input | +0.79 at ff, pass | pass | miss: p1db |}\
    {| refused_b | refused by the sizer: lit::size: none of 40 candidates |  |  |  |  |  | refused |}}

test axes-2.2 {a row without one of its step summaries fails} -body {
    lit::axes::table [list [list spec_a [dict create op {verdict pass failed {}} ac {}] {}]]
} -returnCodes error -result {the row of spec_a has no noise summary}

test axes-2.3 {a step summary without its verdict fails} -body {
    lit::axes::table [list [list spec_a [dict create op {verdict pass failed {}} ac {} noise {verdict pass} p1db {} span {}] {}]]
} -returnCodes error -result {the ac summary of spec_a has no verdict}

cleanupTests
