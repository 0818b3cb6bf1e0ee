#!/usr/bin/env tclsh
# The source and drain stripe widths of the kit's MOSFET generator, from Magic's extraction of a
# one- and a two-finger device of every device and length that the sizer can use, into
# models/diffusion.tcl:
#   tclsh flow/diffusion.tcl [-build DIR] [-out FILE]
# Each device is drawn at two finger widths, 0.42 and 4 um, and the widths must agree.
source [file join [file dirname [info script]] common.tcl]

namespace eval drawn {
    variable lengths {0.15 0.18 0.25 0.35 0.5 1 2 8}
    variable widths {0.42 4}
}

flow::main {
    set options [flow::options {-out models/diffusion.tcl} $argv]
    if {[dict get $options words] ne {}} { error "unexpected words '[dict get $options words]'" }
    set run [file normalize [file join [dict get $options -build] diffusion]]
    file delete -force $run
    file mkdir $run
    set list {}
    set keys {}
    foreach device [dict keys $lit::gmid::devices] {
        set lmin [dict get $lit::gmid::devices $device lmin]
        foreach l $drawn::lengths {
            if {$l < $lmin - 1e-9} continue
            foreach w $drawn::widths {
                lappend list $device $l $w
                lappend keys [list $device $l $w]
            }
        }
    }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rc [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file readable $rc]} { error "Magic's start-up file $rc cannot be read" }
    set env(DIFFUSION_DIR) $run
    set env(DIFFUSION_LIST) $list
    set env(CELL) diffusion
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root layout run.tcl] < /dev/null > [file join $run magic.log] 2>@1} message]} {
        error "Magic failed on the diffusion devices: $message (log in $run/magic.log)"
    }
    set stripes [dict create]
    set k 0
    foreach key $keys {
        lassign $key device l w
        set what "$device at L = $l, W = $w"
        set texts {}
        foreach nf {1 2} {
            set path [file join $run d_${k}_$nf.spice]
            if {![file readable $path]} { error "$what: $path was not written" }
            set fh [open $path]
            lappend texts [read $fh]
            close $fh
        }
        set got [lit::diffusion::widths [lindex $texts 1] $w "$what, nf = 2"]
        dict set got single [lit::diffusion::single [lindex $texts 0] $w "$what, nf = 1"]
        if {[dict exists $stripes $device $l]} {
            if {[dict get $stripes $device $l] ne $got} {
                error "$device at L = $l: the stripes differ with the finger width: [dict get $stripes $device $l] against $got"
            }
        } else {
            dict set stripes $device $l $got
        }
        incr k
    }
    set lines [list "# Source and drain stripe widths (um) of the kit's MOSFET generator: the two end stripes and" \
        "# the inner ones of a device of two fingers or more, and the two stripes of a one-finger device," \
        "# as Magic extracts a device of each kind, device and length (the same at finger widths of" \
        "# [join $drawn::widths { and }] um). Written by flow/diffusion.tcl (make diffusion); do not edit." \
        "set pdk $pdk" "set stripes \{"]
    dict for {device lengths} $stripes {
        lappend lines "    $device \{"
        dict for {l widths} $lengths { lappend lines "        $l \{$widths\}" }
        lappend lines "    \}"
    }
    lappend lines "\}"
    lit::write_files [list [dict get $options -out] "[join $lines \n]\n"]
    puts "[dict get $options -out]: [dict size $stripes] devices, [llength $keys] drawings"
}
