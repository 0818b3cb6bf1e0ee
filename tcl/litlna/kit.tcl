# lit::kit: the PDK's ngspice models for a corner

namespace eval lit::kit {
    variable rescap_files {typical nom high high low low}
}

proc lit::kit::library {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set lib [file join $::env(PDK_ROOT) $pdk libs.tech combined]
    if {![file isdirectory $lib]} { error "no ngspice model library at $lib" }
    return $lib
}

# the kit's own corner section, with the resistor and capacitor files of the corner
proc lit::kit::header {process {res typical} {cap typical}} {
    variable rescap_files
    set lib [library]
    set files {}
    foreach file [list parameters_fet_$process parameters_res_[dict get $rescap_files $res] \
            parameters_cap_[dict get $rescap_files $cap] models_global models_fet models_bjt \
            models_diodes models_resistors models_capacitors] {
        lappend files [file join $lib continuous $file.spice]
    }
    lappend files [file join $lib rescap res_${res}__cap_${cap}.spice]
    set lines {
        "* model header written by litlna"
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    }
    foreach path $files {
        if {![file readable $path]} { error "model file $path is missing" }
        lappend lines ".include $path"
    }
    return "[join $lines \n]\n"
}

proc lit::kit::spiceinit {dir} {
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
}

# The temperature coefficients of the xhigh_po body at a resistor corner, from the combined model
# set: tc1 = A - B rs with the corner's sheet resistance rs, tc2, and the model's tnom
proc lit::kit::xhigh_tc {{res typical}} {
    set sheet [xhigh_sheet $res]
    set models [dict get $sheet models]
    set fh [open $models]
    set text [read $fh]
    close $fh
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.model resbody r tc1 = \\{($number)-($number)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = ($number) tnom = ($number)" \
            $text -> a b tc2 tnom]} {
        error "$models: the xhigh_po body's temperature coefficients are not in the form expected"
    }
    set rs [dict get $sheet rs]
    return [dict create tc1 [expr {$a - $b * $rs}] tc2 [expr {double($tc2)}] tnom [expr {double($tnom)}] rs $rs]
}

# The xhigh_po sheet resistance and head factor of a resistor corner (corner_factor 1), with the
# parameter and model files that they come from
proc lit::kit::xhigh_sheet {res} {
    variable rescap_files
    if {![dict exists $rescap_files $res]} { error "the resistor corner '$res' is not typical, high or low" }
    set lib [library]
    set params [file join $lib continuous parameters_res_[dict get $rescap_files $res].spice]
    set models [file join $lib continuous models_resistors.spice]
    foreach path [list $params $models] {
        if {![file readable $path]} { error "model file $path is missing" }
    }
    set fh [open $params]
    set text [read $fh]
    close $fh
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}} $text -> rs0 drs]
        || ![regexp {sw_poly_head_res\s*=\s*\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}} $text -> head0 dhead]} {
        error "$params: the xhigh_po sheet resistance or head factor is not found"
    }
    return [dict create rs [expr {$rs0 + $drs}] head [expr {$head0 + $dhead}] params $params models $models]
}

# Every xhigh_po body of a deck, as the behavioural source that ngspice makes of it
# (b.PATH.brbody): the text holds the deck and the netlists that it includes, and the walk starts
# at the deck's own instances, outside every subcircuit
proc lit::kit::xhigh_bodies {text} {
    set cells [dict create {} {}]
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set cells $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current {}
        } elseif {[regexp -nocase {^x} $line]} {
            set words {}
            foreach word [regexp -all -inline {\S+} $line] {
                if {[string first = $word] >= 0} break
                lappend words $word
            }
            dict lappend cells $current [list [string tolower [lindex $words 0]] [string tolower [lindex $words end]]]
        }
    }
    return [walk_bodies $cells {} {}]
}

proc lit::kit::walk_bodies {cells cell path} {
    set bodies {}
    foreach instance [dict get $cells $cell] {
        lassign $instance name model
        set here [expr {$path eq {} ? $name : "$path.$name"}]
        if {[regexp {^sky130_fd_pr__res_xhigh_po_[0-9]p[0-9]+$} $model]} {
            lappend bodies "b.$here.x0.brbody"
        } elseif {$model eq "sky130_fd_pr__res_xhigh_po"} {
            lappend bodies "b.$here.brbody"
        } elseif {$model ne $cell && [dict exists $cells $model]} {
            lappend bodies {*}[walk_bodies $cells $model $here]
        }
    }
    return $bodies
}

# control lines that give each body its coefficients, and the listing that the runner checks
proc lit::kit::xhigh_alter {bodies res} {
    if {$bodies eq {}} { return "* no xhigh_po resistor" }
    set tc [xhigh_tc $res]
    # ngspice's behavioural source takes its coefficients about the circuit's 27 C; a dtemp of
    # 27 - tnom moves that reference to the model's tnom
    set dtemp [expr {27.0 - [dict get $tc tnom]}]
    set lines [list "* the xhigh_po bodies' temperature coefficients of the combined model set, which ngspice 45" \
        "* drops when it makes each voltage-dependent body a behavioural source"]
    foreach body $bodies {
        lappend lines "alter @$body\[tc1\] = [format %.6g [dict get $tc tc1]]" \
            "alter @$body\[tc2\] = [format %.6g [dict get $tc tc2]]" "alter @$body\[dtemp\] = [format %g $dtemp]"
    }
    # every behavioural source that ngspice holds, and each body's tc1 read back by its full name,
    # because the listing cuts long names short
    lappend lines "echo BEGIN XHIGH" "show b : tc1" "echo END XHIGH"
    foreach body $bodies {
        lappend lines "let xhigh_tc1 = @$body\[tc1\]" "echo xhigh $body \$&xhigh_tc1"
    }
    return [join $lines \n]
}

# The behavioural sources that ngspice lists between the markers of xhigh_alter, and the tc1 that
# it reads back for each body; fails unless it holds as many as the bodies asked for and each body
# has the coefficient given
proc lit::kit::xhigh_check {log bodies res where} {
    set inside 0
    set count 0
    set read [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line eq "BEGIN XHIGH"} { set inside 1; continue }
        if {$line eq "END XHIGH"} { set inside 0; continue }
        if {$inside && [regexp {^device\s+(.*)$} $line -> rest]} { incr count [llength [regexp -all -inline {\S+} $rest]] }
        if {!$inside && [regexp {^xhigh\s+(\S+)\s+(\S+)$} $line -> name value]} { dict set read $name $value }
    }
    set wanted [dict get [xhigh_tc $res] tc1]
    if {$count != [llength $bodies]} {
        error "$where: ngspice lists $count behavioural sources, where the deck holds [llength $bodies] xhigh_po bodies"
    }
    foreach body $bodies {
        if {![dict exists $read $body]} { error "$where: the xhigh_po body $body was not read back" }
        set value [dict get $read $body]
        if {![string is double -strict $value] || abs($value - $wanted) > 1e-9} {
            error "$where: the xhigh_po body $body has tc1 '$value', not [format %.6g $wanted]"
        }
    }
    return $count
}
