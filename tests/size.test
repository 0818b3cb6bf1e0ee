package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
set tables [test_tables]
set sized [dict get [default_sizing] result]
set sizes [dict get $sized sizes]
set lit::size::tables $tables
proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }

# a copy of the default specification that states the reference's spread by the placeholder in
# place of the bias cell's table
proc spec_with_placeholder {} {
    set text [read_file [file join $::root specs ism24.tcl]]
    set line "reference table ../models/lna_bias_table.tcl"
    if {[string first $line $text] < 0} { error "test setup: the table line is not in the specification" }
    return [write_file [file join [scratch] placeholder_spec.tcl] \
        [string map [list $line "placeholder reference tc -2.3e-3 high 1.1 low 0.9 core 100 uA"] $text]]
}

test size-1.1 {with the placeholder, the reference spread follows T / R(T) with the resistor's corner} -body {
    set saved $lit::spec::current
    try {
        lit::spec load [spec_with_placeholder]
        list [lit::size::spread tt] [near [lit::size::spread ss] [expr {(358.15 / 300.15) / (1.1 * (1 - 2.3e-3 * 58))}]] \
            [near [lit::size::spread ss_reslow] [expr {(358.15 / 300.15) / (0.9 * (1 - 2.3e-3 * 58))}]] [lit::size::core]
    } finally { set lit::spec::current $saved }
} -result {1.0 1 1 0.0001}

test size-1.1b {the default specification takes its spread and core current from the bias cell's table} -body {
    set table [read_file [file join $::root models lna_bias_table.tcl]]
    regexp {set spread \{([^\}]*)\}} $table -> spread
    regexp {set core (\S+)} $table -> core
    list [expr {[lit::size::spread ff_hot] == [dict get $spread ff_hot]}] \
        [expr {[lit::size::spread ss] == [dict get $spread ss]}] [expr {[lit::size::core] == $core}]
} -result {1 1 1}

test size-1.1c {a table without a corner, or with a garbled ratio, fails with one message} -body {
    set dir [scratch]
    set short [write_file [file join $dir short.tcl] "set spread {tt 1.0 ss 1.01}\nset core 3e-05\n"]
    set bad [write_file [file join $dir bad.tcl] "set spread {tt 1.0 ss abc}\nset core 3e-05\n"]
    set saved $lit::spec::current
    try {
        dict set lit::spec::current reference table $short
        catch {lit::size::spread ff} a
        dict set lit::spec::current reference table $bad
        catch {lit::size::spread ss} b
    } finally { set lit::spec::current $saved }
    list $a $b
} -match glob -result {{the bias table */short.tcl has no corner 'ff' (make bias-table)} {the bias table */bad.tcl: the ratio 'abc' at corner ss is not a positive number}}

test size-1.2 {the greatest value is picked in both orders} -body {
    list [lit::size::pick {a 1.0 b 2.0} max] [lit::size::pick {a 2.0 b 1.0} max]
} -result {{b 2.0} {a 2.0}}

test size-1.3 {the least value is picked in both orders} -body {
    list [lit::size::pick {a 1.0 b 2.0} min] [lit::size::pick {a 2.0 b 1.0} min]
} -result {{a 1.0} {b 1.0}}

test size-2.1 {the supply budget holds 6 mA and refuses a case just past it} -body {
    set ok [lit::size::check_budget {tt {idd 0.005} ff_hot {idd 0.006}} 0.006]
    list $ok [catch {lit::size::check_budget {tt {idd 0.005} ff_hot {idd 0.0060001}} 0.006} m] $m
} -result {{ff_hot 0.006} 1 {idd: predicted 6.000 mA at corner ff_hot, over the limit of 6 mA}}

test size-2.1b {the budget check allows rounding of 1e-9 of the limit and no more, in both orders} -body {
    set limit 6e-3
    set rounded 6.000000000000001e-3
    set past [expr {$limit * (1 + 2e-9)}]
    list [lindex [lit::size::check_budget [dict create tt {idd 0.005} ff_hot [list idd $rounded]] $limit] 0] \
        [lindex [lit::size::check_budget [dict create ff_hot [list idd $rounded] tt {idd 0.005}] $limit] 0] \
        [catch {lit::size::check_budget [dict create tt {idd 0.005} ff_hot [list idd $past]] $limit}] \
        [catch {lit::size::check_budget [dict create ff_hot [list idd $past] tt {idd 0.005}] $limit}]
} -result {ff_hot ff_hot 1 1}

test size-2.2 {the P1dB bound holds its margin and refuses a case just past it, in both orders} -body {
    set bound -18.5
    list [lit::size::check_p1db {tt {p1db_dbm -15.0} ff_hot {p1db_dbm -18.5}} $bound] \
        [lit::size::check_p1db {ff_hot {p1db_dbm -18.5} tt {p1db_dbm -15.0}} $bound] \
        [catch {lit::size::check_p1db {tt {p1db_dbm -15.0} ff_hot {p1db_dbm -18.5001}} $bound} m] $m
} -result {{ff_hot -18.5} {ff_hot -18.5} 1 {p1db: the model's input P1dB is -18.50 dBm at corner ff_hot, under the -18.5 dBm that the sizer keeps}}

test size-2.2b {the swing model's P1dB against a hand calculation, and the lower of its two limits} -body {
    # x at 1.2 V less 2 + 2 mA through 10 ohm, M2's VDSAT 1.2 / 6: the clip is 0.96 V, and a sine
    # clipped on one side at c loses 1 dB at an amplitude of c / 0.6686. At 30 dB of gain that is
    # 10 + 20 log10(0.96 / 0.6686) - 30 = -16.86 dBm. M1's current limit: an EMF of 2 x 2 mA / 10 mS
    # is 0.4 V, which a 50 ohm source gives at 0.16 / 400 W, -3.98 dBm.
    # node x's clip lies far below (M1c's VGS 1.0 V, so M1's drain sits 0.2 V over vss), so the
    # output's upward clip alone counts
    # M1's own clip sits far below too (its gate-to-drain swing a hundredth of rf_out's)
    set d {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 vgs1c 1.0 gmid1c 10.0 gmid1 10.0}
    set r {gain_db 30.0 gm_total 0.01 out_x {1.0 0.0} x_x {0.0 0.01} gd_out {0.0 0.01}}
    set p [lit::size::p1db $d $r]
    set q [lit::size::p1db [dict replace $d i1 0.1e-3] $r]
    # the fundamental of a sine of amplitude 1 clipped on one side at u, against -1 dB
    set u 0.6686
    set b1 [expr {0.5 + (asin($u) + $u * sqrt(1 - $u * $u)) / 3.141592653589793}]
    list [format %.2f [dict get $p p1db_dbm]] [format %.2f [dict get $p current_dbm]] \
        [format %.2f [dict get $q p1db_dbm]] [expr {abs(20 * log10($b1) + 1) < 0.005}] \
        [dict get $p limit] [dict get $q limit]
} -result {-16.86 -3.98 -30.00 1 rf_out input}

# the P1dB model at both nodes: x at 1.2 V less 4 mA through 10 ohm is 1.16 V; rf_out clips 0.96 V
# above its rest (M2's VDSAT 1.2 / 6), x clips 1.16 - (1.2 - 0.6) - 1.2 / 10 = 0.44 V below its
# rest (M1c's VGS 0.6 V, VDSAT 1.2 / 10), and rf_out's swing is x's over the share x_x / out_x.
# M1's gate-to-drain swing is a hundredth of rf_out's unless a test gives gd_out.
proc p1db_both {args} {
    set r {gain_db 30.0 gm_total 0.01 out_x {0.0 2.0} x_x {0.0 0.9166666667} gd_out {0.0 0.02}}
    if {[dict exists $args gd_out]} {
        dict set r gd_out [dict get $args gd_out]
        dict unset args gd_out
    }
    set d [dict merge {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 vgs1c 0.6 gmid1c 10.0 gmid1 10.0} $args]
    lit::size::p1db $d $r
}

test size-2.2c {the two clips equal in rf_out's terms: a symmetric clip, against a hand calculation} -body {
    # x's share of rf_out's swing is 0.44 / 0.96, so x clips when rf_out has fallen 0.96 V: a sine
    # clipped at c on both sides keeps (2 / pi) (asin(u) + u sqrt(1 - u^2)) of its fundamental, which
    # is -1 dB at u = 0.79394, so the amplitude is 0.96 / 0.79394 = 1.2092 V and the P1dB
    # 10 + 20 log10(1.2092) - 30 = -18.35 dBm
    set p [p1db_both]
    set u 0.79394
    set b1 [expr {2 / 3.141592653589793 * (asin($u) + $u * sqrt(1 - $u * $u))}]
    list [format %.3f [dict get $p clip_v]] [format %.3f [dict get $p x_clip_v]] [format %.3f [dict get $p down_v]] \
        [format %.2f [dict get $p p1db_dbm]] [expr {abs(20 * log10($b1) + 1) < 0.005}]
} -result {0.960 0.440 0.960 -18.35 1}

test size-2.2d {the lower clip on either side gives the same P1dB and names its node} -body {
    # x's share 0.44 / 0.44: x limits at 0.44 V of rf_out's fall; the mirror case has rf_out's clip
    # at 0.44 V (M2's VDSAT 0.72 V, gm/ID 1.2 / 0.72) and x's at 0.96 V
    set a [lit::size::p1db {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 vgs1c 0.6 gmid1c 10.0 gmid1 10.0} \
        {gain_db 30.0 gm_total 0.01 out_x {1.0 0.0} x_x {1.0 0.0} gd_out {0.0 0.01}}]
    set b [p1db_both gmid2 [expr {1.2 / 0.72}]]
    list [format %.3f [dict get $a down_v]] [format %.3f [dict get $b clip_v]] [format %.3f [dict get $b down_v]] \
        [format %.3f [dict get $a p1db_dbm]] [format %.3f [dict get $b p1db_dbm]] [dict get $a limit] [dict get $b limit] \
        [format %.4f [lit::size::clipped_amplitude 0.96 0.44]] [format %.4f [lit::size::clipped_amplitude 0.44 0.96]]
} -result {0.440 0.440 0.960 -23.634 -23.634 x rf_out 0.6581 0.6581}

test size-2.2e {a clip just past zero on either side is no compression point; just inside it is} -body {
    # x's clip 1.16 - 1.2 + vgs1c - 0.12 is -1 mV at a VGS of 0.159 V and +1 mV at 0.161 V; rf_out's
    # clip 1.16 - 1.2 / gm/ID is -1 mV at gm/ID 1.2 / 1.161 and +1 mV at 1.2 / 1.159
    lmap args [list {vgs1c 0.159} {vgs1c 0.161} [list gmid2 [expr {1.2 / 1.161}]] [list gmid2 [expr {1.2 / 1.159}]]] {
        set p [p1db_both {*}$args]
        list [expr {[dict get $p p1db_dbm] == -Inf}] [dict get $p limit]
    }
} -result {{1 x} {0 x} {1 rf_out} {0 rf_out}}

test size-2.2f {the model fails on a missing or garbled input} -body {
    list [catch {lit::size::p1db {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 gmid1c 10.0 gmid1 10.0} \
            {gain_db 30.0 gm_total 0.01 out_x {1.0 0.0} x_x {1.0 0.0} gd_out {0.0 0.01}}} m1] $m1 \
        [catch {p1db_both vgs1c 0.6x} m2] [string range $m2 0 27] \
        [catch {lit::size::p1db {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 vgs1c 0.6 gmid1c 10.0} \
            {gain_db 30.0 gm_total 0.01 out_x {1.0 0.0} x_x {1.0 0.0} gd_out {0.0 0.01}}} m3] $m3 \
        [catch {lit::size::p1db {vdd 1.2 i1 2e-3 i2 2e-3 rdc1 10.0 gmid2 6.0 vgs1c 0.6 gmid1c 10.0 gmid1 10.0} \
            {gain_db 30.0 gm_total 0.01 out_x {1.0 0.0} x_x {1.0 0.0}}} m4] $m4 \
        [catch {p1db_both gd_out {0.0 1.0x}} m5] [string range $m5 0 27]
} -result {1 {key "vgs1c" not known in dictionary} 1 {can't use non-numeric string} 1 {key "gmid1" not known in dictionary} 1 {key "gd_out" not known in dictionary} 1 {can't use non-numeric string}}

test size-2.2g {M1 leaving saturation clips the same side as x, the lower of the two counts and names its node, against a second calculation} -body {
    # M1's drain sits at 1.2 - 0.6 V and its VDSAT is 1.2 / 10, so it leaves saturation when its gate
    # has risen 0.48 V over its drain: at 0.48 V of rf_out with a gate-to-drain swing equal to
    # rf_out's. x alone clips at 0.96 V of rf_out (test size-2.2c); with a VGS of 0.38 V for M1c, x
    # clips at 0.22 V below its rest, 0.48 V of rf_out, and M1 (drain at 0.82 V) at 0.70 V, far off.
    # A sine clipped at +0.96 and -0.48 has lost 1 dB of its fundamental at an amplitude of 0.71818
    # (a sampled sine of 200000 points, bisected in amplitude), an input P1dB of
    # 10 + 20 log10(0.71818) - 30 = -22.875 dBm; the model's 0.6686 rule gives -22.879 dBm.
    set a [p1db_both gd_out {0.0 1.0}]
    set b [p1db_both vgs1c 0.38]
    list [format %.3f [dict get $a d1_clip_v]] [format %.3f [dict get $a down_v]] [dict get $a limit] \
        [format %.3f [dict get $b down_v]] [dict get $b limit] \
        [expr {abs([dict get $a p1db_dbm] - -22.875) < 0.01}] [expr {abs([dict get $b p1db_dbm] - -22.875) < 0.01}]
} -result {0.480 0.480 d1 0.480 x 1 1}

test size-2.2h {M1's clip just past zero is no compression point; just inside it is} -body {
    # M1's drain at 1.2 - vgs1c less 0.12 V: -1 mV at a VGS of 1.081 V, +1 mV at 1.079 V (x then
    # clips 0.92 V below its rest, far off)
    lmap v {1.081 1.079} {
        set p [p1db_both vgs1c $v gd_out {0.0 1.0}]
        list [expr {[dict get $p p1db_dbm] == -Inf}] [dict get $p limit]
    }
} -result {{1 d1} {0 d1}}

test size-2.4 {the current split at both ends of its range keeps the supply budget on the limit at the worst corner} -body {
    set out {}
    foreach split {0.5 1.0} {
        set trial [lit::size::candidate [lit::size::merge_choices {}] $split 11 3]
        lappend out [near [expr {[dict get $trial i2] / [dict get $trial i1]}] $split] \
            [near [lit::size::idd $trial ff_hot] 6e-3 1e-9]
    }
    set out
} -result {1 1 1 1}

test size-2.3 {a predicted gain under the limit is refused, NF and S11 are reported} -body {
    set rows {tt {gain_db 14.99 nf_max_db 3.0 s11_max_db -12}}
    set refused [list [catch {lit::size::check_limits $rows {tt}} m] $m]
    set reported [lit::size::check_limits {tt {gain_db 20 nf_max_db 4.01 s11_max_db -9.99}} {tt}]
    list $refused $reported
} -result {{1 {ac.gain_db: predicted 14.99 dB at corner tt, past the limit of 15}} {{noise.nf_max_db: predicted 4.01 dB at corner tt, past the limit of 4} {sp.s11_max_db: predicted -9.99 dB at corner tt, past the limit of -10}}}

test size-2.4 {NF is reported within the mismatch margin of its row, and a figure just inside it is not} -body {
    list [lit::size::check_limits {ss {gain_db 20 nf_max_db 3.71 s11_max_db -12}} {ss} {nf 0.3}] \
        [lit::size::check_limits {ss {gain_db 20 nf_max_db 3.69 s11_max_db -12}} {ss} {nf 0.3}]
} -result {{{noise.nf_max_db: predicted 3.71 dB at corner ss, past the limit of 4 less the 0.3 dB that mismatch takes}} {}}

# an ideal input stage at its own resonance, where the closed forms hold exactly
proc ideal {} {
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set gm 0.02
    set ct 1e-12
    set ls [expr {50.0 * $ct / $gm}]
    set lg [expr {1 / ($w0 * $w0 * $ct) - $ls}]
    return [dict create choices $lit::size::choices temp 16.85 gm1 $gm sid1 1e-22 gm2 0.02 sid2 0.0 \
        gm1c 1e9 sid1c 0.0 cd1 0.0 cgx 0.0 gds2 0.0 cgg2 0.0 cg2 1e-3 grep 0.0 ct $ct cb 1e-3 lg $lg ls $ls r_lg 0.0 r_ls 0.0 cp_in 1e-21 cp_src 1e-21 rg 1e15 \
        l1 3e-9 r1 1e-3 cs1 0.0 cox1 0.0 rsub1 1e15 cx [expr {1 / ($w0 * $w0 * 3e-9)}] \
        l2 8e-9 r2 1e-3 cs2 0.0 cox2 0.0 rsub2 1e15 co [expr {1 / ($w0 * $w0 * 8e-9)}]]
}

test size-3.1 {the model gives a 50 ohm match and gm / (2 Rs w0 Ct) at resonance} -body {
    set d [ideal]
    set r [lit::size::response $d 2.44e9]
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    list [near [lindex [dict get $r zin] 0] 50.0 1e-6] [expr {abs([lindex [dict get $r zin] 1]) < 1e-6}] \
        [near [dict get $r gm_total] [expr {0.02 / (2 * 50 * $w0 * 1e-12)}]]
} -result {1 1 1}

test size-3.2 {M1's drain noise reaches the output halved, as the closed form says} -body {
    set d [ideal]
    set r [lit::size::response $d 2.44e9]
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set hand [expr {1e-22 * 50 * pow($w0 * 1e-12, 2) / (4 * 1.380649e-23 * 290 * 0.02 * 0.02)}]
    near [dict get $r noise m1] $hand 1e-6
} -result 1

test size-3.2b {a finite gate resistor's noise is 4kT/rg at g1, which the source sees through Rs and Lg} -body {
    # with Cb a short, g1 and rf_in are one node, and a current there counts as the source's own
    # Norton current: the term is (T / 290 K) |Rs + j w0 Lg|^2 / (Rs rg)
    set d [dict replace [ideal] rg 20000.0]
    set r [lit::size::response $d 2.44e9]
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set xlg [expr {$w0 * [dict get $d lg]}]
    set hand [expr {(50.0 * 50.0 + $xlg * $xlg) / (50.0 * 20000.0)}]
    list [near [dict get $r noise rg] $hand 1e-6] [format %.4f $hand]
} -result {1 0.0032}

test size-3.3 {the match on an ideal stage lands on the closed form, with the losses of Lg and Ls} -body {
    set d [ideal]
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set gm 0.02
    set ct 1e-12
    set qg [lit::spec get package lg q]
    set qs [lit::spec get package ls q]
    # Re Zin = Ls w0 / Qs + gm Ls / Ct + w0 Lg / Qg = 50 ohm, with Lg = 1 / (w0^2 Ct) - Ls + gm Ls / (w0 Ct Qs)
    set ls [expr {(50 - 1 / ($w0 * $ct * $qg)) / ($w0 / $qs + $gm / $ct - $w0 / $qg + $gm / ($ct * $qs * $qg))}]
    set lg [expr {1 / ($w0 * $w0 * $ct) - $ls + $gm * $ls / ($w0 * $ct * $qs)}]
    lassign [lit::size::match $d] found_ls found_lg
    list [near $found_ls $ls 1e-6] [near $found_lg $lg 1e-6]
} -result {1 1}


test size-4.1 {the default specification is sized as the hand check of the sizing notes says} -body {
    set child [interp create -safe]
    $child eval [read_file [dict get [default_sizing] path]]
    set written [$child eval set sizes]
    set predicted [$child eval set predictions]
    interp delete $child
    # hand check: 6 mA / (1.524 x 1.05), with 1.524 the bias cell's spread at ff_hot from its table,
    # less the cell's own current, shared by M1, M2 = 0.8 M1, M2r = M2 / 10 and M1's copy / 38
    set table [read_file [file join $::root models lna_bias_table.tcl]]
    regexp {set spread \{([^\}]*)\}} $table -> spreads
    regexp {set core (\S+)} $table -> core
    set spread [dict get $spreads ff_hot]
    set branch [expr {(6e-3 / ($spread * 1.05) - $core) / (1 + 0.8 + 0.08 + 1.0 / 38)}]
    list [lsort [dict keys $predicted]] [dict get $written M1 nf] [dict get $written M1c nf] [dict get $written M2 nf] \
        [dict get $written M2r nf] [dict get $sizes split] [near [dict get $sizes i1] $branch 1e-3] \
        [near [dict get $sizes i2] [expr {0.8 * $branch}] 1e-3] \
        [expr {abs([dict get $predicted tt f0] / 2.44e9 - 1) < 0.01}] [expr {abs([dict get $predicted ss f0] / 2.38e9 - 1) < 0.01}]
} -result {{ff ff_hot ff_reshigh fs sf ss ss_cold ss_reslow tt} 38 38 60 6 0.8 1 1 1 1}

test size-4.1b {the headroom check finds the least margin of every corner and device, and refuses a bound just past it} -body {
    set corners [dict keys [lit::spec get corners]]
    set margins {}
    foreach corner $corners {
        lassign [lit::size::headroom $sizes $corner] m1 cap
        lappend margins [list $corner/M1 $m1] [list $corner/Mcap $cap]
    }
    lassign [lindex [lsort -real -index 1 $margins] 0] where least
    set found [lit::size::check_headroom $sizes $corners $least]
    set refused [catch {lit::size::check_headroom $sizes $corners [expr {$least + 1e-6}]} m]
    lassign [split $where /] corner device
    list [expr {$found eq [list $where $least]}] $refused \
        [expr {$m eq "headroom: $device has [format %.3f $least] V over its VDSAT at corner $corner, under the [format %g [expr {$least + 1e-6}]] V that the sizer keeps"}]
} -result {1 1 1}

test size-4.2 {a current budget too small for the block is refused, naming the rows that no candidate holds} -body {
    set saved $lit::spec::current
    dict set lit::spec::current idd_max 1.0e-3
    try {
        catch {lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]} m
    } finally { set lit::spec::current $saved }
    list [string match "lit::size: none of * candidates holds every bound (*" $m] \
        [regexp {ac\.gain_db at best [0-9.]+ dB at corner [a-z_]+ against 15 dB} $m]
} -result {1 1}

test size-4.3 {missing gm/ID tables stop the sizer at once, naming the table and the command that builds it} -body {
    set dir [scratch]
    catch {lit::size -topology folded -tables $dir -out [file join [scratch] lna.tcl]} m
    set corners [dict keys [lit::spec get corners]]
    expr {$m eq "lit::size: gm/ID table $dir/nfet_01v8_tt.tsv cannot be read; build it with 'make gmid' or 'lit::gmid build -device nfet_01v8 -corners {$corners} -out $dir'"}
} -result 1

proc copy_tables {} {
    set dir [scratch]
    foreach f [glob -directory $::tables *.tsv] { file copy $f $dir }
    return $dir
}

test size-4.4 {a garbled gm/ID table stops the sizer with its line} -body {
    set dir [copy_tables]
    set bad [file join $dir nfet_01v8_ss.tsv]
    write_file $bad [string map {"0.15\t0.3\t0.5\t" "0.15\t0.3\tx\t"} [read_file $bad]]
    lit::size -topology folded -tables $dir -out [file join [scratch] lna.tcl]
} -returnCodes error -match glob -result {lit::size: */nfet_01v8_ss.tsv line * garbled row; build it with 'make gmid' or *}

test size-4.4b {a table built for another corner stops the sizer} -body {
    set dir [copy_tables]
    set bad [file join $dir pfet_01v8_lvt_ff.tsv]
    write_file $bad [string map {"temp -40 vdd 1.26" "temp 27 vdd 1.26"} [read_file $bad]]
    lit::size -topology folded -tables $dir -out [file join [scratch] lna.tcl]
} -returnCodes error -match glob -result {lit::size: gm/ID table */pfet_01v8_lvt_ff.tsv was not built for corner ff of the specification (temp 27 against -40); build it with *}

test size-4.4c {a table without a length that the sizer reads stops the sizer} -body {
    set dir [copy_tables]
    set bad [file join $dir nfet_01v8_tt.tsv]
    set lines [lmap line [split [read_file $bad] \n] { if {[string match "0.5\t*" $line]} continue; set line }]
    write_file $bad [join $lines \n]
    lit::size -topology folded -tables $dir -out [file join [scratch] lna.tcl]
} -returnCodes error -match glob -result {lit::size: gm/ID table */nfet_01v8_tt.tsv has no rows at L = 0.5 um and VDS = 0.3 V; build it with *}

test size-4.5 {an option that differs from the specification fails} -body {
    lit::size -topology folded -f0 5.2e9 -tables $tables -out [file join [scratch] lna.tcl]
} -returnCodes error -result {lit::size: -f0 5.2e9 differs from the specification's 2440000000.0}

test size-4.6 {an option that is not a number is named} -body {
    list [catch {lit::size -topology folded -f0 2.44GHz -tables $tables} m1] $m1 \
        [catch {lit::size -topology folded -idd 6mA -tables $tables} m2] $m2
} -result {1 {lit::size: -f0 '2.44GHz' is not a number} 1 {lit::size: -idd '6mA' is not a number}}

test size-4.7 {a choice that is unknown or not a number is named} -body {
    list [catch {lit::size -topology folded -tables $tables -choices {p1db_margin 0.8}} m1] [string range $m1 0 50] \
        [catch {lit::size -topology folded -tables $tables -choices {p1db_margin_db 0.8x}} m2] $m2 \
        [catch {lit::size -topology folded -tables $tables -choices {gmid_in {5 x}}} m3] $m3
} -result {1 {lit::size: -choices: unknown choice 'p1db_margin' (} 1 {lit::size: -choices: p1db_margin_db '0.8x' is not a number} 1 {lit::size: -choices: gmid_in '5 x' is not a number}}

test size-4.8 {a budget that puts the worst corner on the limit is sized} -body {
    set r [lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl] -choices {split 0.6}]
    set worst [lindex [lit::size::pick [dict map {c p} [dict get $r predictions] {dict get $p idd}] max] 1]
    list [expr {abs($worst / 6e-3 - 1) < 1e-6}] [dict get $r sizes split]
} -result {1 0.6}

test size-4.9 {a band whose tanks no spiral within the bound can make is refused, naming the tanks} -body {
    set saved $lit::spec::current
    try {
        lit::spec load [file join $::root tests cases refused_band055.tcl]
        catch {lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]} m
    } finally { set lit::spec::current $saved }
    set causes [regexp -all -inline {current gain [0-9.]+ \(and others\): [^;)]+} $m]
    set tanks [regexp -all -inline {current gain [0-9.]+ \(and others\): tank: spiral: no met5 spiral of [0-9]+ nH fits the bound of 350 um} $m]
    list [string match "lit::size: none of * candidates holds every bound (*" $m] [expr {[llength $causes] > 0}] \
        [expr {[llength $tanks] == [llength $causes]}]
} -result {1 1 1}

test size-4.10 {a load that leaves the output tank too little gain is refused, naming the row and the corner} -body {
    set saved $lit::spec::current
    try {
        lit::spec load [file join $::root tests cases refused_load3000.tcl]
        lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]
    } finally { set lit::spec::current $saved }
} -returnCodes error -match regexp -result {^lit::size: none of [0-9]+ candidates holds every bound \(ac\.gain_db at best [0-9]+\.[0-9]+ dB at corner [a-z_]+ against 15 dB}

test size-4.10b {a 1 pF load is sized with the gain row held at every signed-off corner} -body {
    set saved $lit::spec::current
    try {
        lit::spec load [file join $::root tests cases refused_load1000.tcl]
        set r [lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]]
    } finally { set lit::spec::current $saved }
    lmap corner {tt ss ff} { expr {[dict get $r predictions $corner gain_db] >= 15} }
} -result {1 1 1}

test size-5.1 {the model's pin capacitances are pad plus routing, each at its own pin} -body {
    set saved $lit::spec::current
    try {
        dict set lit::spec::current pad rf_in 200e-15
        dict set lit::spec::current routing rf_in 50e-15
        dict set lit::spec::current pad rf_src 300e-15
        dict set lit::spec::current routing rf_src 30e-15
        set d [lit::size::corner_model $sizes tt]
        # M1's source junction at rf_src comes on top: its 26.24 um^2 of source stripes (38 fingers)
        # against the tables' reference drain of 6.6 um^2, at the table's least VDS
        set m1 [lit::size::device [lit::size::table nfet_01v8 tt] 0.15 0.3 [dict get $sizes i1] [dict get $sizes w1]]
        set j [lit::size::srccap $sizes $m1 tt]
    } finally { set lit::spec::current $saved }
    list [near [dict get $d cp_in] 250e-15] [near [expr {[dict get $d cp_src] - $j}] 330e-15] [expr {$j > 30e-15 && $j < 150e-15}]
} -result {1 1 1}

test size-5.2 {Ls and Lg at tt agree with the hand figures of the sizing notes within 2 %} -body {
    # the sizing notes, hand check at tt: Ls = 1.70 nH, Lg = 9.66 nH with the pads, M1's source
    # junction, its Cgd against its drain and the losses of Lg and Ls
    list [near [dict get $sizes ls] 1.70e-9 0.02] [near [dict get $sizes lg] 9.66e-9 0.02]
} -result {1 1}

test size-5.3 {the sized Ls and Lg put Re Zin on 50 ohm and cancel Im Zin at f0} -body {
    set z [dict get [lit::size::response [lit::size::corner_model $sizes tt] [lit::spec get f0]] zin]
    list [expr {abs([lindex $z 0] - 50.0) < 0.05}] [expr {abs([lindex $z 1]) < 0.05}]
} -result {1 1}

test size-6.1 {the gain-control span stops at the first step that reaches the range row plus the margin} -body {
    set out {}
    foreach want {12 10 14} {
        set steps [lit::size::span_steps $sizes tt $want 0]
        set last [lindex $steps end 1]
        set before [lindex $steps end-1 1]
        lappend out [expr {$last >= $want && $before < $want}]
    }
    set out
} -result {1 1 1}

test size-6.2 {vctl_min is the lowest vctl that the signed-off corners need, and every corner's steps reach it} -body {
    set span [dict get $sizes span]
    set want [expr {[lit::spec get limits gainctl_range min] + [dict get $sizes choices span_margin_db]}]
    set reach {}
    foreach corner {tt ss ff} {
        dict set reach $corner [lindex [lit::size::span_steps $sizes $corner $want 0] end 0]
    }
    set least [lindex [lit::size::pick $reach min] 1]
    set out [list [expr {abs([dict get $span tt vctl_min] - $least) < 1e-9}]]
    foreach corner {tt ss ff} {
        lappend out [expr {abs([lindex [dict get $span $corner steps] end 0] - $least) < 1e-9 && [dict get $span $corner range_db] >= $want - 1e-9 * 0}]
    }
    set out
} -result {1 1 1 1}

test size-6.3 {M2's current in the span model falls with vctl, by more than ten times from vdd to 0.5 V} -body {
    set d [lit::size::corner_model $sizes tt]
    set top [lit::size::control_current $sizes $d tt 1.2]
    set low [lit::size::control_current $sizes $d tt 0.5]
    set mid [lit::size::control_current $sizes $d tt 0.6]
    list [expr {$top > $mid && $mid > $low}] [expr {$low < 0.1 * $top}]
} -result {1 1}

test size-6.4 {the table current holds VDS inside the grid at each end and interpolates its log between rows} -body {
    set small [file join $::root tests cases gmid_small.tsv]
    set w [lit::gmid::reference_width]
    lmap vds {0.1 0.3 0.45 0.6 0.9} { format %.4e [lit::size::table_current $small 0.15 $vds 0.6 $w] }
} -result {1.0000e-05 1.0000e-05 1.0488e-05 1.1000e-05 1.1000e-05}

test size-7.1 {each tank, with its spiral's winding, underpass, substrate branch and device capacitance, resonates within 0.5 % of f0 at tt} -body {
    set d [lit::size::corner_model $sizes tt]
    # at x, the junctions at the devices' side of the x route, and M2's gate capacitance to AC ground
    # through Cg2
    dict set d cx [expr {[dict get $d cx] + [dict get $d cxd] + [dict get $d cgg2] * [dict get $d cg2] / ([dict get $d cgg2] + [dict get $d cg2])}]
    set out {}
    foreach n {1 2} cname {cx co} {
        set im {{d n cname f} {
            set w [expr {2 * 3.141592653589793 * $f}]
            lindex [lit::size::cpar [lit::size::spiral_z $d $n $w] [lit::size::cap $w [dict get $d $cname]]] 1
        }}
        set lo 2.0e9
        set hi 3.0e9
        for {set k 0} {$k < 40} {incr k} {
            set mid [expr {($lo + $hi) / 2}]
            if {[apply $im $d $n $cname $mid] > 0} { set lo $mid } else { set hi $mid }
        }
        lappend out [expr {abs($lo / [lit::spec get f0] - 1) < 0.005}]
    }
    set out
} -result {1 1}

test size-7.2 {the hot end of a spiral adds its underpass and the parallel equivalent of its substrate branch} -body {
    # 100 fF of oxide, half at the hot end, behind 1 kohm: 50 fF / (1 + (w0 1 kohm 50 fF)^2), plus 10 fF
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set hand [expr {10e-15 + 50e-15 / (1 + ($w0 * 1e3 * 50e-15) ** 2)}]
    near [lit::size::hot_capacitance {cs 10e-15 cox 100e-15 rsub 1e3}] $hand 1e-9
} -result 1

test size-8.1 {a bound is missed at its worst corner, picked in both orders, and a figure just inside holds} -body {
    set bounds {gain {gain_db min 15} p1db {p1db_dbm min -18.5}}
    set a {tt {gain_db 20 p1db_dbm -15} ff_hot {gain_db 21 p1db_dbm -18.6}}
    set b {ff_hot {gain_db 21 p1db_dbm -18.6} tt {gain_db 20 p1db_dbm -15}}
    set inside {tt {gain_db 15 p1db_dbm -18.5}}
    list [lit::size::misses $a $bounds] [lit::size::misses $b $bounds] [lit::size::misses $inside $bounds]
} -result {{{p1db ff_hot -18.6 -18.5 min}} {{p1db ff_hot -18.6 -18.5 min}} {}}

cleanupTests
