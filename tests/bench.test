package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
set sizing [file join $::root tests cases lna_sizes.tcl]
set netlists [list [file join $::root schematic lna_amp.spice] [file join $::root schematic bias_pnp.spice] \
    [file join $::root schematic lna_bias.spice] \
    [file join $::root schematic lna.spice]]

# a deck log as ngspice prints it
set deck_log [join {
    "Circuit: * ac bench of lna"
    "No. of Data Rows : 3"
    "BEGIN FIGURES"
    "gain_db = 28.6925"
    "t_source_k = 290.02"
    "ac_f_hz = 2.4E+09"
    "ac_gain_db = 27.9"
    "ac_f_hz = 2.44E+09"
    "ac_gain_db = 28.69"
    "ac_f_hz = 2.48E+09"
    "ac_gain_db = 28.1"
    "END FIGURES"
    "Note: Simulation executed from .control section"
} \n]
set once {gain_db t_source_k}
set series {ac_f_hz ac_gain_db}

proc parse_edited {map} {
    lit::bench::parse [string map $map $::deck_log] $::once $::series
}

# even sweep points from start to stop
proc grid {start stop count} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [expr {$start + $k * ($stop - $start) / ($count - 1)}]
    }
    return $points
}

# a gain curve in dB with its vertex at the given frequency
proc parabola {vertex freqs} {
    lmap f $freqs { expr {30.0 - (($f - $vertex) / 1e8) ** 2} }
}

proc context {args} {
    dict merge {NSTEP 8 NSP 9 NNOISE 5 NAC 181 temp 27 vdd 1.2 vctl_min 0.49
        DTEMP -10.15 DTEMPHOT 2599.85 f0_predicted 2.44e9} $args
}

proc run_bench {bench args} {
    lit::bench::one $bench -corner tt -sizing $::sizing -netlist $::netlists -out [scratch] {*}$args
}

# a run that must fail before its folder is made: {message folder-exists}
proc refused {bench args} {
    set out [file join [scratch] run]
    catch {run_bench $bench -out $out {*}$args} message
    return [list $message [file exists $out]]
}

# a copy of every deck template, edited by a map on one of them
proc decks_with {deck map} {
    set dir [scratch]
    foreach path [glob [file join $::root benches *.sp]] { file copy $path $dir }
    set path [file join $dir $deck.sp]
    set text [read_file $path]
    set edited [string map $map $text]
    if {$edited eq $text} { error "the map left $deck.sp as it was" }
    write_file $path $edited
    return $dir
}

# parse

test bench-1.1 {a deck log with once and series figures parses} -body {
    lsort -stride 2 -index 0 [lit::bench::parse $deck_log $once $series]
} -result {ac_f_hz {2.4E+09 2.44E+09 2.48E+09} ac_gain_db {27.9 28.69 28.1} gain_db 28.6925 t_source_k 290.02}

test bench-1.2 {a log without the figures fails} -body {
    parse_edited {"BEGIN FIGURES" "" "END FIGURES" ""}
} -returnCodes error -result {the figures are missing (no BEGIN FIGURES)}

test bench-1.3 {a log cut before the end marker fails} -body {
    lit::bench::parse [string range $deck_log 0 [string first "END FIGURES" $deck_log]-1] $once $series
} -returnCodes error -result {the figures end early (no END FIGURES)}

test bench-1.4 {a figure that is not a number fails} -body {
    parse_edited {"gain_db = 28.6925" "gain_db = abc"}
} -returnCodes error -result {unparsed line in the figures: 'gain_db = abc'}

test bench-1.5 {a figure line without an equals sign fails} -body {
    parse_edited {"gain_db = 28.6925" "gain_db 28.6925"}
} -returnCodes error -result {unparsed line in the figures: 'gain_db 28.6925'}

test bench-1.6 {a missing once figure fails} -body {
    parse_edited {"t_source_k = 290.02\n" ""}
} -returnCodes error -result {figure t_source_k is missing}

test bench-1.7 {a missing series fails} -body {
    lit::bench::parse [regsub -all -line {^ac_gain_db = .*\n} $deck_log ""] $once $series
} -returnCodes error -result {figure ac_gain_db is missing}

test bench-1.8 {a once figure printed twice fails} -body {
    parse_edited {"gain_db = 28.6925" "gain_db = 28.6925\ngain_db = 28.7"}
} -returnCodes error -result {figure gain_db is printed twice}

test bench-1.9 {a figure that the deck does not print fails} -body {
    parse_edited {"gain_db = 28.6925" "gain_db = 28.6925\ns11_db = -20.5"}
} -returnCodes error -result {figure s11_db is not one that the deck prints}

test bench-1.10 {series of unequal length fail} -body {
    parse_edited {"ac_gain_db = 28.1\n" ""}
} -returnCodes error -result {the series ac_f_hz and ac_gain_db have 3 and 2 points}

# worst

test bench-2.1 {the greatest value is found in both orders} -body {
    list [lit::bench::worst {-17 -15} max] [lit::bench::worst {-15 -17} max]
} -result {-15 -15}

test bench-2.2 {the least value is found in both orders} -body {
    list [lit::bench::worst {-17 -15} min] [lit::bench::worst {-15 -17} min]
} -result {-17 -17}

test bench-2.3 {an empty list fails} -body {
    lit::bench::worst {} max
} -returnCodes error -result {worst: no values}

test bench-2.4 {a sense other than min or max fails} -body {
    lit::bench::worst {1 2} most
} -returnCodes error -result {worst: sense must be min or max}

# peak

set band_grid [grid 2.40e9 2.48e9 17]

test bench-3.1 {the vertex right of the largest sample is found within 1 kHz} -body {
    set vertex 2.4417e9
    expr {abs([lit::bench::peak $band_grid [parabola $vertex $band_grid]] - $vertex) < 1e3}
} -result 1

test bench-3.2 {the vertex left of the largest sample is found within 1 kHz} -body {
    set vertex 2.4383e9
    expr {abs([lit::bench::peak $band_grid [parabola $vertex $band_grid]] - $vertex) < 1e3}
} -result 1

test bench-3.3 {a peak on the first point fails} -body {
    lit::bench::peak $band_grid [parabola 2.30e9 $band_grid]
} -returnCodes error -result {the gain peaks at the sweep's edge (2.4e+09 Hz), so its band centre is not found}

test bench-3.4 {a peak on the last point fails} -body {
    lit::bench::peak $band_grid [parabola 2.60e9 $band_grid]
} -returnCodes error -result {the gain peaks at the sweep's edge (2.48e+09 Hz), so its band centre is not found}

# f0_error

test bench-4.1 {the error below and above the prediction is the same magnitude} -body {
    lmap f0 {2.40e9 2.48e9} { expr {abs([lit::bench::f0_error $f0 2.44e9] - 1.6393) < 1e-3} }
} -result {1 1}

test bench-4.2 {a factor-of-2 slip is caught and an exact match gives zero} -body {
    list [lit::bench::f0_error 2.44e9 2.44e9] [lit::bench::f0_error 4.88e9 2.44e9]
} -result {0.0 100.0}

test bench-4.3 {a prediction of zero fails} -body {
    lit::bench::f0_error 2.44e9 0
} -returnCodes error -result {the predicted f0 0 is not positive}

# yfactor

test bench-5.1 {Te of 100 K comes back from hot and cold noise at any scale} -body {
    set out {}
    foreach scale {1.0 1e-17} {
        lassign [lit::bench::yfactor [expr {3000 * $scale}] [expr {390 * $scale}] 2900 290] te f nf
        lappend out [expr {abs($te - 100) < 1e-6}] [expr {abs($nf - 1.2867) < 1e-4}]
    }
    set out
} -result {1 1 1 1}

test bench-5.2 {hot and cold swapped fail} -body {
    lit::bench::yfactor 390 3000 290 2900
} -returnCodes error -result {the hot source (290 K) must be hotter than the cold one (2900 K)}

test bench-5.3 {a Y of exactly 1 fails} -body {
    lit::bench::yfactor 390 390 2900 290
} -returnCodes error -result {the output noise does not rise with the source's temperature (Y = 1.0)}

test bench-5.4 {a Y under 1 fails} -body {
    lit::bench::yfactor 390 3000 2900 290
} -returnCodes error -match glob -result {the output noise does not rise with the source's temperature (Y = 0.13*)}

test bench-5.5 {a zero or negative noise fails} -body {
    list [catch {lit::bench::yfactor 3000 0 2900 290} m1] $m1 [catch {lit::bench::yfactor -3000 390 2900 290} m2] $m2
} -result {1 {the output noise must be positive, not 3000 and 0} 1 {the output noise must be positive, not -3000 and 390}}

# temperature

test bench-6.1 {a noise temperature within 0.5 K passes} -body {
    lit::bench::temperature 290.49 290 "source resistor"
} -result {}

test bench-6.2 {a noise temperature just past 0.5 K above fails} -body {
    lit::bench::temperature 290.51 290 "source resistor"
} -returnCodes error -result {the source resistor's noise temperature is 290.51 K, not 290.0 K within 0.5 K}

test bench-6.3 {a noise temperature just past 0.5 K below fails} -body {
    lit::bench::temperature 289.49 290 "source resistor"
} -returnCodes error -result {the source resistor's noise temperature is 289.49 K, not 290.0 K within 0.5 K}

# post, op bench

set vctl_grid [grid 0.49 1.2 8]
set idd_steps {2.0 2.4 2.9 3.3 3.6 3.5 3.4 3.0}

test bench-7.1 {op takes the greatest current in both orders} -body {
    lmap idd [list $idd_steps [lreverse $idd_steps]] {
        lit::bench::post op [dict create lna_op [dict create vctl_v $::vctl_grid idd_step_ma $idd bias_eb_v [lrepeat 8 0.71] bias_vg1_v [lrepeat 8 0.8]]] [context]
    }
} -result {{idd_ma 3.6 idd_maxgain_ma 3.0 idd_mingain_ma 2.0} {idd_ma 3.6 idd_maxgain_ma 2.0 idd_mingain_ma 3.0}}

test bench-7.2 {op fails on a vctl sweep with the wrong count} -body {
    lit::bench::post op [dict create lna_op [dict create vctl_v $vctl_grid idd_step_ma $idd_steps bias_eb_v [lrepeat 8 0.71] bias_vg1_v [lrepeat 8 0.8]]] [context NSTEP 9]
} -returnCodes error -result {the sweep of vctl has 8 points, not 9}

test bench-7.3 {op fails on a vctl sweep that does not end at vdd} -body {
    set short [grid 0.49 1.1 8]
    lit::bench::post op [dict create lna_op [dict create vctl_v $short idd_step_ma $idd_steps bias_eb_v [lrepeat 8 0.71] bias_vg1_v [lrepeat 8 0.8]]] [context]
} -returnCodes error -match glob -result {the sweep of vctl runs from 0.49 to 1.1*, not 0.49 to 1.2}

test bench-7.3b {op fails on a step where lna_bias's emitter node lies outside the rails} -body {
    set eb [lreplace [lrepeat 8 0.71] 5 5 -358.6]
    lit::bench::post op [dict create lna_op [dict create vctl_v $vctl_grid idd_step_ma $idd_steps bias_eb_v $eb bias_vg1_v [lrepeat 8 0.8]]] [context]
} -returnCodes error -result {deck lna_op at vctl 0.997 V: lna_bias's emitter node sits at -358.6 V, so the operating point is false}

test bench-7.3c {any deck whose operating point puts lna_bias's emitter node outside the rails fails} -body {
    set freqs [grid {*}[dict get [lit::bench::frequencies] ac_span] [dict get [context] NAC]]
    set raw [dict create lna_ac [dict create bias_eb_v 2.241 gain_db -65.1 ac_f_hz $freqs ac_gain_db [parabola 2.44e9 $freqs]]]
    lit::bench::post ac $raw [context]
} -returnCodes error -result {deck lna_ac: lna_bias's emitter node sits at 2.241 V, so the operating point is false}

test bench-7.3d {an emitter node just under the floor or at vdd is false, just inside it is not} -body {
    lmap eb {0.29 0.31 1.19 1.2 0.0} { lit::bench::false_point lna_ac [dict create bias_eb_v $eb] 1.2 }
} -result {{deck lna_ac: lna_bias's emitter node sits at 0.29 V, so the operating point is false} {} {}\
    {deck lna_ac: lna_bias's emitter node sits at 1.2 V, so the operating point is false}\
    {deck lna_ac: lna_bias's emitter node sits at 0 V, so the operating point is false}}

test bench-7.3e {a false point in one step of gainctl, or at the start of one transient of p1db or iip3, is named} -body {
    list [lit::bench::false_point lna_gainctl [dict create bias_eb_v 0.71 gc_vctl_v {1.2 0.9 0.49} gc_eb_v {0.71 -339.6 0.71} gc_vg1_v {0.8 0.8 0.8}] 1.2] \
        [lit::bench::false_point lna_p1db [dict create bias_eb_v 0.71 p1_pin_dbm {-30 -28} p1_eb_v {0.71 2.24} p1_vg1_v {0.8 0.8}] 1.2] \
        [lit::bench::false_point lna_iip3 [dict create bias_eb_v 0.71 im_pin_dbm {-44 -39} im_eb_v {2.24 0.71} im_vg1_v {0.8 0.8}] 1.2]
} -result {{deck lna_gainctl at vctl 0.900 V: lna_bias's emitter node sits at -339.6 V, so the operating point is false}\
    {deck lna_p1db at -28.0 dBm: lna_bias's emitter node sits at 2.24 V, so the operating point is false}\
    {deck lna_iip3 at -44.0 dBm a tone: lna_bias's emitter node sits at 2.24 V, so the operating point is false}}

test bench-7.3e2 {the emitter node of lna_bias alone is checked in its bias deck, and a deck without it fails} -body {
    list [lit::bench::false_point lna_bias_op [dict create v_eb -324.3] 1.26] [lit::bench::false_point lna_bias_op [dict create v_eb 0.82] 1.26] \
        [lit::bench::false_point lna_bias_op [dict create v_ea 0.82] 1.26]
} -result {{deck lna_bias_op: lna_bias's emitter node sits at -324.3 V, so the operating point is false} {} {deck lna_bias_op: lna_bias's emitter node is missing from its figures}}

test bench-7.3f {a deck's own operating point is checked beside its steps, and the first false one is named} -body {
    lit::bench::false_point lna_gainctl [dict create bias_eb_v -330 gc_vctl_v {1.2} gc_eb_v {0.71}] 1.2
} -result {deck lna_gainctl: lna_bias's emitter node sits at -330 V, so the operating point is false}

test bench-7.3g {a missing or garbled emitter node fails} -body {
    list [lit::bench::false_point lna_p1db [dict create bias_eb_v 0.71 p1_pin_dbm {-30}] 1.2] \
        [lit::bench::false_point lna_ac [dict create bias_eb_v nan] 1.2]
} -result {{deck lna_p1db: lna_bias's emitter node is missing from its figures} {deck lna_ac: lna_bias's emitter node 'nan' is not a number}}

test bench-7.3k {a false gate-bias line in one step is named though the emitter node is true, and in a deck's own point} -body {
    # the step of the long-form gainctl bench at sf, vctl 1.02 V, where RF's body put vg1 near -343 kV
    list [lit::bench::false_point lna_gainctl [dict create bias_eb_v 0.7007 bias_vg1_v 0.76 gc_vctl_v {1.2 1.02 0.48} \
            gc_eb_v {0.7007 0.7007 0.7007} gc_vg1_v {0.762 -3.43533e5 0.762}] 1.2] \
        [lit::bench::false_point lna_op [dict create vctl_v {1.2 0.48} bias_eb_v {0.71 0.71} bias_vg1_v {0.8 1.7}] 1.2] \
        [lit::bench::false_point lna_ac [dict create bias_eb_v 0.71 bias_vg1_v -2.0] 1.2] \
        [lit::bench::false_point lna_p1db [dict create bias_eb_v 0.71 bias_vg1_v 0.8 p1_pin_dbm {-30 -28} p1_eb_v {0.71 0.71} p1_vg1_v {0.8 1.3}] 1.2]
} -result {{deck lna_gainctl at vctl 1.020 V: the gate-bias line vg1 sits at -3.435e+05 V, so the operating point is false}\
    {deck lna_op at vctl 0.480 V: the gate-bias line vg1 sits at 1.7 V, so the operating point is false}\
    {deck lna_ac: the gate-bias line vg1 sits at -2 V, so the operating point is false}\
    {deck lna_p1db at -28.0 dBm: the gate-bias line vg1 sits at 1.3 V, so the operating point is false}}

test bench-7.3l {a gate-bias line at 0 V or at vdd is false, just inside either is not} -body {
    lmap v {0.0 0.001 1.199 1.2} { lit::bench::false_point lna_ac [dict create bias_eb_v 0.71 bias_vg1_v $v] 1.2 }
} -result {{deck lna_ac: the gate-bias line vg1 sits at 0 V, so the operating point is false} {} {}\
    {deck lna_ac: the gate-bias line vg1 sits at 1.2 V, so the operating point is false}}

test bench-7.3m {a step sweep without the gate-bias line, or a garbled one, fails} -body {
    list [lit::bench::false_point lna_gainctl [dict create bias_eb_v 0.71 gc_vctl_v {1.2} gc_eb_v {0.71}] 1.2] \
        [lit::bench::false_point lna_ac [dict create bias_eb_v 0.71 bias_vg1_v 0.8x] 1.2]
} -result {{deck lna_gainctl: the gate-bias line vg1 is missing from its figures} {deck lna_ac: the gate-bias line vg1 '0.8x' is not a number}}

# a simulator that gives the deck's figures with lna_bias's emitter node at -342.6 V when the deck
# finds its operating points by Newton's method (no optran in it), or always when 'always' is given
proc false_newton {{always 0}} {
    set condition [expr {$always ? "true" : "! grep -q '^optran' \"\$2\""}]
    set wrapper [write_file [file join [scratch] ngspice-false] \
        "#!/bin/sh\nif $condition; then\n  ngspice \"\$@\" | sed 's/^bias_eb_v = .*/bias_eb_v = -342.6/'\n  exit 0\nfi\nexec ngspice \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    return $wrapper
}

test bench-7.3h {a deck whose Newton point is false runs again from the transient and gives the true figures} -body {
    set true [run_bench ac]
    set out [scratch]
    set again [run_bench ac -out $out -ngspice [false_newton]]
    set log [read_file [file join $out transient_op lna_ac.log]]
    list [expr {abs([dict get $again gain_db] - [dict get $true gain_db]) < 0.01}] \
        [expr {abs([dict get $again f0_ghz] - [dict get $true f0_ghz]) < 0.001}] [regexp {Transient op finished} $log]
} -result {1 1 1}

test bench-7.3i {a deck that stays false with the transient fails and names it} -body {
    run_bench ac -ngspice [false_newton 1]
} -returnCodes error -result {deck lna_ac: lna_bias's emitter node sits at -342.6 V, so the operating point is false, even with its operating points from a transient}

# an ngspice that reports a singular matrix and gmin stepping in each Newton run (or in every run)
proc fallback_newton {{always 0}} {
    set condition [expr {$always ? "true" : "! grep -q '^optran' \"\$2\""}]
    set wrapper [write_file [file join [scratch] ngspice-fallback] \
        "#!/bin/sh\nif $condition; then\n  echo 'Warning: singular matrix:  check node xdut.xbias.xrf.x0.t2'\n  echo 'Note: True gmin stepping completed'\n  ngspice \"\$@\"\n  exit 0\nfi\nexec ngspice \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    return $wrapper
}

test bench-7.3h2 {a deck whose Newton point came only from ngspice's fall-backs runs again from the transient} -body {
    set true [run_bench ac]
    set out [scratch]
    set again [run_bench ac -out $out -ngspice [fallback_newton]]
    list [expr {abs([dict get $again gain_db] - [dict get $true gain_db]) < 0.01}] \
        [file exists [file join $out transient_op lna_ac.log]]
} -result {1 1}

test bench-7.3i2 {a deck that meets the fall-backs with the transient as well fails and names them} -body {
    run_bench ac -ngspice [fallback_newton 1]
} -returnCodes error -match glob -result {ngspice did not converge at deck lna_ac, *: Warning: singular matrix:  check node xdut.xbias.xrf.x0.t2; see *transient_op/lna_ac.log}

source [file join $::root tests cases false_op.tcl]

test bench-7.3j {the runs that once met a false operating point end on the true one} -body {
    lmap case $false_op_cases {
        lassign $case bench corner seed form
        set r [lit::bench::one $bench -corner $corner -seed $seed -form $form -sizing $::sizing -netlist $::netlists -out [scratch]]
        switch $bench {
            gainctl { expr {[dict get $r range_db] > 5 && [dict get $r range_db] < 30 && [dict get $r s11_max_db] < -8} }
            op { expr {[dict get $r idd_ma] > 2 && [dict get $r idd_ma] < 6} }
            bias { expr {[dict get $r ibias_ua] > 0.5 * [dict get $r ibias_nominal_ua] && [dict get $r ibias_ua] < 1.6 * [dict get $r ibias_nominal_ua]} }
        }
    }
} -result {1 1 1 1}

# post, sp bench

proc sp_raw {freqs s11 s12} {
    dict create lna_sp1 [dict create sp_f_hz $freqs s11_db $s11] \
        lna_sp2 [dict create sp2_f_hz $freqs s12_db $s12 s11_2port_db [lmap v $s11 { expr {$v - 0.5} }]]
}

set sp_grid [grid 2.40e9 2.48e9 9]
set s11_steps {-14.0 -16.0 -18.0 -20.0 -22.0 -21.0 -19.0 -17.0 -15.0}
set s12_steps {-70.0 -72.0 -74.0 -76.0 -78.0 -77.0 -75.0 -73.0 -71.0}

test bench-7.4 {sp takes the worst S11 and S12 in both orders} -body {
    lmap s11 [list $s11_steps [lreverse $s11_steps]] s12 [list $s12_steps [lreverse $s12_steps]] {
        lit::bench::post sp [sp_raw $::sp_grid $s11 $s12] [context]
    }
} -result {{s11_max_db -14.0 s12_max_db -70.0 s11_mid_db -22.0 s11_2port_mid_db -22.5} {s11_max_db -14.0 s12_max_db -70.0 s11_mid_db -22.0 s11_2port_mid_db -22.5}}

test bench-7.5 {sp fails when 2.44 GHz is not a sweep point} -body {
    set freqs [grid 2.40e9 2.48e9 8]
    lit::bench::post sp [sp_raw $freqs [lrange $s11_steps 0 7] [lrange $s12_steps 0 7]] [context NSP 8]
} -returnCodes error -result {the sweep of the one-port S11 has no point at 2.44e+09 Hz}

# post, noise bench

proc noise_raw {te args} {
    set freqs [grid 2.40e9 2.48e9 5]
    set nf_mid [expr {10 * log10(1 + $te / 290.0)}]
    dict create lna_noise [dict merge [dict create nf_ideal_mid_db [expr {$nf_mid - 0.02}] nf_noise_mid_db $nf_mid \
        n_cold [expr {(290.0 + $te) * 1e-17}] t_source_k 290.0 \
        n_hot [expr {(2900.0 + $te) * 1e-17}] t_hot_k 2900.0 \
        noise_f_hz $freqs nf_db [list 1.9 1.8 $nf_mid 1.85 2.1]] $args]
}

test bench-7.6 {noise: the Y-factor agrees with the noise figure of consistent figures} -body {
    set r [lit::bench::post noise [noise_raw 150.0] [context]]
    list [dict keys $r] [expr {[dict get $r nf_gap_db] < 1e-6}] [expr {abs([dict get $r te_k] - 150) < 1e-3}] \
        [dict get $r nf_max_db]
} -result {{nf_max_db nf_mid_db nf_y_db nf_gap_db te_k t_source_k nf_bias_add_db} 1 1 2.1}

test bench-7.7 {noise fails when the source resistor is at 291 K} -body {
    lit::bench::post noise [noise_raw 150.0 t_source_k 291.0] [context]
} -returnCodes error -result {the source resistor's noise temperature is 291.00 K, not 290.0 K within 0.5 K}

# post, ac bench

test bench-7.8 {ac finds the band centre and its error from a parabola over the AC span} -body {
    set freqs [grid {*}[dict get [lit::bench::frequencies] ac_span] [dict get [context] NAC]]
    set raw [dict create lna_ac [dict create gain_db 29.9 ac_f_hz $freqs ac_gain_db [parabola 2.4417e9 $freqs]]]
    set r [lit::bench::post ac $raw [context]]
    list [dict get $r gain_db] [dict get $r f0_ghz] [dict get $r f0_predicted_ghz] \
        [expr {abs([dict get $r f0_err_pct] - 100.0 * 1.7e6 / 2.44e9) < 1e-4}]
} -result {29.9 2.4417 2.44 1}

# post, gainctl bench

proc gainctl_raw {gains s11 rezin {steps 8} {points 9}} {
    dict create lna_gainctl [dict create gc_vctl_v [lreverse [grid 0.49 1.2 $steps]] gc_gain_db $gains \
        gc_points [lrepeat $steps $points] gc_f_first_hz [lrepeat $steps 2.40e9] gc_f_last_hz [lrepeat $steps 2.48e9] \
        gc_rezin_min_ohm $rezin gc_sp_points [lrepeat $steps $points] gc_s11_max_db $s11 gc_eb_v [lrepeat $steps 0.71] \
        gc_vg1_v [lrepeat $steps 0.8]]
}

set span_gains {28.7 27.0 25.1 23.0 20.6 18.1 16.0 14.7}
set span_s11 {-16.0 -15.0 -14.0 -12.5 -13.0 -14.5 -15.5 -16.5}
set span_rezin {40.0 38.0 31.0 33.0 35.0 36.0 37.0 39.0}

test bench-7.9 {gainctl: the range, worst S11 and least Re(Zin), in both orders} -body {
    set forward [lit::bench::post gainctl [gainctl_raw $span_gains $span_s11 $span_rezin] [context NSPAN 8]]
    # the least gain second in the list, with S11 and Re(Zin) reversed
    set gains [lreplace $span_gains 1 1 14.0]
    set backward [lit::bench::post gainctl [gainctl_raw $gains [lreverse $span_s11] [lreverse $span_rezin]] [context NSPAN 8]]
    list $forward $backward
} -result {{range_db 14 s11_max_db -12.5 rezin_min_ohm 31.0 gain_max_db 28.7 gain_min_db 14.7} {range_db 14.7 s11_max_db -12.5 rezin_min_ohm 31.0 gain_max_db 28.7 gain_min_db 14.0}}

test bench-7.10 {gainctl fails when Re(Zin) is not positive somewhere in the band} -body {
    lset span_rezin 5 -0.2
    lit::bench::post gainctl [gainctl_raw $span_gains $span_s11 $span_rezin] [context NSPAN 8]
} -returnCodes error -result {the input resistance at rf_in falls to -0.2 ohm in the band, so the input is not stable over the span}

test bench-7.11 {gainctl fails on a span with the wrong count of steps or band points} -body {
    list [catch {lit::bench::post gainctl [gainctl_raw $span_gains $span_s11 $span_rezin] [context NSPAN 9]} a] $a \
        [catch {lit::bench::post gainctl [gainctl_raw $span_gains $span_s11 $span_rezin 8 7] [context NSPAN 8]} b] $b
} -result {1 {the control sweep has 8 steps, not 9} 1 {a band sweep of the span holds 7 points, not 9}}

# post, p1db bench

test bench-7.12 {p1db interpolates the level 1 dB under the lowest level's gain} -body {
    set levels {-32 -30 -28 -26 -24}
    set gains {28.70 28.69 28.50 28.00 27.40}
    set raw [dict create lna_p1db [dict create p1_ac_gain_db 28.72 p1_pin_dbm $levels p1_gain_db $gains p1_eb_v [lrepeat 5 0.71] p1_vg1_v [lrepeat 5 0.8]]]
    lit::bench::post p1db $raw [context PIN_COUNT 5]
} -result {p1db_dbm -25 ac_gain_db 28.72 gain_low_db 28.70}

test bench-7.13 {p1db fails on a sweep with the wrong count of levels} -body {
    set raw [dict create lna_p1db [dict create p1_ac_gain_db 28.72 p1_pin_dbm {-32 -30} p1_gain_db {28.7 28.6} p1_eb_v {0.71 0.71} p1_vg1_v {0.8 0.8}]]
    lit::bench::post p1db $raw [context PIN_COUNT 14]
} -returnCodes error -result {the one-tone sweep has 2 levels, not 14}

# iip3, a hand case: at -44 dBm a tone the tones leave at -25 dB and the products at -95 dB, so
# IIP3 = -44 + (-25 - -95) / 2 = -9 dBm on that side; 5 dB up, the products rise 15 dB. With the
# other side's products at -93 dB, that side gives -10 dBm, which counts.

test bench-7.14 {the intercept of a 3 to 1 case by hand, the lesser side in both orders} -body {
    list [lit::bench::intercept {-44 -39} {-25 -20} {-25 -20} {-95 -80} {-93 -78}] \
        [lit::bench::intercept {-44 -39} {-25 -20} {-25 -20} {-93 -78} {-95 -80}]
} -result {{-10.0 3 -68.0} {-10.0 3 -68.0}}

test bench-7.15 {a product slope just inside 0.3 of 3 passes and one just past fails} -body {
    list [format %.3f [lindex [lit::bench::intercept {-44 -39} {-25 -20} {-25 -20} {-95 -81.45} {-95 -81.45}] 1]] \
        [catch {lit::bench::intercept {-44 -39} {-25 -20} {-25 -20} {-95 -81.55} {-95 -81.55}} message] $message
} -result {2.710 1 {the third-order products rise 2.690 times as fast as the tones from -44 to -39 dBm, not 3.0 within 0.3 (IIP3 at each level: -9.00, -8.23 dBm)}}

test bench-7.16 {an intercept with a level that does not rise or a missing value fails} -body {
    list [catch {lit::bench::intercept {-39 -44} {-25 -20} {-25 -20} {-95 -80} {-95 -80}} a] $a \
        [catch {lit::bench::intercept {-44 -39} {-25 -20} {-25} {-95 -80} {-95 -80}} b] $b
} -result {1 {level -44 dBm does not rise from -39 dBm} 1 {the two-tone figures do not have one value at each of 2 levels}}

# one, with ngspice

foreach bench {op sp ac} {
    test bench-8.$bench "the $bench bench at tt prints its figures" -body {
        dict keys [run_bench $bench]
    } -result [dict get $lit::bench::prints $bench]
}

test bench-8.noise {the noise bench at tt prints its figures, with the source at 290 K} -body {
    set r [run_bench noise]
    list [dict keys $r] [expr {abs([dict get $r t_source_k] - 290) <= 0.5}] [expr {[dict get $r nf_gap_db] < 0.05}]
} -result [list [dict get $lit::bench::prints noise] 1 1]

# Deliberate test bug: the source resistor's dtemp is written as an expression of temper, the
# ngspice 45 trap where such a resistor gets no noise. ngspice 45 also drops rs from the noise
# sources and from alter, so the deck's own error lines stop the run before the temperature check.
test bench-8.trap {a source resistor without noise fails the noise bench} -body {
    run_bench noise -benches [decks_with lna_noise {"rs src p 50 dtemp={DTEMP}" "rs src p 50 dtemp={290-(temper+273.15)}"}]
} -returnCodes error -match regexp -result {^(the source resistor's noise temperature is |ngspice reported an error at deck lna_noise, corner tt: .*onoise_rs)}

# Deliberate test bug: the source resistor is left at the simulator's 27 C, so the runner must
# find 300.15 K in place of 290 K.
test bench-8.warm {a source resistor at the wrong temperature fails the noise bench} -body {
    run_bench noise -benches [decks_with lna_noise {"rs src p 50 dtemp={DTEMP}" "rs src p 50 dtemp=0"}]
} -returnCodes error -result {the source resistor's noise temperature is 300.15 K, not 290.0 K within 0.5 K}

test bench-8.subckt {a deck with an unknown subcircuit fails with ngspice's error} -body {
    run_bench op -benches [decks_with lna_op {"rs p vss 50" "rs p vss 50\nxbad a b nosuchcell"}]
} -returnCodes error -match regexp -result {^ngspice (failed|reported an error) at deck lna_op, corner tt: .*nosuchcell}

# one, refused inputs

test bench-9.1 {a missing netlist fails before the run folder is made} -body {
    set missing [file join [scratch] none.spice]
    lassign [refused op -netlist [list $missing]] message made
    list [expr {$message eq "the netlist $missing cannot be read"}] $made
} -result {1 0}

test bench-9.2 {a missing deck template fails before the run folder is made} -body {
    set dir [scratch]
    foreach path [glob [file join $::root benches *.sp]] { file copy $path $dir }
    file delete [file join $dir lna_ac.sp]
    lassign [refused ac -benches $dir] message made
    list [expr {$message eq "the deck template [file join $dir lna_ac.sp] cannot be read"}] $made
} -result {1 0}

test bench-9.3 {an unknown bench fails before the run folder is made} -body {
    refused gain
} -result {{no bench named 'gain' (one of op, sp, ac, noise, gainctl, p1db, iip3, bias, loop, powerup)} 0}

test bench-9.4 {an unknown corner fails before the run folder is made} -body {
    lassign [refused op -corner xx] message made
    list [string match "the specification has no corner 'xx' (one of *)" $message] $made
} -result {1 0}

test bench-9.5 {a sizing without vctl_min fails before the run folder is made} -body {
    set text [read_file $sizing]
    set edited [string map {"\n    vctl_min 0.480 vctl_max 1.2" "\n    vctl_max 1.2"} $text]
    set path [write_file [file join [scratch] lna_sizes.tcl] $edited]
    lassign [refused op -sizing $path] message made
    list [expr {$edited ne $text}] [expr {$message eq "sizing file $path: the design has no vctl_min"}] $made
} -result {1 1 0}

test bench-9.6 {a seed that is not a positive count fails before the run folder is made} -body {
    list [refused op -seed 0] [refused op -seed x7]
} -result {{{the seed '0' is not a positive count} 0} {{the seed 'x7' is not a positive count} 0}}

# benches/run.tcl as a command

# run.tcl with the caller's SIGNOFF_* variables removed: {kind status message}
proc runner {args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try {
        set status [catch {exec {*}$args} message options]
    } finally {
        array set ::env $saved
    }
    if {!$status} { return [list 0 $message] }
    lassign [dict get $options -errorcode] kind pid code
    return [list $kind $code $message]
}

set run_tcl [list [info nameofexecutable] [file join $::root benches run.tcl]]

test bench-10.1 {the runner without a bench name exits non-zero} -body {
    runner {*}$run_tcl
} -result {CHILDSTATUS 1 {run.tcl: name one bench (one of op, sp, ac, noise, gainctl, p1db, iip3, bias, loop, powerup)}}

test bench-10.2 {the runner under signoff without SIGNOFF_HEADER exits non-zero} -body {
    runner env SIGNOFF_DIR=[scratch] SIGNOFF_CORNER=tt SIGNOFF_VDD=1.20 SIGNOFF_TEMP=27 \
        SIGNOFF_NETLIST=[lindex $netlists 1] {*}$run_tcl op
} -result {CHILDSTATUS 1 {run.tcl: signoff set SIGNOFF_DIR but not SIGNOFF_HEADER}}

# printed and stats

test bench-11.1 {the runner's lines parse} -body {
    lit::bench::printed "a = 1\nb = 2"
} -result {a 1 b 2}

test bench-11.2 {a garbled line from the runner fails} -body {
    lit::bench::printed "a = 1\nb: 2"
} -returnCodes error -result {unparsed line from the bench runner: 'b: 2'}

test bench-11.3 {mean and sigma of three values} -body {
    lit::bench::stats {1 2 3}
} -result {2.0 1.0}


# taps, the copy of lna with vg1 and vbn as ports

test bench-12.1 {the copy of lna has vg1 and vbn after its ports and keeps its parameters} -body {
    set text [lit::amp::taps [read_file [file join $::root schematic lna.spice]]]
    list [lindex [split $text \n] 0] [llength [split [string trim $text] \n]]
} -match glob -result {{.subckt lna_taps rf_in rf_src rf_out vctl vdd vss vg1 vbn rt1=* rdc1=* rt2=* rdc2=*} 6}

test bench-12.2 {a netlist without lna, or with other ports or without vbn, fails} -body {
    set text [read_file [file join $::root schematic lna.spice]]
    lmap map [list {.subckt lna .subckt other} {{vctl vdd vss rt1} {vctl vdd rt1}} {{vg1 vbn vdd} {vg1 vbx vdd} { vbn } { vbx }}] {
        catch {lit::amp::taps [string map $map $text]} message
        set message
    }
} -result {{the netlist holds no subcircuit lna} {the subcircuit lna has the ports 'rf_in rf_src rf_out vctl vdd'} {the subcircuit lna has no net vbn}}

# the benches' frequencies follow the loaded specification

# a copy of the default specification with its band and centre replaced, loaded
proc load_band {lo hi centre} {
    set text [read_file [file join $::root specs ism24.tcl]]
    regsub -line {^band .*$} $text "band $lo $hi GHz" text
    regsub -line {^centre .*$} $text "centre $centre GHz" text
    lit::spec load [write_file [file join [scratch] spec.tcl] $text]
}

test bench-13.1 {the default specification's decks keep 2.44 GHz, its band edges, the AC span and the tones} -body {
    set deck [dict get [lit::bench::frequencies] deck]
    lmap key {F0 FLO FHI ACSTART ACSTOP TSTEP TSTOP F1 F2 FIM1 FIM2} { dict get $deck $key }
} -result {2.44e+09 2.4e+09 2.48e+09 2e+09 2.9e+09 6.403689e-12 7.377049e-09 2.43e+09 2.45e+09 2.41e+09 2.47e+09}

test bench-13.2 {a band centred on 2.40 and on 2.50 GHz moves every frequency with it} -body {
    set out {}
    foreach {lo hi c} {2.36 2.44 2.40 2.46 2.54 2.50} {
        load_band $lo $hi $c
        set f [lit::bench::frequencies]
        set deck [dict get $f deck]
        lappend out [list [dict get $f f_mid] [dict get $f band] [dict get $deck F1] [dict get $deck FIM2] \
            [format %.4g [dict get $deck ACSTART]] [format %.4g [expr {1.0 / [dict get $deck TSTEP]}]] \
            [lit::size::sweep_range]]
    }
    set out
} -cleanup {
    lit::spec load [file join $::root specs ism24.tcl]
} -result {{2400000000.0 {2360000000.0 2440000000.0} 2.39e+09 2.43e+09 1.967e+09 1.536e+11 {1770000000.0 3148000000.0}}\
    {2500000000.0 {2460000000.0 2540000000.0} 2.49e+09 2.53e+09 2.049e+09 1.6e+11 {1844000000.0 3278000000.0}}}

test bench-13.3 {a centre off the 10 MHz grid gives no tones, and the iip3 deck then fails naming F1} -body {
    load_band 2.365 2.445 2.405
    set deck [dict get [lit::bench::frequencies] deck]
    # every other placeholder of the deck given a value
    set template [read_file [file join $::root benches lna_iip3.sp]]
    set values $deck
    foreach {- name} [regexp -all -inline {\{([A-Z][A-Z0-9_]*)\}} $template] {
        if {![dict exists $values $name] && $name ni {F1 F2 FIM1 FIM2}} { dict set values $name 1 }
    }
    list [dict exists $deck F1] [dict get $deck F0] [catch {lit::bench::fill $template $values} m] $m
} -cleanup {
    lit::spec load [file join $::root specs ism24.tcl]
} -result {0 2.405e+09 1 {deck placeholder {F1} has no value}}

cleanupTests
