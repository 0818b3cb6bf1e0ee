# Magic batch driver: CELL=name magic -dnull -noconsole -rcfile ... layout/run.tcl
set script [file join [file dirname [file normalize [info script]]] $env(CELL).tcl]
if {[catch {source $script} message]} {
    puts stderr "layout of $env(CELL) failed: $message"
    exit 1
}
exit 0
