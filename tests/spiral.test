package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }
set pi 3.141592653589793
set mu0 [expr {4e-7 * $pi}]

test spiral-1.1 {the kit's values are read from its files} -body {
    set kit [lit::spiral::kit]
    list [dict get $kit met5 width] [dict get $kit met5 spacing] [dict get $kit met5 thickness] \
        [dict get $kit met4 width] [dict get $kit met4 spacing] [dict get $kit met4 wide] \
        [dict get $kit met5 rsh] [dict get $kit met5 tc1] [dict get $kit met5 tref] \
        [near [dict get $kit met5 area] 6.32e-18] [near [dict get $kit met4 over_met3] 84.03e-18] \
        [dict get $kit via4 resistance_nom] [dict get $kit via4 resistance_high]
} -result {1.6 1.6 1.2 0.3 0.3 {{0 0.3} {3 0.4}} {nom 0.0275 high 0.032 low 0.022} 3.500e-3 30 1 1 0.38 0.891}

test spiral-1.2 {a kit that is not on the machine fails} -body {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    try { lit::spiral::kit } finally { set ::env(PDK) $saved }
} -returnCodes error -match glob -result {no kit at */nokit}

test spiral-1.3 {an unknown layer fails} -body {
    list [catch {lit::spiral -L 3n -layers met9} m1] $m1 [catch {lit::spiral::geometry {met3} 2 2 100 2} m2] $m2
} -result {1 {lit::spiral: unknown layer 'met9' (met5, or met4 met5)} 1 {spiral layers 'met3' are not supported (met5, or met4 met5)}}

test spiral-2.1 {the width passes at the kit's minimum and fails just under it} -body {
    set ok [dict get [lit::spiral::geometry met5 1.6 1.6 150 3] w]
    list $ok [catch {lit::spiral::geometry {met4 met5} 1.59 1.6 150 3} m] $m
} -result {1.6 1 {spiral width 1.59 um is under the kit's minimum of 1.6 um for met4+met5}}

test spiral-2.2 {the spacing passes at the kit's minimum and fails just under it} -body {
    set ok [dict get [lit::spiral::geometry met5 4 1.6 150 3] s]
    list $ok [catch {lit::spiral::geometry met5 4 1.59 150 3} m] $m
} -result {1.6 1 {spiral spacing 1.59 um is under the kit's minimum of 1.6 um for met5 at width 4 um}}

test spiral-2.3 {turns are quarter turns from 1 up} -body {
    set ok [dict get [lit::spiral::geometry met5 4 1.6 150 1] turns]
    list $ok [catch {lit::spiral::geometry met5 4 1.6 150 0.75} m1] $m1 [catch {lit::spiral::geometry met5 4 1.6 150 2.3} m2] $m2
} -result {1 1 {spiral turns 0.75 is not a whole number of quarter turns from 1 up} 1 {spiral turns 2.3 is not a whole number of quarter turns from 1 up}}

test spiral-2.4 {the outer size passes at the specification's bound and fails just past it} -body {
    set ok [dict get [lit::spiral::geometry met5 4 1.6 350 3] d]
    list $ok [catch {lit::spiral::geometry met5 4 1.6 350.01 3} m] $m
} -result {350 1 {spiral outer size 350.01 um is over the specification's bound of 350 um}}

test spiral-2.5 {the inner hole passes at the specification's share and fails just under it} -body {
    # inner = d - 2 n w - 2 (n - 1) s = 0.3 d at d = 100 um with n = 3, w = 10.6, s = 1.6
    set ok [format %.6f [dict get [lit::spiral::geometry met5 10.6 1.6 100 3] inner]]
    list $ok [catch {lit::spiral::geometry met5 10.61 1.6 100 3} m] $m
} -result {30.000000 1 {spiral inner hole 29.94 um is under 0.3 of the outer size 100 um}}

# L2 of the default sizing, the case of the hand check in the spiral notes
set l2 [lit::spiral::geometry {met4 met5} 2.0 1.6 148.895 10]

test spiral-3.1 {length, L, R at DC and C of L2 agree with the hand check of the spiral notes} -body {
    set m [lit::spiral::model $l2 2.44e9 typical 27]
    list [near [dict get $l2 length] 4576.2 1e-4] [near [dict get $m l] 18.24e-9 0.005] \
        [near [dict get $m rdc] 40.9 0.01] [near [dict get $m cox] 413.7e-15 0.01]
} -result {1 1 1 1}

test spiral-3.2 {the Greenhouse sum lands within 5 % of the current sheet for L1 and L2 of the default sizing} -body {
    set l1 [lit::spiral::geometry {met4 met5} 5.5 1.6 161.52 5.5]
    lmap g [list $l1 $l2] {
        set sheet [lit::spiral::l_sheet $g]
        set sum [lit::spiral::l_greenhouse $g]
        expr {abs($sum / $sheet - 1) < 0.05}
    }
} -result {1 1}

test spiral-3.3 {two parallel filaments follow Grover's closed form, with the sign of the currents} -body {
    # M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
    set l 100e-6
    set d 10e-6
    set hand [expr {$mu0 * $l / (2 * $pi) * (log($l / $d + sqrt(1 + ($l / $d) ** 2)) - sqrt(1 + ($d / $l) ** 2) + $d / $l)}]
    list [near [lit::spiral::mutual {0 0 100 0} {0 10 100 10}] $hand 1e-9] \
        [near [lit::spiral::mutual {0 0 100 0} {100 10 0 10}] [expr {-$hand}] 1e-9] \
        [lit::spiral::mutual {0 0 100 0} {0 10 0 110}]
} -result {1 1 0.0}

test spiral-4.1 {the resistance factor is 1 for a thin conductor and 1 / (1 - 1/e) at one skin depth} -body {
    # rsh t = 1 / sigma; sigma = 2 / (w mu0 delta^2) gives delta = t at this sheet resistance
    set f 2.44e9
    set t 1.2
    set sigma [expr {2.0 / (2 * $pi * $f * $mu0 * ($t * 1e-6) ** 2)}]
    set rsh [expr {1.0 / ($sigma * $t * 1e-6)}]
    list [near [lit::spiral::skin $rsh $t $f] [expr {1 / (1 - exp(-1))}] 1e-9] \
        [near [lit::spiral::skin 100.0 0.01 $f] 1.0 1e-3]
} -result {1 1}

test spiral-4.2 {sheet resistance follows the kit's corners and its temperature coefficients about tref} -body {
    set at30 [lit::spiral::rsh met5 typical 30]
    set hot [lit::spiral::rsh met5 typical 85]
    set hand [expr {0.0275 * (1 + 3.5e-3 * 55 - 7.5e-7 * 55 * 55)}]
    list $at30 [near $hot $hand 1e-9] [expr {[lit::spiral::rsh met5 high 30] > $at30 && [lit::spiral::rsh met5 low 30] < $at30}]
} -result {0.0275 1 1}

test spiral-4.3 {Q is w L / R without the substrate, and the self-resonance of a plain LC is 1 / (2 pi sqrt(L C))} -body {
    set f 1e9
    list [near [lit::spiral::q_at 5e-9 2.0 0.0 0.0 1e3 $f] [expr {2 * $pi * $f * 5e-9 / 2.0}] 1e-6] \
        [near [lit::spiral::srf 5e-9 0.0 100e-15 0.0 1e3 $f] [expr {1 / (2 * $pi * sqrt(5e-9 * 100e-15))}] 1e-6]
} -result {1 1}

test spiral-5.1 {the greatest Q is picked in both orders} -body {
    list [dict get [lit::spiral::best {{3.0 {w 1} {q 3.0}} {4.0 {w 2} {q 4.0}}}] w] \
        [dict get [lit::spiral::best {{4.0 {w 2} {q 4.0}} {3.0 {w 1} {q 3.0}}}] w]
} -result {2 2}

test spiral-5.2 {the user's command answers with a spiral of the asked L, self-resonant above twice f0} -body {
    set r [lit::spiral -L 3n -layers {met4 met5} -report q]
    list [lsort [dict keys $r]] [near [dict get $r l] 3e-9 0.005] [expr {[dict get $r srf] >= 2 * 2.44e9}] \
        [expr {[dict get $r q] > 0 && [dict get $r area] <= 350.0 ** 2}]
} -result {{area c l q rac rdc srf} 1 1 1}

test spiral-5.3 {geometry and model reports} -body {
    set g [lit::spiral -L 3n -report geometry]
    set m [lit::spiral -L 3n -report model -corner ss]
    list [lsort [dict keys $g]] [dict get $g layers] [expr {abs([dict get $m l_greenhouse] / [dict get $m l] - 1) < 0.05}]
} -result {{area d inner layers length s turns w} met5 1}

test spiral-5.4 {a garbled or missing option fails and names it} -body {
    list [catch {lit::spiral -L 3x} m1] $m1 [catch {lit::spiral -layers met5} m2] $m2 \
        [catch {lit::spiral -L 3n -report size} m3] $m3 [catch {lit::spiral -L 3n -corner nocorner} m4] $m4
} -result {1 {lit::spiral: -L '3x' is not a number} 1 {lit::spiral: -L is required} 1 {lit::spiral: -report 'size' is not q, geometry or model} 1 {the specification has no 'corners nocorner'}}

test spiral-5.5 {an inductance that no spiral within the bound reaches fails} -body {
    lit::spiral -L 90n
} -returnCodes error -result {spiral: no met5 spiral of 90 nH fits the bound of 350 um with its self-resonance at 2 f0}

cleanupTests
