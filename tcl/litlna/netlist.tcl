# lit::netlist: the schematic of every drawn cell from the sizing file

namespace eval lit::netlist {}

# -out names the schematic of the top cell lna (lna_amp, lna_bias and the tank spirals). The cells
# that it instantiates go beside it as ROOT.lna_amp.spice, ROOT.lna_bias.spice and
# ROOT.bias_pnp.spice, ROOT being -out without its extension, so that no name can be -out's own;
# -amp, -bias and -pnp name them elsewhere. Every file is written whole or not at all. Returns
# a dictionary of cell and path.
proc lit::netlist {args} {
    if {[llength $args] % 2} { error "lit::netlist: an option without its value" }
    set options [dict merge {-sizing build/size/lna.tcl -out build/netlist/lna.spice} $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizing -out -amp -bias -pnp}} { error "lit::netlist: unknown option '$key'" }
    }
    set sizing [dict get $options -sizing]
    set out [dict get $options -out]
    if {$out eq {}} { error "lit::netlist: -out names no file" }
    set paths [dict create lna $out]
    foreach {cell key} {lna_amp -amp lna_bias -bias bias_pnp -pnp} {
        dict set paths $cell [expr {[dict exists $options $key] ? [dict get $options $key] : "[file rootname $out].$cell.spice"}]
    }
    set data [lit::amp::load $sizing]
    set bias [lit::bias::load $sizing]
    set texts [dict create lna [lit::amp::spice_lna $data $sizing] lna_amp [lit::amp::spice $data $sizing] \
        lna_bias [lit::bias::spice $bias $sizing] bias_pnp [lit::bias::pnp_spice $bias $sizing]]
    set pairs {}
    dict for {cell path} $paths { lappend pairs $path [dict get $texts $cell] }
    lit::write_files $pairs
    return $paths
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
