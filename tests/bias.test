package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
set bias_sizing [file join $::root tests cases lna_sizes.tcl]
set bias_netlist [file join $::root schematic lna_bias.spice]
set bias_schematic [read_file $bias_netlist]
set pnp_netlist [file join $::root schematic bias_pnp.spice]
set thermal_voltage [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# the kit's xhigh_po equation, written out for a sheet resistance and a head factor
proc xhigh_po {l w rs head} {
    expr {$rs * ($l - 0.0592) / ($w - 0.056) + 2.0 * $head * 188.2 / ($w - 0.056 + 1.41)}
}

proc within {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# the committed sizing with its bias section cut out, or with one key of it removed
proc sizing_without {key} {
    set text [read_file $::bias_sizing]
    set start [string first "\nset bias \{" $text]
    set end [string first "\n\}\n" $text $start]
    if {$start < 0 || $end < 0} { error "test setup: no bias section in $::bias_sizing" }
    if {$key eq "bias"} {
        set edited [string replace $text $start [expr {$end + 2}] ""]
    } else {
        set section [string range $text $start $end]
        set cut [regsub -line "^\\s+$key\\s+.*\$\n" $section "" section]
        if {!$cut} { error "test setup: no '$key' in the bias section" }
        set edited [string replace $text $start $end $section]
    }
    return [write_file [file join [scratch] lna_sizes.tcl] $edited]
}

# a sampled loop gain of a DC gain and real poles (Hz), 10 points a decade from 1 Hz to 1 GHz:
# {freqs gains-dB phases-degrees}
proc loop_gain {dc poles} {
    set pi 3.141592653589793
    set freqs {}
    set gains {}
    set phases {}
    for {set k 0} {$k <= 90} {incr k} {
        set f [expr {pow(10, $k / 10.0)}]
        set gain [expr {20.0 * log10($dc)}]
        set phase 0.0
        foreach p $poles {
            set gain [expr {$gain - 10.0 * log10(1.0 + ($f / $p) ** 2)}]
            set phase [expr {$phase - atan($f / $p) * 180.0 / $pi}]
        }
        lappend freqs $f
        lappend gains $gain
        lappend phases $phase
    }
    return [list $freqs $gains $phases]
}

# raw figures of the bias deck, every margin positive unless given
proc bias_raw {args} {
    dict create lna_bias_op [dict merge {i_unit_a 3.17e-6 i_m1_a 7.66e-5 i_ref_a 1.886e-5 idd_a 1.089e-4
        margin_p1_v 0.31 margin_p2_v 0.25 margin_p3_v 0.40 margin_high_v 0.12 margin_low_v 0.22 margin_tail_v 0.35
        v_ea 0.62 v_eb 0.62 v_pg 0.55 v_start 0.02 v_vg1 0.58 v_vbn 0.61} $args]
}

proc bias_bench {bench args} {
    lit::bench::one $bench -corner tt -sizing $::bias_sizing -netlist [list $::pnp_netlist $::bias_netlist] -out [scratch] {*}$args
}

# a copy of every deck template, edited by a map on one of them
proc bias_decks_with {deck map} {
    set dir [scratch]
    foreach path [glob [file join $::root benches *.sp]] { file copy $path $dir }
    set path [file join $dir $deck.sp]
    set text [read_file $path]
    set edited [string map $map $text]
    if {$edited eq $text} { error "test setup: the map left $deck.sp as it was" }
    write_file $path $edited
    return $dir
}

# resistance

test bias-1.1 {the typical resistance of a 5.9 um body equals the kit's equation} -body {
    set r [lit::bias::resistance 5.9 0.69]
    list [within $r [xhigh_po 5.9 0.69 2000 1.0] 1.0] [within $r 18609 1.0]
} -result {1 1}

test bias-1.2 {the high and low corners move the body by 15 % and the heads by 12.5 %} -body {
    list [within [lit::bias::resistance 5.9 0.69 high] [xhigh_po 5.9 0.69 2300 1.125] 1.0] \
        [within [lit::bias::resistance 5.9 0.69 low] [xhigh_po 5.9 0.69 1700 0.875] 1.0]
} -result {1 1}

test bias-1.3 {a resistor corner that the kit does not have fails} -body {
    lit::bias::resistance 5.9 0.69 nokit
} -returnCodes error -result {the resistor corner 'nokit' is not typical, high or low}

test bias-1.4 {length_for gives a length within 0.5 % of the asked resistance} -body {
    lmap wanted {5000 17060 60000} {
        set l [lit::bias::length_for $wanted 0.69]
        expr {abs([lit::bias::resistance $l 0.69] - $wanted) / $wanted < 0.005}
    }
} -result {1 1 1}

test bias-1.5 {a resistance under that of a 1 um body fails} -body {
    list [expr {[lit::bias::resistance 1.0 0.69] > 3000}] [catch {lit::bias::length_for 3000 0.69} message] $message
} -result {1 1 {a 3000 ohm reference resistor would be shorter than 1 um}}

# a copy of the kit's resistor model files with one edit of the model file
proc kit_with {old new} {
    set fake [scratch]
    set lib [file join $fake sky130A libs.tech combined continuous]
    file mkdir $lib
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    file copy [file join $kit parameters_res_nom.spice] $lib
    write_file [file join $lib models_resistors.spice] [string map [list $old $new] [read_file [file join $kit models_resistors.spice]]]
    return $fake
}

test bias-1.6 {a model file without the xhigh_po subcircuit fails with its name} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_with {.subckt  sky130_fd_pr__res_xhigh_po r0} {.subckt  sky130_fd_pr__res_nokit_po r0}]
} -body {
    lit::bias::resistance 5.9 0.69
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*/models_resistors.spice: no subcircuit sky130_fd_pr__res_xhigh_po}

test bias-1.7 {a model file whose xhigh_po equations have another form fails with its name} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [kit_with {leff = {l-0.0592}} {leff = {l-lcut}}]
} -body {
    lit::bias::resistance 5.9 0.69
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*/models_resistors.spice: the xhigh_po length, width or head equations are not in the form expected}

# table

test bias-1.8 {the committed table reads, with the ratio 1 at tt} -body {
    set t [lit::bias::table [file join $::root models lna_bias_table.tcl]]
    list [dict get $t spread tt] [expr {[dict get $t core] > 0}]
} -result {1.00000 1}

test bias-1.9 {a bias table that cannot be read, is garbled or holds a bad ratio or current fails with its name} -body {
    set dir [scratch]
    set cases [list nofile {} \
        garbled "set spread \{tt 1" \
        nospread {set core 3e-5} \
        odd {set spread {tt 1 ss}; set core 3e-5} \
        ratio {set spread {tt 1 ss -0.5}; set core 3e-5} \
        notone {set spread {tt 1.1}; set core 3e-5} \
        core {set spread {tt 1}; set core x}]
    lmap {name text} $cases {
        set path [file join $dir $name.tcl]
        if {$name ne "nofile"} { write_file $path $text }
        catch {lit::bias::table $path} message
        string map [list $path FILE] $message
    }
} -result {{the bias table FILE cannot be read (make bias-table)} {the bias table FILE: missing close-brace}\
    {the bias table FILE: 'spread' is not set} {the bias table FILE: 'spread' is not a list of corners and ratios}\
    {the bias table FILE: the ratio '-0.5' at corner ss is not a positive number} {the bias table FILE: the ratio at tt must be 1}\
    {the bias table FILE: the core current 'x' is not a number of amperes}}

# size

test bias-2.1 {the committed sizing's currents give 25 and 6 units of i_m1 / 24 / 25} -body {
    set sizes [lit::bias::size 1.89161e-3 24 4 0.15 1.89161e-5 4 0.5]
    set unit [expr {1.89161e-3 / 24 / 25}]
    list [dict get $sizes n_m1] [dict get $sizes n_ref] [within [dict get $sizes unit] $unit [expr {1e-5 * $unit}]] \
        [within [dict get $sizes r ohm] [expr {$thermal_voltage * log(8) / $unit}] 1.0]
} -result {25 6 1 1}

# A reference of 7/30 of a finger is met exactly first at 30 units, 7 of them into the reference.
test bias-2.2 {a reference current of 7/30 of a finger picks 30 and 7 units} -body {
    set finger [expr {1.89161e-3 / 24}]
    set sizes [lit::bias::size 1.89161e-3 24 4 0.15 [expr {$finger * 7 / 30}] 4 0.5]
    list [dict get $sizes n_m1] [dict get $sizes n_ref] [within [dict get $sizes unit] [expr {$finger / 30}] [expr {1e-5 * $finger / 30}]]
} -result {30 7 1}

# A reference of 11/47 of a finger is met exactly at 47 units (1.68 uA), and within 0.30 % at 30
# units (2.63 uA, 7 into the reference), the unit nearest the 3 uA aimed at among those within the
# slack of 1 %; with the slack just under 0.30 % the exact 47 stays, just over it the 30 wins.
test bias-2.2b {of the units that land the reference within the slack, the one nearest the target is kept} -body {
    set finger [expr {1.89161e-3 / 24}]
    set iref [expr {$finger * 11 / 47}]
    set miss30 [expr {abs(7.0 / 30 - 11.0 / 47) / (11.0 / 47)}]
    set out [list [format %.5f $miss30]]
    foreach slack [list 0.01 [expr {$miss30 - 1e-5}] [expr {$miss30 + 1e-5}]] {
        set saved $lit::bias::miss_slack
        set lit::bias::miss_slack $slack
        try {
            set sizes [lit::bias::size 1.89161e-3 24 4 0.15 $iref 4 0.5]
        } finally {
            set lit::bias::miss_slack $saved
        }
        lappend out [list [dict get $sizes n_m1] [dict get $sizes n_ref]]
    }
    set out
} -result {0.00303 {30 7} {47 11} {30 7}}

test bias-2.3 {the cell's fixed devices have the sizes of the device table of the cell's note} -body {
    set sizes [lit::bias::size 1.89161e-3 24 4 0.15 1.89161e-5 4 0.5]
    set text [lit::bias::spice $sizes]
    set lines [split $text \n]
    lmap name {XMP1 XMP2 XMP3 XMP4 XMP5 XMN5 XMN6 XMN1 XMN2 XML1 XML2 XMPS XMNS1 XMNS2 XMCD XMD XMR XCC XCF_1 XCF_2 XRF} {
        set line [lindex $lines [lsearch -glob $lines "$name *"]]
        string cat $name " " [join [regexp -all -inline {\m[WL]=\S+} $line]]
    }
} -result {{XMP1 W=4 L=1} {XMP2 W=4 L=1} {XMP3 W=100 L=1} {XMP4 W=24 L=1} {XMP5 W=4 L=1} {XMN5 W=8 L=2} {XMN6 W=8 L=2}\
    {XMN1 W=16 L=1} {XMN2 W=16 L=1} {XML1 W=2 L=1} {XML2 W=2 L=1} {XMPS W=0.42 L=8} {XMNS1 W=4 L=1} {XMNS2 W=0.42 L=8}\
    {XMCD W=4 L=0.15} {XMD W=4 L=0.15} {XMR W=4 L=0.5} {XCC W=22 L=22} {XCF_1 W=22.6 L=22.6} {XCF_2 W=22.6 L=22.6} {XRF L=7}}

# load

test bias-3.1 {a sizing without a bias section fails naming it} -body {
    set path [sizing_without bias]
    catch {lit::bias::load $path} message
    expr {$message eq "sizing file $path: 'bias' is not set"}
} -result 1

test bias-3.2 {a bias section without n_ref fails naming the key} -body {
    set path [sizing_without n_ref]
    catch {lit::bias::load $path} message
    expr {$message eq "sizing file $path: the bias cell has no 'n_ref'"}
} -result 1

# spice

test bias-4.1 {the schematic from the committed sizing equals the committed one below its title} -body {
    set text [lit::bias::spice [lit::bias::load $bias_sizing] $bias_sizing]
    expr {[lrange [split $text \n] 1 end] eq [lrange [split $bias_schematic \n] 1 end]}
} -result 1

test bias-4.2 {the emitter pair has 1 + 8 PNP instances and no multiplier, and lna_bias places it once} -body {
    set pair [lit::bias::pnp_spice [lit::bias::load $bias_sizing] $bias_sizing]
    set text [lit::bias::spice [lit::bias::load $bias_sizing] $bias_sizing]
    list [regexp -all -line {^XQ\S* .*pnp_05v5} $pair] [regexp -nocase {\mm=} $pair] \
        [expr {[lrange [split $pair \n] 1 end] eq [lrange [split [read_file $pnp_netlist] \n] 1 end]}] \
        [regexp -all -line {^XPNP ea eb2 vss bias_pnp$} $text]
} -result {9 0 1 1}

# open_loop

# the lines of the second text that differ from the first, line by line
proc changed_lines {before after} {
    set out {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} { lappend out $new }
    }
    return $out
}

test bias-5.1 {the committed schematic opens at pgo, on MN2 and ML2 alone} -body {
    set body [join [lrange [split $bias_schematic \n] 1 end] \n]
    changed_lines $body [lit::bias::open_loop $bias_schematic [lit::bias::load $bias_sizing]]
} -result {{.subckt lna_bias_probe vg1 vbn vdd vss pgo pg} {XMN2 pgo ea cs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16} {XML2 pgo dl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {.ends lna_bias_probe}}

test bias-5.2 {the lower-case form that signoff writes opens too} -body {
    set lower [string tolower $bias_schematic]
    set body [join [lrange [split $lower \n] 1 end] \n]
    changed_lines $body [lit::bias::open_loop $lower [lit::bias::load $bias_sizing]]
} -result {{.subckt lna_bias_probe vg1 vbn vdd vss pgo pg} {xmn2 pgo ea cs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16} {xml2 pgo dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {.ends lna_bias_probe}}

test bias-5.3 {a netlist without lna_bias fails} -body {
    lit::bias::open_loop [string map {".subckt lna_bias " ".subckt lna_other "} $bias_schematic] [lit::bias::load $bias_sizing]
} -returnCodes error -result {the netlist holds no subcircuit lna_bias}

test bias-5.4 {a netlist whose ML2 is not on pg fails} -body {
    lit::bias::open_loop [string map {"XML2 pg dl" "XML2 pg2 dl"} $bias_schematic] [lit::bias::load $bias_sizing]
} -returnCodes error -result {the loop amplifier's output devices are not both found on net pg (1 found: sky130_fd_pr__nfet_01v8_lvt)}

# an extraction's form of the loop amplifier: renumbered devices, MN2 in two halves with drain
# and source swapped on one, every other device dropped
set extracted_amp {.subckt lna_bias vg1 vbn vdd vss
X3 pg ea cs vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X7 cs ea pg vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X9 vdd dl pg vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 pg st vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
.ends}

test bias-5.5 {an extraction opens on every half of MN2 and on ML2, whichever side is on pg, and not on MNS2} -body {
    changed_lines $extracted_amp [lit::bias::open_loop $extracted_amp [lit::bias::load $bias_sizing]]
} -result {{.subckt lna_bias_probe vg1 vbn vdd vss pgo pg} {X3 pgo ea cs vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1} {X7 cs ea pgo vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1} {X9 vdd dl pgo vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1} {.ends lna_bias_probe}}

# probes

test bias-5.6 {the probes of the committed schematic are its named devices, none swapped} -body {
    lit::bias::probes $bias_schematic [lit::bias::load $bias_sizing]
} -result {unit {xmp1 1} unit2 {xmp2 1} out {xmp3 1} m1 {xmd 1} ref {xmr 1} high {xml2 1} low {xmn2 1} tail {xmn5 1}}

test bias-5.7 {a device with drain and source swapped is found with the sign -1} -body {
    set text [string map {"XMP1 ea pg vdd vdd" "XMP1 vdd pg ea vdd" "XMD dd vgd vss vss" "XMD vss vgd dd vss"} $bias_schematic]
    set probes [lit::bias::probes $text [lit::bias::load $bias_sizing]]
    list [dict get $probes unit] [dict get $probes m1] [dict get $probes unit2]
} -result {{xmp1 -1} {xmd -1} {xmp2 1}}

test bias-5.8 {a device of the wrong model is not taken for its role} -body {
    lit::bias::probes [string map {"XMD dd vgd vss vss sky130_fd_pr__nfet_01v8 " "XMD dd vgd vss vss sky130_fd_pr__nfet_01v8_lvt "} $bias_schematic] \
        [lit::bias::load $bias_sizing]
} -returnCodes error -result {lna_bias holds no nfet_01v8 with its gate on vgd between dd and vss (the probe 'm1')}

test bias-5.9 {continuation lines are joined before the nets are read} -body {
    set text [string map {"XMR vbn vbn vss vss sky130_fd_pr__nfet_01v8" "XMR vbn vbn\n+ vss vss sky130_fd_pr__nfet_01v8"} $bias_schematic]
    dict get [lit::bias::probes $text [lit::bias::load $bias_sizing]] ref
} -result {xmr 1}

test bias-5.10 {the bias and power-up benches read a netlist with swapped devices as the schematic, within 0.05 %} -body {
    set dir [scratch]
    set swapped [string map {"XMP1 ea pg vdd vdd" "XMP1 vdd pg ea vdd" "XMD dd vgd vss vss" "XMD vss vgd dd vss"
        "XMN2 pg ea cs vss" "XMN2 cs ea pg vss" "XMP3 vgd pg vdd vdd" "XMP3 vdd pg vgd vdd"} $bias_schematic]
    set path [write_file [file join $dir lna_bias.spice] $swapped]
    set out {}
    foreach netlist [list $bias_netlist $path] tag {plain swapped} {
        set f [lit::bench::one bias -sizing $bias_sizing -corner tt -netlist [list $pnp_netlist $netlist] -out [file join $dir $tag]]
        lappend out $f
    }
    lassign $out a b
    set checks {}
    foreach key {ibias_ua iunit_ua iref_ua margin_min_v margin_low_v margin_high_v} {
        lappend checks [expr {abs([dict get $b $key] - [dict get $a $key]) <= 5e-4 * abs([dict get $a $key])}]
    }
    set checks
} -result {1 1 1 1 1 1}

# phase_margin

test bias-6.1 {a single-pole loop of 40 dB crosses at fp sqrt(A^2 - 1) with about 90.6 degrees} -body {
    lassign [lit::bench::phase_margin {*}[loop_gain 100.0 1e3]] margin crossover dc
    set fc [expr {1e3 * sqrt(100.0 ** 2 - 1)}]
    set wanted [expr {180.0 - atan(sqrt(100.0 ** 2 - 1)) * 180.0 / 3.141592653589793}]
    list [expr {abs($crossover - $fc) / $fc < 0.05}] [within $margin $wanted 0.5] [within $wanted 90.57 0.01] [within $dc 40.0 1e-3]
} -result {1 1 1 1}

test bias-6.2 {a two-pole loop with its second pole at 100 kHz has its lower margin found} -body {
    lassign {100.0 1e3 1e5} a p1 p2
    lassign [lit::bench::phase_margin {*}[loop_gain $a [list $p1 $p2]]] margin crossover
    # |T| = 1 as a quadratic in f^2
    set qa [expr {1.0 / ($p1 * $p2) ** 2}]
    set qb [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set qc [expr {1.0 - $a ** 2}]
    set fc [expr {sqrt((-$qb + sqrt($qb ** 2 - 4.0 * $qa * $qc)) / (2.0 * $qa))}]
    set wanted [expr {180.0 - (atan($fc / $p1) + atan($fc / $p2)) * 180.0 / 3.141592653589793}]
    list [expr {abs($crossover - $fc) / $fc < 0.05}] [within $margin $wanted 0.5] [expr {$wanted < 80}]
} -result {1 1 1}

test bias-6.3 {a loop gain under 0 dB at the first point fails} -body {
    lit::bench::phase_margin {*}[loop_gain 0.5 1e3]
} -returnCodes error -result {the loop gain is -6.02 dB at 1 Hz, so the loop does not hold the reference}

test bias-6.4 {a loop gain that never falls through 0 dB fails} -body {
    lit::bench::phase_margin {*}[loop_gain 100.0 1e12]
} -returnCodes error -result {the loop gain does not fall through 0 dB up to 1e+09 Hz}

# settling

set i_op 1e-4
set pu_times {0 1e-6 2e-6 3e-6 4e-6 5e-6}

proc waveform {scales} {
    lmap scale $scales { expr {$scale * $::i_op} }
}

test bias-7.1 {an end 0.99 % from i_op passes and 1.01 % fails} -body {
    set good [lit::bench::settling {0 1e-6 2e-6} [waveform {0 0.5 1.0099}] $i_op "the fast power-up"]
    list [within [lindex $good 0] 0.99 1e-6] \
        [catch {lit::bench::settling {0 1e-6 2e-6} [waveform {0 0.5 1.0101}] $i_op "the fast power-up"} message] $message
} -result {1 1 {the fast power-up ends 1.01 % from the operating point's current, over 1.0 %}}

test bias-7.2 {a peak 9.9 % over i_op passes and 10.1 % fails} -body {
    set good [lit::bench::settling {0 1e-6 2e-6} [waveform {0 1.099 1.0}] $i_op "the fast power-up"]
    list [within [lindex $good 2] 9.9 1e-6] \
        [catch {lit::bench::settling {0 1e-6 2e-6} [waveform {0 1.101 1.0}] $i_op "the fast power-up"} message] $message
} -result {1 1 {the fast power-up rises 10.1 % over the operating point's current, past the bound of 10 %}}

test bias-7.3 {the settling time is the last time outside 1 %} -body {
    lassign [lit::bench::settling $pu_times [waveform {0 0.5 1.05 0.98 1.005 1.0}] $i_op "the fast power-up"] error settle over
    list [within $error 0 1e-9] $settle [within $over 5.0 1e-6]
} -result {1 3e-6 1}

test bias-7.4 {an operating point without current fails} -body {
    lit::bench::settling $pu_times [waveform {0 0.5 1.05 0.98 1.005 1.0}] 0 "the fast power-up"
} -returnCodes error -result {the operating point gives no current into the copy of M1 (0 A)}

test bias-7.5 {times and currents of unequal length fail} -body {
    lit::bench::settling $pu_times [waveform {0 0.5 1.0}] $i_op "the slow power-up"
} -returnCodes error -result {the slow power-up has no waveform}

# post, bias, loop and powerup benches

test bias-8.1 {the current's deviation from i_nominal is a magnitude, above and below} -body {
    lmap i {82e-6 79e-6 78e-6} {
        dict get [lit::bench::post bias [bias_raw i_m1_a $i] {i_nominal 80e-6}] ibias_dev_pct
    }
} -result {2.5 1.25 2.5}

test bias-8.2 {the least margin is found in both orders} -body {
    set margins {margin_p1_v margin_p2_v margin_p3_v margin_high_v margin_low_v margin_tail_v}
    set values {0.31 0.25 0.40 0.12 0.22 0.35}
    lmap order [list $values [lreverse $values]] {
        set raw [bias_raw {*}[concat {*}[lmap name $margins value $order { list $name $value }]]]
        dict get [lit::bench::post bias $raw {i_nominal 80e-6}] margin_min_v
    }
} -result {0.12 0.12}

test bias-8.3 {the bias bench prints its figures in their order} -body {
    dict keys [lit::bench::post bias [bias_raw] {i_nominal 80e-6}]
} -result [dict get $lit::bench::prints bias]

test bias-8.4 {a margin of 0 or below fails naming that margin} -body {
    list [catch {lit::bench::post bias [bias_raw margin_tail_v 0] {i_nominal 80e-6}} a] $a \
        [catch {lit::bench::post bias [bias_raw margin_p2_v -0.05] {i_nominal 80e-6}} b] $b
} -result {1 {margin_tail_v of lna_bias is 0.000 V, so a device of the reference leaves saturation} 1 {margin_p2_v of lna_bias is -0.050 V, so a device of the reference leaves saturation}}

test bias-8.5 {the loop bench gives the margin, crossover and DC gain} -body {
    lassign [loop_gain 100.0 1e3] freqs gains phases
    set r [lit::bench::post loop [dict create lna_bias_loop [dict create loop_f_hz $freqs loop_db $gains loop_deg $phases]] {}]
    list [dict keys $r] [within [dict get $r phase_margin_deg] 90.57 0.5] [dict get $r loop_dc_db]
} -result {{phase_margin_deg crossover_hz loop_dc_db} 1 40}

test bias-8.6 {the power-up bench judges both runs and names the one that fails} -body {
    set fast [waveform {0 0.5 1.05 0.98 1.005 1.0}]
    set slow [waveform {0 0.2 0.7 0.95 1.0 1.0}]
    set raw [dict create lna_bias_powerup_op [dict create pu_i_op_a $i_op] \
        lna_bias_powerup [dict create pu_fast_t_s $pu_times pu_fast_i_a $fast pu_slow_t_s $pu_times pu_slow_i_a $slow]]
    set r [lit::bench::post powerup $raw {}]
    dict set raw lna_bias_powerup pu_slow_i_a [waveform {0 0.2 0.7 0.95 1.0 1.03}]
    list $r [catch {lit::bench::post powerup $raw {}} message] $message
} -result {{error_fast_pct 0 error_slow_pct 0 settle_fast_us 3 settle_slow_us 3 overshoot_fast_pct 5 overshoot_slow_pct 0} 1 {the slow power-up ends 3.00 % from the operating point's current, over 1.0 %}}

test bias-8.7 {the power-up transients start from 0 V: their deck holds no .nodeset, which ngspice would start a uic run from} -body {
    set texts [lit::bench::templates [file join $::root benches] {lna_bias_powerup lna_bias_powerup_op}]
    list [regexp -nocase {\n\s*(\{NEWTON\})?\.nodeset} [dict get $texts lna_bias_powerup]] [regexp -nocase {\n\s*(\{NEWTON\})?\.nodeset} [dict get $texts lna_bias_powerup_op]] \
        [regexp {uic} [dict get $texts lna_bias_powerup]]
} -result {0 1 1}

# one, with ngspice

test bias-9.1 {the bias bench at tt meets the hand check of the unit current} -body {
    set r [bias_bench bias]
    set resistor [dict get [lit::bias::load $bias_sizing] r]
    set ohm [lit::bias::resistance [dict get $resistor l] [dict get $resistor w]]
    set unit_ua [expr {$thermal_voltage * log(8) / $ohm * 1e6}]
    list [dict keys $r] [expr {abs([dict get $r iunit_ua] - $unit_ua) / $unit_ua < 0.05}]
} -result [list [dict get $lit::bench::prints bias] 1]

test bias-9.2 {the loop bench at tt has over 45 degrees and over 10 dB} -body {
    set r [bias_bench loop]
    list [dict keys $r] [expr {[dict get $r phase_margin_deg] > 45}] [expr {[dict get $r loop_dc_db] > 10}]
} -result [list [dict get $lit::bench::prints loop] 1 1]

test bias-9.3 {the power-up bench at tt ends within 1 % after the fast ramp} -body {
    set r [bias_bench powerup]
    list [dict keys $r] [expr {[dict get $r error_fast_pct] < 1}]
} -result [list [dict get $lit::bench::prints powerup] 1]

test bias-9.4 {the bias bench runs at -40 and 85 C at corner tt} -body {
    lmap temp {-40 85} {
        set out [scratch]
        set r [lit::bench::one bias -corner tt -temp $temp -sizing $bias_sizing -netlist [list $pnp_netlist $bias_netlist] -out $out]
        list [expr {[dict keys $r] eq [dict get $lit::bench::prints bias]}] \
            [regexp -line "^\\.temp $temp\$" [read_file [file join $out header.spice]]]
    }
} -result {{1 1} {1 1}}

test bias-9.5 {a temperature other than the corner's fails for an lna bench} -body {
    bias_bench op -temp 85
} -returnCodes error -result {the temp '85' is not corner tt's 27}

test bias-9.6 {a bias deck that does not print margin_low_v fails} -body {
    set decks [bias_decks_with lna_bias_op [list "echo margin_low_v = \$&m_lo\n" ""]]
    bias_bench bias -benches $decks
} -returnCodes error -match glob -result {deck lna_bias_op at corner tt, 27 C: figure margin_low_v is missing; see */lna_bias_op.log}

test bias-9.7 {a garbled figure line of the bias deck fails} -body {
    set decks [bias_decks_with lna_bias_op [list "echo v_vbn = " "echo v_vbn: "]]
    bias_bench bias -benches $decks
} -returnCodes error -match glob -result {deck lna_bias_op at corner tt, 27 C: unparsed line in the figures: 'v_vbn: *'; see */lna_bias_op.log}

test bias-9.8 {a missing netlist fails before the run folder is made} -body {
    set missing [file join [scratch] none.spice]
    set out [file join [scratch] run]
    catch {lit::bench::one bias -corner tt -sizing $bias_sizing -netlist [list $missing] -out $out} message
    list [expr {$message eq "the netlist $missing cannot be read"}] [file exists $out]
} -result {1 0}

# benches/run.tcl as a command

test bias-10.1 {the runner with a temperature that is not a number exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        set status [catch {exec [info nameofexecutable] [file join $::root benches run.tcl] -sizing $bias_sizing \
            -out [scratch] -temp abc bias} message options]
    } finally {
        array set ::env $saved
    }
    list $status [lindex [dict get $options -errorcode] 0] $message
} -result {1 CHILDSTATUS {run.tcl: the temp 'abc' is not a number}}

cleanupTests
