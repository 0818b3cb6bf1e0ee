package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lit::spec load [file join $::root specs ism24.tcl]
proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }

test size-1.1 {the reference spread follows T / R(T) with the resistor's corner} -body {
    list [lit::size::spread tt] [near [lit::size::spread ss] [expr {(358.15 / 300.15) / (1.1 * (1 - 2.3e-3 * 58))}]] \
        [near [lit::size::spread ss_reslow] [expr {(358.15 / 300.15) / (0.9 * (1 - 2.3e-3 * 58))}]]
} -result {1.0 1 1}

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

test size-2.2 {the peak-current bound holds 0.6 and refuses a case just past it} -body {
    set ok [lit::size::check_peaks {tt {peak1_ratio 0.6 peak2_ratio 0.5} ff {peak1_ratio 0.4 peak2_ratio 0.3}} 0.6 {tt ff}]
    list $ok [catch {lit::size::check_peaks {tt {peak1_ratio 0.5 peak2_ratio 0.4} ff {peak1_ratio 0.4 peak2_ratio 0.6001}} 0.6 {tt ff}} m] $m
} -result {{tt/peak1_ratio 0.6} 1 {p1db: the peak signal current of M2 at -20 dBm is 0.600 of its DC current at corner ff, over the bound of 0.6}}

test size-2.3 {a predicted gain under the limit is refused, NF and S11 are reported} -body {
    set rows {tt {gain_db 14.99 nf_max_db 3.0 s11_max_db -12}}
    set refused [list [catch {lit::size::check_limits $rows {tt}} m] $m]
    set reported [lit::size::check_limits {tt {gain_db 20 nf_max_db 4.01 s11_max_db -9.99}} {tt}]
    list $refused $reported
} -result {{1 {ac.gain_db: predicted 14.99 dB at corner tt, past the limit of 15}} {{noise.nf_max_db: predicted 4.01 dB at corner tt, past the limit of 4} {sp.s11_max_db: predicted -9.99 dB at corner tt, past the limit of -10}}}

# an ideal input stage at its own resonance, where the closed forms hold exactly
proc ideal {} {
    set w0 [expr {2 * 3.141592653589793 * 2.44e9}]
    set gm 0.02
    set ct 1e-12
    set ls [expr {50.0 * $ct / $gm}]
    set lg [expr {1 / ($w0 * $w0 * $ct) - $ls}]
    return [dict create choices $lit::size::choices temp 16.85 gm1 $gm sid1 1e-22 gm2 0.02 sid2 0.0 \
        ct $ct cb 1.0 lg $lg ls $ls r_lg 0.0 r_ls 0.0 cp_in 1e-21 cp_src 1e-21 rg 1e15 \
        l1 3e-9 r_l1 1e-3 cx [expr {1 / ($w0 * $w0 * 3e-9)}] l2 8e-9 r_l2 1e-3 co [expr {1 / ($w0 * $w0 * 8e-9)}]]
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

# small gm/ID tables at every corner, only at the lengths and VDS that the sizer reads
set tables [file join $::root build tests size-tables]
if {![file exists [file join $tables done]]} {
    file delete -force $tables
    lit::gmid build -device nfet_01v8 -corners [dict keys [lit::spec get corners]] -lengths {0.15 0.5} -vds {0.3} -out $tables -workers 2
    lit::gmid build -device pfet_01v8_lvt -corners [dict keys [lit::spec get corners]] -lengths {0.35} -vds {0.9} -out $tables -workers 2
    write_file [file join $tables done] ""
}

test size-4.1 {the default specification is sized, with a prediction for every corner} -body {
    set out [file join [scratch] lna.tcl]
    set r [lit::size -topology folded -f0 2.44e9 -vdd 1.2 -idd 6e-3 -tables $tables -out $out]
    set child [interp create -safe]
    $child eval [read_file $out]
    set predicted [dict keys [$child eval set predictions]]
    set sized [dict keys [$child eval set sizes]]
    interp delete $child
    list [lsort $predicted] [lsort $sized] [expr {[dict get $r predictions tt f0] > 2.3e9}]
} -result {{ff ff_hot ff_reshigh fs sf ss ss_cold ss_reslow tt} {C1 C2 Cb Cex Cg2 M1 M1c M2 M2r Mcap Mctl RG} 1}

test size-4.1b {the headroom bound holds at the least margin and refuses a bound just past it} -body {
    set r [lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]]
    set sizes [dict get $r sizes]
    set corners [dict keys [lit::spec get corners]]
    set lit::size::tables $tables
    lassign [lit::size::check_headroom $sizes $corners 0.0] where least
    set ok [lindex [lit::size::check_headroom $sizes $corners [expr {$least - 1e-6}]] 0]
    list [expr {$ok eq $where}] [catch {lit::size::check_headroom $sizes $corners [expr {$least + 1e-6}]} m] \
        [string match "headroom: * V over its VDSAT at corner *" $m]
} -result {1 1 1}

test size-4.2 {a current budget too small for the block fails and names the limit} -body {
    set saved $lit::spec::current
    dict set lit::spec::current idd_max 1.5e-3
    try {
        lit::size -topology folded -tables $tables -out [file join [scratch] lna.tcl]
    } finally { set lit::spec::current $saved }
} -returnCodes error -match regexp -result {^lit::size: no M1 bias holds .*(sp.s11_max_db|ac.gain_db|headroom|p1db).*}

test size-4.3 {missing gm/ID tables fail} -body {
    lit::size -topology folded -tables [scratch] -out [file join [scratch] lna.tcl]
} -returnCodes error -match glob -result {*gm/ID table * cannot be read*}

test size-4.4 {a garbled gm/ID table fails} -body {
    set dir [scratch]
    foreach f [glob -directory $tables *.tsv] { file copy $f $dir }
    set bad [file join $dir nfet_01v8_tt.tsv]
    write_file $bad [string map {"0.15\t0.3\t0.5\t" "0.15\t0.3\tx\t"} [read_file $bad]]
    lit::size -topology folded -tables $dir -out [file join [scratch] lna.tcl]
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv line * garbled row*}

test size-4.5 {an option that differs from the specification fails} -body {
    lit::size -topology folded -f0 5.2e9 -tables $tables -out [file join [scratch] lna.tcl]
} -returnCodes error -result {lit::size: -f0 5.2e9 differs from the specification's 2440000000.0}

cleanupTests
