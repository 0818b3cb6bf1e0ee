# lit::netlist: the schematic of every drawn cell from the sizing file

namespace eval lit::netlist {}

# -out names lna_amp's schematic, -top the schematic of lna (lna_amp with its spirals) and -bias
# that of lna_bias; the last two default to lna.spice and lna_bias.spice beside -out, and the
# emitter pair bias_pnp is written beside lna_bias
proc lit::netlist {args} {
    set options [dict merge {-sizing build/size/lna.tcl -out build/lna_amp.spice} $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizing -out -top -bias}} { error "lit::netlist: unknown option '$key'" }
    }
    set sizing [dict get $options -sizing]
    set data [lit::amp::load $sizing]
    set out [dict get $options -out]
    set top [expr {[dict exists $options -top] ? [dict get $options -top] : [file join [file dirname $out] lna.spice]}]
    set cell [expr {[dict exists $options -bias] ? [dict get $options -bias] : [file join [file dirname $out] lna_bias.spice]}]
    set bias [lit::bias::load $sizing]
    set texts [list $out [lit::amp::spice $data $sizing] $top [lit::amp::spice_lna $data $sizing] \
        $cell [lit::bias::spice $bias $sizing] [file join [file dirname $cell] bias_pnp.spice] [lit::bias::pnp_spice $bias $sizing]]
    foreach {path text} $texts {
        file mkdir [file dirname $path]
        set fh [open $path.part w]
        puts -nonewline $fh $text
        close $fh
    }
    foreach {path text} $texts { file rename -force $path.part $path }
    return $out
}

# the lines of one subcircuit of a netlist's text, from its .subckt line to its .ends
proc lit::netlist::subckt {text name} {
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$name\\s"]
    if {$start < 0} { error "the netlist holds no subcircuit $name" }
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    if {$end < 0} { error "the subcircuit $name has no .ends" }
    return [lrange $lines $start $end]
}
