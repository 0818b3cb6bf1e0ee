# lit::netlist: the schematic of every drawn cell from the sizing file

proc lit::netlist {args} {
    set options [dict merge {-sizing build/size/lna.tcl -out build/lna.spice} $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizing -out}} { error "lit::netlist: unknown option '$key'" }
    }
    set sizing [dict get $options -sizing]
    set data [lit::amp::load $sizing]
    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts -nonewline $fh [lit::amp::spice $data $sizing]
    close $fh
    return $out
}
