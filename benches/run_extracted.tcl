#!/usr/bin/env tclsh
# lna_amp on its extraction with resistance beside the schematic and the sizer's prediction:
#   tclsh benches/run_extracted.tcl [-spec FILE] [-build DIR] [-extresist VARIANTS] [-noise CORNERS] [CORNER ...]
# -noise names the corners of the noise breakdown by device and by net (ss by default)
source [file join [file dirname [info script]] .. flow common.tcl]
if {[info commands lit::extracted::require] eq ""} { source [file join $root tcl litlna extracted.tcl] }

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc measure {script} {
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    return [list [expr {([clock milliseconds] - $start) / 1000.0}] $result]
}

# one AC and noise run and one 30 ns transient at tt, each timed
proc timed_runs {netlist out sizing transient values} {
    set figures {f0_ghz gain_db s11_lo_db s11_hi_db nf_mid_db nf_max_db}
    lassign [measure {lit::op::run -deck benches/lna_amp_ac.sp -sizing $sizing -schematic $netlist \
        -out [file join $out ac] -corners tt -figures $figures}] ac_seconds ac
    lassign [measure {lit::op::run -deck $transient -sizing $sizing -schematic $netlist \
        -out [file join $out transient] -corners tt -values $values \
        -figures [lit::p1db::names 1]}] tran_seconds -
    return [list $ac_seconds $tran_seconds [dict get $ac tt]]
}

# Magic on a copy of the layout, once for each set of extresist options; every netlist is timed
# at tt and its gain and NF are set against the extraction's
proc study {variants gds schematic extraction sizing out} {
    set transient [file normalize [file join $out transient.sp]]
    set fh [open $transient w]
    puts -nonewline $fh [lit::extracted::transient_deck [read_text benches/lna_amp_p1db.sp] 30n]
    close $fh
    set values [dict merge [lit::p1db::values] {PIN_COUNT 1}]
    set runs [list schematic $schematic 0 extraction $extraction [lit::extracted::resistors [read_text $extraction]]]

    set lean [file join $out lean]
    file delete -force $lean
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set index 0
    foreach settings $variants {
        set dir [file normalize [file join $lean [incr index]]]
        file mkdir $dir
        file copy $gds [file join $dir lna_amp.gds]
        set fh [open [file join $dir extract.tcl] w]
        puts -nonewline $fh [lit::extracted::magic_script lna_amp.gds lna_amp $settings flat.spice]
        close $fh
        catch {exec env -C $dir magic -dnull -noconsole -rcfile $rcfile extract.tcl </dev/null 2>@1} log
        set fh [open [file join $dir extract.log] w]
        puts $fh $log
        close $fh
        if {![string match "*SCRIPT FINISHED*" $log] || ![file exists [file join $dir flat.spice]]} {
            error "Magic failed with the extresist options '$settings'; see $dir/extract.log"
        }
        set magic [read_text [file join $dir flat.spice]]
        set netlist [file join $dir lna_amp.spice]
        set fh [open $netlist w]
        puts -nonewline $fh [lit::extracted::wrap $magic lna_amp [read_text $schematic]]
        close $fh
        lappend runs "extresist $settings" $netlist [lit::extracted::resistors $magic]
    }

    set lines [list "| netlist | resistors | AC and noise (s) | transient 30 ns (s) | gain at the band centre (dB) | NF max (dB) | gain - extraction (dB) | NF - extraction (dB) |" \
        "|---|---|---|---|---|---|---|---|"]
    set reference {}
    set failed 0
    foreach {name netlist count} $runs {
        set folder [file join $out times [string map {{ } _} $name]]
        if {[catch {timed_runs $netlist $folder $sizing $transient $values} timed]} {
            lappend lines "| $name | $count | failed: $timed |||||"
            incr failed
            continue
        }
        lassign $timed ac_seconds tran_seconds figures
        if {$name eq "extraction"} { set reference $figures }
        set gain [dict get $figures gain_db]
        set nf [dict get $figures nf_max_db]
        set against [expr {$reference eq {} ? {| - | - |} : [format "| %+.3f | %+.3f |" \
            [expr {$gain - [dict get $reference gain_db]}] [expr {$nf - [dict get $reference nf_max_db]}]]}]
        lappend lines [format "| %s | %d | %.1f | %.1f | %.2f | %.2f %s" $name $count $ac_seconds $tran_seconds $gain $nf $against]
    }
    set fh [open [file join $out times.md] w]
    puts $fh [join $lines \n]
    close $fh
    if {$failed} { error "$failed of the timed runs failed:\n[join $lines \n]" }
    return [join $lines \n]
}

flow::main {
    set options [flow::options {-extresist {} -noise ss} $argv]
    set build [dict get $options -build]
    set corners [dict get $options words]
    if {$corners eq {}} { set corners {tt ss ff} }
    lit::spec load [dict get $options -spec]
    set sizing [file join $build size lna.tcl]
    set schematic [file join $build netlist lna_amp.spice]
    set gds [file join $build gds lna_amp.gds]
    set extraction [lit::extracted::require [file join $build extracted lna_amp.spice] \
        [list layout $gds schematic $schematic] [lit::extracted::command $build]]
    # the schematic's junctions are those of the drawing: every transistor's ad, as, pd and ps
    # against the sum over its extracted fingers
    set differences [lit::diffusion::compare [read_text $schematic] [read_text $extraction] lna_amp]
    if {$differences ne {}} { error "the schematic's junctions differ from the extraction's: [join $differences {; }]" }
    puts "junctions: the schematic's ad, as, pd and ps of every transistor equal the sums over its extracted fingers"
    set predictions [lit::size::predictions $sizing]
    foreach corner $corners {
        if {![dict exists $predictions $corner]} { error "the sizing has no prediction at corner $corner" }
    }
    set out [file join $build extbench]
    file mkdir $out

    # both netlists through the AC and noise deck
    set figures {f0_ghz gain_db s11_lo_db s11_hi_db s11_band_db s11_band_ghz s11_band_points nf_mid_db nf_max_db}
    set results [dict create]
    foreach {name netlist} [list schematic $schematic extracted $extraction] {
        dict set results $name [lit::op::run -deck benches/lna_amp_ac.sp -sizing $sizing -schematic $netlist \
            -out [file join $out $name] -corners $corners -figures $figures]
    }

    set text ""
    foreach corner $corners {
        set rows [lit::extracted::rows [dict get $results schematic $corner] [dict get $results extracted $corner] \
            [dict get $predictions $corner]]
        append text [lit::extracted::table $corner $rows] \n\n
        append text [format "Worst S11 over the band at %s: %.3f GHz on the schematic and %.3f GHz on the extraction, of %d points each.\n\n" \
            $corner [dict get $results schematic $corner s11_band_ghz] [dict get $results extracted $corner s11_band_ghz] \
            [expr {int([dict get $results extracted $corner s11_band_points])}]]
    }
    set checks [lit::extracted::check [dict get $results schematic] [dict get $results extracted] $predictions]
    append text "| goal | worst corner | value | bound | verdict |\n|---|---|---|---|---|\n"
    foreach row $checks {
        lassign $row name corner value bound verdict
        append text [format "| %s | %s | %.3f | %s | %s |" $name $corner $value $bound $verdict] \n
    }
    set fh [open [file join $out table.md] w]
    puts -nonewline $fh $text
    close $fh
    puts -nonewline $text

    # where the layout's noise comes from: .noise on both netlists at each corner of -noise, with
    # the extraction's generators grouped by device and by the net of each wire resistor
    set groups [lit::noise::extraction_groups [read_text $extraction] [read_text $schematic]]
    set breakdown ""
    foreach corner [dict get $options -noise] {
        set a [lit::noise::simulate -sizing $sizing -schematic $schematic -out [file join $out noise schematic] -corners $corner]
        set b [lit::noise::simulate -sizing $sizing -schematic $extraction -out [file join $out noise extracted] -corners $corner -groups $groups]
        append breakdown "Output noise at the band centre as shares of F - 1, R_G as a linear resistor of the kit's value:\n\n"
        append breakdown [lit::noise::breakdown $corner [dict get $a $corner] [dict get $b $corner]] \n\n
    }
    set fh [open [file join $out noise.md] w]
    puts -nonewline $fh $breakdown
    close $fh
    puts -nonewline $breakdown

    if {[dict get $options -extresist] ne {}} {
        puts \n[study [dict get $options -extresist] $gds $schematic $extraction $sizing $out]
    }

    # The goals are not met by the current layout, so a miss is printed for the open list and
    # the script fails only when a netlist cannot be read or a run fails.
    exit 0
}
