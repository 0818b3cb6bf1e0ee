# lit::bench: the one bench runner of the project. A deck template per bench under benches/ is
# filled for one corner with numbers only, each deck runs in its own folder with one ngspice
# thread, and the figures that a deck prints are worked into the "name = number" lines that
# signoff judges. signoff calls it through benches/run.tcl as a command bench; `lit::bench` runs
# the same decks in the long form over corners and mismatch samples.

namespace eval lit::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # the decks of each bench, with the figures that each prints once and those that it prints
    # once for every point of a sweep (series, in the sweep's order)
    variable decks {
        op    {lna_op {once {} series {vctl_v idd_step_ma bias_eb_v bias_vg1_v}}}
        sp    {lna_sp1 {once {bias_eb_v bias_vg1_v} series {sp_f_hz s11_db}}
               lna_sp2 {once {bias_eb_v bias_vg1_v} series {sp2_f_hz s12_db s11_2port_db}}}
        ac    {lna_ac {once {bias_eb_v bias_vg1_v gain_db} series {ac_f_hz ac_gain_db}}}
        noise {lna_noise {once {bias_eb_v bias_vg1_v nf_ideal_mid_db nf_noise_mid_db n_cold t_source_k n_hot t_hot_k} series {noise_f_hz nf_db}}}
        gainctl {lna_gainctl {once {bias_eb_v bias_vg1_v} series {gc_eb_v gc_vg1_v gc_vctl_v gc_gain_db gc_points gc_f_first_hz gc_f_last_hz
                 gc_rezin_min_ohm gc_sp_points gc_s11_max_db}}}
        p1db  {lna_p1db {once {bias_eb_v bias_vg1_v p1_ac_gain_db} series {p1_pin_dbm p1_gain_db p1_eb_v p1_vg1_v}}}
        iip3  {lna_iip3 {once {bias_eb_v bias_vg1_v} series {im_pin_dbm im_f1_db im_f2_db im_low_db im_high_db im_eb_v im_vg1_v}}}
        bias  {lna_bias_op {once {i_unit_a i_m1_a i_ref_a idd_a margin_p1_v margin_p2_v margin_p3_v
                 margin_high_v margin_low_v margin_tail_v v_ea v_eb v_pg v_start v_vg1 v_vbn} series {}}}
        loop  {lna_bias_loop {once {bias_eb_v} series {loop_f_hz loop_db loop_deg}}}
        powerup {lna_bias_powerup_op {once {pu_i_op_a bias_eb_v} series {}}
                 lna_bias_powerup {once {} series {pu_fast_t_s pu_fast_i_a pu_slow_t_s pu_slow_i_a}
                 groups {{pu_fast_t_s pu_fast_i_a} {pu_slow_t_s pu_slow_i_a}}}}
    }
    # the benches of lna_bias alone, which need no fixture and may run at any temperature
    variable bias_benches {bias loop powerup}
    # names that users write for a row of the default specification
    variable aliases {f0 f0_prediction}
    # lna_bias's emitter node in the operating points of a deck's steps: the figure, the figure of
    # the step and how a step is named; every deck's one operating point is its bias_eb_v
    variable emitters {
        lna_op      {bias_eb_v vctl_v {vctl %.3f V}}
        lna_gainctl {gc_eb_v gc_vctl_v {vctl %.3f V}}
        lna_p1db    {p1_eb_v p1_pin_dbm {%.1f dBm}}
        lna_iip3    {im_eb_v im_pin_dbm {%.1f dBm a tone}}
    }
    # lna's gate-bias line vg1 in the same operating points, and in every deck of lna its one
    # operating point's bias_vg1_v: the kit's xhigh_po bodies of the low-pass (RF) and of R_G have
    # false solutions of their own (vg1 near -343 kV at sf in a step of the gainctl sweep, with the
    # emitter node true), and a true vg1 lies inside the rails, at about one VGS of M1
    variable gate_lines {
        lna_op      {bias_vg1_v vctl_v {vctl %.3f V}}
        lna_gainctl {gc_vg1_v gc_vctl_v {vctl %.3f V}}
        lna_p1db    {p1_vg1_v p1_pin_dbm {%.1f dBm}}
        lna_iip3    {im_vg1_v im_pin_dbm {%.1f dBm a tone}}
    }
    # An emitter node that conducts sits well above this; the zero-current state and the false
    # solutions of the kit's voltage-dependent xhigh_po resistor (hundreds of volts below vss, or
    # over vdd) do not.
    variable emitter_floor 0.3
    # How each deck's operating points are found. Newton's method first, from a .nodeset that turns
    # lna_bias on; a deck in which any of them is false, or which ngspice solved only by its
    # fall-backs (gmin or source stepping), runs again with every operating point taken
    # from a transient from 0 V with the supplies on (ngspice's optran: no Newton iteration, no gmin
    # or source stepping), which is the state that the block powers up into. The transient runs at
    # a reltol of 1e-5, which puts it within 1e-4 of Newton's solution where that one is true.
    variable opmodes {
        newton {OPSTART {* lna_bias on, so that Newton does not settle in the zero-current state that its
* start-up branch leaves only in a transient
.nodeset v(xdut.xbias.pg)=0.5 v(xdut.xbias.ea)=0.7 v(xdut.xbias.eb)=0.7 v(xdut.xbias.eb2)=0.65}
                OPMODE {* operating points by Newton's method} NEWTON {}}
        transient {OPSTART {* no .nodeset: the operating points come from a transient that starts at 0 V}
                OPMODE {* every operating point is the state that a transient from 0 V settles into, with the
* supplies on from the start: 10 us in 100 ns steps at a reltol of 1e-5
option reltol=1e-5
optran 0 0 0 100n 10u 0} NEWTON {* }}
    }
    # power-up: the current must end within settle_pct of the operating point's, and never rise
    # more than overshoot_pct over it
    variable settle_pct 1.0
    variable overshoot_pct 10.0
    # the figures that each bench prints (lit::bench::post)
    variable prints {
        op    {idd_ma idd_maxgain_ma idd_mingain_ma}
        sp    {s11_max_db s12_max_db s11_mid_db s11_2port_mid_db}
        ac    {gain_db f0_ghz f0_predicted_ghz f0_err_pct}
        noise {nf_max_db nf_mid_db nf_y_db nf_gap_db te_k t_source_k nf_bias_add_db}
        gainctl {range_db s11_max_db rezin_min_ohm gain_max_db gain_min_db}
        p1db  {p1db_dbm ac_gain_db gain_low_db}
        iip3  {iip3_dbm im3_slope im3_dbc}
        bias  {ibias_dev_pct ibias_ua ibias_nominal_ua iunit_ua iref_ua idd_ua margin_min_v margin_high_v margin_low_v}
        loop  {phase_margin_deg crossover_hz loop_dc_db}
        powerup {error_fast_pct error_slow_pct settle_fast_us settle_slow_us overshoot_fast_pct overshoot_slow_pct}
    }
    # the third-order products must rise this many times as fast as the tones, within slope_tolerance
    variable slope 3.0
    variable slope_tolerance 0.3
    # points of each form: S-parameters and noise over the specification's band, AC over the span
    # of lit::bench::frequencies, and vctl steps over the gain-control span; the short form is signoff's
    variable forms {
        short {NSP 9 NNOISE 5 NAC 181 NSTEP 8 NSPAN 8 PIN_LOW -32 PIN_STEP 2 PIN_COUNT 14 IM_LOW -44 IM_STEP 5 IM_COUNT 2}
        long  {NSP 33 NNOISE 17 NAC 901 NSTEP 29 NSPAN 29 PIN_LOW -34 PIN_STEP 1 PIN_COUNT 29 IM_LOW -49 IM_STEP 5 IM_COUNT 3}
    }
    # the AC sweep runs from these multiples of the band centre (2.0 to 2.9 GHz at 2.44 GHz)
    variable ac_span {0.819672131 1.18852459}
    # the two tones of the iip3 bench sit this far either side of the centre (Hz), and the DFT
    # window is one period of this offset, so the centre must lie on a grid of it
    variable im_offset 10e6
    # the noise figure's reference temperature, the hot source of the second method, and how far
    # the source resistor's own noise temperature may be from the one written
    variable t0 290.0
    variable t_hot 2900.0
    variable t_tolerance 0.5
    variable boltzmann 1.380649e-23
    variable rescap_files {typical nom high high low low}
}

# the frequencies of the benches from the loaded specification: the band, its centre, the AC
# span, and the deck placeholders F0, FLO, FHI, ACSTART, ACSTOP, the one-tone transient's step
# (64 points a period) and stop (18 periods) TSTEP and TSTOP, and the iip3 bench's tones F1, F2
# and third-order products FIM1, FIM2
proc lit::bench::frequencies {} {
    variable ac_span
    variable im_offset
    set f0 [lit::spec get f0]
    lassign [lit::spec get band] flo fhi
    lassign $ac_span a b
    set g {{v} { format %.9g $v }}
    set tones {}
    # the tones and products lie on the offset's grid only if the centre does; otherwise the iip3
    # deck is left without its tones, and filling it fails naming F1
    set cycles [expr {$f0 / $im_offset}]
    if {abs($cycles - round($cycles)) < 1e-6} {
        set tones [list F1 [apply $g [expr {$f0 - $im_offset}]] F2 [apply $g [expr {$f0 + $im_offset}]] \
            FIM1 [apply $g [expr {$f0 - 3 * $im_offset}]] FIM2 [apply $g [expr {$f0 + 3 * $im_offset}]]]
    }
    return [dict create band [list $flo $fhi] f_mid $f0 ac_span [list [expr {$a * $f0}] [expr {$b * $f0}]] \
        deck [dict create F0 [apply $g $f0] FLO [apply $g $flo] FHI [apply $g $fhi] \
            ACSTART [apply $g [expr {$a * $f0}]] ACSTOP [apply $g [expr {$b * $f0}]] \
            TSTEP [format %.7g [expr {1.0 / (64 * $f0)}]] TSTOP [format %.7g [expr {18.0 / $f0}]] {*}$tones]]
}

# replace every {NAME} in a template; a placeholder left without a value is an error
proc lit::bench::fill {template values} {
    set map {}
    dict for {key value} $values { lappend map "{$key}" $value }
    set text [string map $map $template]
    if {[regexp {\{([A-Z][A-Z0-9_]*)\}} $text -> missing]} {
        error "deck placeholder {$missing} has no value"
    }
    return $text
}

# figures between a deck's BEGIN FIGURES and END FIGURES lines. Each line there is NAME = NUMBER
# of a figure of the deck: those of 'once' exactly once, those of 'series' once a point. The series
# of a group have the same length; without groups, all the series are one group. Returns a dict:
# a value for each 'once', a list for each series.
proc lit::bench::parse {text once series {groups {}}} {
    set inside 0
    set seen 0
    set result [dict create]
    foreach name $series { dict set result $name {} }
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "BEGIN FIGURES"} {
            if {$seen} { error "BEGIN FIGURES is printed twice" }
            set inside 1
            set seen 1
            continue
        }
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
        if {$name in $series} {
            dict lappend result $name $value
        } elseif {$name in $once} {
            if {[dict exists $result $name]} { error "figure $name is printed twice" }
            dict set result $name $value
        } else {
            error "figure $name is not one that the deck prints"
        }
    }
    if {$seen == 0} { error "the figures are missing (no BEGIN FIGURES)" }
    if {$seen == 1} { error "the figures end early (no END FIGURES)" }
    foreach name $once {
        if {![dict exists $result $name]} { error "figure $name is missing" }
    }
    foreach name $series {
        if {[llength [dict get $result $name]] == 0} { error "figure $name is missing" }
    }
    if {$groups eq {}} { set groups [list $series] }
    foreach group $groups {
        if {$group eq {}} continue
        set length [llength [dict get $result [lindex $group 0]]]
        foreach name $group {
            set n [llength [dict get $result $name]]
            if {$n != $length} {
                error "the series [lindex $group 0] and $name have $length and $n points"
            }
        }
    }
    return $result
}

# A deck filled and run with the xhigh_po bodies' temperature coefficients restored: the template
# holds {XHIGH} after its .control line, values hold HEADER and RESCORNER, and the log must list
# exactly the bodies of the deck and the netlists it includes, each with the corner's tc1
proc lit::bench::simulate_restored {dir name template values ngspice where} {
    if {[string first "{XHIGH}" $template] < 0} {
        error "the deck $name does not restore the xhigh_po temperature coefficients: it has no {XHIGH}"
    }
    foreach key {HEADER RESCORNER} {
        if {![dict exists $values $key]} { error "the deck $name has no $key to restore the xhigh_po coefficients with" }
    }
    set draft [fill $template [dict merge $values {XHIGH {}}]]
    set text $draft
    foreach {line path} [regexp -all -line -inline {^\.include\s+(\S+)\s*$} $draft] {
        if {[file normalize $path] eq [file normalize [dict get $values HEADER]]} continue
        if {![file readable $path]} { error "the deck $name includes $path, which cannot be read" }
        set fh [open $path]
        append text \n [read $fh]
        close $fh
    }
    set bodies [lit::kit::xhigh_bodies $text]
    set res [dict get $values RESCORNER]
    set log [simulate $dir $name [fill $template [dict merge $values [list XHIGH [lit::kit::xhigh_alter $bodies $res]]]] $ngspice $where]
    if {$bodies ne {}} { lit::kit::xhigh_check $log $bodies $res $where }
    return $log
}

# run one deck in its folder: DIR/NAME.sp, its log DIR/NAME.log; returns the log. ngspice that
# cannot start, exits with an error or prints an error line fails, naming the deck.
proc lit::bench::simulate {dir name text {ngspice ngspice} {where {}}} {
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    lit::kit::spiceinit $dir
    if {$where eq {}} { set where "deck $name" }
    set status [catch {exec env -C $dir $ngspice -b $name.sp 2>@1} log result]
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    # env exits with 126 or 127 when it cannot run the simulator
    set code [expr {$status ? [dict get $result -errorcode] : {}}]
    if {$status && ([lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] in {126 127})} {
        error "ngspice cannot be started at $where: [lindex [split $log \n] 0]"
    }
    if {$status} {
        set first [expr {[regexp -line {^\s*(Error.*)$} $log -> line] ? $line : "no error line, exit status non-zero"}]
        error "ngspice failed at $where: $first; see [file join $dir $name.log]"
    }
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported an error at $where: [string trim $line]; see [file join $dir $name.log]"
    }
    # an operating point that ngspice found only by its fall-backs, or a run that gave up a step, is
    # no result
    if {[regexp -line -nocase {^.*(singular matrix|stepping failed|timestep too small|no convergence|not available or has zero length).*$} $log line]} {
        error "ngspice did not converge at $where: [string trim $line]; see [file join $dir $name.log]"
    }
    return $log
}

# the kit's models for a process, resistor and capacitor corner, in the files and order of
# signoff's own header; with a seed, mismatch is on and the seed fixed
proc lit::bench::header {process res cap temp vdd {seed {}}} {
    variable rescap_files
    if {![dict exists $rescap_files $res] || ![dict exists $rescap_files $cap]} {
        error "resistor and capacitor corners must be typical, high or low, not '$res' and '$cap'"
    }
    set lib [lit::kit::library]
    set mm [expr {$seed eq {} ? 0 : 1}]
    set lines [list "* model header written by lit::bench: $process, res $res, cap $cap[expr {$seed eq {} ? {} : ", mismatch seed $seed"}]"]
    foreach param [list MC_MM_SWITCH=$mm MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1] {
        lappend lines ".param $param"
    }
    set files {}
    foreach file [list parameters_fet_$process parameters_res_[dict get $rescap_files $res] \
            parameters_cap_[dict get $rescap_files $cap] models_global models_fet models_bjt \
            models_diodes models_resistors models_capacitors] {
        lappend files [file join $lib continuous $file.spice]
    }
    lappend files [file join $lib corners $process.spice] [file join $lib corners $process specialized_cells.spice] \
        [file join $lib rescap res_${res}__cap_${cap}.spice] [file join $lib rescap res_${res}__cap_${cap}__lin.spice]
    foreach path $files {
        if {![file readable $path]} { error "model file $path is missing" }
        lappend lines ".include $path"
    }
    if {$seed ne {}} {
        if {![string is integer -strict $seed] || $seed < 1} { error "the seed '$seed' is not a positive count" }
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return "[join $lines \n]\n"
}

# placeholders of the fixture and the decks for one corner, from the sizing. settings holds the
# corner's process, res, temp and vdd; form names the points of each sweep.
proc lit::bench::values {data corner settings form} {
    variable forms
    variable t0
    variable t_hot
    if {![dict exists $forms $form]} { error "the form '$form' is not one of [join [dict keys $forms] {, }]" }
    set sizes [dict get $data sizes]
    set op [dict get $data operating]
    set values [dict get $forms $form]
    foreach n {1 2} {
        set sp [dict get $data spirals l$n]
        foreach key {r rdc} name {RT RDC} {
            if {![dict exists $sp $key $corner]} {
                error "the sizing has no $key of spiral l$n at corner $corner"
            }
            dict set values $name$n [dict get $sp $key $corner]
        }
    }
    set temp [dict get $settings temp]
    set vdd [dict get $settings vdd]
    set vmin [dict get $data design vctl_min]
    if {$vmin >= $vdd} { error "vctl_min $vmin V is not under vdd $vdd V" }
    set f0 [lit::spec get f0]
    set pi 3.141592653589793
    set kelvin [expr {$temp + 273.15}]
    return [dict merge $values [dict create \
        VDD $vdd TEMP $temp \
        LG [dict get $op lg] LS [dict get $op ls] \
        RLG [expr {2 * $pi * $f0 * [dict get $op lg] / [lit::spec get package lg q]}] \
        RLS [expr {2 * $pi * $f0 * [dict get $op ls] / [lit::spec get package ls q]}] \
        CPIN [expr {[lit::spec get pad rf_in] + [lit::spec get routing rf_in]}] \
        CPSRC [expr {[lit::spec get pad rf_src] + [lit::spec get routing rf_src]}] \
        CL [lit::spec get load] DUT lna TAPS {} \
        DTEMP [format %.2f [expr {$t0 - $kelvin}]] \
        DTEMPHOT [format %.2f [expr {$t_hot - $kelvin}]] THOT [format %.1f $t_hot] \
        VCTLMIN $vmin VCTLSTEP [format %.9g [expr {($vdd - $vmin) / ([dict get $values NSTEP] - 1)}]] \
        VCTLSTOP [format %.9g [expr {$vdd + 1e-3 * ($vdd - $vmin) / ([dict get $values NSTEP] - 1)}]] \
        {*}[dict get [frequencies] deck]]]
}

# the largest or least of a list; ties keep the first
proc lit::bench::worst {values sense} {
    if {$sense ni {min max}} { error "worst: sense must be min or max" }
    if {[llength $values] == 0} { error "worst: no values" }
    set best [lindex $values 0]
    foreach v $values {
        if {$sense eq "max" ? $v > $best : $v < $best} { set best $v }
    }
    return $best
}

# a series' value at one sweep frequency, which must be a point of the sweep
proc lit::bench::at {freqs values f name} {
    foreach x $freqs v $values {
        if {abs($x - $f) <= 1e-6 * $f} { return $v }
    }
    error "the sweep of $name has no point at [format %.4g $f] Hz"
}

# a sweep must have its count of points from start to stop
proc lit::bench::sweep {freqs count start stop name} {
    if {[llength $freqs] != $count} { error "the sweep of $name has [llength $freqs] points, not $count" }
    foreach {f want} [list [lindex $freqs 0] $start [lindex $freqs end] $stop] {
        if {abs($f - $want) > 1e-6 * abs($want) + 1e-9} {
            error "the sweep of $name runs from [lindex $freqs 0] to [lindex $freqs end], not $start to $stop"
        }
    }
}

# frequency of the peak of a sampled curve: the vertex of the parabola through the greatest
# sample and its two neighbours on an even grid. A peak on the sweep's edge is an error.
proc lit::bench::peak {freqs values} {
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 3} {
        error "peak: needs three or more points with a value each"
    }
    set top [worst $values max]
    set i [lsearch -exact -real $values $top]
    if {$i == 0 || $i == [llength $values] - 1} {
        error "the gain peaks at the sweep's edge ([format %.4g [lindex $freqs $i]] Hz), so its band centre is not found"
    }
    lassign [lrange $values [expr {$i - 1}] [expr {$i + 1}]] a b c
    set step [expr {[lindex $freqs [expr {$i + 1}]] - [lindex $freqs $i]}]
    set curve [expr {$a - 2.0 * $b + $c}]
    set shift [expr {$curve == 0 ? 0.0 : 0.5 * ($a - $c) / $curve}]
    return [expr {[lindex $freqs $i] + $shift * $step}]
}

# distance in per cent of a simulated band centre from the prediction, as a magnitude
proc lit::bench::f0_error {f0 predicted} {
    if {$predicted <= 0} { error "the predicted f0 $predicted is not positive" }
    return [expr {100.0 * abs($f0 - $predicted) / $predicted}]
}

# the noise figure from output noise alone: Y = N_hot / N_cold, Te = (T_hot - Y T_cold) / (Y - 1),
# F = 1 + Te / 290 K. Returns {te_k f nf_db}.
proc lit::bench::yfactor {n_hot n_cold t_hot t_cold} {
    variable t0
    if {$n_cold <= 0 || $n_hot <= 0} { error "the output noise must be positive, not $n_hot and $n_cold" }
    if {$t_hot <= $t_cold} { error "the hot source ($t_hot K) must be hotter than the cold one ($t_cold K)" }
    set y [expr {double($n_hot) / $n_cold}]
    if {$y <= 1.0} { error "the output noise does not rise with the source's temperature (Y = $y)" }
    set te [expr {($t_hot - $y * $t_cold) / ($y - 1.0)}]
    set f [expr {1.0 + $te / $t0}]
    if {$f <= 0} { error "the Y-factor gives a noise factor $f that is not positive" }
    return [list $te $f [expr {10.0 * log10($f)}]]
}

# input-referred third-order intercept from two-tone levels (dBm a tone) and the output amplitudes
# in dB of the tones (f1 at 2.43, f2 at 2.45 GHz) and of the products at 2f1 - f2 and 2f2 - f1.
# At each level IIP3 = Pin + (tone - product) / 2 on each side, and the lesser side counts.
# Between each pair of levels the products must rise slope times as fast as the tones, within
# slope_tolerance, or the levels are outside the range where the intercept holds. Returns
# {IIP3 at the lowest level, the slope ratio farthest from slope, products under the tones at the
# lowest level in dB}.
proc lit::bench::intercept {levels f1 f2 low high} {
    variable slope
    variable slope_tolerance
    set n [llength $levels]
    foreach list [list $f1 $f2 $low $high] {
        if {[llength $list] != $n} { error "the two-tone figures do not have one value at each of $n levels" }
    }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $levels $k] <= [lindex $levels $k-1]} {
            error "level [lindex $levels $k] dBm does not rise from [lindex $levels $k-1] dBm"
        }
    }
    # IIP3 at each level, the lesser side
    set intercepts {}
    for {set k 0} {$k < $n} {incr k} {
        set below [expr {min([lindex $f1 $k] - [lindex $low $k], [lindex $f2 $k] - [lindex $high $k])}]
        lappend intercepts [expr {[lindex $levels $k] + $below / 2.0}]
    }
    set ratio $slope
    set pair {}
    for {set k 1} {$k < $n} {incr k} {
        set step [expr {[lindex $levels $k] - [lindex $levels $k-1]}]
        foreach tone [list $f1 $f2] product [list $low $high] {
            set tone_slope [expr {([lindex $tone $k] - [lindex $tone $k-1]) / $step}]
            if {$tone_slope <= 0} { error "the tones at rf_out do not rise with the source from [lindex $levels $k-1] dBm" }
            set r [expr {([lindex $product $k] - [lindex $product $k-1]) / $step / $tone_slope}]
            if {$pair eq {} || abs($r - $slope) > abs($ratio - $slope)} {
                set ratio $r
                set pair [lrange $levels $k-1 $k]
            }
        }
    }
    if {abs($ratio - $slope) > $slope_tolerance} {
        error [format "the third-order products rise %.3f times as fast as the tones from %g to %g dBm, not %.1f within %.1f (IIP3 at each level: %s dBm)" \
            $ratio {*}$pair $slope $slope_tolerance [join [lmap v $intercepts {format %.2f $v}] {, }]]
    }
    set pin [lindex $levels 0]
    set below [expr {2.0 * ([lindex $intercepts 0] - $pin)}]
    return [list [expr {$pin + $below / 2.0}] $ratio [expr {-$below}]]
}

# phase margin of a loop gain given in dB and continuous phase (degrees) over rising frequency:
# at the first fall through 0 dB, interpolated in log frequency, 180 degrees plus the phase.
# Returns {margin crossover-Hz dc-dB}; a loop gain that starts at or under 0 dB, or never falls
# through it, fails.
proc lit::bench::phase_margin {freqs gains phases} {
    set n [llength $freqs]
    if {$n < 2 || [llength $gains] != $n || [llength $phases] != $n} {
        error "the loop gain needs two or more points with a gain and a phase each"
    }
    set dc [lindex $gains 0]
    if {$dc <= 0} { error [format "the loop gain is %.2f dB at %g Hz, so the loop does not hold the reference" $dc [lindex $freqs 0]] }
    for {set k 1} {$k < $n} {incr k} {
        set g0 [lindex $gains $k-1]
        set g1 [lindex $gains $k]
        if {$g0 > 0 && $g1 <= 0} {
            set x [expr {$g0 / ($g0 - $g1)}]
            set f0 [lindex $freqs $k-1]
            set fc [expr {$f0 * pow([lindex $freqs $k] / $f0, $x)}]
            set phase [expr {[lindex $phases $k-1] + $x * ([lindex $phases $k] - [lindex $phases $k-1])}]
            return [list [expr {180.0 + $phase}] $fc $dc]
        }
    }
    error [format "the loop gain does not fall through 0 dB up to %g Hz" [lindex $freqs end]]
}

# the end of a power-up run against the operating point's current: {error-% settling-time-s
# overshoot-%}. The settling time is the last time the current lies more than settle_pct from
# i_op. An end more than settle_pct away, or a peak over overshoot_pct above i_op, fails.
proc lit::bench::settling {times currents i_op what} {
    variable settle_pct
    variable overshoot_pct
    if {[llength $times] < 2 || [llength $times] != [llength $currents]} { error "$what has no waveform" }
    if {$i_op <= 0} { error "the operating point gives no current into the copy of M1 ($i_op A)" }
    set end [lindex $currents end]
    set err [expr {100.0 * abs($end - $i_op) / $i_op}]
    if {$err > $settle_pct} {
        error [format "%s ends %.2f %% from the operating point's current, over %.1f %%" $what $err $settle_pct]
    }
    set settle 0.0
    foreach t $times i $currents {
        if {100.0 * abs($i - $i_op) / $i_op > $settle_pct} { set settle $t }
    }
    set over [expr {max(0.0, 100.0 * ([worst $currents max] - $i_op) / $i_op)}]
    if {$over > $overshoot_pct} {
        error [format "%s rises %.1f %% over the operating point's current, past the bound of %.0f %%" $what $over $overshoot_pct]
    }
    return [list $err $settle $over]
}

# a noise temperature held to the one that the deck wrote, within t_tolerance
proc lit::bench::temperature {measured wanted what} {
    variable t_tolerance
    if {abs($measured - $wanted) > $t_tolerance} {
        error [format "the %s's noise temperature is %.2f K, not %.1f K within %.1f K" $what $measured $wanted $t_tolerance]
    }
}

# The first operating point of a deck in which lna_bias's emitter node is not on a conducting
# junction inside the rails, or the gate-bias line vg1 is not inside the rails, as a message;
# empty when every one is true. Every deck of lna prints both (the runner fails on a deck that
# leaves out a figure it lists), the steps' values and the one operating point's.
proc lit::bench::false_point {deck figures vdd} {
    variable emitters
    variable gate_lines
    variable emitter_floor
    foreach {steps once name floor} [list $emitters bias_eb_v "lna_bias's emitter node" $emitter_floor \
            $gate_lines bias_vg1_v "the gate-bias line vg1" 0.0] {
        set points [node_points $deck $figures $steps $once $name]
        if {[llength $points] % 2} { return [lindex $points 0] }
        if {$once eq "bias_eb_v" && $deck eq "lna_bias_op"} {
            if {![dict exists $figures v_eb]} { return "deck $deck: $name is missing from its figures" }
            lappend points "deck $deck" [dict get $figures v_eb]
        }
        foreach {where v} $points {
            # a finite number only: Tcl takes nan and inf as doubles
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
                return "$where: $name '$v' is not a number"
            }
            # the emitter node must reach its floor; vg1 must lie above vss
            set low [expr {$floor > 0 ? $v >= $floor : $v > 0}]
            if {!($low && $v < $vdd)} {
                return [format "%s: %s sits at %.4g V, so the operating point is false" $where $name $v]
            }
        }
    }
    return {}
}

# a node's values in a deck's operating points as {where value ...}: each step's, from the table
# of steps (figure, step figure, label), and the deck's own point (once) but in lna_op, whose
# steps are its points; a one-element list holds the message when the steps' figures are missing
proc lit::bench::node_points {deck figures steps once name} {
    set points {}
    if {[dict exists $steps $deck]} {
        lassign [dict get $steps $deck] figure step label
        if {![dict exists $figures $figure] || ![dict exists $figures $step]} {
            return [list "deck $deck: $name is missing from its figures"]
        }
        foreach s [dict get $figures $step] v [dict get $figures $figure] {
            lappend points "deck $deck at [format $label $s]" $v
        }
    }
    if {$deck ne "lna_op" && [dict exists $figures $once]} {
        lappend points "deck $deck" [dict get $figures $once]
    }
    return $points
}

# the figures of one bench from its decks' raw figures; context holds the form's counts, the
# corner's temperature, vdd and vctl_min, and the predicted f0 (Hz)
proc lit::bench::post {bench raw context} {
    set frequencies [frequencies]
    set band [dict get $frequencies band]
    set f_mid [dict get $frequencies f_mid]
    set ac_span [dict get $frequencies ac_span]
    variable t0
    variable t_hot
    variable bias_benches
    set out [dict create]
    # lna_bias alone has no emitter check here: its bias bench holds every device in saturation
    if {$bench ni $bias_benches} {
        dict for {deck figures} $raw {
            set message [false_point $deck $figures [dict get $context vdd]]
            if {$message ne {}} { error $message }
        }
    }
    switch $bench {
        op {
            set r [dict get $raw lna_op]
            set vctl [dict get $r vctl_v]
            set idd [dict get $r idd_step_ma]
            sweep $vctl [dict get $context NSTEP] [dict get $context vctl_min] [dict get $context vdd] vctl
            dict set out idd_ma [worst $idd max]
            dict set out idd_maxgain_ma [lindex $idd end]
            dict set out idd_mingain_ma [lindex $idd 0]
        }
        sp {
            set one [dict get $raw lna_sp1]
            set two [dict get $raw lna_sp2]
            sweep [dict get $one sp_f_hz] [dict get $context NSP] {*}$band "the one-port S11"
            sweep [dict get $two sp2_f_hz] [dict get $context NSP] {*}$band "the two-port S12"
            dict set out s11_max_db [worst [dict get $one s11_db] max]
            dict set out s12_max_db [worst [dict get $two s12_db] max]
            dict set out s11_mid_db [at [dict get $one sp_f_hz] [dict get $one s11_db] $f_mid "the one-port S11"]
            dict set out s11_2port_mid_db [at [dict get $two sp2_f_hz] [dict get $two s11_2port_db] $f_mid "the two-port S11"]
        }
        ac {
            set r [dict get $raw lna_ac]
            sweep [dict get $r ac_f_hz] [dict get $context NAC] {*}$ac_span "the gain"
            set f0 [peak [dict get $r ac_f_hz] [dict get $r ac_gain_db]]
            set predicted [dict get $context f0_predicted]
            dict set out gain_db [dict get $r gain_db]
            dict set out f0_ghz [format %.6g [expr {$f0 / 1e9}]]
            dict set out f0_predicted_ghz [format %.6g [expr {$predicted / 1e9}]]
            dict set out f0_err_pct [format %.6g [f0_error $f0 $predicted]]
        }
        noise {
            set r [dict get $raw lna_noise]
            sweep [dict get $r noise_f_hz] [dict get $context NNOISE] {*}$band "the noise figure"
            set t_cold [expr {[dict get $context temp] + 273.15 + [dict get $context DTEMP]}]
            set t_hot_written [expr {[dict get $context temp] + 273.15 + [dict get $context DTEMPHOT]}]
            temperature [dict get $r t_source_k] $t0 "source resistor"
            temperature [dict get $r t_hot_k] $t_hot_written "hot source resistor"
            lassign [yfactor [dict get $r n_hot] [dict get $r n_cold] $t_hot_written $t_cold] te f nf_y
            dict set out nf_max_db [worst [dict get $r nf_db] max]
            dict set out nf_mid_db [dict get $r nf_noise_mid_db]
            dict set out nf_y_db [format %.6g $nf_y]
            dict set out nf_gap_db [format %.6g [expr {abs($nf_y - [dict get $r nf_noise_mid_db])}]]
            dict set out te_k [format %.6g $te]
            dict set out t_source_k [dict get $r t_source_k]
            dict set out nf_bias_add_db [format %.6g [expr {[dict get $r nf_noise_mid_db] - [dict get $r nf_ideal_mid_db]}]]
        }
        gainctl {
            set r [dict get $raw lna_gainctl]
            set steps [dict get $context NSPAN]
            set points [dict get $context NSP]
            set vctl [dict get $r gc_vctl_v]
            if {[llength $vctl] != $steps} { error "the control sweep has [llength $vctl] steps, not $steps" }
            set ends [list [lindex $vctl 0] [dict get $context vdd] [lindex $vctl end] [dict get $context vctl_min]]
            foreach {got want} $ends {
                if {abs($got - $want) > 1e-6} {
                    error "the control sweep runs from [lindex $vctl 0] to [lindex $vctl end] V, not [dict get $context vdd] to [dict get $context vctl_min] V"
                }
            }
            foreach points [concat [dict get $r gc_points] [dict get $r gc_sp_points]] {
                if {$points != [dict get $context NSP]} {
                    error "a band sweep of the span holds $points points, not [dict get $context NSP]"
                }
            }
            foreach first [dict get $r gc_f_first_hz] last [dict get $r gc_f_last_hz] {
                sweep [list $first $last] 2 {*}$band "the band at a step of the span"
            }
            set gains [dict get $r gc_gain_db]
            set rezin [worst [dict get $r gc_rezin_min_ohm] min]
            if {$rezin <= 0} {
                error [format "the input resistance at rf_in falls to %.3g ohm in the band, so the input is not stable over the span" $rezin]
            }
            dict set out range_db [format %.6g [expr {[lindex $gains 0] - [worst $gains min]}]]
            dict set out s11_max_db [worst [dict get $r gc_s11_max_db] max]
            dict set out rezin_min_ohm $rezin
            dict set out gain_max_db [lindex $gains 0]
            dict set out gain_min_db [worst $gains min]
        }
        p1db {
            set r [dict get $raw lna_p1db]
            set levels [dict get $r p1_pin_dbm]
            set gains [dict get $r p1_gain_db]
            if {[llength $levels] != [dict get $context PIN_COUNT]} {
                error "the one-tone sweep has [llength $levels] levels, not [dict get $context PIN_COUNT]"
            }
            dict set out p1db_dbm [format %.6g [lit::p1db::compression $levels $gains [dict get $r p1_ac_gain_db]]]
            dict set out ac_gain_db [dict get $r p1_ac_gain_db]
            dict set out gain_low_db [lindex $gains 0]
        }
        iip3 {
            set r [dict get $raw lna_iip3]
            set levels [dict get $r im_pin_dbm]
            if {[llength $levels] != [dict get $context IM_COUNT] || [llength $levels] < 2} {
                error "the two-tone sweep has [llength $levels] levels, not [dict get $context IM_COUNT] (two at least)"
            }
            lassign [intercept $levels [dict get $r im_f1_db] [dict get $r im_f2_db] [dict get $r im_low_db] \
                [dict get $r im_high_db]] iip3 slope dbc
            dict set out iip3_dbm [format %.6g $iip3]
            dict set out im3_slope [format %.6g $slope]
            dict set out im3_dbc [format %.6g $dbc]
        }
        bias {
            set r [dict get $raw lna_bias_op]
            set nominal [dict get $context i_nominal]
            set i [dict get $r i_m1_a]
            dict set out ibias_dev_pct [format %.6g [expr {100.0 * abs($i - $nominal) / $nominal}]]
            dict set out ibias_ua [format %.6g [expr {$i * 1e6}]]
            dict set out ibias_nominal_ua [format %.6g [expr {$nominal * 1e6}]]
            dict set out iunit_ua [format %.6g [expr {[dict get $r i_unit_a] * 1e6}]]
            dict set out iref_ua [format %.6g [expr {[dict get $r i_ref_a] * 1e6}]]
            dict set out idd_ua [format %.6g [expr {[dict get $r idd_a] * 1e6}]]
            set margins {}
            foreach name {margin_p1_v margin_p2_v margin_p3_v margin_high_v margin_low_v margin_tail_v} {
                lappend margins [dict get $r $name]
                if {[dict get $r $name] <= 0} {
                    error [format "%s of lna_bias is %.3f V, so a device of the reference leaves saturation" $name [dict get $r $name]]
                }
            }
            dict set out margin_min_v [worst $margins min]
            dict set out margin_high_v [dict get $r margin_high_v]
            dict set out margin_low_v [dict get $r margin_low_v]
        }
        loop {
            set r [dict get $raw lna_bias_loop]
            lassign [phase_margin [dict get $r loop_f_hz] [dict get $r loop_db] [dict get $r loop_deg]] pm fc dc
            dict set out phase_margin_deg [format %.4g $pm]
            dict set out crossover_hz [format %.4g $fc]
            dict set out loop_dc_db [format %.4g $dc]
        }
        powerup {
            set r [dict get $raw lna_bias_powerup]
            set i_op [dict get $raw lna_bias_powerup_op pu_i_op_a]
            foreach run {fast slow} {
                lassign [settling [dict get $r pu_${run}_t_s] [dict get $r pu_${run}_i_a] $i_op "the $run power-up"] err t over
                dict set result $run [list $err $t $over]
            }
            foreach run {fast slow} { dict set out error_${run}_pct [format %.4g [lindex [dict get $result $run] 0]] }
            foreach run {fast slow} { dict set out settle_${run}_us [format %.4g [expr {[lindex [dict get $result $run] 1] * 1e6}]] }
            foreach run {fast slow} { dict set out overshoot_${run}_pct [format %.4g [lindex [dict get $result $run] 2]] }
        }
        default { error "no bench named '$bench' (one of [join [dict keys $lit::bench::decks] {, }])" }
    }
    if {[dict keys $out] ne [dict get $lit::bench::prints $bench]} {
        error "the $bench bench worked out [join [dict keys $out] {, }], not [join [dict get $lit::bench::prints $bench] {, }]"
    }
    return $out
}

# the text of every deck template that a bench needs, read before any run folder is touched
proc lit::bench::templates {folder decks} {
    set texts [dict create]
    foreach deck $decks {
        set path [file join $folder $deck.sp]
        if {![file readable $path]} { error "the deck template $path cannot be read" }
        set fh [open $path]
        dict set texts $deck [read $fh]
        close $fh
    }
    return $texts
}

# the run folder, emptied unless -keep, with the model header written into it when none is given;
# returns {folder header}
proc lit::bench::folder {options settings header} {
    set dir [file normalize [dict get $options -out]]
    if {![dict get $options -keep]} { file delete -force $dir }
    file mkdir $dir
    if {$header eq {}} {
        set header [file join $dir header.spice]
        set fh [open $header w]
        puts -nonewline $fh [header [dict get $settings process] [dict get $settings res] [dict get $settings cap] \
            [dict get $settings temp] [dict get $settings vdd] [dict get $options -seed]]
        close $fh
    }
    return [list $dir $header]
}

# the netlists' text, one after the other
proc lit::bench::netlist_text {paths} {
    set text {}
    foreach path $paths {
        set fh [open $path]
        append text [read $fh] \n
        close $fh
    }
    return $text
}

# every deck of a bench, filled and run in the folder; returns deck -> raw figures
proc lit::bench::run_decks {bench dir texts values ngspice where} {
    variable decks
    set raw [dict create]
    dict for {deck figures} [dict get $decks $bench] {
        dict set raw $deck [run_deck $deck $figures $dir [dict get $texts $deck] $values $ngspice $where]
    }
    return $raw
}

proc lit::bench::run_deck {deck figures dir text values ngspice where} {
    set log [simulate_restored $dir $deck $text $values $ngspice "deck $deck, $where"]
    set groups [expr {[dict exists $figures groups] ? [dict get $figures groups] : {}}]
    if {[catch {parse $log [dict get $figures once] [dict get $figures series] $groups} got]} {
        error "deck $deck at $where: $got; see [file join $dir $deck.log]"
    }
    return $got
}

# The decks of a bench, each run again with its operating points from the transient when
# Newton's method gave a false one (opmodes); the fixture of each mode, where the bench has one,
# is written into its folder.
# Returns deck -> raw figures; a deck that is run again says so on stderr.
proc lit::bench::run_checked_decks {bench dir texts values ngspice where vdd} {
    variable decks
    variable opmodes
    set raw [dict create]
    foreach mode {newton transient} {
        set folder [expr {$mode eq "newton" ? $dir : [file join $dir transient_op]}]
        file mkdir $folder
        set filled [dict merge $values [dict get $opmodes $mode]]
        if {[dict exists $texts lna_fixture]} {
            set fixture [file join $folder fixture.spice]
            lit::write_files [list $fixture [fill [dict get $texts lna_fixture] $filled]]
            dict set filled FIXTURE $fixture
        }
        set again {}
        dict for {deck figures} [dict get $decks $bench] {
            if {$mode eq "transient" && ![dict exists $false $deck]} continue
            # with Newton's method, an operating point that ngspice found only by its fall-backs
            # (gmin or source stepping after a singular matrix) is run again like a false one
            if {[catch {run_deck $deck $figures $folder [dict get $texts $deck] $filled $ngspice $where} got options]} {
                if {$mode eq "newton" && [string match "ngspice did not converge at *" $got]} {
                    dict set again $deck $got
                    continue
                }
                return -options $options $got
            }
            dict set raw $deck $got
            set message [false_point $deck [dict get $raw $deck] $vdd]
            if {$message ne {}} { dict set again $deck $message }
        }
        if {$mode eq "transient" && [dict size $again] > 0} {
            dict for {deck message} $again { error "$message, even with its operating points from a transient" }
        }
        if {$mode eq "newton"} {
            if {[dict size $again] == 0} break
            set false $again
            dict for {deck message} $false {
                puts stderr "lit::bench: at $where with Newton's method, $message; the deck runs again with its operating points from a transient from 0 V"
            }
        }
    }
    return $raw
}

# one bench at one corner (and sample); returns its figures. Options:
#   -corner NAME      a corner of the loaded specification
#   -sizing FILE      the sizing file (predictions, spirals, stand-in references)
#   -netlist FILES    the cells' netlists that the decks include (lna and what it instantiates)
#   -header FILE      the model header (signoff's); without it one is written for the corner
#   -seed N           mismatch on with this seed, when the header is written here
#   -out DIR          the run folder, emptied first unless -keep 1
#   -form short|long  the points of each sweep
#   -prediction schematic|layout   which of the sizer's predictions f0 is held to
#   -vdd V -temp C    the supply and temperature that the caller sets; each must be the corner's
#   -benches DIR      the folder of the deck templates (benches/ of the project)
proc lit::bench::one {bench args} {
    variable decks
    variable root
    set options [dict merge [list -corner tt -sizing build/size/lna.tcl \
        -netlist {build/netlist/lna_amp.spice build/netlist/bias_pnp.spice build/netlist/lna_bias.spice build/netlist/lna.spice} -header {} -seed {} \
        -out build/bench/run -form short -prediction schematic -vdd {} -temp {} -ngspice ngspice -keep 0 \
        -inductor [file join $root models inductor.spice] -benches [file join $root benches]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-corner -sizing -netlist -header -seed -out -form -prediction -vdd -temp -ngspice -keep -inductor -benches}} {
            error "lit::bench: unknown option '$key'"
        }
    }
    if {![dict exists $decks $bench]} { error "no bench named '$bench' (one of [join [dict keys $decks] {, }])" }
    set corner [dict get $options -corner]
    set corners [lit::spec get corners]
    if {![dict exists $corners $corner]} {
        error "the specification has no corner '$corner' (one of [join [dict keys $corners] {, }])"
    }
    set settings [dict get $corners $corner]
    variable bias_benches
    foreach key {vdd temp} {
        set given [dict get $options -$key]
        if {$given eq {}} continue
        if {![string is double -strict $given]} { error "the $key '$given' is not a number" }
        # the cell lna_bias alone runs at any temperature; lna's spirals hold the corner's
        if {$key eq "temp" && $bench in $bias_benches} {
            dict set settings temp $given
        } elseif {abs($given - [dict get $settings $key]) > 1e-9} {
            error "the $key '$given' is not corner $corner's [dict get $settings $key]"
        }
    }
    set seed [dict get $options -seed]
    if {$seed ne {} && (![string is integer -strict $seed] || $seed < 1)} { error "the seed '$seed' is not a positive count" }
    if {$bench in $bias_benches} { return [one_bias $bench $options $settings] }
    set prediction [dict get $options -prediction]
    if {$prediction ni {schematic layout}} { error "-prediction must be schematic or layout, not '$prediction'" }
    set sizing [dict get $options -sizing]
    set data [lit::amp::load $sizing]
    set design [lit::size::sizing_var $sizing design]
    if {[catch {dict get $design vctl_min} vmin] || ![string is double -strict $vmin]} {
        error "sizing file $sizing: the design has no vctl_min"
    }
    dict set data design vctl_min $vmin
    set predictions [lit::size::predictions $sizing $prediction]
    if {![dict exists $predictions $corner f0]} { error "the sizing $sizing has no f0 prediction at corner $corner" }
    set paths [dict get $options -netlist]
    if {[dict get $options -inductor] ne {}} { lappend paths [dict get $options -inductor] }
    foreach path $paths {
        if {![file readable $path]} { error "the netlist $path cannot be read" }
    }
    set values [values $data $corner $settings [dict get $options -form]]
    set header [dict get $options -header]
    if {$header ne {} && ![file readable $header]} { error "the model header $header cannot be read" }
    set texts [templates [dict get $options -benches] [concat lna_fixture [dict keys [dict get $decks $bench]]]]
    # the noise bench holds vg1 and vbn in its last run, so it takes a copy of lna with both as ports
    if {$bench eq "noise"} {
        set taps [lit::amp::taps [netlist_text $paths]]
        dict set values DUT lna_taps
        dict set values TAPS {vg1 vbn}
    }
    # a fixture that cannot be filled stops the bench before its folder is touched
    variable opmodes
    fill [dict get $texts lna_fixture] [dict merge $values [dict get $opmodes newton]]
    lassign [folder $options $settings $header] dir header
    if {$bench eq "noise"} {
        set tapped [file join $dir lna_taps.spice]
        set fh [open $tapped w]
        puts -nonewline $fh $taps
        close $fh
        lappend paths $tapped
    }
    dict set values HEADER [file normalize $header]
    dict set values RESCORNER [dict get $settings res]
    dict set values NETLIST [join [lmap path $paths {string cat ".include " [file normalize $path]}] \n]

    set raw [run_checked_decks $bench $dir $texts $values [dict get $options -ngspice] \
        "corner $corner[expr {$seed ne {} ? ", seed $seed" : ""}]" [dict get $settings vdd]]
    set context [dict merge $values [dict create temp [dict get $settings temp] vdd [dict get $settings vdd] \
        vctl_min [dict get $data design vctl_min] f0_predicted [dict get $predictions $corner f0]]]
    return [post $bench $raw $context]
}

# a bench of lna_bias alone: the netlist holds lna_bias, and the loop bench opens its loop in a copy
# of the netlist's lna_bias
proc lit::bench::one_bias {bench options settings} {
    variable decks
    set sizing [dict get $options -sizing]
    set bias [lit::bias::load $sizing]
    set paths [dict get $options -netlist]
    foreach path $paths {
        if {![file readable $path]} { error "the netlist $path cannot be read" }
    }
    set header [dict get $options -header]
    if {$header ne {} && ![file readable $header]} { error "the model header $header cannot be read" }
    set texts [templates [dict get $options -benches] [dict keys [dict get $decks $bench]]]
    set k sky130_fd_pr__
    set values [dict create VDD [dict get $settings vdd] TEMP [dict get $settings temp]]

    lassign [folder $options $settings $header] dir header
    # the loop is opened in the netlist that the bench was given, so that it judges that circuit
    set text [netlist_text $paths]
    dict for {role found} [lit::bias::probes $text $bias] {
        lassign $found name sign
        set device [dict get $bias [dict get {unit source unit2 source out source m1 replica ref reference
            high load low pair tail tail} $role] device]
        dict set values P_[string toupper $role] "@m.xdut.$name.m$k$device"
        dict set values S_[string toupper $role] $sign
    }
    set probed [file join $dir lna_bias_probe.spice]
    set probe_text [expr {$bench eq "loop" ? [lit::bias::open_loop $text $bias] : "* the loop is not opened for this bench\n"}]
    set fh [open $probed w]
    puts -nonewline $fh $probe_text
    close $fh
    dict set values HEADER [file normalize $header]
    dict set values RESCORNER [dict get $settings res]
    dict set values NETLIST [join [lmap path $paths {string cat ".include " [file normalize $path]}] \n]
    dict set values PROBED $probed

    set where "corner [dict get $options -corner], [dict get $settings temp] C"
    set seed [dict get $options -seed]
    if {$seed ne {}} { append where ", seed $seed" }
    set raw [run_checked_decks $bench $dir $texts $values [dict get $options -ngspice] $where [dict get $settings vdd]]
    set context [dict create i_nominal [expr {[dict get $bias unit] * [dict get $bias n_m1]}]]
    return [post $bench $raw $context]
}

# ---- the long form: lit::bench ROWS ?options? ----------------------------------------------

# the bench of each row of the specification, and its sense (max or min)
proc lit::bench::rows {names} {
    variable decks
    variable prints
    variable aliases
    set rows [dict create]
    set limits [lit::spec get limits]
    # a name is a row of the specification, a bench (every row that it measures) or an alias
    set wanted {}
    foreach name $names {
        if {[dict exists $aliases $name] && ![dict exists $limits $name]} { set name [dict get $aliases $name] }
        if {[dict exists $limits $name]} {
            lappend wanted $name
        } elseif {[dict exists $decks $name]} {
            set found [lmap {row entry} $limits {
                expr {[lindex [split [dict get $entry figure] .] 0] eq $name ? $row : [continue]}
            }]
            if {$found eq {}} { error "the $name bench measures no row of the specification" }
            lappend wanted {*}$found
        } else {
            error "'$name' is neither a row of the specification nor a bench (rows: [join [dict keys $limits] {, }];\
                benches: [join [dict keys $decks] {, }]; also [join [dict keys $aliases] {, }])"
        }
    }
    foreach name [lsort -unique $wanted] {
        set row [dict get $limits $name]
        lassign [split [dict get $row figure] .] bench figure
        if {![dict exists $decks $bench]} {
            error "row $name: its bench '$bench' is not written yet (benches: [join [dict keys $decks] {, }])"
        }
        if {$figure ni [dict get $prints $bench]} {
            error "row $name: the $bench bench does not print $figure yet"
        }
        set sense [expr {[dict exists $row max] ? "max" : "min"}]
        dict set rows $name [dict create bench $bench figure $figure sense $sense \
            bound [dict get $row $sense] unit [dict get $row unit] stretch [dict get $row stretch]]
    }
    return $rows
}

# the corners that 'all' names: those of the specification that are signed off or characterised
proc lit::bench::corner_list {corners} {
    set all [lit::spec get corners]
    if {$corners eq "all"} {
        set corners {}
        dict for {name settings} $all {
            if {[dict get $settings role] in {signoff characterisation}} { lappend corners $name }
        }
    }
    foreach name $corners {
        if {![dict exists $all $name]} {
            error "the specification has no corner '$name' (one of [join [dict keys $all] {, }])"
        }
    }
    if {$corners eq {}} { error "no corners to run" }
    return $corners
}

# run jobs {key command stderr-file} with at most 'workers' at once; returns key -> {status stdout}
proc lit::bench::pool {jobs workers {progress {}}} {
    variable pool_running 0
    variable pool_out
    variable pool_status
    variable pool_progress [list $progress [llength $jobs] 0 0]
    array unset pool_out
    array unset pool_status
    set queue $jobs
    while {[llength $queue] > 0 || $pool_running > 0} {
        while {$pool_running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job key command errors
            set pool_out($key) ""
            set ch [open |[concat $command [list 2> $errors]] r]
            fconfigure $ch -blocking 0
            incr pool_running
            fileevent $ch readable [list lit::bench::collect $ch $key]
        }
        vwait lit::bench::pool_running
    }
    set results [dict create]
    foreach job $jobs {
        set key [lindex $job 0]
        dict set results $key [list $pool_status($key) $pool_out($key)]
    }
    return $results
}

proc lit::bench::collect {ch key} {
    variable pool_running
    variable pool_out
    variable pool_status
    append pool_out($key) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set pool_status($key) [catch {close $ch}]
        variable pool_progress
        lassign $pool_progress report total done failures
        incr done
        if {$pool_status($key)} { incr failures }
        set pool_progress [list $report $total $done $failures]
        if {$report ne {}} { {*}$report $key $done $total $failures }
        incr pool_running -1
    }
}

# the progress line of the long form, as each run ends
proc lit::bench::progress {key done total failures} {
    lassign $key bench corner sample
    puts [format "lit::bench: %d of %d runs done, %d failed; last %s at %s%s" $done $total $failures $bench $corner \
        [expr {$sample ? " seed $sample" : ""}]]
    flush stdout
}

# the "name = number" lines that the runner printed, every line of them
proc lit::bench::printed {text} {
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line from the bench runner: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# mean and standard deviation (n - 1) of a list
proc lit::bench::stats {values} {
    set n [llength $values]
    if {$n == 0} { error "stats: no values" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    if {$n == 1} { return [list $mean 0.0] }
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}

# a value against a row's bound
proc lit::bench::meets {value sense bound} {
    return [expr {$sense eq "max" ? $value <= $bound : $value >= $bound}]
}

# the long form of the benches for rows of the specification, at corners with mismatch samples:
#   lit::bench ROWS ?-corners all|{NAME ...}? ?-mc N? ?-seed S? ?-workers W? ?-form long|short?
#       ?-spec FILE? ?-build DIR? ?-sizing FILE? ?-prediction schematic|layout? ?-out DIR?
# Each corner runs once with no mismatch and, with -mc N, N times with mismatch at seeds S to
# S + N - 1. Every run is benches/run.tcl in its own folder under OUT/runs. Writes OUT/table.md
# and OUT/values.tsv, and returns the table's rows as dicts. A run that fails is an error, after
# the table names it.
proc lit::bench::long {names args} {
    variable root
    set options [dict merge {-corners all -mc 0 -seed 7 -workers 2 -form long -spec {}
        -build build -sizing {} -prediction schematic -out {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-corners -mc -seed -workers -form -spec -build -sizing -prediction -out}} {
            error "lit::bench: unknown option '$key'"
        }
    }
    foreach key {-mc -seed -workers} low {0 1 1} {
        set v [dict get $options $key]
        if {![string is integer -strict $v] || $v < $low} { error "lit::bench: $key '$v' is not a count of at least $low" }
    }
    # the specification that is loaded, or the one that -spec names
    set spec [dict get $options -spec]
    if {$spec ne {}} { lit::spec load $spec }
    set spec [lit::spec file]
    set rows [rows $names]
    set corners [corner_list [dict get $options -corners]]
    set build [dict get $options -build]
    set sizing [dict get $options -sizing]
    if {$sizing eq {}} { set sizing [file join $build size lna.tcl] }
    if {![file readable $sizing]} { error "the sizing $sizing cannot be read (make size)" }
    set out [dict get $options -out]
    if {$out eq {}} { set out [file join $build bench] }
    set mc [dict get $options -mc]
    set seed [dict get $options -seed]
    set samples [list 0]
    for {set i 0} {$i < $mc} {incr i} { lappend samples [expr {$seed + $i}] }
    set benches [lsort -unique [lmap {name row} $rows {dict get $row bench}]]
    puts "lit::bench: rows [join [dict keys $rows] {, }] from the benches [join $benches {, }]\
        at [join $corners {, }], [llength $samples] runs each ([expr {$mc ? "nominal and $mc mismatch samples" : "nominal"}]):\
        [expr {[llength $benches] * [llength $corners] * [llength $samples]}] runs on [dict get $options -workers] workers"
    flush stdout

    file delete -force [file join $out runs] [file join $out table.md] [file join $out values.tsv]
    set jobs {}
    foreach bench $benches {
        foreach corner $corners {
            foreach sample $samples {
                set dir [file normalize [file join $out runs $bench $corner [expr {$sample ? "seed$sample" : "nominal"}]]]
                file mkdir [file dirname $dir]
                set command [list [info nameofexecutable] [file join $root benches run.tcl] -spec $spec -build $build \
                    -sizing $sizing -corner $corner -form [dict get $options -form] \
                    -prediction [dict get $options -prediction] -out $dir]
                if {$sample} { lappend command -seed $sample }
                lappend jobs [list [list $bench $corner $sample] [concat $command [list $bench]] $dir.err]
            }
        }
    }
    set results [pool $jobs [dict get $options -workers] lit::bench::progress]

    # every run's figures, and the failures
    set figures [dict create]
    set failed {}
    set tsv [list "bench\tcorner\tseed\tfigure\tvalue"]
    dict for {key result} $results {
        lassign $key bench corner sample
        lassign $result status text
        set dir [file join $out runs $bench $corner [expr {$sample ? "seed$sample" : "nominal"}]]
        if {$status || [catch {printed $text} got]} {
            set fh [open $dir.err]
            set message [string trim [read $fh]]
            close $fh
            if {!$status} { set message $got }
            lappend failed "$bench at $corner[expr {$sample ? " seed $sample" : ""}]: $message"
            continue
        }
        dict set figures $key $got
        dict for {name value} $got { lappend tsv "$bench\t$corner\t$sample\t$name\t$value" }
    }

    # a row a line for each corner: the nominal run, and over the samples the worst, mean and sigma
    set table {}
    set lines [list "| row | corner | nominal | worst of $mc samples | mean | sigma | limit | verdict |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {name row} $rows {
        set bench [dict get $row bench]
        set figure [dict get $row figure]
        set sense [dict get $row sense]
        set bound [dict get $row bound]
        foreach corner $corners {
            set nominal {}
            if {[dict exists $figures [list $bench $corner 0] $figure]} {
                set nominal [dict get $figures [list $bench $corner 0] $figure]
            }
            set values {}
            foreach sample [lrange $samples 1 end] {
                if {[dict exists $figures [list $bench $corner $sample] $figure]} {
                    lappend values [dict get $figures [list $bench $corner $sample] $figure]
                }
            }
            set entry [dict create row $name corner $corner nominal $nominal samples [llength $values]]
            set cells [list [expr {$nominal eq {} ? "run failed" : [format %.4g $nominal]}]]
            if {[llength $values] > 0} {
                lassign [stats $values] mean sigma
                set w [worst $values $sense]
                dict set entry worst $w
                dict set entry mean $mean
                dict set entry sigma $sigma
                lappend cells [format %.4g $w] [format %.4g $mean] [format %.3g $sigma]
            } else {
                lappend cells - - -
            }
            set judged [concat [expr {$nominal eq {} ? {} : [list $nominal]}] $values]
            set complete [expr {$nominal ne {} && [llength $values] == $mc}]
            if {!$complete} {
                set verdict "incomplete"
            } elseif {[lsearch -exact [lmap v $judged {meets $v $sense $bound}] 0] >= 0} {
                set verdict [expr {[dict get $row stretch] ? "missed (stretch)" : "fails"}]
            } else {
                set verdict "meets"
            }
            dict set entry verdict $verdict
            lappend table $entry
            lappend lines "| $name | $corner | [join $cells { | }] | [expr {$sense eq "max" ? "<=" : ">="}] $bound [dict get $row unit] | $verdict |"
        }
    }
    set header [list "# Long-form bench table of lna" "" \
        "Written by lit::bench (benches/run.tcl, form [dict get $options -form]) from $sizing at [join $corners {, }],\
        each corner with no mismatch and with $mc mismatch samples (seeds $seed to [expr {$seed + $mc - 1}]).\
        A verdict holds the nominal run and every sample to the row's limit." ""]
    if {$failed ne {}} {
        lappend lines "" "Runs that failed:" {*}[lmap f $failed {string cat "- " $f}]
    }
    lit::write_files [list [file join $out table.md] "[join [concat $header $lines] \n]\n" \
        [file join $out values.tsv] "[join $tsv \n]\n"]
    if {$failed ne {}} {
        error "[llength $failed] runs failed, listed in [file join $out table.md]; the first: [lindex $failed 0]"
    }
    return $table
}

proc lit::bench {rows args} {
    return [lit::bench::long $rows {*}$args]
}
