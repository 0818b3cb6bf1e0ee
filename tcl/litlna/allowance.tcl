# lit::allowance: the layout's capacitance and route resistance at the nodes that the sizer models,
# taken from lna_amp's extraction with resistance

namespace eval lit::allowance {
    # the capacitance that the sizer adds: each net to every net but the ones named after it, whose
    # coupling the model carries as its own element (x to rf_out across M2, g1 to rf_in across Cb
    # and g1 to rf_src across Cex)
    variable grounds {
        c_x {x rf_out} c_rf_out {rf_out x} c_g1 {g1 {rf_in rf_src}} c_rf_in {rf_in g1}
        c_rf_src {rf_src g1} c_d1 {d1 {}}
    }
    variable couplings {c_xo {x rf_out} c_gi {g1 rf_in} c_gs {g1 rf_src}}
    # the stated amount by which a fresh extraction may differ from the committed allowance
    variable tolerance {c_rel 0.10 c_abs 5e-15 r_rel 0.10 r_abs 1.0}
    variable keys {c_x c_rf_out c_g1 c_rf_in c_rf_src c_d1 c_xo c_gi c_gs r_x r_gate r_vg2 w_m1 w_m2 a_cb a_cex}
}

# the net of an extracted node: Magic names a node of net N as N__... once it splits the net
proc lit::allowance::net {node} {
    set i [string first __ $node]
    return [expr {$i < 0 ? $node : [string range $node 0 [expr {$i - 1}]]}]
}

# a value with an optional SPICE scale suffix
proc lit::allowance::number {text where} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> v s]} {
        if {[string is double -strict $v]} {
            return [expr {$s eq {} ? double($v) : $v * [dict get $scale [string tolower $s]]}]
        }
    }
    error "$where: '$text' is not a value"
}

# resistors, capacitors and subcircuit devices of a flat extracted netlist
proc lit::allowance::parse {path} {
    if {![file readable $path]} { error "extracted netlist $path cannot be read (signoff extract signoff/lna.toml lna_amp)" }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set r {}
    set c {}
    set x {}
    set devices {}
    set n 0
    set inside 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string match -nocase ".subckt *" $line]} { set inside 1; continue }
        if {[string match -nocase ".ends*" $line]} { set inside 0; continue }
        if {[string index $line 0] eq "+"} { error "$path line $n: continuation lines are not read" }
        if {!$inside || [string index $line 0] eq "."} continue
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string toupper [string index $line 0]] {
            R { lappend r [list [lindex $fields 1] [lindex $fields 2] [number [lindex $fields 3] "$path line $n"]] }
            C { lappend c [list [lindex $fields 1] [lindex $fields 2] [number [lindex $fields 3] "$path line $n"]] }
            X {
                set model {}
                set pins {}
                foreach f [lrange $fields 1 end] {
                    if {[string match sky130_fd_pr__* $f]} { set model $f; break }
                    lappend pins $f
                }
                if {$model eq {}} { error "$path line $n: a device without a kit model" }
                lappend x [list [lindex $fields 0] $model $pins]
                dict set devices [lindex $fields 0] $fields
            }
            default { error "$path line $n: unparsed element '[lindex $fields 0]'" }
        }
    }
    if {$x eq {}} { error "$path: no devices in the extracted netlist" }
    return [dict create r $r c $c x $x devices $devices]
}

# capacitance from a net's nodes to every net but the excluded ones
proc lit::allowance::capacitance {data name {exclude {}}} {
    set sum 0.0
    foreach cap [dict get $data c] {
        lassign $cap a b v
        set na [net $a]
        set nb [net $b]
        if {$na eq $name && $nb ne $name && $nb ni $exclude} { set sum [expr {$sum + $v}] }
        if {$nb eq $name && $na ne $name && $na ni $exclude} { set sum [expr {$sum + $v}] }
    }
    return $sum
}

# capacitance between two nets
proc lit::allowance::coupling {data one two} {
    set sum 0.0
    foreach cap [dict get $data c] {
        lassign $cap a b v
        set pair [list [net $a] [net $b]]
        if {$pair eq [list $one $two] || $pair eq [list $two $one]} { set sum [expr {$sum + $v}] }
    }
    return $sum
}

# the nodes where the route ends: device terminals sorted by what the device is
proc lit::allowance::terminals {data} {
    set out [dict create gate_cap {} gate_mos {} x_mos {} x_cap {} vg2_cap {} vg2_mos {}]
    foreach dev [dict get $data x] {
        lassign $dev name model pins
        set nets [lmap p $pins {net $p}]
        switch -glob -- $model {
            *cap_mim* {
                foreach p $pins n $nets {
                    if {$n eq "g1"} { dict lappend out gate_cap $p }
                    if {$n eq "x"} { dict lappend out x_cap $p }
                    if {$n eq "vg2"} { dict lappend out vg2_cap $p }
                }
            }
            *res_* {
                foreach p [lrange $pins 0 1] n [lrange $nets 0 1] { if {$n eq "g1"} { dict lappend out gate_cap $p } }
            }
            *nfet* {
                lassign $pins d g s
                lassign $nets nd ng ns
                if {$ng eq "g1"} { dict lappend out gate_mos $g }
                foreach p [list $d $s] n [list $nd $ns] { if {$n eq "x"} { dict lappend out x_mos $p } }
            }
            *pfet* {
                lassign $pins d g s
                lassign $nets nd ng ns
                if {"x" in [list $nd $ns] && "rf_out" in [list $nd $ns]} {
                    dict lappend out vg2_mos $g
                    foreach p [list $d $s] n [list $nd $ns] { if {$n eq "x"} { dict lappend out x_mos $p } }
                }
            }
        }
    }
    # the x pin is where L1 joins the tank
    foreach r [dict get $data r] {
        foreach p [lrange $r 0 1] { if {$p eq "x"} { dict lappend out x_cap x } }
    }
    dict for {key nodes} $out {
        if {$nodes eq {}} { error "the extraction has no [string map {_ { }} $key] terminal" }
        dict set out $key [lsort -unique $nodes]
    }
    return $out
}

# resistance between two sets of nodes of one net, each set tied together, by an ngspice
# operating point of that net's resistors
proc lit::allowance::resistance {data name from to dir {ngspice ngspice}} {
    set lines [list "* resistance of net $name between two sets of nodes, written by lit::allowance" ".option rshunt=1e12"]
    set k 0
    foreach r [dict get $data r] {
        lassign $r a b v
        if {[net $a] eq $name && [net $b] eq $name} { lappend lines "r[incr k] $a $b $v" }
    }
    if {$k == 0} { return 0.0 }
    set k 0
    foreach node $from { lappend lines "va[incr k] drive $node 0" }
    foreach node $to { lappend lines "vb[incr k] $node 0 0" }
    lappend lines "vdrive drive 0 1" ".control" "op" "print -i(vdrive)" ".endc" ".end"
    file mkdir $dir
    set deck [file join $dir r_$name.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    if {[catch {exec env -C $dir $ngspice -b [file tail $deck] 2>@1} text]} {
        error "ngspice failed on the resistance of net $name: [lindex [split $text \n] 0]; see $deck"
    }
    if {![regexp -line {^-i\(vdrive\)\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current] || $current <= 0} {
        error "the resistance run of net $name printed no current; see $deck"
    }
    return [expr {1.0 / $current}]
}

# total width in um of the devices of a kind whose gate is on a net
proc lit::allowance::width {data kind gate} {
    set sum 0.0
    foreach dev [dict get $data x] {
        lassign $dev name model pins
        if {![string match *${kind}* $model] || [net [lindex $pins 1]] ne $gate} continue
        # M2 alone among the devices on vg2: its channel runs from x to rf_out
        set ends [list [net [lindex $pins 0]] [net [lindex $pins 2]]]
        if {$kind eq "pfet" && ("x" ni $ends || "rf_out" ni $ends)} continue
        if {![regexp {\mw=([0-9.eE+-]+)} [join [dict get $data devices $name]] -> w]} { error "device $name has no w" }
        set sum [expr {$sum + $w}]
    }
    if {$sum <= 0} { error "the extraction has no $kind with its gate on $gate" }
    return $sum
}

# total area in um2 of the MIM capacitors between two nets
proc lit::allowance::area {data one two} {
    set sum 0.0
    foreach dev [dict get $data x] {
        lassign $dev name model pins
        if {![string match *cap_mim* $model]} continue
        set nets [lmap p [lrange $pins 0 1] {net $p}]
        if {$nets ne [list $one $two] && $nets ne [list $two $one]} continue
        set text [join [dict get $data devices $name]]
        if {![regexp {\mw=([0-9.eE+-]+)} $text -> w] || ![regexp {\ml=([0-9.eE+-]+)} $text -> l] ||
                ![string is double -strict $w] || ![string is double -strict $l]} {
            error "capacitor $name has no w and l"
        }
        set sum [expr {$sum + $w * $l}]
    }
    if {$sum <= 0} { error "the extraction has no MIM capacitor between $one and $two" }
    return $sum
}

# every allowance from an extracted netlist
proc lit::allowance::measure {path dir {ngspice ngspice}} {
    variable grounds
    variable couplings
    set data [parse $path]
    set t [terminals $data]
    set out [dict create]
    dict for {key spec} $grounds { dict set out $key [capacitance $data {*}$spec] }
    dict for {key pair} $couplings { dict set out $key [coupling $data {*}$pair] }
    dict set out r_x [resistance $data x [dict get $t x_mos] [dict get $t x_cap] $dir $ngspice]
    dict set out r_gate [resistance $data g1 [dict get $t gate_cap] [dict get $t gate_mos] $dir $ngspice]
    dict set out r_vg2 [resistance $data vg2 [dict get $t vg2_cap] [dict get $t vg2_mos] $dir $ngspice]
    # the widths that the couplings inside M1 and M2 scale with
    dict set out w_m1 [width $data nfet g1]
    dict set out w_m2 [width $data pfet vg2]
    # the areas that the couplings across Cb and Cex scale with: Magic puts about 0.09 fF per um2
    # of a MIM between its plates' nets on top of the device itself
    dict set out a_cb [area $data g1 rf_in]
    dict set out a_cex [area $data g1 rf_src]
    return $out
}

# the allowance file, with the generator and the source named
proc lit::allowance::write {path allowance source} {
    variable keys
    set lines [list "# layout allowance of lna_amp, written by flow/allowance.tcl from $source; do not edit" \
        "# capacitance in F of each node to AC ground (c_x, c_rf_out, c_g1, c_rf_in, c_rf_src, c_d1), across M2" \
        "# (c_xo), Cb (c_gi) and Cex (c_gs), the resistance in ohm of the x, gate and vg2 routes, and the" \
        "# widths in um of M1 and M2 and the areas in um2 of Cb and Cex as drawn, from which the sizer" \
        "# moves the figures to its own sizes (lit::allowance::move)" "set allowance \{"]
    foreach key $keys { lappend lines [format "    %-9s %.6g" $key [dict get $allowance $key]] }
    lappend lines "\}"
    lit::write_files [list $path "[join $lines \n]\n"]
    return $path
}

proc lit::allowance::read {path} {
    variable keys
    if {![file readable $path]} { error "layout allowance $path cannot be read" }
    set a [dict get [lit::file_vars $path "layout allowance $path" {allowance}] allowance]
    if {[catch {dict size $a}]} { error "layout allowance $path: 'allowance' is not a dictionary" }
    foreach key $keys {
        if {![dict exists $a $key]} { error "layout allowance $path: $key is missing" }
        set v [dict get $a $key]
        if {![string is double -strict $v] || $v < 0} { error "layout allowance $path: $key '$v' is not a number of zero or more" }
    }
    return $a
}

# the couplings inside M1 and M2, which scale with their widths, and across Cb, which scales with
# its area
variable lit::allowance::per_width {c_xo w_m2 c_d1 w_m1 c_gi a_cb}

# The parts of a node's wiring that grow with the devices, which the sizer changes from pass to
# pass, as least-squares fits over six drawings of the layout generator (M1 of 88 to 336 um, M2 of
# 160 and 240 um, Cex of 26 to 103 um2; doc/lna_amp.md, Layout allowance): capacitance in F per um
# or um2, and route resistance in ohm um as r = r0 + b / w. Every drawing lay within 2.5 fF or 0.2
# ohm of its fit. The couplings of per_width above are in proportion to their device instead.
variable lit::allowance::slopes {
    c_x {w_m1 0.3603e-15 w_m2 0.0778e-15}
    c_rf_out {w_m2 0.0641e-15}
    c_g1 {w_m1 0.1060e-15}
    c_rf_src {w_m1 0.2855e-15}
    c_gs {w_m1 0.0378e-15 a_cex 0.0752e-15}
}
variable lit::allowance::inverse {r_gate {w_m1 1952.6} r_x {w_m1 77.9} r_vg2 {w_m2 858.4}}

# the measures that a figure moves with: M1's and M2's widths and Cb's and Cex's areas
proc lit::allowance::measures {key} {
    variable per_width
    variable slopes
    variable inverse
    set out {}
    if {[dict exists $per_width $key]} { lappend out [dict get $per_width $key] }
    foreach table [list $slopes $inverse] {
        if {[dict exists $table $key]} { lappend out {*}[dict keys [dict get $table $key]] }
    }
    return [lsort -unique $out]
}

# a figure of an allowance moved from the measures at which it was extracted to others (a dict of
# w_m1, w_m2, a_cb and a_cex; only those that the figure moves with are needed)
proc lit::allowance::move {allowance key measures} {
    variable per_width
    variable slopes
    variable inverse
    set v [dict get $allowance $key]
    foreach m [lit::allowance::measures $key] {
        if {![dict exists $measures $m]} { error "the layout allowance $key needs $m" }
        set now [dict get $measures $m]
        set was [dict get $allowance $m]
        if {$now <= 0 || $was <= 0} { error "$m must be positive to move the allowance $key" }
    }
    if {[dict exists $per_width $key]} {
        set m [dict get $per_width $key]
        set v [expr {$v * [dict get $measures $m] / [dict get $allowance $m]}]
    }
    if {[dict exists $slopes $key]} {
        dict for {m s} [dict get $slopes $key] {
            set v [expr {$v + $s * ([dict get $measures $m] - [dict get $allowance $m])}]
        }
    }
    if {[dict exists $inverse $key]} {
        dict for {m b} [dict get $inverse $key] {
            set v [expr {$v + $b * (1.0 / [dict get $measures $m] - 1.0 / [dict get $allowance $m])}]
        }
    }
    return $v
}

# figures of a fresh allowance past the stated amount from the committed one; the couplings
# are compared once moved to the committed widths and areas (lit::allowance::move), and the widths
# and areas themselves not at all
proc lit::allowance::compare {committed fresh} {
    variable keys
    variable tolerance
    variable per_width
    set out {}
    foreach key $keys {
        set kind [string index $key 0]
        if {$kind in {w a}} continue
        set a [dict get $committed $key]
        set b [move $fresh $key $committed]
        set bound [expr {max([dict get $tolerance ${kind}_rel] * abs($a), [dict get $tolerance ${kind}_abs])}]
        if {abs($b - $a) > $bound} { lappend out [list $key $a $b] }
    }
    return $out
}
