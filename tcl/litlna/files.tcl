# lit::write_files: output files written whole or not at all

namespace eval lit {}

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
