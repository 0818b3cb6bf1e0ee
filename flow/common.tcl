# Shared start of the flow and bench scripts: the package, the project root, the options
# -spec FILE and -build DIR (and any the script adds), and one message on failure.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

namespace eval flow {}

# options with their defaults; words that are not options are returned under 'words'
proc flow::options {defaults arguments} {
    set options [dict merge {-spec specs/ism24.tcl -build build} $defaults]
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments key]
        if {![string match -* $key]} { lappend words $key; continue }
        if {![dict exists $options $key]} {
            error "unknown option '$key' (one of [join [dict keys $options] {, }])"
        }
        if {[llength $arguments] == 0} { error "option $key needs a value" }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    dict set options words $words
    return $options
}

# run the script's body; an error ends the script with its message and exit status 1
proc flow::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
