package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# the xhigh_po body's temperature coefficients, which ngspice 45 drops and every bench restores

proc within {value wanted tolerance} { expr {abs($value - $wanted) <= $tolerance} }

test xhigh-1.1 {the coefficients follow the corner's sheet resistance: -1.47e-3 - 5e-7 rs} -body {
    lmap res {typical high low} {
        set tc [lit::kit::xhigh_tc $res]
        list [format %.4g [dict get $tc tc1]] [dict get $tc tc2] [dict get $tc tnom] [dict get $tc rs]
    }
} -result {{-0.00247 2.7e-6 25.0 2000.0} {-0.00262 2.7e-6 25.0 2300.0} {-0.00232 2.7e-6 25.0 1700.0}}

test xhigh-1.2 {a corner that the kit does not have fails} -body {
    lit::kit::xhigh_tc nokit
} -returnCodes error -result {the resistor corner 'nokit' is not typical, high or low}

set hierarchy {
xtop a b c outer
xloose a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3
.subckt outer a b c
xinner a b inner
XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 L=5.41 mult=1
xm1 a b c c sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends outer
.subckt inner a b
xraw a b 0 sky130_fd_pr__res_xhigh_po w=0.69 l=2
.ends inner
.subckt unused a b
xr9 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends unused
}

test xhigh-2.1 {the bodies are found through the hierarchy from the deck's own instances, unused cells left out} -body {
    lit::kit::xhigh_bodies $hierarchy
} -result {b.xtop.xinner.xraw.brbody b.xtop.xr1.x0.brbody b.xloose.x0.brbody}

test xhigh-2.2 {a deck without the resistor gets a comment and no alter} -body {
    lit::kit::xhigh_alter {} typical
} -result {* no xhigh_po resistor}

# a log as ngspice writes it: the listing of behavioural sources (names cut short) and each
# body's tc1 read back
proc listing {count pairs} {
    set names [lrepeat $count b.xdut.xbias.xr0.x0.b]
    set log "BEGIN XHIGH\n ASRC: Arbitrary Source\n     device  [join $names {  }]\n        tc1  [join [lrepeat $count -0.00247] {  }]\nEND XHIGH\n"
    foreach {name value} $pairs { append log "xhigh $name $value\n" }
    return $log
}

test xhigh-3.1 {the log must list as many sources as the deck holds bodies, each read back with the corner's tc1} -body {
    set bodies {b.x1.x0.brbody b.x2.x0.brbody}
    list [lit::kit::xhigh_check [listing 2 {b.x1.x0.brbody -0.00247 b.x2.x0.brbody -0.00247}] $bodies typical here] \
        [catch {lit::kit::xhigh_check [listing 1 {b.x1.x0.brbody -0.00247 b.x2.x0.brbody -0.00247}] $bodies typical here} a] $a \
        [catch {lit::kit::xhigh_check [listing 3 {b.x1.x0.brbody -0.00247 b.x2.x0.brbody -0.00247}] $bodies typical here} f] $f \
        [catch {lit::kit::xhigh_check [listing 2 {b.x1.x0.brbody -0.00247 b.x2.x0.brbody 0}] $bodies typical here} b] $b \
        [catch {lit::kit::xhigh_check [listing 2 {b.x1.x0.brbody -0.00247}] $bodies typical here} c] $c \
        [catch {lit::kit::xhigh_check [listing 2 {b.x1.x0.brbody -0.00247 b.x2.x0.brbody abc}] $bodies typical here} d] $d \
        [catch {lit::kit::xhigh_check "no listing" $bodies typical here} e] $e
} -result {2 1 {here: ngspice lists 1 behavioural sources, where the deck holds 2 xhigh_po bodies} 1 {here: ngspice lists 3 behavioural sources, where the deck holds 2 xhigh_po bodies} 1 {here: the xhigh_po body b.x2.x0.brbody has tc1 '0', not -0.00247} 1 {here: the xhigh_po body b.x2.x0.brbody was not read back} 1 {here: the xhigh_po body b.x2.x0.brbody has tc1 'abc', not -0.00247} 1 {here: ngspice lists 0 behavioural sources, where the deck holds 2 xhigh_po bodies}}

test xhigh-3.2 {a deck template without the placeholder is refused before any run} -body {
    lit::bench::simulate_restored [scratch] plain "* a deck\n.control\nop\n.endc\n.end\n" {HEADER h RESCORNER typical} ngspice here
} -returnCodes error -result {the deck plain does not restore the xhigh_po temperature coefficients: it has no {XHIGH}}

# 0.69 by 5.41 um at -40, 27 and 85 C, simulated with the coefficients restored, against the kit's
# equations: body rs (l - 0.0592) / (w - 0.056) about 25 C with tc1 and tc2, and two heads of
# 188.2 / (w - 0.056 + 1.41) times the head factor with their own -4.3e-4 and -1.3e-5 per K
proc hand {res temp} {
    set tc [lit::kit::xhigh_tc $res]
    set head [dict get {typical 1.0 high 1.125 low 0.875} $res]
    set dt [expr {$temp - 25.0}]
    set body [expr {[dict get $tc rs] * (5.41 - 0.0592) / (0.69 - 0.056)}]
    set heads [expr {2 * $head * 188.2 / (0.69 - 0.056 + 1.41)}]
    expr {$body * (1 + [dict get $tc tc1] * $dt + [dict get $tc tc2] * $dt * $dt) + $heads * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}
}

test xhigh-4.1 {the simulated resistance at -40, 27 and 85 C meets the hand figure at every resistor corner} -body {
    set deck "* xhigh_po at temperature\n.include {HEADER}\nv1 a 0 dc 0.01\nxr a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=5.41\n.control\n{XHIGH}\nop\nlet r = 0.01 / (-i(v1))\necho BEGIN FIGURES\necho r = \$&r\necho END FIGURES\n.endc\n.end\n"
    set out {}
    foreach res {typical high low} {
        foreach temp {-40 27 85} {
            set dir [scratch]
            set header [write_file [file join $dir header.spice] [lit::bench::header tt $res $res $temp 1.2 {}]]
            set log [lit::bench::simulate_restored $dir r $deck [dict create HEADER $header RESCORNER $res] ngspice "$res $temp C"]
            set r [dict get [lit::bench::parse $log r {}] r]
            lappend out [within $r [hand $res $temp] [expr {2e-3 * $r}]]
            if {$res eq "typical"} { lappend out [format %.2f [expr {$r / 1e3}]] }
        }
    }
    set out
} -result {1 19.96 1 16.98 1 14.71 1 1 1 1 1 1}

cleanupTests
