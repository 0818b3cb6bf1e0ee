package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
if {[info commands lit::extracted::require] eq ""} { source [file join $::root tcl litlna extracted.tcl] }

set schematic {f0_ghz 2.430 gain_db 28.70 nf_max_db 2.62 s11_lo_db -17.9 s11_hi_db -15.0 s11_band_db -15.0 s11_band_points 25}
set prediction {f0 2.5e9 gain_db 29.14 nf_max_db 2.43 s11_lo_db -25.9 s11_hi_db -26.1 s11_max_db -25.9}

# the schematic's figures with some replaced
proc extracted {args} {
    return [dict merge $::schematic [dict create {*}$args]]
}

# verdicts of the goals for one corner, or two in the order given
proc verdicts {args} {
    set schematics [dict create]
    set predictions [dict create]
    foreach {corner figures} $args {
        dict set schematics $corner $::schematic
        dict set predictions $corner $::prediction
    }
    set result {}
    foreach row [lit::extracted::check $schematics [dict create {*}$args] $predictions] {
        lassign $row name corner value bound verdict
        lappend result $name $corner [format %.2f $value] $verdict
    }
    return $result
}

test extracted-1.1 {differences are extraction minus schematic and extraction against the prediction} -body {
    set rows [lit::extracted::rows $schematic [extracted f0_ghz 2.4 gain_db 27.7 nf_max_db 2.92] $prediction]
    lmap row $rows { lmap value $row { if {[string is double -strict $value]} { format %.3f $value } else { set value } } }
} -result {{f0_ghz 2.430 2.400 2.500 -1.235 -4.000} {gain_db 28.700 27.700 29.140 -1.000 -1.440} {nf_max_db 2.620 2.920 2.430 0.300 0.490} {s11_lo_db -17.900 -17.900 -25.900 0.000 8.000} {s11_hi_db -15.000 -15.000 -26.100 0.000 11.100} {s11_band_db -15.000 -15.000 -25.900 0.000 10.900}}

test extracted-1.1b {S11 over the band at 9 points passes, at 8 or with no count it fails, for either run} -body {
    list [llength [lit::extracted::rows $schematic [dict replace $schematic s11_band_points 9] $prediction]] \
        [catch {lit::extracted::rows $schematic [dict replace $schematic s11_band_points 8] $prediction} a] $a \
        [catch {lit::extracted::rows [dict remove $schematic s11_band_points] $schematic $prediction} b] $b \
        [catch {lit::extracted::rows $schematic [dict replace $schematic s11_band_points x] $prediction} c] $c
} -result {6 1 {the extraction run takes S11 at 8 points of the band, fewer than 9} 1 {the schematic run has no figure s11_band_points} 1 {the extraction run takes S11 at x points of the band, fewer than 9}}

test extracted-1.2 {a figure missing from the extraction fails} -body {
    lit::extracted::rows $schematic [dict remove $schematic nf_max_db] $prediction
} -returnCodes error -result {the extraction run has no figure nf_max_db}

test extracted-1.3 {a prediction without f0 fails} -body {
    lit::extracted::rows $schematic $schematic [dict remove $prediction f0]
} -returnCodes error -result {the prediction has no figure f0}

test extracted-1.4 {the table gives f0 differences in % and the others in dB} -body {
    set rows [lit::extracted::rows $schematic [extracted f0_ghz 2.4 gain_db 27.7] $prediction]
    lrange [split [lit::extracted::table tt $rows] \n] 2 3
} -result {{| f0 (GHz) | 2.430 | 2.400 | 2.500 | -1.23 % | -4.00 % |} {| gain at the band centre (dB) | 28.70 | 27.70 | 29.14 | -1.00 dB | -1.44 dB |}}

test extracted-2.1 {NF cost just past the goal fails} -body {
    verdicts tt [extracted f0_ghz 2.5 nf_max_db [expr {2.62 + 0.31}]]
} -result {nf_cost_db tt 0.31 fail gain_cost_db tt -0.00 pass f0_shift_pct tt 0.00 pass}

test extracted-2.2 {NF cost just inside the goal and an NF gain both pass} -body {
    list [lindex [verdicts tt [extracted f0_ghz 2.5 nf_max_db [expr {2.62 + 0.29}]]] 3] \
         [lindex [verdicts tt [extracted f0_ghz 2.5 nf_max_db [expr {2.62 - 0.31}]]] 3]
} -result {pass pass}

test extracted-2.3 {a gain loss just past the goal fails and a gain rise passes} -body {
    list [lrange [verdicts tt [extracted f0_ghz 2.5 gain_db [expr {28.70 - 1.01}]]] 4 7] \
         [lrange [verdicts tt [extracted f0_ghz 2.5 gain_db [expr {28.70 + 1.01}]]] 4 7]
} -result {{gain_cost_db tt 1.01 fail} {gain_cost_db tt -1.01 pass}}

test extracted-2.4 {f0 just past 1 % from the prediction fails on either side} -body {
    list [lrange [verdicts tt [extracted f0_ghz [expr {2.5 * 1.0101}]]] 8 11] \
         [lrange [verdicts tt [extracted f0_ghz [expr {2.5 * 0.9899}]]] 8 11] \
         [lrange [verdicts tt [extracted f0_ghz [expr {2.5 * 1.0099}]]] 8 11]
} -result {{f0_shift_pct tt 1.01 fail} {f0_shift_pct tt 1.01 fail} {f0_shift_pct tt 0.99 pass}}

test extracted-2.5 {the worst corner is found in both orders} -body {
    set good [extracted f0_ghz 2.5 nf_max_db 2.72]
    set bad [extracted f0_ghz 2.55 nf_max_db 3.02 gain_db 27.0]
    list [verdicts ss $bad tt $good] [verdicts tt $good ss $bad]
} -result {{nf_cost_db ss 0.40 fail gain_cost_db ss 1.70 fail f0_shift_pct ss 2.00 fail} {nf_cost_db ss 0.40 fail gain_cost_db ss 1.70 fail f0_shift_pct ss 2.00 fail}}

test extracted-2.6 {a corner without a schematic run fails} -body {
    lit::extracted::check [dict create tt $schematic] [dict create ss $schematic] [dict create ss $prediction]
} -returnCodes error -result {corner ss has no schematic run}

test extracted-2.7 {a corner without a prediction fails} -body {
    lit::extracted::check [dict create tt $schematic] [dict create tt $schematic] [dict create ss $prediction]
} -returnCodes error -result {corner tt has no prediction}

set command "signoff extract signoff/lna.toml lna_amp"

# the extraction and its layout and schematic, each dated seconds after the build
proc dated {dir args} {
    set files {}
    foreach {name age} $args {
        set path [write_file [file join $dir $name] ""]
        file mtime $path [expr {1700000000 + $age}]
        lappend files $path
    }
    return $files
}

test extracted-3.1 {a missing extraction is refused with the command that makes it} -body {
    set dir [scratch]
    lassign [dated $dir lna_amp.gds 0 netlist.spice 0] gds schematic
    lit::extracted::require [file join $dir lna_amp.spice] [list layout $gds schematic $schematic] $command
} -returnCodes error -match glob -result {the extraction */lna_amp.spice cannot be read; `signoff extract signoff/lna.toml lna_amp` makes it}

test extracted-3.2 {an extraction older than the layout is refused} -body {
    set dir [scratch]
    lassign [dated $dir lna_amp.gds 60 netlist.spice 0 lna_amp.spice 30] gds schematic netlist
    lit::extracted::require $netlist [list layout $gds schematic $schematic] $command
} -returnCodes error -match glob -result {the extraction */lna_amp.spice is older than the layout */lna_amp.gds; run `signoff extract signoff/lna.toml lna_amp` again}

test extracted-3.3 {an extraction older than the schematic is refused} -body {
    set dir [scratch]
    lassign [dated $dir lna_amp.gds 0 netlist.spice 60 lna_amp.spice 30] gds schematic netlist
    lit::extracted::require $netlist [list layout $gds schematic $schematic] $command
} -returnCodes error -match glob -result {the extraction */lna_amp.spice is older than the schematic */netlist.spice; run `signoff extract signoff/lna.toml lna_amp` again}

test extracted-3.4 {a fresh extraction is accepted} -body {
    set dir [scratch]
    lassign [dated $dir lna_amp.gds 0 netlist.spice 10 lna_amp.spice 30] gds schematic netlist
    file tail [lit::extracted::require $netlist [list layout $gds schematic $schematic] $command]
} -result lna_amp.spice

test extracted-3.4b {an extraction written in the same second as its layout and schematic is accepted} -body {
    # file times count whole seconds, and signoff extract can finish within the second of make layout
    set dir [scratch]
    lassign [dated $dir lna_amp.gds 30 netlist.spice 30 lna_amp.spice 30] gds schematic netlist
    file tail [lit::extracted::require $netlist [list layout $gds schematic $schematic] $command]
} -result lna_amp.spice

test extracted-3.5 {an extraction without its layout cannot be dated} -body {
    set dir [scratch]
    lassign [dated $dir netlist.spice 0 lna_amp.spice 30] schematic netlist
    lit::extracted::require $netlist [list layout [file join $dir lna_amp.gds] schematic $schematic] $command
} -returnCodes error -match glob -result {the layout */lna_amp.gds is missing, so the extraction */lna_amp.spice cannot be dated}

test extracted-3.6 {another build folder gets its own command} -body {
    list [lit::extracted::command build] [lit::extracted::command build/cases/spec_pad0]
} -result {{signoff extract signoff/lna.toml lna_amp} {signoff extract signoff/lna.toml lna_amp -D build=build/cases/spec_pad0 --to build/cases/spec_pad0/extracted}}

test extracted-4.1 {the transient deck gets the new stop time} -body {
    lit::extracted::transient_deck "ac lin 1 2.44g 2.44g\n  tran 6.4p 7.37n 0 6.4p\n  linearize rf_out\n" 30n
} -result "ac lin 1 2.44g 2.44g\n  tran 6.4p 30n 0 6.4p\n  linearize rf_out\n"

test extracted-4.2 {a deck without a tran line fails} -body {
    lit::extracted::transient_deck "ac lin 1 2.44g 2.44g\n" 30n
} -returnCodes error -result {the one-tone deck has 0 tran lines, where one is expected}

test extracted-5.1 {Magic's subcircuit is placed in the schematic's port order} -body {
    lit::extracted::wrap ".subckt lna_amp_flat b a c\nR0 a b 1\n.ends" lna_amp ".subckt lna_amp a b c\n.ends"
} -result ".subckt lna_amp_flat b a c\nR0 a b 1\n.ends\n.subckt lna_amp a b c\nxflat b a c lna_amp_flat\n.ends lna_amp\n"

test extracted-5.2 {a port missing from Magic's netlist fails} -body {
    lit::extracted::wrap ".subckt lna_amp_flat b a\n.ends" lna_amp ".subckt lna_amp a b c\n.ends"
} -returnCodes error -result {Magic's netlist has no port c}

test extracted-5.3 {a netlist without Magic's subcircuit fails} -body {
    lit::extracted::wrap "* empty\n" lna_amp ".subckt lna_amp a b c\n.ends"
} -returnCodes error -result {no .subckt lna_amp_flat in the netlist}

test extracted-5.4 {resistors are counted by their element lines} -body {
    lit::extracted::resistors "R0 a b 1\nRw1 b c 2\nC0 a 0 1f\n* R in a comment\nX1 a b res\n"
} -result 2

test extracted-6.1 {Magic's script sets the options before extresist all} -body {
    set script [lit::extracted::magic_script in.gds lna_amp {threshold 0 tolerance 10} out.spice]
    set lines [split $script \n]
    list [lsearch -exact $lines "extresist threshold 0"] [lsearch -exact $lines "extresist tolerance 10"] \
        [lsearch -exact $lines "extresist all"] [lsearch -exact $lines "ext2spice -o out.spice"]
} -result {17 18 19 21}

cleanupTests
