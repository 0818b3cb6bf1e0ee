# lit::write_files: output files written whole or not at all

namespace eval lit {}

# The variables of a Tcl data file (a sizing, a table, an allowance), read in a safe interpreter,
# as a dict of name and value. A script error, or a variable that the file does not set, stops with
# one message that starts with what (the file as the caller names it). The caller checks first that
# the file can be read, with its own hint at what writes it.
proc lit::file_vars {path what vars} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} { error "$what: $message" }
        set out [dict create]
        foreach var $vars {
            if {![$child eval [list info exists $var]]} { error "$what: '$var' is not set" }
            dict set out $var [$child eval [list set $var]]
        }
        return $out
    } finally {
        interp delete $child
    }
}

# Takes a list of path and text pairs. Every text goes to PATH.part first, and the parts are renamed
# over their paths only when all of them are written. A failure removes every part and every path
# that the call had already renamed, so no partial output is left, and stops with one message that
# names the file. Returns the paths.
proc lit::write_files {pairs} {
    if {[llength $pairs] % 2} { error "lit::write_files: a path without its text" }
    set seen [dict create]
    foreach {path text} $pairs {
        set full [file normalize $path]
        if {[dict exists $seen $full]} { error "two outputs would share the file $path" }
        # a rename onto a folder would move the part into it
        if {[file isdirectory $path]} { error "cannot write $path: it is a folder" }
        dict set seen $full 1
    }
    set parts {}
    set renamed {}
    set current {}
    try {
        foreach {path text} $pairs {
            set current $path
            file mkdir [file dirname $path]
            lappend parts $path.part
            set fh [open $path.part w]
            try { puts -nonewline $fh $text } finally { close $fh }
        }
        foreach {path text} $pairs {
            set current $path
            file rename -force $path.part $path
            lappend renamed $path
        }
    } on error {message} {
        foreach part $parts { catch {file delete -force $part} }
        foreach path $renamed { catch {file delete -force $path} }
        error "cannot write $current: $message"
    }
    return [dict keys $pairs]
}
