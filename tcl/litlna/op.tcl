# lna_amp operating-point bench: deck filling, runs, parsing and the checks on its figures

namespace eval lit::op {
    variable figures {idd_ma i_m1_ma i_m2_ma i_rep_ma v_x v_d1 v_g1 v_vg2 v_nc
        m1_margin m1c_margin mcap_margin}
    variable corner_keys {process vdd temp res cap iscale}
    variable processes {tt ss ff sf fs}
    variable rescap {typical high low}
}

# corner table: a Tcl dict of name {key value ...}, '#' lines are comments
proc lit::op::load_corners {path} {
    variable corner_keys
    variable processes
    variable rescap
    if {![file readable $path]} { error "corner file $path cannot be read" }
    set fh [open $path]
    set text {}
    foreach line [split [read $fh] \n] {
        if {![string match "#*" [string trim $line]]} { append text $line \n }
    }
    close $fh
    if {[catch {dict size $text}] || [dict size $text] == 0} {
        error "corner file $path: not a list of corner names and settings"
    }
    dict for {name spec} $text {
        if {[catch {dict size $spec}]} { error "corner $name: settings are not key and value pairs" }
        foreach key [dict keys $spec] {
            if {$key ni $corner_keys} { error "corner $name: unknown key '$key'" }
        }
        foreach key $corner_keys {
            if {![dict exists $spec $key]} { error "corner $name: key '$key' is missing" }
        }
        if {[dict get $spec process] ni $processes} {
            error "corner $name: unknown process '[dict get $spec process]'"
        }
        foreach key {res cap} {
            if {[dict get $spec $key] ni $rescap} { error "corner $name: $key must be one of $rescap" }
        }
        foreach key {vdd temp iscale} {
            if {![string is double -strict [dict get $spec $key]]} {
                error "corner $name: $key '[dict get $spec $key]' is not a number"
            }
        }
        set vdd [dict get $spec vdd]
        set temp [dict get $spec temp]
        set iscale [dict get $spec iscale]
        if {$vdd < 0.9 || $vdd > 1.98} { error "corner $name: vdd $vdd V is outside 0.9 to 1.98" }
        if {$temp < -55 || $temp > 150} { error "corner $name: temp $temp C is outside -55 to 150" }
        if {$iscale <= 0 || $iscale > 3} { error "corner $name: iscale $iscale is outside 0 to 3" }
    }
    return $text
}

proc lit::op::header {spec} {
    return [lit::kit::header [dict get $spec process] [dict get $spec res] [dict get $spec cap]]
}

# replace every {NAME} in a template; a placeholder left without a value is an error
proc lit::op::fill {template values} {
    set map {}
    dict for {key value} $values { lappend map "{$key}" $value }
    set text [string map $map $template]
    if {[regexp {\{([A-Z][A-Z0-9_]*)\}} $text -> missing]} {
        error "deck placeholder {$missing} has no value"
    }
    return $text
}

# figures between the deck's BEGIN and END markers; every line there must parse
proc lit::op::parse {text} {
    variable figures
    set inside 0
    set seen 0
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "BEGIN FIGURES"} { set inside 1; set seen 1; continue }
        if {$line eq "END FIGURES"} {
            if {!$inside} { error "END FIGURES without BEGIN FIGURES" }
            set inside 0
            set seen 2
            continue
        }
        if {!$inside || $line eq ""} continue
        if {![regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "unparsed line in the figures: '$line'"
        }
        if {[dict exists $result $name]} { error "figure $name is printed twice" }
        dict set result $name $value
    }
    if {$seen == 0} { error "the figures are missing (no BEGIN FIGURES)" }
    if {$seen == 1} { error "the figures end early (no END FIGURES)" }
    foreach name $figures {
        if {![dict exists $result $name]} { error "figure $name is missing" }
    }
    return $result
}

# values for the deck template from the sizes and one corner
proc lit::op::values {data spec header schematic} {
    set sizes [dict get $data sizes]
    set op [dict get $data operating]
    set f0 2.44e9
    set iscale [dict get $spec iscale]
    set pi 3.141592653589793
    return [dict create \
        HEADER $header SCHEMATIC $schematic TEMP [dict get $spec temp] VDD [dict get $spec vdd] \
        IB1 [expr {[dict get $op i_m1] / [dict get $sizes M1 nf] * $iscale}] \
        W1F [dict get $sizes M1 w] L1 [dict get $sizes M1 l] \
        IREF [expr {[dict get $op i_ref] * $iscale}] \
        REFW [dict get $op ref_w] REFL [dict get $op ref_l] \
        LT1 [dict get $op l1] RT1 [expr {2 * $pi * $f0 * [dict get $op l1] / [dict get $op q1]}] \
        LT2 [dict get $op l2] RT2 [expr {2 * $pi * $f0 * [dict get $op l2] / [dict get $op q2]}] \
        LG [dict get $op lg] LS [dict get $op ls] \
        M2MODEL sky130_fd_pr__[dict get $sizes M2 device] M2RMODEL sky130_fd_pr__[dict get $sizes M2r device]]
}

# run the bench at every corner, each in its own folder; returns corner -> figures
proc lit::op::run {args} {
    set options [dict merge {-sizes layout/lna_amp_sizes.tcl -corners benches/lna_amp_op.corners
        -deck benches/lna_amp_op.sp -schematic schematic/lna_amp.spice -out build/op -ngspice ngspice} $args]
    set data [lit::amp::load [dict get $options -sizes]]
    set corners [load_corners [dict get $options -corners]]
    foreach key {-deck -schematic} {
        if {![file readable [dict get $options $key]]} { error "[dict get $options $key] cannot be read" }
    }
    set fh [open [dict get $options -deck]]
    set template [read $fh]
    close $fh
    set schematic [file normalize [dict get $options -schematic]]
    set results [dict create]
    dict for {name spec} $corners {
        set dir [file normalize [file join [dict get $options -out] $name]]
        file delete -force $dir
        file mkdir $dir
        set header [file join $dir header.spice]
        set out [open $header w]
        puts -nonewline $out [header $spec]
        close $out
        set out [open [file join $dir op.sp] w]
        puts -nonewline $out [fill $template [values $data $spec $header $schematic]]
        close $out
        lit::kit::spiceinit $dir
        set here [pwd]
        cd $dir
        set status [catch {exec [dict get $options -ngspice] -b op.sp 2>@1} text]
        cd $here
        set out [open [file join $dir op.log] w]
        puts $out $text
        close $out
        if {$status && ![string match "*END FIGURES*" $text]} {
            error "ngspice failed at corner $name; see $dir/op.log"
        }
        if {[regexp -line {^.*(Error|error:).*$} $text line]} {
            error "ngspice reported an error at corner $name: $line"
        }
        dict set results $name [parse $text]
    }
    return $results
}

# the corner where a figure is greatest or least; ties go to the first corner
proc lit::op::worst {results figure sense} {
    set best {}
    dict for {corner values} $results {
        if {![dict exists $values $figure]} { error "corner $corner has no figure $figure" }
        set v [dict get $values $figure]
        if {$best eq {} || ($sense eq "max" ? $v > $bestv : $v < $bestv)} {
            set best $corner
            set bestv $v
        }
    }
    if {$best eq {}} { error "no corners to pick the $sense of $figure from" }
    return [list $best $bestv]
}

# checks on the figures; returns rows {name corner value bound verdict}
proc lit::op::check {results data {idd_max 6.0} {tolerance 0.10}} {
    set op [dict get $data operating]
    set rows {}
    lassign [worst $results idd_ma max] corner value
    lappend rows [list idd_ma $corner $value "<= $idd_max" [expr {$value <= $idd_max ? "pass" : "fail"}]]
    foreach {figure key} {i_m1_ma i_m1 i_m2_ma i_m2} {
        if {![dict exists $results tt]} { error "the corner tt is missing" }
        set value [dict get $results tt $figure]
        set hand [expr {[dict get $op $key] * 1000}]
        set error [expr {abs($value - $hand) / $hand}]
        lappend rows [list $figure tt $value "[format %.3g $hand] +/- [expr {round($tolerance * 100)}] %" \
            [expr {$error <= $tolerance ? "pass" : "fail"}]]
    }
    foreach figure {m1_margin m1c_margin mcap_margin} {
        lassign [worst $results $figure min] corner value
        lappend rows [list $figure $corner $value "> 0" [expr {$value > 0 ? "pass" : "fail"}]]
    }
    return $rows
}

proc lit::op::table {results} {
    variable figures
    set lines [list "| corner | [join $figures { | }] |"]
    lappend lines "|[string repeat ---| [expr {[llength $figures] + 1}]]"
    dict for {corner values} $results {
        set cells {}
        foreach f $figures { lappend cells [format %.3f [dict get $values $f]] }
        lappend lines "| $corner | [join $cells { | }] |"
    }
    return [join $lines \n]
}
