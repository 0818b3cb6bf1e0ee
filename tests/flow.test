package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root flow common.tcl]

# a flow script run as make runs it: {exit-status stderr}
proc flow_run {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root flow $script] {*}$args 2>@1} output]
    # exec adds its own line for a non-zero exit
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test flow-1.1 {the options of a flow script: defaults, values, words} -body {
    flow::options {-workers 2} {-build b -workers 4 tt ss}
} -result {-spec specs/ism24.tcl -build b -workers 4 words {tt ss}}

test flow-1.2 {an unknown option and an option without its value fail} -body {
    list [catch {flow::options {} {-nokit 1}} a] $a [catch {flow::options {} {-build}} b] $b
} -result {1 {unknown option '-nokit' (one of -spec, -build)} 1 {option -build needs a value}}

test flow-2.1 {every flow script refuses an unknown option with one line that names it} -body {
    lmap script {allowance.tcl axes.tcl bench.tcl bias_char.tcl bias_table.tcl gmid.tcl readback.tcl size.tcl} {
        lassign [flow_run $script -nokit 1] status output
        list $status [llength [split $output \n]] [string match "$script: unknown option '-nokit' (one of -spec, -build*" $output]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test flow-2.1b {the characterisation tables stop at once on a netlist that cannot be read, and the axes table on a missing case} -body {
    set dir [scratch]
    list [flow_run bias_char.tcl -build $dir -netlist [file join $dir none.spice]] \
        [flow_run axes.tcl -table [file join $dir table.md] [file join $dir nocase]] [file exists [file join $dir table.md]]
} -match glob -result {{1 {bias_char.tcl: the netlist */none.spice cannot be read (signoff extract *)}} {1 {axes.tcl: */nocase/axes.tcl is missing: run the case first}} 0}

test flow-2.2 {the scripts that read the specification stop on a missing one and write nothing} -body {
    set build [scratch]
    lmap script {bench.tcl bias_table.tcl gmid.tcl size.tcl} {
        lassign [flow_run $script -spec nofile.tcl -build $build] status output
        list $status $output [glob -nocomplain -directory $build *]
    }
} -result {{1 {bench.tcl: specification nofile.tcl cannot be read} {}} {1 {bias_table.tcl: specification nofile.tcl cannot be read} {}}\
    {1 {gmid.tcl: specification nofile.tcl cannot be read} {}} {1 {size.tcl: specification nofile.tcl cannot be read} {}}}

test flow-2.3 {size.tcl without gm/ID tables stops with one message and leaves no sizing or schematic} -body {
    set build [scratch]
    lassign [flow_run size.tcl -build $build] status output
    list $status [llength [split $output \n]] [string match "size.tcl: *" $output] [glob -nocomplain -directory $build * */*]
} -result {1 1 1 {}}

test flow-2.4 {allowance.tcl without an extraction names the file and the target that makes it} -body {
    set build [scratch]
    flow_run allowance.tcl -build $build
} -match glob -result {1 {allowance.tcl: */extracted/lna_amp.spice cannot be read (make allowance)}}

test flow-2.5 {readback.tcl needs one spiral cell and refuses another name} -body {
    list [flow_run readback.tcl -build [scratch]] [flow_run readback.tcl -build [scratch] nokit]
} -result {{1 {readback.tcl: give one cell, spiral_l1 or spiral_l2, not ''}} {1 {readback.tcl: give one cell, spiral_l1 or spiral_l2, not 'nokit'}}}

test flow-2.6 {bias_table.tcl without a sizing names the sizing and writes no table} -body {
    set build [scratch]
    set out [file join $build table.tcl]
    lassign [flow_run bias_table.tcl -build $build -out $out] status output
    list $status [llength [split $output \n]] [string match "bias_table.tcl: *" $output] [file exists $out] [file exists $out.part]
} -result {1 1 1 0 0}

test flow-3.1 {make stops on a specification that cannot be read, before any output} -body {
    set build [scratch]
    set status [catch {exec make -C $::root --no-print-directory SPEC=nofile.tcl BUILD=$build size 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string match "*specification nofile.tcl cannot be read*" $output] [llength [split [string trim $output] \n]] \
        [glob -nocomplain -directory $build *]
} -result {1 1 1 {}}

cleanupTests
