# shared by the test files
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require litlna
set ::root [file normalize [file join [file dirname [info script]] ..]]

proc scratch {} {
    set dir [file join $::root build tests litlna-[pid]-[incr ::scratch_count]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# a copy of the committed sizes file after a script that edits its variables sizes and operating
proc sizes_with {script} {
    set child [interp create]
    $child eval [read_file [file join $::root tests cases lna_sizes.tcl]]
    $child eval $script
    set text "set sizes [list [$child eval set sizes]]\nset operating [list [$child eval set operating]]\n"
    interp delete $child
    return [write_file [file join [scratch] sizes.tcl] $text]
}
