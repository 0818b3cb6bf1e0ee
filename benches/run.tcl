#!/usr/bin/env tclsh
# The bench runner of lna (lit::bench): fills a bench's deck templates for one corner, runs them
# and prints the bench's figures as "name = number" lines.
#   tclsh benches/run.tcl [-spec FILE] [-build DIR] [-sizing FILE] [-corner NAME] [-seed N]
#       [-out DIR] [-form short|long] [-prediction schematic|layout] [-temp C] [-netlist FILES] BENCH
# -temp sets the temperature of the benches of lna_bias alone (bias, loop, powerup).
# -netlist gives the netlists that the decks include in place of the build's schematics, for
# instance an extraction of lna_bias from `signoff extract`.
# As signoff's command bench, the corner, supply, temperature, model header (with its mismatch
# seed), cells and run folder come from SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; signoff's header holds the inductor model
# (spice.include of signoff/lna.toml). Anything that fails ends it with one message
# and a non-zero status, before any figure is printed.
source [file join [file dirname [info script]] .. flow common.tcl]

flow::main {
    set options [flow::options {-sizing {} -corner tt -seed {} -out {} -form short -prediction schematic -temp {} -netlist {}} $argv]
    set words [dict get $options words]
    if {[llength $words] != 1} { error "name one bench (one of [join [dict keys $lit::bench::decks] {, }])" }
    set bench [lindex $words 0]
    set build [dict get $options -build]
    set sizing [dict get $options -sizing]
    if {$sizing eq {}} { set sizing [file join $build size lna.tcl] }
    lit::spec load [dict get $options -spec]
    set run [list -sizing $sizing -form [dict get $options -form] -prediction [dict get $options -prediction]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)] || $::env($name) eq ""} { error "signoff set SIGNOFF_DIR but not $name" }
        }
        lappend run -corner $::env(SIGNOFF_CORNER) -vdd $::env(SIGNOFF_VDD) -temp $::env(SIGNOFF_TEMP) \
            -header $::env(SIGNOFF_HEADER) -netlist [list $::env(SIGNOFF_NETLIST)] -out $::env(SIGNOFF_DIR) -keep 1 \
            -inductor {}
    } else {
        set out [dict get $options -out]
        if {$out eq {}} { set out [file join $build bench run $bench [dict get $options -corner]] }
        set netlist [dict get $options -netlist]
        if {$netlist eq {}} {
            set cells [expr {$bench in $lit::bench::bias_benches ? {bias_pnp lna_bias} : {lna_amp bias_pnp lna_bias lna}}]
            set netlist [lmap cell $cells {file join $build netlist $cell.spice}]
        }
        lappend run -corner [dict get $options -corner] -seed [dict get $options -seed] -out $out \
            -temp [dict get $options -temp] -netlist $netlist
    }
    set figures [lit::bench::one $bench {*}$run]
    dict for {name value} $figures { puts "$name = $value" }
}
