#!/usr/bin/env tclsh
# lna_bias's characterisation tables of its design note (doc/lna_bias.md): the bias, loop and
# power-up benches on a netlist of the cell at every signed-off corner at -40, 27 and 85 C and at
# the characterisation and crossing corners, printed as the note's three tables:
#   tclsh flow/bias_char.tcl [-spec FILE] [-build DIR] [-netlist FILE]
# The netlist is the extraction that signoff extract writes into DIR/extbias by default.
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-netlist {}} $argv]
    if {[dict get $options words] ne {}} { error "unexpected words '[dict get $options words]'" }
    set build [dict get $options -build]
    set netlist [dict get $options -netlist]
    if {$netlist eq {}} { set netlist [file join $build extbias lna_bias.spice] }
    if {![file readable $netlist]} { error "the netlist $netlist cannot be read (signoff extract signoff/lna.toml lna_bias --to [file join $build extbias])" }
    # the schematic's junctions are those of the drawing, transistor by transistor
    set schematic [file join $build netlist lna_bias.spice]
    if {![file readable $schematic]} { error "the schematic $schematic cannot be read (make size)" }
    set texts {}
    foreach path [list $schematic $netlist] { set fh [open $path]; lappend texts [read $fh]; close $fh }
    set differences [lit::diffusion::compare {*}$texts lna_bias]
    if {$differences ne {}} { error "the schematic's junctions differ from $netlist: [join $differences {; }]" }
    puts "junctions: the schematic's ad, as, pd and ps of every transistor of lna_bias equal the sums over its fingers in $netlist"
    lit::spec load [dict get $options -spec]
    set sizing [file join $build size lna.tcl]

    # a crossing that is a signed-off corner at -40, 27 or 85 C is named beside that corner's row
    # and not run again; the other corners follow the signed-off ones at their own temperature
    set alias [dict create]
    set conditions {}
    foreach {name s} [lit::spec get corners] {
        if {[dict get $s role] eq "signoff"} continue
        foreach {other o} [lit::spec get corners] {
            if {[dict get $o role] eq "signoff" && [dict get $o process] eq [dict get $s process]
                && [dict get $o vdd] == [dict get $s vdd] && [dict get $o res] eq [dict get $s res]
                && [dict get $s temp] in {-40 27 85}} { dict set alias [list $other [dict get $s temp]] $name }
        }
    }
    foreach corner {tt ss ff} {
        foreach temp {-40 27 85} { lappend conditions [list $corner $temp] }
    }
    foreach {name s} [lit::spec get corners] {
        if {[dict get $s role] ne "signoff" && $name ni [dict values $alias]} { lappend conditions [list $name [dict get $s temp]] }
    }

    set tables {bias {} loop {} powerup {}}
    foreach condition $conditions {
        lassign $condition corner temp
        set vdd [lit::spec get corners $corner vdd]
        set label [expr {[dict exists $alias $condition] ? "$corner ([dict get $alias $condition])" : $corner}]
        foreach bench {bias loop powerup} {
            set out [file join $build biaschar $corner$temp $bench]
            set r [lit::bench::one $bench -corner $corner -temp $temp -sizing $sizing -netlist [list $netlist] -out $out]
            set lead [format "| %s | %d |" $label $temp]
            switch $bench {
                bias {
                    dict lappend tables bias [format "%s %.2f | %.3f | %.2f | %.2f | %.2f | %.3f |" $lead $vdd \
                        [dict get $r iunit_ua] [dict get $r ibias_ua] [dict get $r ibias_dev_pct] [dict get $r iref_ua] [dict get $r margin_min_v]]
                }
                loop {
                    dict lappend tables loop [format "%s %.1f | %.2f | %.1f |" $lead \
                        [dict get $r loop_dc_db] [expr {[dict get $r crossover_hz] / 1e6}] [dict get $r phase_margin_deg]]
                }
                powerup {
                    dict lappend tables powerup [format "%s %.2f | %.3f | %.0f | %.3f |" $lead \
                        [dict get $r settle_fast_us] [dict get $r overshoot_fast_pct] [dict get $r settle_slow_us] [dict get $r overshoot_slow_pct]]
                }
            }
        }
    }
    puts "| Corner | Temp (C) | vdd (V) | unit (uA) | into M1's copy (uA) | ibias_dev_pct | into Mcap's reference (uA) | least margin (V) |"
    puts "|---|---|---|---|---|---|---|---|"
    puts [join [dict get $tables bias] \n]
    puts ""
    puts "| Corner | Temp (C) | DC loop gain (dB) | crossover (MHz) | phase margin (degrees) |"
    puts "|---|---|---|---|---|"
    puts [join [dict get $tables loop] \n]
    puts ""
    puts "| Corner | Temp (C) | fast: settled to 1 % (us) | fast: overshoot (%) | slow: settled to 1 % (us) | slow: overshoot (%) |"
    puts "|---|---|---|---|---|---|"
    puts [join [dict get $tables powerup] \n]
}
