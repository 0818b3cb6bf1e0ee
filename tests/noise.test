package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# output noise densities in V/sqrt(Hz), named as ngspice names them, with each device's total
proc vectors {args} {
    set base {
        onoise_rs 2e-9 onoise_rs_thermal 2e-9 onoise_rs_1overf 0
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8 2.5e-9
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id 2e-9
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf 1.5e-9
        onoise.m.xdut.xm1c.msky130_fd_pr__nfet_01v8 1e-9
        onoise.m.xdut.xm1c.msky130_fd_pr__nfet_01v8.id 1e-9
        onoise_r.xl1.rwind 1e-9 onoise_r.xl1.rwind_thermal 1e-9
        onoise_r.xl1.rsubp 1e-9 onoise_r.xl1.rsubp_thermal 1e-9
        onoise_spectrum 3.9e-9 inoise_spectrum 1e-9 frequency 2.44e9
    }
    return [dict merge $base [dict create {*}$args]]
}

proc reversed {vectors} {
    set out [dict create]
    foreach {name value} [lreverse $vectors] { dict set out $value $name }
    return $out
}

# NF that the made-up vectors give
proc nf_of {vectors} {
    set f 1.0
    dict for {name g} [lit::noise::generators $vectors] {
        if {[dict get $g group] ne "source"} { set f [expr {$f + [dict get $g power] / 4e-18}] }
    }
    return [expr {10 * log10($f)}]
}

proc rounded {shares} {
    dict map {name value} $shares { format %.4f $value }
}

test noise-1.1 {groups are formed from their generators in both orders, device totals left out} -body {
    set v [vectors]
    set a [lit::noise::terms $v [nf_of $v]]
    set b [lit::noise::terms [reversed $v] [nf_of $v]]
    list [rounded [dict get $a shares]] [expr {[dict get $a shares] eq [dict get $b shares]}] \
        [format %.4f [dict get $a f]] [lsort [dict get $a devices]]
} -result {{m1 1.5625 m1c 0.2500 tank1 0.5000} 1 3.3125 {m.xdut.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xm1c.msky130_fd_pr__nfet_01v8 r.xl1.rsubp r.xl1.rwind rs}}

test noise-1.2 {generators are mapped to the model's terms and the bench's own groups} -body {
    lmap device {rs rlg rls r.xdut.xrg.x0.rend1 r.xdut.rrg m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt
            m.xdut.xm2r.msky130_fd_pr__pfet_01v8_lvt m.xdut.xmctl.msky130_fd_pr__nfet_01v8
            m.xdut.xmcap.msky130_fd_pr__nfet_01v8 r.xl2.rskin m.xmcd.msky130_fd_pr__nfet_01v8
            m.xmd.msky130_fd_pr__nfet_01v8 rbf m.xmr.msky130_fd_pr__nfet_01v8 r.xrgcopy.x0.rend2} {
        lit::noise::group $device
    }
} -result {source lg ls rg rg m2 control control control tank2 bias bias bias bias bias}

test noise-1.3 {an unknown generator fails with its name} -body {
    set v [vectors onoise.m.xdut.xm9.msky130_fd_pr__nfet_01v8 1e-9 onoise.m.xdut.xm9.msky130_fd_pr__nfet_01v8.id 1e-9]
    lit::noise::terms $v 5.0
} -returnCodes error -result {noise generator 'onoise.m.xdut.xm9.msky130_fd_pr__nfet_01v8.id': device 'm.xdut.xm9.msky130_fd_pr__nfet_01v8' is in 0 groups, expected one}

test noise-1.4 {a generator without its device total is placed by its own name} -body {
    lit::noise::terms [dict remove [vectors] onoise_rs] 5.0
} -returnCodes error -result {noise generator 'onoise_rs_thermal': device 'rs_thermal' is in 0 groups, expected one}

test noise-1.5 {a garbled vector name fails} -body {
    lit::noise::terms [vectors onoise__rs 1e-9] 5.0
} -returnCodes error -result {garbled noise vector name 'onoise__rs'}

test noise-1.6 {a garbled device path fails} -body {
    lit::noise::terms [vectors onoise_r..xl1.rskin 1e-9] 5.0
} -returnCodes error -result {noise generator 'onoise_r..xl1.rskin': garbled noise device name 'r..xl1.rskin'}

test noise-1.7 {a device inside two groups fails} -setup {
    set saved $lit::noise::groups
    lappend lit::noise::groups xdut m1
} -body {
    lit::noise::group m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt
} -cleanup {
    set lit::noise::groups $saved
} -returnCodes error -result {device 'm.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt' is in 2 groups, expected one}

test noise-1.8 {a missing source contribution fails} -body {
    lit::noise::terms [dict remove [vectors] onoise_rs onoise_rs_thermal onoise_rs_1overf] 5.0
} -returnCodes error -result {no noise contribution from the source resistor rs}

test noise-1.9 {NF from the analysis within 0.01 dB of the sum passes, either side} -body {
    set v [vectors]
    set nf [nf_of $v]
    list [format %.4f [dict get [lit::noise::terms $v [expr {$nf + 0.0099}]] nf_sum_db]] \
         [format %.4f [dict get [lit::noise::terms $v [expr {$nf - 0.0099}]] nf_sum_db]]
} -result {5.2016 5.2016}

test noise-1.10 {NF from the analysis just past 0.01 dB from the sum fails} -body {
    lit::noise::terms [vectors] [expr {[nf_of [vectors]] + 0.0101}]
} -returnCodes error -result {NF from the generators 5.2016 dB and from the analysis 5.2117 dB differ by more than 0.01 dB}

# raw file
set raw "Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tinoise_spectrum\tvoltage-density\n\t2\tonoise_rs\tvoltage-density\nValues:\n 0\t2.44e9\n\t1.5e-09\n\t6.8e-09\n"

test noise-2.1 {a one-point ASCII raw file parses} -body {
    lit::noise::raw [write_file [file join [scratch] noise.raw] $raw]
} -result {frequency 2.44e9 inoise_spectrum 1.5e-09 onoise_rs 6.8e-09}

test noise-2.2 {a missing raw file fails} -body {
    lit::noise::raw /nonexistent/noise.raw
} -returnCodes error -result {noise raw file /nonexistent/noise.raw cannot be read}

test noise-2.3 {a garbled value fails} -body {
    lit::noise::raw [write_file [file join [scratch] noise.raw] [string map {6.8e-09 6.8x} $raw]]
} -returnCodes error -match glob -result {noise raw file */noise.raw: value '6.8x' of onoise_rs is not a number}

test noise-2.4 {a raw file cut short fails} -body {
    lit::noise::raw [write_file [file join [scratch] noise.raw] [string map {"\t6.8e-09\n" ""} $raw]]
} -returnCodes error -match glob -result {noise raw file */noise.raw: expected 3 values for point 0}

# predictions
set predictions {
    tt {f0 2.44e9 noise {lg 0.05 ls 0.04 rg 0.005 m1 1.1 m1c 0.05 tank1 0.3 m2 0.08 tank2 0.25}}
    ss {f0 2.36e9}
}

test noise-3.1 {a corner without a noise prediction gives none} -body {
    list [dict get [lit::noise::predicted $predictions tt] m1c] [lit::noise::predicted $predictions ss]
} -result {0.05 {}}

test noise-3.2 {a prediction without a term fails} -body {
    set p $predictions
    lit::noise::predicted [dict set p tt noise {lg 0.05}] tt
} -returnCodes error -result {corner tt: predicted noise has no term ls}

test noise-3.3 {a garbled prediction fails} -body {
    set p $predictions
    lit::noise::predicted [dict set p tt noise m1 x] tt
} -returnCodes error -result {corner tt: predicted noise term m1 'x' is not a number}

test noise-3.4 {a corner missing from the predictions fails} -body {
    lit::noise::predicted $predictions ff
} -returnCodes error -result {the sizing has no predictions for corner ff}

# gate resistor
set schematic ".subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss\nXM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=104 L=0.15 nf=26\nXRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5\n.ends lna_amp"

test noise-4.1 {the kit resistor becomes a linear one of the given value} -body {
    list [lindex [split [lit::noise::linear_rg $schematic 25591.7] \n] 2] [lit::noise::rg_device $schematic]
} -result {{RRG vg1 g1 25591.7} {sky130_fd_pr__res_xhigh_po_0p35 L=3.5}}

test noise-4.2 {a schematic without its gate resistor fails} -body {
    lit::noise::linear_rg [regsub -all -line {^XRG .*$} $schematic {}] 1000
} -returnCodes error -result {the netlist has no XRG line and 0 xhigh_po instances, expected one}

test noise-4.2b {in an extraction without XRG the one xhigh_po instance is the gate resistor, and two fail} -body {
    set extracted [string map {XRG X147} $schematic]
    set one [lsearch -inline -regexp [split [lit::noise::linear_rg $extracted 1000] \n] {^RRG }]
    set two "$extracted\nX148 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=1"
    list $one [lit::noise::rg_device $extracted] [catch {lit::noise::linear_rg $two 1000} m] $m
} -result {{RRG vg1 g1 1000} {sky130_fd_pr__res_xhigh_po_0p35 L=3.5} 1 {the netlist has no XRG line and 2 xhigh_po instances, expected one}}

test noise-4.3 {a schematic with two XRG lines fails} -body {
    lit::noise::rg_device "$schematic\nXRG a b vss sky130_fd_pr__res_xhigh_po_0p35 L=1"
} -returnCodes error -result {the schematic has no single XRG line}

test noise-4.4 {a missing noise prediction leaves the predicted column empty} -body {
    set result {rg_ohm 1000 kit {nf_db 4.5} linear {shares {lg 0.05 m1 1.0} f 2.05 nf_sum_db 3.1 nf_db 3.1}}
    lrange [split [lit::noise::table tt $result {}] \n] 2 3
} -result {{| lg | 0.0500 | - |} {| ls | none | - |}}

test noise-4.5 {the predicted column sums the terms into F and NF by hand} -body {
    # terms of 0.25 and 0.75 give F = 2 and NF = 3.010 dB
    set result {rg_ohm 1000 kit {nf_db 3.2} linear {shares {lg 0.25 m1 0.75} f 2.0 nf_sum_db 3.0103 nf_db 3.0103}}
    set predicted {lg 0.25 ls 0.0 rg 0.0 m1 0.75 m1c 0.0 tank1 0.0 m2 0.0 tank2 0.0 routes 0.0}
    lrange [split [lit::noise::table tt $result $predicted] \n] end-3 end-2
} -result {{| F, 1 + the terms | 2.0000 | 2.0000 |} {| NF from the terms, dB | 3.010 | 3.010 |}}

# simulation at tt on the committed sizing
test noise-5.1 {the generators' sum matches the analysis at tt} -setup {
    set saved $lit::spec::current
    lit::spec load [file join $::root specs ism24.tcl]
} -body {
    set r [lit::noise::simulate -sizing [file join $::root tests cases lna_sizes.tcl] \
        -schematic [file join $::root schematic lna_amp.spice] -out [scratch] -corners tt]
    set tt [dict get $r tt]
    list [expr {abs([dict get $tt kit nf_sum_db] - [dict get $tt kit nf_db]) <= 0.01}] \
         [expr {abs([dict get $tt linear nf_sum_db] - [dict get $tt linear nf_db]) <= 0.01}] \
         [expr {[dict get $tt rg_ohm] > 0}] [lsort [dict keys [dict get $tt linear shares]]]
} -cleanup {
    set lit::spec::current $saved
} -result {1 1 1 {bias control lg ls m1 m1c m2 rg tank1 tank2}}

# extraction groups: a schematic of two transistors and the gate resistor, and an extraction of it
# as signoff writes one (fingers numbered by Magic, nets split by the resistance extraction)
set groups_sch {.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.64 as=2.48 pd=17.32 ps=17.24
XM2r vg2 vg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends lna_amp
}
set groups_ext {.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
X0 d1__a_1 g1__a_2 rf_src__a_3 vss__a_4 sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.66 as=1.24 ps=8.62 w=4 l=0.15
X1 rf_src__a_5 g1__a_6 d1__a_7 vss__a_8 sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.32 ps=8.66 w=4 l=0.15
X2 vg2__b vg2__c vdd__d vdd__e sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=0.15
X4 vg1__label0 g1__a_9 vss__a_10 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X5 g1__a_2 rf_src__a_3 sky130_fd_pr__cap_mim_m3_1 l=9.2 w=9.2
Rw0 g1 g1__a_2 0.5
Rw1 rf_src__a_3 rf_src__a_5 0.2
.ends lna_amp
}

test noise-6.1 {an extraction's fingers go to their devices, the gate resistor to rg and each wire to its net} -body {
    set g [lit::noise::extraction_groups $groups_ext $groups_sch]
    lmap key [lsort [dict keys $g]] { list $key [dict get $g $key] }
} -result {{xdut.rw0 {wire g1}} {xdut.rw1 {wire rf_src}} {xdut.x0 m1} {xdut.x1 m1} {xdut.x2 control} {xdut.x3 dummy} {xdut.x4 rg}}

test noise-6.2 {a finger that matches no device, a wire across two nets or an extraction without wires fails} -body {
    set stray [string map {"X2 vg2__b vg2__c" "X2 vg2__b x__c"} $groups_ext]
    set across [string map {"Rw1 rf_src__a_3 rf_src__a_5" "Rw1 rf_src__a_3 d1__a_7"} $groups_ext]
    set bare [regsub -all -line {^Rw.*$} $groups_ext {}]
    lmap text [list $stray $across $bare] {
        catch {lit::noise::extraction_groups $text $groups_sch} m
        set m
    }
} -result {{the extracted transistor X2 (sky130_fd_pr__pfet_01v8_lvt, gate x, diffusions vg2 and vdd) matches no transistor of the schematic} {the wire resistor Rw1 joins the nets rf_src and d1} {the extraction holds no wire resistor}}

test noise-6.3 {the noise groups find an extracted generator by its instance and take the schematic's as before} -body {
    set g [lit::noise::extraction_groups $groups_ext $groups_sch]
    list [lit::noise::group m.xdut.x0.msky130_fd_pr__nfet_01v8 $g] [lit::noise::group r.xdut.rw1 $g] \
        [lit::noise::group r.xdut.x4.x0.rend1 $g] [lit::noise::group m.xdut.xm1.msky130_fd_pr__nfet_01v8] \
        [catch {lit::noise::group r.xdut.rw9 $g} m] $m
} -result {m1 {wire rf_src} rg m1 1 {device 'r.xdut.rw9' is in 0 groups, expected one}}

test noise-6.4 {the breakdown sets the extraction beside the schematic, each wire by its net and their sum} -body {
    set a {linear {shares {lg 0.1 m1 0.4} f 1.5 nf_db 1.761}}
    set b {linear {shares {lg 0.1 m1 0.5 {wire g1} 0.05 {wire vss} 0.02} f 1.67 nf_db 2.227}}
    lit::noise::breakdown ss $a $b
} -result {| ss | schematic | extraction | extraction - schematic |
|---|---|---|---|
| lg | 0.1000 | 0.1000 | +0.0000 |
| m1 | 0.4000 | 0.5000 | +0.1000 |
| wire g1 | 0.0000 | 0.0500 | +0.0500 |
| wire vss | 0.0000 | 0.0200 | +0.0200 |
| all wire resistance | 0 | 0.0700 | +0.0700 |
| F, 1 + the terms | 1.5000 | 1.6700 | +0.1700 |
| NF from the analysis, dB | 1.761 | 2.227 | +0.466 |}

test noise-6.5 {a raw file of thousands of generators is read and grouped within seconds} -body {
    # 4000 wire generators and their totals, as ngspice names them, in a one-point raw file
    set names {frequency onoise_spectrum onoise_rs}
    set extra {}
    for {set i 0} {$i < 4000} {incr i} { lappend names onoise_r.xdut.rw$i; dict set extra xdut.rw$i "wire x" }
    set lines [list "Title: noise" "Date: now" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: 1" "Variables:"]
    set k 0
    foreach n $names { lappend lines "\t$k\t$n\tunknown"; incr k }
    lappend lines "Values:" " 0\t1e9"
    foreach n [lrange $names 1 end] { lappend lines "\t1e-9" }
    set path [write_file [file join [scratch] noise.raw] "[join $lines \n]\n"]
    set start [clock milliseconds]
    set g [lit::noise::generators [lit::noise::raw $path] $extra]
    list [dict size $g] [expr {[clock milliseconds] - $start < 10000}]
} -result {4001 1}

cleanupTests
