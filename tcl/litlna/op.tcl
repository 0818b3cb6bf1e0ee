# lna_amp operating-point bench: deck filling, runs, parsing and the checks on its figures

namespace eval lit::op {
    variable inductor [file normalize [file join [file dirname [info script]] .. .. models inductor.spice]]
    variable figures {idd_ma i_m1_ma i_m2_ma i_rep_ma v_x v_d1 v_g1 v_vg2 v_nc
        m1_margin m1c_margin mcap_margin}
}

proc lit::op::header {spec} {
    return [lit::kit::header [dict get $spec process] [dict get $spec res] [dict get $spec cap]]
}

# the bench runner's placeholder filling (lit::bench::fill)
proc lit::op::fill {template values} {
    return [lit::bench::fill $template $values]
}

# figures between the deck's BEGIN and END markers; every line there must parse
proc lit::op::parse {text {figures {}}} {
    if {$figures eq {}} { set figures $lit::op::figures }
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
proc lit::op::values {data corner spec header schematic} {
    set sizes [dict get $data sizes]
    set op [dict get $data operating]
    set tanks {}
    foreach n {1 2} {
        set sp [dict get $data spirals l$n]
        if {![dict exists $sp r $corner] || ![dict exists $sp rdc $corner]} {
            error "the sizing has no resistance of spiral l$n at corner $corner"
        }
        foreach {key name} {w W s S d D nr_r N l LT cs CS cox COX rsub RSUB} {
            dict set tanks $name$n [dict get $sp $key]
        }
        dict set tanks RT$n [dict get $sp r $corner]
        dict set tanks RDC$n [dict get $sp rdc $corner]
    }
    set f0 [lit::spec get f0]
    set iscale [dict get $spec iscale]
    set pi 3.141592653589793
    return [dict create \
        HEADER $header SCHEMATIC $schematic TEMP [dict get $spec temp] VDD [dict get $spec vdd] \
        IB1 [expr {[dict get $op i_m1] / [dict get $sizes M1 nf] * $iscale}] \
        W1F [dict get $sizes M1 w] L1 [dict get $sizes M1 l] \
        IREF [expr {[dict get $op i_ref] * $iscale}] \
        REFW [dict get $op ref_w] REFL [dict get $op ref_l] \
        {*}$tanks INDUCTOR $lit::op::inductor \
        LG [dict get $op lg] LS [dict get $op ls] \
        RLG [expr {2 * $pi * $f0 * [dict get $op lg] / [lit::spec get package lg q]}] \
        RLS [expr {2 * $pi * $f0 * [dict get $op ls] / [lit::spec get package ls q]}] \
        CPIN [expr {[lit::spec get pad rf_in] + [lit::spec get routing rf_in]}] \
        CPSRC [expr {[lit::spec get pad rf_src] + [lit::spec get routing rf_src]}] \
        CL [lit::spec get load] DTEMP [format %.2f [expr {290.0 - ([dict get $spec temp] + 273.15)}]] \
        M2MODEL sky130_fd_pr__[dict get $sizes M2 device] M2RMODEL sky130_fd_pr__[dict get $sizes M2r device] \
        {*}[dict get [lit::bench::frequencies] deck] \
        SWEEPLO [format %.9g [lindex [lit::size::sweep_range] 0]] SWEEPHI [format %.9g [lindex [lit::size::sweep_range] 1]]]
}

# run the bench at corners of the loaded specification, each in its own folder, through the bench
# runner's lit::bench::simulate; the ideal
# references follow the specification's stand-in for the bias cell's spread. -values gives
# placeholders of the deck beyond those of the sizing, the same at every corner.
proc lit::op::run {args} {
    set options [dict merge {-sizing build/size/lna.tcl -deck benches/lna_amp_op.sp
        -schematic build/netlist/lna_amp.spice -out build/op -ngspice ngspice -figures {} -values {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizing -deck -schematic -out -ngspice -figures -values -corners}} {
            error "lit::op::run: unknown option '$key'"
        }
    }
    if {[catch {dict size [dict get $options -values]}]} { error "lit::op::run: -values is not a list of names and values" }
    set data [lit::amp::load [dict get $options -sizing]]
    set corners [expr {[dict exists $options -corners] ? [dict get $options -corners] : [dict keys [lit::spec get corners]]}]
    foreach key {-deck -schematic} {
        if {![file readable [dict get $options $key]]} { error "[dict get $options $key] cannot be read" }
    }
    set fh [open [dict get $options -deck]]
    set template [read $fh]
    close $fh
    set schematic [file normalize [dict get $options -schematic]]
    set results [dict create]
    foreach name $corners {
        set spec [dict merge [lit::spec get corners $name] [dict create iscale [lit::size::spread $name]]]
        set dir [file normalize [file join [dict get $options -out] $name]]
        file delete -force $dir
        file mkdir $dir
        set header [file join $dir header.spice]
        set out [open $header w]
        puts -nonewline $out [header $spec]
        close $out
        set filled [dict merge [values $data $name $spec $header $schematic] [dict get $options -values] \
            [dict create RESCORNER [dict get $spec res]]]
        set text [lit::bench::simulate_restored $dir op $template $filled [dict get $options -ngspice] "corner $name"]
        dict set results $name [parse $text [dict get $options -figures]]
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
        set sized [expr {[dict get $op $key] * 1000}]
        set error [expr {abs($value - $sized) / $sized}]
        lappend rows [list $figure tt $value "[format %.3g $sized] +/- [expr {round($tolerance * 100)}] %" \
            [expr {$error <= $tolerance ? "pass" : "fail"}]]
    }
    foreach figure {m1_margin m1c_margin mcap_margin} {
        lassign [worst $results $figure min] corner value
        lappend rows [list $figure $corner $value "> 0" [expr {$value > 0 ? "pass" : "fail"}]]
    }
    return $rows
}

# distance of the simulated band centre from the prediction at every corner; returns the worst
# as {corner percent verdict}
proc lit::op::f0_check {simulated predicted {limit 5.0}} {
    set errors [dict create]
    dict for {corner values} $simulated {
        if {![dict exists $predicted $corner]} { error "corner $corner has no prediction" }
        set p [dict get $predicted $corner]
        if {$p <= 0} { error "corner $corner: predicted f0 $p is not positive" }
        dict set errors $corner [list f0_err_pct [expr {100.0 * abs([dict get $values f0_ghz] - $p) / $p}]]
    }
    lassign [worst $errors f0_err_pct max] corner value
    return [list $corner $value [expr {$value <= $limit ? "pass" : "fail"}]]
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
