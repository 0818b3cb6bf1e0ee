package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set log [read_file [file join $::root tests cases op_tt.ngspice.txt]]
set data [lit::amp::load [file join $::root tests cases lna_sizes.tcl]]

proc figures {args} {
    set values [dict create]
    foreach name $lit::op::figures { dict set values $name 1.0 }
    return [dict merge $values [dict create {*}$args]]
}

test op-1.1 {a captured ngspice log parses} -body {
    set r [lit::op::parse $log]
    list [dict size $r] [dict get $r idd_ma] [dict get $r v_nc]
} -result {12 3.730586e+00 3.507472e-01}

test op-1.2 {a log without the figures fails} -body {
    lit::op::parse [string map {"BEGIN FIGURES" "" "END FIGURES" ""} $log]
} -returnCodes error -result {the figures are missing (no BEGIN FIGURES)}

test op-1.3 {a log cut before the end marker fails} -body {
    lit::op::parse [string range $log 0 [string first "END FIGURES" $log]-1]
} -returnCodes error -result {the figures end early (no END FIGURES)}

test op-1.4 {a garbled figure line fails} -body {
    lit::op::parse [string map {"v_x = 1.179969e+00" "v_x = 1.17x"} $log]
} -returnCodes error -result {unparsed line in the figures: 'v_x = 1.17x'}

test op-1.5 {a missing figure fails} -body {
    lit::op::parse [string map {"mcap_margin = 1.812723e-01\n" ""} $log]
} -returnCodes error -result {figure mcap_margin is missing}

test op-1.6 {a figure printed twice fails} -body {
    lit::op::parse [string map {"v_x = 1.179969e+00" "v_x = 1.179969e+00\nv_x = 1.2"} $log]
} -returnCodes error -result {figure v_x is printed twice}

test op-2.1 {fill replaces every placeholder} -body {
    lit::op::fill "a {VDD} b {TEMP}" {VDD 1.2 TEMP 27}
} -result {a 1.2 b 27}

test op-2.2 {a placeholder without a value fails} -body {
    lit::op::fill "a {VDD} b {TEMP}" {VDD 1.2}
} -returnCodes error -result {deck placeholder {TEMP} has no value}

test op-3.1 {the greatest value is found in both orders} -body {
    list [lit::op::worst [dict create a [figures idd_ma 3.0] b [figures idd_ma 5.0]] idd_ma max] \
         [lit::op::worst [dict create a [figures idd_ma 5.0] b [figures idd_ma 3.0]] idd_ma max]
} -result {{b 5.0} {a 5.0}}

test op-3.2 {the least value is found in both orders} -body {
    list [lit::op::worst [dict create a [figures mcap_margin 0.2] b [figures mcap_margin -0.1]] mcap_margin min] \
         [lit::op::worst [dict create a [figures mcap_margin -0.1] b [figures mcap_margin 0.2]] mcap_margin min]
} -result {{b -0.1} {a -0.1}}

test op-3.3 {a corner without the figure fails} -body {
    lit::op::worst [dict create a {idd_ma 1.0} b {}] idd_ma max
} -returnCodes error -result {corner b has no figure idd_ma}

proc verdicts {results} {
    set out {}
    foreach row [lit::op::check $results $::data] { lappend out [lindex $row 0] [lindex $row 4] }
    return $out
}

test op-4.1 {the supply current passes at 6.0 mA and fails just past it} -body {
    set base [figures i_m1_ma [expr {[dict get $::data operating i_m1] * 1000}] i_m2_ma [expr {[dict get $::data operating i_m2] * 1000}]]
    list [dict get [verdicts [dict create tt [dict merge $base {idd_ma 6.0}]]] idd_ma] \
         [dict get [verdicts [dict create tt $base ss [dict merge $base {idd_ma 6.001}]]] idd_ma]
} -result {pass fail}

test op-4.2 {the typical currents pass at 10 % from the sizer's values and fail just past} -body {
    set h1 [expr {[dict get $::data operating i_m1] * 1000}]
    set h2 [expr {[dict get $::data operating i_m2] * 1000}]
    list [dict get [verdicts [dict create tt [figures i_m1_ma [expr {$h1 * 1.0999}] i_m2_ma [expr {$h2 * 0.9001}]]]] i_m1_ma] \
         [dict get [verdicts [dict create tt [figures i_m1_ma [expr {$h1 * 1.0999}] i_m2_ma [expr {$h2 * 0.9001}]]]] i_m2_ma] \
         [dict get [verdicts [dict create tt [figures i_m1_ma [expr {$h1 * 1.1001}] i_m2_ma $h2]]] i_m1_ma] \
         [dict get [verdicts [dict create tt [figures i_m1_ma $h1 i_m2_ma [expr {$h2 * 0.8999}]]]] i_m2_ma]
} -result {pass pass fail fail}

test op-4.3 {a saturation margin of zero fails and a small positive one passes} -body {
    set base [figures i_m1_ma [expr {[dict get $::data operating i_m1] * 1000}] i_m2_ma [expr {[dict get $::data operating i_m2] * 1000}]]
    list [dict get [verdicts [dict create tt [dict merge $base {mcap_margin 0.001}]]] mcap_margin] \
         [dict get [verdicts [dict create tt $base ss_cold [dict merge $base {mcap_margin 0.0}]]] mcap_margin]
} -result {pass fail}

test op-4.4 {the check needs the typical corner} -body {
    lit::op::check [dict create ss [figures]] $::data
} -returnCodes error -result {the corner tt is missing}

lit::spec load [file join $::root specs ism24.tcl]
test op-5.1 {the band centre passes at 5 % from the prediction and fails just past, above and below} -body {
    lmap sim {2.5619 2.5621 2.3181 2.3179} { lindex [lit::op::f0_check [dict create tt [list f0_ghz $sim]] {tt 2.44}] 2 }
} -result {pass fail pass fail}

test op-5.2 {the worst corner is found in both orders} -body {
    list [lindex [lit::op::f0_check {tt {f0_ghz 2.44} ss {f0_ghz 2.30}} {tt 2.44 ss 2.38}] 0] \
         [lindex [lit::op::f0_check {ss {f0_ghz 2.30} tt {f0_ghz 2.44}} {tt 2.44 ss 2.38}] 0] \
         [lindex [lit::op::f0_check {tt {f0_ghz 2.30} ss {f0_ghz 2.38}} {tt 2.44 ss 2.38}] 0]
} -result {ss ss tt}

test op-5.3 {a corner without a prediction fails} -body {
    lit::op::f0_check {tt {f0_ghz 2.44} ss {f0_ghz 2.3}} {tt 2.44}
} -returnCodes error -result {corner ss has no prediction}

test op-5.4 {the AC deck's band centre agrees with the current sizer's prediction at tt} -body {
    set sizing [dict get [default_sizing] path]
    set netlist [dict get [lit::netlist -sizing $sizing -out [file join [scratch] lna.spice]] lna_amp]
    set figures {f0_ghz gain_db s11_lo_db s11_hi_db nf_mid_db nf_max_db}
    set r [lit::op::run -deck [file join $::root benches lna_amp_ac.sp] -out [scratch] -corners {tt} -figures $figures \
        -sizing $sizing -schematic $netlist]
    set f0 [expr {[dict get [lit::size::predictions $sizing schematic] tt f0] / 1e9}]
    lit::op::f0_check $r [dict create tt $f0]
} -match glob -result {tt * pass}

test op-5.5 {the worst S11 over the band agrees with a second sweep that covers the band alone} -body {
    # the AC deck's 401 points from 1.8 to 3.2 GHz put 23 in the band, with both edges 25; the same
    # deck swept over 2.40 to 2.48 GHz alone puts 399 between the edges, 401 with them
    set sizing [dict get [default_sizing] path]
    set netlist [dict get [lit::netlist -sizing $sizing -out [file join [scratch] lna.spice]] lna_amp]
    set figures {s11_lo_db s11_hi_db s11_band_db s11_band_ghz s11_band_points}
    set coarse [dict get [lit::op::run -deck [file join $::root benches lna_amp_ac.sp] -out [scratch] -corners {tt} \
        -figures $figures -sizing $sizing -schematic $netlist] tt]
    set fine [dict get [lit::op::run -deck [file join $::root benches lna_amp_ac.sp] -out [scratch] -corners {tt} \
        -figures $figures -sizing $sizing -schematic $netlist -values {SWEEPLO 2.40e9 SWEEPHI 2.48e9}] tt]
    list [dict get $coarse s11_band_points] [dict get $fine s11_band_points] \
        [expr {abs([dict get $coarse s11_band_db] - [dict get $fine s11_band_db]) < 0.05}] \
        [expr {abs([dict get $coarse s11_band_ghz] - [dict get $fine s11_band_ghz]) < 0.004}] \
        [expr {[dict get $coarse s11_band_db] >= max([dict get $coarse s11_lo_db], [dict get $coarse s11_hi_db])}]
} -result {25 401 1 1 1}

test op-6.1 {a kit that is not on the machine fails} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    try { lit::op::header {process tt res typical cap typical} } finally { set ::env(PDK) $saved }
} -returnCodes error -match glob -result {no ngspice model library at */nokit/libs.tech/combined}

test op-6.2 {a missing simulator fails as one that cannot be started} -body {
    lit::op::run -out [scratch] -ngspice [file join [scratch] no-ngspice] \
        -sizing [file join $::root tests cases lna_sizes.tcl] -corners {tt} \
        -deck [file join $::root benches lna_amp_op.sp] -schematic [file join $::root schematic lna_amp.spice]
} -returnCodes error -match glob -result {ngspice cannot be started at corner tt: *no-ngspice*}

test op-6.3 {a deck that ngspice cannot simulate fails with ngspice's own error} -body {
    set deck [write_file [file join [scratch] bad.sp] "* broken deck\n.include {HEADER}\nxbad a b nosuchmodel\n.control\n{XHIGH}\nop\n.endc\n.end\n"]
    lit::op::run -out [scratch] -sizing [file join $::root tests cases lna_sizes.tcl] -corners {tt} \
        -deck $deck -schematic [file join $::root schematic lna_amp.spice]
} -returnCodes error -match glob -result {ngspice failed at corner tt: Error: unknown subckt: xbad a b nosuchmodel; see *}

test op-6.4 {a deck that cannot be read fails and names it} -body {
    set deck [file join [scratch] none.sp]
    catch {lit::op::run -out [scratch] -sizing [file join $::root tests cases lna_sizes.tcl] -corners {tt} \
        -deck $deck -schematic [file join $::root schematic lna_amp.spice]} m
    expr {$m eq "$deck cannot be read"}
} -result 1

test op-6.5 {a sizing file without predictions fails} -body {
    lit::size::predictions [sizes_with {}]
} -returnCodes error -match glob -result {sizing file */sizes.tcl: 'predictions' is not set}

cleanupTests
