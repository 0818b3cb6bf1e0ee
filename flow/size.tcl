#!/usr/bin/env tclsh
# Sizing and schematic of a specification: tclsh flow/size.tcl [-spec FILE] [-build DIR] [-allowance FILE]
# writes DIR/size/lna.tcl and the schematics DIR/netlist/lna_amp.spice, lna.spice and lna_bias.spice
# from the tables in DIR/gmid
source [file join [file dirname [info script]] common.tcl]

flow::main {
    set options [flow::options {-allowance {}} $argv]
    if {[dict get $options words] ne {}} { error "unexpected words '[dict get $options words]'" }
    set build [dict get $options -build]
    set sizing [file join $build size lna.tcl]
    set netlist [file join $build netlist lna_amp.spice]
    set top [file join $build netlist lna.spice]
    set bias [file join $build netlist lna_bias.spice]
    set pnp [file join $build netlist bias_pnp.spice]

    # no output is left from a failed run
    file delete -force $sizing $netlist $top $bias $pnp
    try {
        lit::spec load [dict get $options -spec]
        set result [lit::size -topology [lit::spec get topology] -f0 [lit::spec get f0] -vdd [lit::spec get vdd] \
            -idd [lit::spec get idd_max] -tables [file join $build gmid] -out $sizing -allowance [dict get $options -allowance]]
        lit::netlist -sizing $sizing -out $top -amp $netlist -bias $bias -pnp $pnp
    } on error {message options} {
        file delete -force $sizing $netlist $top $bias $pnp
        return -options $options $message
    }
    foreach miss [dict get $result misses] { puts "predicted miss: $miss" }
    dict for {corner p} [dict get $result predictions] {
        puts [format "%-11s f0 %.3f GHz  gain %5.2f dB  S11 %6.2f dB  NF %5.2f dB  idd %5.3f mA" $corner \
            [expr {[dict get $p f0] / 1e9}] [dict get $p gain_db] [dict get $p s11_max_db] [dict get $p nf_max_db] \
            [expr {[dict get $p idd] * 1e3}]]
    }
    puts "wrote $sizing, $netlist, $top, $bias and $pnp"
}
