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

# a copy of the committed sizes file after a script that edits its variables sizes, operating
# and spirals
proc sizes_with {script} {
    set child [interp create]
    $child eval [read_file [file join $::root tests cases lna_sizes.tcl]]
    $child eval $script
    set text ""
    foreach var {sizes operating spirals} {
        if {[$child eval [list info exists $var]]} { append text "set $var [list [$child eval set $var]]\n" }
    }
    interp delete $child
    return [write_file [file join [scratch] sizes.tcl] $text]
}

# small gm/ID tables at every corner, at the lengths and VDS that the sizer reads; rebuilt when
# the gm/ID code, the kit code or the default specification change
proc test_tables {} {
    package require md5
    set dir [file join $::root build tests size-tables]
    set key {}
    foreach f {tcl/litlna/gmid.tcl tcl/litlna/kit.tcl tcl/litlna/diffusion.tcl models/diffusion.tcl specs/ism24.tcl tests/helpers.tcl} {
        append key [md5::md5 -hex -file [file join $::root $f]]
    }
    set marker [file join $dir done]
    if {[file exists $marker] && [read_file $marker] eq $key} { return $dir }
    file delete -force $dir
    set saved $lit::spec::current
    try {
        lit::spec load [file join $::root specs ism24.tcl]
        set corners [dict keys [lit::spec get corners]]
        lit::gmid build -device nfet_01v8 -corners $corners -lengths {0.15 0.5} -vds {0.1 0.2 0.3 0.6 0.9 1.2} -out $dir -workers 2
        lit::gmid build -device pfet_01v8_lvt -corners $corners -lengths {0.35} -vds {0.1 0.2 0.3 0.9 1.2} -out $dir -workers 2
    } finally {
        set lit::spec::current $saved
    }
    write_file $marker $key
    return $dir
}

# the default specification sized once per test run: {result DICT path FILE}
proc default_sizing {} {
    if {[info exists ::default_sizing]} { return $::default_sizing }
    set saved $lit::spec::current
    try {
        lit::spec load [file join $::root specs ism24.tcl]
        set path [file join $::root build tests default lna.tcl]
        set result [lit::size -topology folded -tables [test_tables] -out $path]
    } finally {
        set lit::spec::current $saved
    }
    set ::default_sizing [dict create result $result path $path]
    return $::default_sizing
}
