package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
set sizing [file join $::root tests cases lna_sizes.tcl]

proc listing {dir} {
    lsort [lmap path [glob -nocomplain -directory $dir *] { file tail $path }]
}

test netlist-1.1 {-out names the top cell's file and the other cells go beside it} -body {
    set dir [scratch]
    set paths [lit::netlist -sizing $sizing -out [file join $dir lna.spice]]
    list [dict keys $paths] [listing $dir] [regexp {\n\.subckt lna } [read_file [file join $dir lna.spice]]] \
        [regexp {\n\.subckt lna_amp } [read_file [dict get $paths lna_amp]]]
} -result {{lna lna_amp lna_bias bias_pnp} {lna.bias_pnp.spice lna.lna_amp.spice lna.lna_bias.spice lna.spice} 1 1}

test netlist-1.2 {an -out named like another cell's file does not collide with it} -body {
    set dir [scratch]
    lit::netlist -sizing $sizing -out [file join $dir lna_amp.spice]
    list [listing $dir] [regexp {\n\.subckt lna } [read_file [file join $dir lna_amp.spice]]]
} -result {{lna_amp.bias_pnp.spice lna_amp.lna_amp.spice lna_amp.lna_bias.spice lna_amp.spice} 1}

test netlist-1.3 {the files that signoff reads can be named one by one} -body {
    set dir [scratch]
    lit::netlist -sizing $sizing -out [file join $dir lna.spice] -amp [file join $dir lna_amp.spice] \
        -bias [file join $dir lna_bias.spice] -pnp [file join $dir bias_pnp.spice]
    listing $dir
} -result {bias_pnp.spice lna.spice lna_amp.spice lna_bias.spice}

test netlist-2.1 {a rename that fails leaves no part and no file of the call} -setup {
    # Tcl's own file command, wrapped so that the rename onto lna_bias's schematic fails
    rename ::file ::file_of_tcl
    proc ::file {args} {
        if {[lindex $args 0] eq "rename" && [string match *lna.lna_bias.spice [lindex $args end]]} {
            error "rename refused by the test"
        }
        uplevel 1 [list ::file_of_tcl {*}$args]
    }
} -body {
    set dir [scratch]
    set status [catch {lit::netlist -sizing $sizing -out [file join $dir lna.spice]} message]
    list $status $message [listing $dir]
} -cleanup {
    rename ::file {}
    rename ::file_of_tcl ::file
} -match glob -result {1 {cannot write *lna.lna_bias.spice: rename refused by the test} {}}

test netlist-2.1b {a folder where a cell's file would go fails before anything is written} -body {
    set dir [scratch]
    file mkdir [file join $dir lna.lna_bias.spice]
    set status [catch {lit::netlist -sizing $sizing -out [file join $dir lna.spice]} message]
    list $status $message [listing $dir]
} -match glob -result {1 {cannot write *lna.lna_bias.spice: it is a folder} lna.lna_bias.spice}

test netlist-2.2 {two cells named into one file fail before anything is written} -body {
    set dir [scratch]
    set status [catch {lit::netlist -sizing $sizing -out [file join $dir lna.spice] -amp [file join $dir lna.spice]} message]
    list $status $message [listing $dir]
} -match glob -result {1 {two outputs would share the file *lna.spice} {}}

test netlist-2.3 {a missing sizing file is named and nothing is written} -body {
    set dir [scratch]
    set status [catch {lit::netlist -sizing [file join $dir nofile.tcl] -out [file join $dir lna.spice]} message]
    list $status [string match "*nofile.tcl*" $message] [listing $dir]
} -result {1 1 {}}

test netlist-2.4 {an unknown option and an option without its value fail} -body {
    list [catch {lit::netlist -top x.spice} a] $a [catch {lit::netlist -out} b] $b
} -result {1 {lit::netlist: unknown option '-top'} 1 {lit::netlist: an option without its value}}

test netlist-3.1 {lit::write_files removes the parts it wrote when a later file cannot be opened} -body {
    set dir [scratch]
    write_file [file join $dir plain] x
    # the second path's folder is a plain file, so its part cannot be made
    set status [catch {lit::write_files [list [file join $dir a.spice] A [file join $dir plain b.spice] B]} message]
    list $status [string match "cannot write *b.spice: *" $message] [listing $dir]
} -result {1 1 plain}

test netlist-3.2 {lit::write_files writes each text whole} -body {
    set dir [scratch]
    lit::write_files [list [file join $dir a] "one\n" [file join $dir b] two]
    list [listing $dir] [read_file [file join $dir a]] [read_file [file join $dir b]]
} -result {{a b} {one
} two}

test netlist-3.1 {lit::file_vars returns the variables a data file sets, and names the file when one is missing or the script fails} -body {
    set dir [scratch]
    set good [write_file [file join $dir good.tcl] "set a {1 2}\nset b 3\n"]
    set bad [write_file [file join $dir bad.tcl] "set a \{1 2\n"]
    set unsafe [write_file [file join $dir unsafe.tcl] "exec true\nset a 1\n"]
    list [lit::file_vars $good "the file" {a b}] \
        [catch {lit::file_vars $good "the file" {a c}} m1] $m1 \
        [catch {lit::file_vars $bad "the file" {a}} m2] $m2 \
        [catch {lit::file_vars $unsafe "the file" {a}} m3] $m3
} -result {{a {1 2} b 3} 1 {the file: 'c' is not set} 1 {the file: missing close-brace} 1 {the file: invalid command name "exec"}}

cleanupTests
