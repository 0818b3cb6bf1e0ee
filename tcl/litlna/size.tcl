# lit::size: the folded-cascode LNA sized from the specification and the gm/ID tables.
# The small-signal model below is the one that sizes the block and predicts every corner.
# It is a model: simulation checks it, and none of its figures is a pass mark.

namespace eval lit::size {
    variable choices {
        finger_w 4
        l_in 0.15
        l_cg 0.35
        cg_device pfet_01v8_lvt
        in_device nfet_01v8
        vds_in 0.3
        vds_cg 0.9
        vds_cas 0.6
        vds_junction 1.2
        gmid_cg 6
        k 10
        mcap_m 8
        ref_w 4
        ref_l 0.5
        ctl_l 0.15
        mismatch 0.05
        mim_share 0.3
        cb_ratio 3
        rg 20e3
        cg2 1.8e-12
        cd 0.5e-12
        span_margin_db 2
        span_step 0.005
        p1db_margin_db 1.5
        s11_margin_db 2
        mismatch_s11_db 0.9
        mismatch_nf_db 0.3
        headroom 0.05
        ctl_vds 0.15
        gmid_in {5 6 7 8 9 10 11 12 13 14 15 16}
        gain_i {1.5 2 2.5 3 3.25 3.5 3.75 4 4.5 5 6}
        split {0.5 0.6 0.7 0.8 0.9 1.0}
        spiral_layers {met5 {met4 met5}}
    }
    # spiral designs of this sizing run, by layer sets and inductance
    variable spirals {}
    # current against VGS of the tables, by table, L and VDS
    variable iv {}
    # the layout allowance of this sizing run (lit::allowance), empty for none
    variable allowance {}
    # relative rounding allowed when the predicted supply current is held to its limit,
    # because the budget puts the worst corner exactly on the limit
    variable budget_tolerance 1e-9
    variable k_boltzmann 1.380649e-23
    variable pi 3.141592653589793
    variable rs 50.0
}

# complex numbers as {re im}
proc lit::size::c {re {im 0.0}} { return [list [expr {double($re)}] [expr {double($im)}]] }
proc lit::size::cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
proc lit::size::csub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar - $br}] [expr {$ai - $bi}] }
proc lit::size::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc lit::size::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by zero in the small-signal model" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc lit::size::cinv {a} { cdiv [c 1] $a }
proc lit::size::cpar {a b} { cdiv [cmul $a $b] [cadd $a $b] }
proc lit::size::cabs2 {a} { lassign $a r i; expr {$r * $r + $i * $i} }
proc lit::size::cabs {a} { expr {sqrt([cabs2 $a])} }
proc lit::size::jw {w x} { c 0 [expr {$w * $x}] }
proc lit::size::cap {w cval} { cinv [jw $w $cval] }

# reference current against tt at a corner: from the bias cell's characterisation table when the
# specification names one, or else T / R(T) with the placeholder's resistor corner factor
proc lit::size::spread {corner} {
    if {[table_path] ne {}} {
        set table [lit::bias::table [table_path]]
        if {![dict exists $table spread $corner]} {
            error "the bias table [table_path] has no corner '$corner' (make bias-table)"
        }
        return [dict get $table spread $corner]
    }
    set settings [lit::spec get corners $corner]
    return [spread_at [dict get $settings res] [dict get $settings temp]]
}

# the characterisation table that the specification names, or nothing
proc lit::size::table_path {} {
    if {[catch {lit::spec get reference table} path]} { return {} }
    return $path
}

# the bias cell's own current at tt beside its output into the copy of M1
proc lit::size::core {} {
    if {[table_path] ne {}} {
        return [dict get [lit::bias::table [table_path]] core]
    }
    return [lit::spec get placeholder reference core]
}

# the same at a resistor corner (typical, high or low) and a temperature in C
proc lit::size::spread_at {res t} {
    set ref [lit::spec get placeholder reference]
    switch $res {
        high { set factor [dict get $ref high] }
        low { set factor [dict get $ref low] }
        typical { set factor 1.0 }
        default { error "the resistor corner '$res' is not typical, high or low" }
    }
    set tc [dict get $ref tc]
    return [expr {(($t + 273.15) / 300.15) / ($factor * (1 + $tc * ($t - 27)))}]
}

# the corner of a dict corner -> value where the value is least or greatest; ties keep the first
proc lit::size::pick {values sense} {
    if {$sense ni {min max}} { error "pick: sense must be min or max" }
    set best {}
    dict for {corner v} $values {
        if {$best eq {} || ($sense eq "max" ? $v > $bestv : $v < $bestv)} {
            set best $corner
            set bestv $v
        }
    }
    if {$best eq {}} { error "pick: no corners" }
    return [list $best $bestv]
}

# MIM capacitance per the kit's corner files: C = ca (w + dw) (l + dw)
proc lit::size::mim_model {cap} {
    set file [dict get {typical nom high high low low} $cap]
    set path [file join [lit::kit::library] continuous parameters_cap_$file.spice]
    if {![file readable $path]} { error "model file $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set out {}
    foreach {name key} {sw_cap_mim_ca ca sw_cap_mim_dw dw} {
        if {![regexp "$name = \\{(\[-0-9.e+\]+)\\+corner_factor\\*(\[-0-9.e+\]+)\\}" $text -> base delta]} {
            error "$path: no value for $name"
        }
        dict set out $key [expr {$base + $delta}]
    }
    dict set out dw [expr {[dict get $out dw] * 1e6}]
    return $out
}

proc lit::size::mim_c {model w l} {
    set dw [dict get $model dw]
    return [expr {[dict get $model ca] * ($w + $dw) * ($l + $dw)}]
}

# square MIM units for a capacitance, stacked when one unit would pass 30 um
proc lit::size::mim_units {model cval} {
    if {$cval <= 0} { error "capacitor of [format %.3g $cval] F cannot be drawn" }
    set dw [dict get $model dw]
    set ca [dict get $model ca]
    set n 1
    while {1} {
        set w [expr {sqrt($cval / $n / $ca) - $dw}]
        if {$w <= 30} break
        incr n
    }
    set w [expr {round($w * 100) / 100.0}]
    if {$w < 2} { error "capacitor of [format %.3g $cval] F is under the 2 um minimum MIM" }
    return [list $w $n]
}

# one device at a current: gm/ID from the table's current density, then its small-signal values.
# Under the table's falling branch the device is in weak inversion, and gm follows the current
# at the branch's greatest gm/ID.
proc lit::size::device {table l vds current width {weak 0}} {
    set scale [expr {$width / double([lit::gmid::reference_width])}]
    set density [expr {$current / $width}]
    set pairs [lit::gmid::curve $table $l $vds]
    if {[llength $pairs] < 2} { error "$table has no gm/ID curve at L = $l, VDS = $vds" }
    set low [lit::gmid::value [lindex $pairs 0 1] id_w]
    if {$weak && $density < $low} {
        set row [lindex $pairs 0 1]
        set gmid [lindex $pairs 0 0]
        set ratio [expr {$density / $low}]
        set sid [lit::gmid::value $row sid]
        return [dict create gmid $gmid gm [expr {$gmid * $current}] \
            gds [expr {$gmid * $current / [lit::gmid::value $row gm_gds]}] \
            cgg [expr {[lit::gmid::value $row cgg] * $scale}] cdd [expr {[lit::gmid::value $row cdd] * $scale}] \
            cgd [expr {[lit::gmid::value $row cgd] * $scale}] \
            vgs [lit::gmid::value $row vgs] sid2 [expr {$sid * $sid * $scale * $ratio}]]
    }
    set gmid [lit::gmid::invert -table $table -l $l -vds $vds -quantity id_w -value $density]
    set out [dict create gmid $gmid gm [expr {$gmid * $current}]]
    foreach q {cgg cdd cgd vgs} {
        set v [lit::gmid lookup -table $table -l $l -vds $vds -gmid $gmid -quantity $q]
        dict set out $q [expr {$q eq "vgs" ? $v : $v * $scale}]
    }
    set sid [lit::gmid lookup -table $table -l $l -vds $vds -gmid $gmid -quantity sid]
    dict set out sid2 [expr {$sid * $sid * $scale}]
    dict set out gds [expr {[dict get $out gm] / [lit::gmid lookup -table $table -l $l -vds $vds -gmid $gmid -quantity gm_gds]}]
    return $out
}

proc lit::size::table {device corner} {
    variable tables
    return [file join $tables ${device}_$corner.tsv]
}


# linear equations with complex coefficients, by elimination with partial pivoting; rows are
# lists of {re im}
proc lit::size::csolve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs2 [lindex $a $i $k]] > [cabs2 [lindex $a $best $k]]} { set best $i }
        }
        if {$best != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $best]; lset a $best $row
            set v [lindex $b $k]; lset b $k [lindex $b $best]; lset b $best $v
        }
        set pivot [lindex $a $k $k]
        if {[cabs2 $pivot] == 0} { error "the small-signal model is singular" }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $a $i $k] $pivot]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [csub [lindex $a $i $j] [cmul $factor [lindex $a $k $j]]]
            }
            lset b $i [csub [lindex $b $i] [cmul $factor [lindex $b $k]]]
        }
    }
    set x [lrepeat $n [c 0]]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $a $i $j] [lindex $x $j]]]
        }
        lset x $i [cdiv $sum [lindex $a $i $i]]
    }
    return $x
}

# small-signal response at one frequency; returns gain (vs EMF / 2), S11, the noise factor and
# each noise term as its share of F - 1. The input is solved at nodes rf_in, g1 and rf_src, node
# d1 splits M1's drain current between M1c and its capacitance, and the output is solved at x
# and rf_out.
proc lit::size::response {d f {what all}} {
    variable rs
    variable k_boltzmann
    variable pi
    set w [expr {2 * $pi * $f}]
    set zero [c 0]
    set gm [c [dict get $d gm1]]
    set get {{d key default} { expr {[dict exists $d $key] ? [dict get $d $key] : $default} }}

    # input network: rf_in, g1, M1's gate behind the gate route, rf_src and M1's drain d1. Cex joins
    # g1 to rf_src, M1's Cgs its gate to rf_src and its Cgd (overlap in) its gate to d1. d1 holds
    # M1c's gm to x, which is AC ground to the input, and the capacitance there (M1's drain
    # junction, M1c's gate and source junction). Without a gate route the two gate nodes are one.
    set zlg [cadd [c [dict get $d r_lg]] [jw $w [dict get $d lg]]]
    set ysrc [cinv [cadd [c $rs] $zlg]]
    set zls [cadd [c [dict get $d r_ls]] [jw $w [dict get $d ls]]]
    set rgate [apply $get $d r_gate 0.0]
    set cex [apply $get $d cex 0.0]
    set cgd [apply $get $d cgd1 0.0]
    set cgs [expr {[apply $get $d cgs1 [dict get $d ct]] - $cgd}]
    set nodes [expr {$rgate > 0 ? 5 : 4}]
    set gi [expr {$nodes - 3}]
    set s [expr {$nodes - 2}]
    set dn [expr {$nodes - 1}]
    set core [lrepeat $nodes [lrepeat $nodes $zero]]
    set stamp {{m a b y} {
        if {$a >= 0} { lset m $a $a [lit::size::cadd [lindex $m $a $a] $y] }
        if {$b >= 0} { lset m $b $b [lit::size::cadd [lindex $m $b $b] $y] }
        if {$a >= 0 && $b >= 0} {
            lset m $a $b [lit::size::csub [lindex $m $a $b] $y]
            lset m $b $a [lit::size::csub [lindex $m $b $a] $y]
        }
        return $m
    }}
    set ycas [c [dict get $d gm1c]]
    set yd1 [jw $w [dict get $d cd1]]
    set core [apply $stamp $core 0 -1 [jw $w [dict get $d cp_in]]]
    set core [apply $stamp $core 0 1 [jw $w [dict get $d cb]]]
    set core [apply $stamp $core 1 -1 [cadd [jw $w [dict get $d cgx]] [c [expr {1.0 / [dict get $d rg]}]]]]
    set core [apply $stamp $core 1 $s [jw $w $cex]]
    if {$rgate > 0} { set core [apply $stamp $core 1 $gi [c [expr {1.0 / $rgate}]]] }
    set core [apply $stamp $core $gi $s [jw $w $cgs]]
    set core [apply $stamp $core $gi $dn [jw $w $cgd]]
    set core [apply $stamp $core $s -1 [cadd [cinv $zls] [jw $w [dict get $d cp_src]]]]
    set core [apply $stamp $core $dn -1 [cadd $ycas $yd1]]
    # M1's drain current gm (vg - vs) leaves d1 and enters rf_src
    foreach {row sign} [list $s -1 $dn 1] {
        set g [expr {$sign > 0 ? $gm : [csub $zero $gm]}]
        lset core $row $gi [cadd [lindex $core $row $gi] $g]
        lset core $row $s [csub [lindex $core $row $s] $g]
    }
    set unit [lreplace [lrepeat $nodes $zero] 0 0 [c 1]]
    set zcore [lindex [csolve $core $unit] 0]
    set zin [cadd $zlg $zcore]
    set s11 [cdiv [csub $zin [c $rs]] [cadd $zin [c $rs]]]
    if {$what eq "zin"} { return [dict create zin $zin s11_db [expr {20 * log10([cabs $s11])}]] }

    set a [apply $stamp $core 0 -1 $ysrc]
    # the current that M1c draws from x for a current injected at one node, or between two, with
    # M1c's own noise current (inner) from x into d1 added
    set drain {{a n dn ycas inject inner} {
        set j [lrepeat $n [lit::size::c 0]]
        foreach {node value} $inject { lset j $node [lit::size::cadd [lindex $j $node] $value] }
        set v [lit::size::csolve $a $j]
        lit::size::csub $inner [lit::size::cmul $ycas [lindex $v $dn]]
    }}
    set id_src [apply $drain $a $nodes $dn $ycas [list 0 $ysrc] $zero]
    set id_g [apply $drain $a $nodes $dn $ycas [list 1 [c 1]] $zero]
    set id_s [apply $drain $a $nodes $dn $ycas [list $s [c 1]] $zero]
    # M1's own noise flows from d1 to rf_src inside the device
    set id_m1 [apply $drain $a $nodes $dn $ycas [list $s [c 1] $dn [c -1]] $zero]
    set id_m1c [apply $drain $a $nodes $dn $ycas [list $dn [c 1]] [c 1]]
    set id_rgate [apply $drain $a $nodes $dn $ycas [list 1 [c 1] $gi [c -1]] $zero]
    set vin [csolve $a [lreplace [lrepeat $nodes $zero] 0 0 $ysrc]]
    # M1's own drain current per unit source EMF
    set im1 [cmul $gm [csub [lindex $vin $gi] [lindex $vin $s]]]

    # output network: x at the devices, x at the tank behind the x route, rf_out and vg2. M2 carries
    # gm2 (vx - vg2) + gds2 (vx - vo) from x to rf_out, its gate capacitance divides against Cg2
    # (behind the vg2 route) and the replica's gm, and the layout couples x to rf_out.
    set rx [apply $get $d r_x 0.0]
    set m [expr {$rx > 0 ? 4 : 3}]
    set xt [expr {$m - 3}]
    set o [expr {$m - 2}]
    set v [expr {$m - 1}]
    set out [lrepeat $m [lrepeat $m $zero]]
    set out [apply $stamp $out $xt -1 [cadd [cinv [spiral_z $d 1 $w]] [jw $w [dict get $d cx]]]]
    set out [apply $stamp $out 0 -1 [jw $w [apply $get $d cxd 0.0]]]
    if {$rx > 0} { set out [apply $stamp $out 0 $xt [c [expr {1.0 / $rx}]]] }
    set out [apply $stamp $out $o -1 [cadd [cinv [spiral_z $d 2 $w]] [jw $w [dict get $d co]]]]
    set out [apply $stamp $out 0 $o [cadd [c [dict get $d gds2]] [jw $w [apply $get $d cf 0.0]]]]
    set out [apply $stamp $out 0 $v [jw $w [dict get $d cgg2]]]
    set zg2 [cadd [c [apply $get $d r_vg2 0.0]] [cinv [jw $w [dict get $d cg2]]]]
    set out [apply $stamp $out $v -1 [cadd [cinv $zg2] [c [dict get $d grep]]]]
    set gm2 [c [dict get $d gm2]]
    foreach {row sign} [list 0 1 $o -1] {
        set g [expr {$sign > 0 ? $gm2 : [csub $zero $gm2]}]
        lset out $row 0 [cadd [lindex $out $row 0] $g]
        lset out $row $v [csub [lindex $out $row $v] $g]
    }
    set inject {{out m pairs} {
        set j [lrepeat $m [lit::size::c 0]]
        foreach {node value} $pairs { lset j $node [lit::size::cadd [lindex $j $node] [lit::size::c $value]] }
        lit::size::csolve $out $j
    }}
    # rf_out per unit current drawn from x, injected at the tank, at rf_out, through M2 and the x route
    set vs [apply $inject $out $m {0 -1}]
    set hx [lindex $vs $o]
    set vx [csub [lindex $vs 0] [lindex $vs $v]]
    set htank [lindex [apply $inject $out $m [list $xt 1]] $o]
    set ho [lindex [apply $inject $out $m [list $o 1]] $o]
    set hm2 [lindex [apply $inject $out $m [list 0 -1 $o 1]] $o]
    set hrx [expr {$rx > 0 ? [lindex [apply $inject $out $m [list 0 1 $xt -1]] $o] : $zero}]

    set t [expr {[dict get $d temp] + 273.15}]
    set kt4 [expr {4 * $k_boltzmann * $t}]
    set kt0 [expr {4 * $k_boltzmann * 290.0}]
    set h [cmul $id_src $hx]
    set src [expr {$kt0 * $rs * [cabs2 $h]}]
    set noise [dict create]
    dict set noise lg [expr {$kt4 * [dict get $d r_lg] * [cabs2 $h]}]
    dict set noise ls [expr {$kt4 * [dict get $d r_ls] / [cabs2 $zls] * [cabs2 [cmul $id_s $hx]]}]
    dict set noise rg [expr {$kt4 / [dict get $d rg] * [cabs2 [cmul $id_g $hx]]}]
    dict set noise m1 [expr {[dict get $d sid1] * [cabs2 [cmul $id_m1 $hx]]}]
    dict set noise m1c [expr {[dict get $d sid1c] * [cabs2 [cmul $id_m1c $hx]]}]
    dict set noise tank1 [expr {$kt4 * [lindex [cinv [spiral_z $d 1 $w]] 0] * [cabs2 $htank]}]
    dict set noise m2 [expr {[dict get $d sid2] * [cabs2 $hm2]}]
    dict set noise tank2 [expr {$kt4 * [lindex [cinv [spiral_z $d 2 $w]] 0] * [cabs2 $ho]}]
    set route 0.0
    if {$rgate > 0} { set route [expr {$route + $kt4 / $rgate * [cabs2 [cmul $id_rgate $hx]]}] }
    if {$rx > 0} { set route [expr {$route + $kt4 / $rx * [cabs2 $hrx]}] }
    dict set noise routes $route
    set total $src
    dict for {name value} $noise { set total [expr {$total + $value}] }

    # M1's gate against its drain d1 (the swing that takes M1 out of saturation), as a share of rf_out's
    set gd_out [cdiv [csub [lindex $vin $gi] [lindex $vin $dn]] $h]
    # out_x and x_x: rf_out and x at the devices per unit current that M1 draws from x
    return [dict create gd_out $gd_out \
        gain_db [expr {20 * log10(2 * [cabs $h])}] \
        s11_db [expr {20 * log10([cabs $s11])}] \
        nf_db [expr {10 * log10($total / $src)}] \
        gm_total [cabs $im1] share [cabs [cmul $gm2 $vx]] zin $zin \
        out_x $hx x_x [lindex $vs 0] \
        noise [dict map {k value} $noise {expr {$value / $src}}]]
}

# junction capacitance of a diffusion of the given area (um^2) at a reverse bias, from the table's
# drain junction at VDS = bias, scaled by the area against the reference device's drain (its odd
# stripes, lit::gmid::deck), at the device's own gm/ID held within the curve at that voltage (the
# junction barely depends on the gate). Area and perimeter go together, since every stripe spans
# the same finger width.
proc lit::size::junction {table device l vds gmid area} {
    set pairs [lit::gmid::curve $table $l $vds]
    if {[llength $pairs] < 2} { error "$table has no gm/ID curve at L = $l, VDS = $vds" }
    set g [expr {min(max($gmid, [lindex $pairs end 0]), [lindex $pairs 0 0])}]
    set ref [dict get [lit::diffusion::terminals $device $l [lit::gmid::finger_width] \
        [list $lit::gmid::reference_nf] s] ad]
    return [expr {[lit::gmid::along $pairs $g cbd "junction at L = $l, VDS = $vds"] * $area / $ref}]
}

# the source and drain diffusion areas (um^2) of M1, M1c and M2 as drawn, as {m1 {ad .. as ..} ...}
proc lit::size::diffusions {sizes} {
    set choices [dict get $sizes choices]
    set fw [dict get $choices finger_w]
    set out {}
    foreach {name device l nf} [list M1 [dict get $choices in_device] [dict get $choices l_in] [dict get $sizes nf1] \
            M1c [dict get $choices in_device] [dict get $choices l_in] [dict get $sizes nf1] \
            M2 [dict get $choices cg_device] [dict get $choices l_cg] [dict get $sizes nf2]] {
        dict set out $name [lit::amp::terminals $name $device $l $fw $nf]
    }
    return $out
}

# device capacitance at x: M1c's drain junction at vdd over its body and M2's source junction at
# nearly no bias (the table's least VDS), since M2's n-well is on vdd. With 'gate', M2's gate
# capacitance in series with Cg2 as well, for tuning the tank; the model solves the gate node.
proc lit::size::xcap {sizes m1c m2 corner {gate 1}} {
    set choices [dict get $sizes choices]
    set tin [table [dict get $choices in_device] $corner]
    set tcg [table [dict get $choices cg_device] $corner]
    set low [lindex [lindex [lit::gmid::axes $tcg] 1] 0]
    set areas [diffusions $sizes]
    set c [expr {[junction $tin [dict get $choices in_device] [dict get $choices l_in] [dict get $choices vds_junction] [dict get $m1c gmid] [dict get $areas M1c ad]]
        + [junction $tcg [dict get $choices cg_device] [dict get $choices l_cg] $low [dict get $m2 gmid] [dict get $areas M2 as]]}]
    if {$gate} {
        set cg [dict get $m2 cgg]
        set c [expr {$c + $cg * [dict get $choices cg2] / ($cg + [dict get $choices cg2])}]
    }
    return $c
}

# device capacitance at rf_out besides the load: M2's drain, and its drain junction to the well on vdd
proc lit::size::ocap {sizes m2 corner} {
    set choices [dict get $sizes choices]
    set tcg [table [dict get $choices cg_device] $corner]
    return [expr {[lit::spec get load] + [dict get $m2 cdd]
        + [junction $tcg [dict get $choices cg_device] [dict get $choices l_cg] [dict get $choices vds_junction] [dict get $m2 gmid] [dict get [diffusions $sizes] M2 ad]]}]
}

# M1's source junction at rf_src, on vss through its body at no bias (the table's least VDS)
proc lit::size::srccap {sizes m1 corner} {
    set choices [dict get $sizes choices]
    set tin [table [dict get $choices in_device] $corner]
    set low [lindex [lindex [lit::gmid::axes $tin] 1] 0]
    return [junction $tin [dict get $choices in_device] [dict get $choices l_in] $low [dict get $m1 gmid] [dict get [diffusions $sizes] M1 as]]
}

# one figure of the layout allowance that the sizer runs with (zero without one), moved from the
# widths and areas that were extracted to the sized ones (lit::allowance::move)
proc lit::size::layout {key {sizes {}}} {
    variable allowance
    if {![dict exists $allowance $key]} { return 0.0 }
    set needs [lit::allowance::measures $key]
    if {$needs eq {}} { return [dict get $allowance $key] }
    if {$sizes eq {}} { error "the layout allowance $key needs the sized widths" }
    set measures {}
    foreach m $needs {
        switch $m {
            w_m1 { dict set measures w_m1 [dict get $sizes w1] }
            w_m2 { dict set measures w_m2 [dict get $sizes w2] }
            a_cb - a_cex {
                lassign [dict get $sizes mim [dict get {a_cb cb a_cex cex} $m]] w n
                dict set measures $m [expr {$n * $w * $w}]
            }
        }
    }
    return [lit::allowance::move $allowance $key $measures]
}

# the model of the sized block at one corner, from the drawn sizes
proc lit::size::corner_model {sizes corner} {
    variable pi
    set choices [dict get $sizes choices]
    set settings [lit::spec get corners $corner]
    set s [spread $corner]
    set mim [mim_model [dict get $settings cap]]
    set f0 [lit::spec get f0]
    set w0 [expr {2 * $pi * $f0}]

    set i1 [expr {[dict get $sizes i1] * $s}]
    set i2 [expr {[dict get $sizes i2] * $s}]
    set w1 [dict get $sizes w1]
    set w2 [dict get $sizes w2]
    set tin [table [dict get $choices in_device] $corner]
    set tcg [table [dict get $choices cg_device] $corner]
    set lin [dict get $choices l_in]
    set lcg [dict get $choices l_cg]
    set m1 [device $tin $lin [dict get $choices vds_in] $i1 $w1]
    set m1c [device $tin $lin [dict get $choices vds_cas] $i1 $w1]
    set m2 [device $tcg $lcg [dict get $choices vds_cg] $i2 $w2]

    set cap {}
    foreach name {cex cb c1 c2 cg2} {
        lassign [dict get $sizes mim $name] w n
        dict set cap $name [expr {$n * [mim_c $mim $w $w]}]
    }
    set tanks {}
    foreach n {1 2} {
        set m [lit::spiral::model [dict get $sizes spiral$n] $f0 [dict get $settings res] [dict get $settings temp]]
        dict set tanks l$n [dict get $m l]
        dict set tanks r$n [dict get $m rac]
        dict set tanks rdc$n [dict get $m rdc]
        foreach key {cs cox rsub} { dict set tanks $key$n [dict get $m $key] }
    }
    # d1 holds M1's drain junction, M1c's gate-source and its source junction at the same bias
    set areas [diffusions $sizes]
    set jd1 [expr {[junction $tin [dict get $choices in_device] $lin [dict get $choices vds_cas] [dict get $m1c gmid] [dict get $areas M1 ad]]
        + [junction $tin [dict get $choices in_device] $lin [dict get $choices vds_cas] [dict get $m1c gmid] [dict get $areas M1c as]]}]
    return [dict create {*}$tanks choices $choices temp [dict get $settings temp] vdd [dict get $settings vdd] \
        spread $s i1 $i1 i2 $i2 \
        gm1 [dict get $m1 gm] sid1 [dict get $m1 sid2] gm1c [dict get $m1c gm] sid1c [dict get $m1c sid2] \
        vgs1c [dict get $m1 vgs] \
        gm2 [dict get $m2 gm] gds2 [dict get $m2 gds] sid2 [dict get $m2 sid2] cgg2 [dict get $m2 cgg] cg2 [dict get $cap cg2] \
        grep [expr {[dict get $m2 gm] / [dict get $choices k]}] \
        gmid1 [dict get $m1 gmid] gmid1c [dict get $m1c gmid] gmid2 [dict get $m2 gmid] \
        ct [expr {[dict get $m1 cgg] + [dict get $cap cex]}] cgs1 [dict get $m1 cgg] cgd1 [dict get $m1 cgd] \
        cex [expr {[dict get $cap cex] + [layout c_gs $sizes]}] cgx [layout c_g1 $sizes] cb [expr {[dict get $cap cb] + [layout c_gi $sizes]}] \
        r_gate [layout r_gate $sizes] r_x [layout r_x $sizes] r_vg2 [layout r_vg2 $sizes] cf [layout c_xo $sizes] \
        lg [dict get $sizes lg] ls [dict get $sizes ls] \
        r_lg [expr {$w0 * [dict get $sizes lg] / [lit::spec get package lg q]}] \
        r_ls [expr {$w0 * [dict get $sizes ls] / [lit::spec get package ls q]}] \
        cp_in [expr {[lit::spec get pad rf_in] + [lit::spec get routing rf_in] + [layout c_rf_in]}] \
        cp_src [expr {[lit::spec get pad rf_src] + [lit::spec get routing rf_src] + [layout c_rf_src $sizes] + [srccap $sizes $m1 $corner]}] \
        rg [dict get $choices rg] \
        cd1 [expr {[dict get $m1c cgg] + $jd1 + [layout c_d1 $sizes]}] \
        cx [expr {[dict get $cap c1] + [layout c_x $sizes]}] cxd [xcap $sizes $m1c $m2 $corner 0] \
        co [expr {[dict get $cap c2] + [ocap $sizes $m2 $corner] + [layout c_rf_out $sizes]}]]
}

# input 1 dB compression at f0, from the nodes of the signal path. M1's signal current is drawn
# from x and passes through M2 to rf_out, so x and rf_out swing in phase:
#  - rf_out clips on its way up, when it comes within M2's VDSAT (taken as 1.2 / (gm/ID), as in
#    the headroom check) of node x, which sits at vdd less the drop of M1's and M2's currents in L1;
#  - x clips on its way down, when it comes within M1c's VDSAT (1.2 / (gm/ID)) of M1's drain, one
#    VGS of M1c under vdd (taken as M1's own VGS, as in the headroom check); x swings by its share
#    of rf_out's swing in the small-signal model, so the clip is referred to rf_out by that share;
#  - M1 leaves saturation in the same half-cycle, at the peak of its current, when its gate has
#    risen by its VDSAT margin (M1's drain, as above, less 1.2 / (gm/ID) of M1, over a source at
#    0 V) above its falling drain; the gate-to-drain swing is referred to rf_out by its share of
#    rf_out's swing in the small-signal model (gd_out), and the lower of this and x's clip is the
#    clip on that side.
# M2 cutting off on x's downswing is not a limit here: the tank at x keeps x sinusoidal and M2
# conducts the more on the other half-cycle, and the one-tone transient runs on past it (doc/sizing.md).
# Each side clips the output's sine at its own level, and the input P1dB is where the clipped sine's
# fundamental has fallen 1 dB: at c / 0.6686 for one side alone. The input stage gives a further
# limit, where M1's peak signal current reaches twice its DC current, and the lower of the two
# counts. The limiting node is given as rf_out, x, d1 or input.
proc lit::size::p1db {d r} {
    variable rs
    set vx [expr {[dict get $d vdd] - ([dict get $d i1] + [dict get $d i2]) * [dict get $d rdc1]}]
    set clip [expr {$vx - 1.2 / [dict get $d gmid2]}]
    # x's swing as a share of rf_out's
    set share [expr {[cabs [dict get $r x_x]] / [cabs [dict get $r out_x]]}]
    set x_clip [expr {$vx - ([dict get $d vdd] - [dict get $d vgs1c]) - 1.2 / [dict get $d gmid1c]}]
    set x_down [expr {$share > 0 ? $x_clip / $share : Inf}]
    set d1_clip [expr {[dict get $d vdd] - [dict get $d vgs1c] - 1.2 / [dict get $d gmid1]}]
    set gd [cabs [dict get $r gd_out]]
    set d1_down [expr {$gd > 0 ? $d1_clip / $gd : Inf}]
    set down [expr {min($x_down, $d1_down)}]
    set low [expr {$d1_down < $x_down ? "d1" : "x"}]
    set base [dict create clip_v $clip x_clip_v $x_clip d1_clip_v $d1_clip down_v $down]
    if {$clip <= 0 || $down <= 0} {
        return [dict merge $base [dict create p1db_dbm -Inf swing_dbm -Inf current_dbm -Inf \
            limit [expr {$clip <= 0 ? "rf_out" : $low}]]]
    }
    set amplitude [clipped_amplitude $clip $down]
    set swing [expr {10 + 20 * log10($amplitude) - [dict get $r gain_db]}]
    set emf [expr {2 * [dict get $d i1] / [dict get $r gm_total]}]
    set current [expr {10 * log10($emf * $emf / (8 * $rs) * 1e3)}]
    if {$current < $swing} {
        set limit input
    } else {
        # the side whose clip takes the larger share of the fundamental at P1dB
        set limit [expr {[clip_loss [expr {$clip / $amplitude}]] >= [clip_loss [expr {$down / $amplitude}]] ? "rf_out" : $low}]
    }
    return [dict merge $base [dict create p1db_dbm [expr {min($swing, $current)}] swing_dbm $swing \
        current_dbm $current limit $limit]]
}

# the share of a unit sine's fundamental that a clip at level r (0 < r) on one side removes
proc lit::size::clip_loss {r} {
    variable pi
    if {$r >= 1} { return 0.0 }
    return [expr {(($pi / 2 - asin($r)) - $r * sqrt(1 - $r * $r)) / $pi}]
}

# the amplitude of a sine clipped at up above and down below its centre whose fundamental has
# fallen 1 dB (by halving; the loss rises with the amplitude). The 1 dB loss is taken as that of a
# one-sided clip at 0.6686 of the amplitude, the constant of the model before x was added (it is
# 1 dB within 0.003 dB): the default sizing sits within 0.003 dB of the P1dB that the sizer keeps
# at ff_hot, and that rounding alone would re-size it (doc/sizing.md, P1dB)
proc lit::size::clipped_amplitude {up down} {
    set target [clip_loss 0.6686]
    set low [expr {min($up, $down)}]
    set high [expr {1e3 * $low}]
    for {set k 0} {$k < 100} {incr k} {
        set mid [expr {sqrt($low * $high)}]
        if {[clip_loss [expr {$up / $mid}]] + [clip_loss [expr {$down / $mid}]] < $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [expr {sqrt($low * $high)}]
}

# the span in which the gain peak is sought, on a 2 MHz grid through the band centre: 1.8 to 3.2 GHz
# at 2.44 GHz, and the same shares of the centre elsewhere
proc lit::size::sweep_range {} {
    set f0 [lit::spec get f0]
    return [list [expr {$f0 - 2e6 * round(640.0 / 2440 * $f0 / 2e6)}] [expr {$f0 + 2e6 * round(760.0 / 2440 * $f0 / 2e6)}]]
}

# frequency sweep: the gain peak and the band figures
proc lit::size::predict {d} {
    set f0 [lit::spec get f0]
    lassign [lit::spec get band] flo fhi
    lassign [sweep_range] lo hi
    set best -1e9
    set fpk 0
    for {set f $lo} {$f <= $hi + 1} {set f [expr {$f + 2e6}]} {
        set g [dict get [response $d $f] gain_db]
        if {$g > $best} { set best $g; set fpk $f }
    }
    set out [band $d]
    dict set out f0 $fpk
    return $out
}

# the band figures from the band edges and f0
proc lit::size::band {d} {
    set f0 [lit::spec get f0]
    lassign [lit::spec get band] flo fhi
    set mid [response $d $f0]
    set lo [response $d $flo]
    set hi [response $d $fhi]
    set s11 [expr {max([dict get $lo s11_db], [dict get $mid s11_db], [dict get $hi s11_db])}]
    set nf [expr {max([dict get $lo nf_db], [dict get $mid nf_db], [dict get $hi nf_db])}]
    set compression [p1db $d $mid]
    return [dict create f0 $f0 gain_db [dict get $mid gain_db] s11_max_db $s11 \
        s11_lo_db [dict get $lo s11_db] s11_hi_db [dict get $hi s11_db] nf_db [dict get $mid nf_db] \
        nf_max_db $nf gm_total [dict get $mid gm_total] share [dict get $mid share] \
        p1db_dbm [dict get $compression p1db_dbm] p1db_swing_dbm [dict get $compression swing_dbm] \
        p1db_current_dbm [dict get $compression current_dbm] clip_v [dict get $compression clip_v] \
        p1db_x_clip_v [dict get $compression x_clip_v] p1db_d1_clip_v [dict get $compression d1_clip_v] p1db_down_v [dict get $compression down_v] \
        p1db_limit [dict get $compression limit] \
        noise [dict get $mid noise]]
}

# the worst-corner current budget: the typical current of M1 for a split i2 = split i1, with M1's
# mirror at 1 / nf1 and the replica at 1 / K
proc lit::size::budget {choices idd_max split nf1} {
    set spreads {}
    foreach corner [dict keys [lit::spec get corners]] { dict set spreads $corner [spread $corner] }
    lassign [pick $spreads max] worst smax
    set total [expr {$idd_max / ($smax * (1 + [dict get $choices mismatch]))}]
    set core [core]
    set k [dict get $choices k]
    set i [expr {($total - $core) / (1 + $split + $split / double($k) + 1.0 / $nf1)}]
    if {$i <= 0} {
        error "current: the budget of [format %.3g [expr {$idd_max * 1e3}]] mA leaves no current for the branches at corner $worst (x[format %.2f $smax])"
    }
    return [list $i $worst $smax]
}

# one candidate: the current split, M1's gm/ID and the current gain from the input to M1's drain
proc lit::size::candidate {choices split gmid1 gain_i {gmid2 {}}} {
    if {$gmid2 eq {}} { set gmid2 [lindex [dict get $choices gmid_cg] 0] }
    set fw [dict get $choices finger_w]
    set tt_in [table [dict get $choices in_device] tt]
    set idw [lit::gmid lookup -table $tt_in -l [dict get $choices l_in] -vds [dict get $choices vds_in] -gmid $gmid1 -quantity id_w]
    # M1's finger count sets its mirror's share of the budget, so settle the two together
    set nf1 32
    for {set pass 0} {$pass < 6} {incr pass} {
        set i1 [lindex [budget $choices [lit::spec get idd_max] $split $nf1] 0]
        set next [expr {max(2, 2 * int(round($i1 / $idw / $fw / 2.0)))}]
        if {$next == $nf1} break
        set nf1 $next
    }
    set w1 [expr {$nf1 * $fw}]
    set m1 [device $tt_in [dict get $choices l_in] [dict get $choices vds_in] $i1 $w1]
    set i2 [expr {$split * $i1}]

    set tt_cg [table [dict get $choices cg_device] tt]
    set idw2 [lit::gmid lookup -table $tt_cg -l [dict get $choices l_cg] -vds [dict get $choices vds_cg] -gmid $gmid2 -quantity id_w]
    set k [dict get $choices k]
    # an even finger count for M2r too, so that both ends of every device are sources
    set nf2 [expr {max(2 * $k, 2 * $k * int(round($i2 / $idw2 / $fw / (2.0 * $k))))}]
    set w2 [expr {$nf2 * $fw}]

    set ct [expr {[dict get $m1 gm] / ($gain_i * [w0])}]
    set cex [expr {$ct - [dict get $m1 cgg]}]
    if {$cex < 0.05e-12} {
        error "gain_i $gain_i: M1 alone has [format %.3g [expr {[dict get $m1 cgg] * 1e15}]] fF of Cgg, more than the Ct of [format %.3g [expr {$ct * 1e15}]] fF that the current gain allows"
    }
    set mim [mim_model typical]
    set sizes [dict create choices $choices split $split gmid2 $gmid2 i1 $i1 i2 $i2 nf1 $nf1 w1 $w1 nf2 $nf2 w2 $w2 \
        lg 1e-9 ls 1e-9 mim [dict create cex [mim_units $mim $cex] cb [mim_units $mim [expr {[dict get $choices cb_ratio] * $ct}]] \
            c1 {2 1} c2 {2 1} cg2 [mim_units $mim [dict get $choices cg2]] cd [mim_units $mim [dict get $choices cd]]]]

    # the tanks: the device and junction capacitance at x and rf_out, then a spiral for each
    set m1c [device $tt_in [dict get $choices l_in] [dict get $choices vds_cas] $i1 $w1]
    set m2 [device $tt_cg [dict get $choices l_cg] [dict get $choices vds_cg] $i2 $w2]
    set cxpar [expr {[xcap $sizes $m1c $m2 tt] + [layout c_x $sizes] + [layout c_xo $sizes]}]
    set copar [expr {[ocap $sizes $m2 tt] + [layout c_rf_out $sizes] + [layout c_xo $sizes]}]
    set share [dict get $choices mim_share]
    set layersets [dict get $choices spiral_layers]
    lassign [tank $cxpar $share $layersets] spiral1 c1
    lassign [tank $copar $share $layersets] spiral2 c2
    dict set sizes spiral1 $spiral1
    dict set sizes spiral2 $spiral2
    dict set sizes l1 [dict get $spiral1 model l]
    dict set sizes l2 [dict get $spiral2 model l]
    dict set sizes mim c1 [mim_units $mim $c1]
    dict set sizes mim c2 [mim_units $mim $c2]
    lassign [match [corner_model $sizes tt]] ls lg
    dict set sizes ls $ls
    dict set sizes lg $lg
    return $sizes
}

# the band figures of a sized block at each corner
proc lit::size::figures {sizes corners} {
    set out {}
    foreach corner $corners { dict set out $corner [band [corner_model $sizes $corner]] }
    return $out
}

# the bounds that the figures miss, each {row corner worst bound sense} at its worst corner
proc lit::size::misses {figures bounds} {
    set out {}
    dict for {row bound} $bounds {
        lassign $bound key sense value
        lassign [pick [dict map {corner p} $figures {dict get $p $key}] $sense] corner worst
        if {($sense eq "min" && $worst < $value) || ($sense eq "max" && $worst > $value)} {
            lappend out [list $row $corner $worst $value $sense]
        }
    }
    return $out
}

# the peak of the model's gain at tt
proc lit::size::peak {d} {
    set best -1e9
    set fpk 0
    lassign [sweep_range] lo hi
    foreach step {20e6 2e6} {
        set from [expr {$fpk == 0 ? $lo : $fpk - 10 * $step}]
        set to [expr {$fpk == 0 ? $hi : $fpk + 10 * $step}]
        for {set f $from} {$f <= $to + 1} {set f [expr {$f + $step}]} {
            set g [dict get [response $d $f] gain_db]
            if {$g > $best} { set best $g; set fpk $f }
        }
    }
    return $fpk
}

# the tanks' MIM capacitors moved so that the model's gain peaks at f0 at tt, when the sizer runs
# with a layout allowance: the tank design takes the layout's couplings as capacitance to ground,
# which they are only in part
proc lit::size::retune {sizes} {
    variable pi
    set f0 [lit::spec get f0]
    set mim [mim_model typical]
    for {set pass 0} {$pass < 4} {incr pass} {
        set fpk [peak [corner_model $sizes tt]]
        if {abs($fpk / $f0 - 1) < 0.002} break
        foreach n {1 2} key {c1 c2} {
            set l [dict get $sizes spiral$n model l]
            set present [expr {1.0 / (pow(2 * $pi * $fpk, 2) * $l)}]
            set wanted [expr {1.0 / (pow(2 * $pi * $f0, 2) * $l)}]
            lassign [dict get $sizes mim $key] w count
            set c [expr {$count * [mim_c $mim $w $w] + $wanted - $present}]
            dict set sizes mim $key [mim_units $mim $c]
        }
    }
    return $sizes
}

# every candidate of the choices' splits, gm/ID values and current gains that holds gain, S11
# and P1dB at every corner with their margins; the least NF at the worst signed-off corner wins,
# among those whose gain-control span the model can reach at every signed-off corner
proc lit::size::select {ch signoff} {
    set corners [dict keys [lit::spec get corners]]
    set limits [lit::spec get limits]
    set bounds [dict create \
        gain [list gain_db min [dict get $limits gain min]] \
        s11 [list s11_max_db max [expr {[dict get $limits s11 max] - [dict get $ch s11_margin_db] - [dict get $ch mismatch_s11_db]}]] \
        p1db [list p1db_dbm min [expr {[dict get $limits p1db min] + [dict get $ch p1db_margin_db]}]]]
    set passed {}
    set reasons {}
    set closest {}
    set tried 0
    foreach gmid2 [dict get $ch gmid_cg] {
    foreach split [dict get $ch split] {
        foreach gmid1 [dict get $ch gmid_in] {
            foreach gain_i [lsort -real [dict get $ch gain_i]] {
                incr tried
                set where "M2 at gm/ID $gmid2, split $split, gm/ID $gmid1, current gain $gain_i"
                # a larger current gain only makes Ct smaller and the match harder
                if {[catch {candidate $ch $split $gmid1 $gain_i $gmid2} sizes]} {
                    dict set reasons $sizes $where
                    break
                }
                if {[catch {check_headroom $sizes $corners [dict get $ch headroom]} message]} {
                    dict set reasons $message $where
                    break
                }
                set figures [figures $sizes $corners]
                set failed {}
                foreach miss [misses $figures $bounds] {
                    lassign $miss row corner worst value sense
                    lappend failed $row
                    if {![dict exists $closest $row] || ($sense eq "min" ? $worst > [lindex [dict get $closest $row] 1] : $worst < [lindex [dict get $closest $row] 1])} {
                        dict set closest $row [list $corner $worst $value [dict get $limits $row figure] [dict get $limits $row unit]]
                    }
                }
                # more current gain only raises the gain and lowers P1dB
                if {"p1db" in $failed} break
                if {$failed ne {}} continue
                lassign [pick [dict map {corner p} [dict filter $figures key {*}$signoff] {dict get $p nf_max_db}] max] worst nf
                lappend passed [dict create nf $nf worst $worst sizes $sizes gmid1 $gmid1 gain_i $gain_i split $split]
            }
        }
    }
    }
    if {$passed eq {}} {
        set causes {}
        dict for {row c} $closest {
            lassign $c corner worst value figure unit
            lappend causes "$figure at best [format %.2f $worst] $unit at corner $corner against [format %g $value] $unit"
        }
        dict for {message where} $reasons { lappend causes "$where (and others): $message" }
        error "lit::size: none of $tried candidates holds every bound ([join $causes {; }])"
    }
    set passed [lsort -real -index 1 $passed]
    set refused {}
    foreach best [lrange $passed 0 29] {
        variable allowance
        set sizes [dict get $best sizes]
        if {$allowance ne {}} { set sizes [retune $sizes] }
        dict set best sizes $sizes
        set failed {}
        foreach miss [misses [figures $sizes $corners] $bounds] {
            lassign $miss row corner worst
            lappend failed "[dict get $limits $row figure] [format %.2f $worst] at corner $corner once retuned"
        }
        if {$failed ne {}} {
            lappend refused {*}$failed
            continue
        }
        if {[catch {spans $sizes $signoff} span]} {
            lappend refused $span
            continue
        }
        dict set best span $span
        return $best
    }
    error "lit::size: the [llength [lrange $passed 0 29]] best candidates miss the gain-control span ([join [lsort -unique $refused] {; }])"
}

# drain current from a table at one L, VDS and VGS for a width: the log of the current is
# interpolated in VGS along each VDS row and then between the two rows around VDS
proc lit::size::table_current {table l vds vgs width} {
    variable iv
    set grid [lindex [lit::gmid::axes $table] 1]
    set vds [expr {min(max($vds, [lindex $grid 0]), [lindex $grid end])}]
    set below [lindex $grid 0]
    set above [lindex $grid end]
    foreach v $grid { if {$v <= $vds + 1e-9} { set below $v } }
    foreach v [lreverse $grid] { if {$v >= $vds - 1e-9} { set above $v } }
    set logs {}
    foreach row [list $below $above] {
        set key [list $table $l $row]
        if {![dict exists $iv $key]} {
            set pairs {}
            foreach r [lit::gmid::read_table $table] {
                if {abs([lindex $r 0] - $l) < 1e-9 && abs([lindex $r 1] - $row) < 1e-9 && [lindex $r 3] > 0} {
                    lappend pairs [list [lindex $r 2] [expr {log([lindex $r 3])}]]
                }
            }
            if {[llength $pairs] < 2} { error "$table has no rows at L = $l, VDS = $row" }
            dict set iv $key [lsort -real -index 0 $pairs]
        }
        set pairs [dict get $iv $key]
        set prev [lindex $pairs 0]
        set value [lindex $pairs end 1]
        if {$vgs <= [lindex $prev 0]} { set value [lindex $prev 1] }
        foreach pair [lrange $pairs 1 end] {
            if {$vgs <= [lindex $pair 0] && $vgs > [lindex $prev 0]} {
                set t [expr {($vgs - [lindex $prev 0]) / ([lindex $pair 0] - [lindex $prev 0])}]
                set value [expr {[lindex $prev 1] + $t * ([lindex $pair 1] - [lindex $prev 1])}]
                break
            }
            set prev $pair
        }
        lappend logs $value
    }
    lassign $logs l1 l2
    set t [expr {$above == $below ? 0.0 : ($vds - $below) / ($above - $below)}]
    return [expr {exp($l1 + $t * ($l2 - $l1)) * $width / double([lit::gmid::reference_width])}]
}

# gate voltage of a diode-connected device at a current, by bisection on VGS = VDS
proc lit::size::diode_vgs {table l current width} {
    set lo 0.0
    set hi 1.8
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[table_current $table $l $mid $mid $width] < $current} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2}]
}

# M2's current at one vctl. Mctl, its source near ground, sees vg2 = vdd - VSG(M2r) across it and
# carries no more than Mcap's share. M2 copies M2r's VSG less L1's DC drop, at its own VDS.
proc lit::size::control_current {sizes d corner vctl} {
    set choices [dict get $sizes choices]
    set tcg [table [dict get $choices cg_device] $corner]
    set tn [table nfet_01v8 $corner]
    set k [dict get $choices k]
    set wrep [expr {[dict get $sizes w2] / double($k)}]
    set wctl [expr {[dict get $choices mcap_m] * [dict get $choices ref_w]}]
    set icap [expr {[dict get $d i2] / double($k)}]
    set vdd [dict get $d vdd]
    set vsg 0.4
    for {set pass 0} {$pass < 6} {incr pass} {
        set ictl [table_current $tn [dict get $choices ctl_l] [expr {$vdd - $vsg}] $vctl $wctl]
        set irep [expr {min($icap, $ictl)}]
        set vsg [diode_vgs $tcg [dict get $choices l_cg] $irep $wrep]
    }
    # x sits under vdd by L1's drop, which M1's current alone keeps up when M2 carries little,
    # and that drop comes off M2's VSG
    set i2 [expr {$icap * $k}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set vx [expr {$vdd - ([dict get $d i1] + $i2) * [dict get $d rdc1]}]
        set vds [expr {$vx - $i2 * [dict get $d rdc2]}]
        set i2 [table_current $tcg [dict get $choices l_cg] $vds [expr {$vsg - ($vdd - $vx)}] [dict get $sizes w2]]
    }
    return $i2
}

# gain-control span at one corner: the model at each vctl step from vdd down, until the range
# reaches 'want' dB or vctl reaches 'floor'; returns the steps as {vctl range_db s11_db}. The
# range is taken from the model's own gain at vctl = vdd.
proc lit::size::span_steps {sizes corner want floor} {
    set choices [dict get $sizes choices]
    set d [corner_model $sizes $corner]
    set f0 [lit::spec get f0]
    set tcg [table [dict get $choices cg_device] $corner]
    set vdd [dict get $d vdd]
    set step [dict get $choices span_step]
    set steps {}
    set top {}
    for {set k 0} {$k <= 400} {incr k} {
        set vctl [expr {$vdd - $step * $k}]
        if {$vctl < $floor - 1e-9} break
        set i2 [control_current $sizes $d $corner $vctl]
        set m2 [device $tcg [dict get $choices l_cg] [dict get $choices vds_cg] $i2 [dict get $sizes w2] 1]
        # M2's gate capacitance falls with its current and detunes the interstage tank
        set at [dict replace $d gm2 [dict get $m2 gm] sid2 [dict get $m2 sid2] \
            gds2 [dict get $m2 gds] cgg2 [dict get $m2 cgg] grep [expr {[dict get $m2 gm] / [dict get $choices k]}]]
        set gain [dict get [response $at $f0] gain_db]
        if {$top eq {}} { set top $gain }
        set range [expr {$top - $gain}]
        set s11 [dict get [band_s11 $at] s11_max_db]
        lappend steps [list [format %.3f $vctl] [format %.2f $range] [format %.2f $s11]]
        if {$want ne {} && $range >= $want} break
    }
    return $steps
}

proc lit::size::band_s11 {d} {
    lassign [lit::spec get band] flo fhi
    set worst -1e9
    foreach f [list $flo [lit::spec get f0] $fhi] {
        set worst [expr {max($worst, [dict get [response $d $f zin] s11_db])}]
    }
    return [dict create s11_max_db $worst]
}

# the span at every signed-off corner: vctl_min is the highest vctl at which the model's range
# reaches the range row plus the margin at every one of them, and S11 must hold the control row
# at every step down to it
proc lit::size::spans {sizes corners} {
    set choices [dict get $sizes choices]
    set want [expr {[lit::spec get limits gainctl_range min] + [dict get $choices span_margin_db]}]
    set s11_bound [lit::spec get limits gainctl_s11 max]
    set reach {}
    foreach corner $corners {
        set steps [span_steps $sizes $corner $want 0]
        set last [lindex $steps end]
        if {[lindex $last 1] < $want} {
            error "gainctl.range_db: the model reaches only [lindex $last 1] dB of control at corner $corner, short of $want dB"
        }
        dict set reach $corner [lindex $last 0]
    }
    lassign [pick $reach min] where vctl_min
    set out [dict create]
    foreach corner $corners {
        set steps [span_steps $sizes $corner {} $vctl_min]
        lassign [pick [dict create {*}[concat {*}[lmap s $steps {list [lindex $s 0] [lindex $s 2]}]]] max] at s11
        if {$s11 > $s11_bound} {
            error "gainctl.s11_max_db: the model gives [format %.2f $s11] dB at vctl $at V at corner $corner, past the limit of $s11_bound dB"
        }
        dict set out $corner [dict create vctl_min $vctl_min range_db [lindex $steps end 1] steps $steps]
    }
    return $out
}

# predictions at every corner of the specification for a sized block
proc lit::size::all_corners {sizes} {
    set out {}
    foreach corner [dict keys [lit::spec get corners]] {
        set d [corner_model $sizes $corner]
        set p [predict $d]
        foreach key {i1 i2 gmid1 gmid1c gmid2} { dict set p $key [dict get $d $key] }
        dict set p idd [idd $sizes $corner]
        dict set out $corner $p
    }
    return $out
}

# the P1dB bound with its margin, at every corner; refuses a case past it
proc lit::size::check_p1db {predictions bound} {
    lassign [pick [dict map {corner p} $predictions {dict get $p p1db_dbm}] min] corner value
    if {$value < $bound} {
        error "p1db: the model's input P1dB is [format %.2f $value] dBm at corner $corner, under the [format %g $bound] dBm that the sizer keeps"
    }
    return [list $corner $value]
}

# one-port of tank spiral 1 or 2 from its hot end, the other end on AC ground
proc lit::size::spiral_z {d n w} {
    variable pi
    foreach key {l r cs cox rsub} { set $key [dict get $d ${key}$n] }
    return [lit::spiral::impedance $l $r $cs $cox $rsub [expr {$w / (2 * $pi)}]]
}




# Ls for a match at f0 (Re Zin = 50 ohm with Lg tuning out the rest); returns {ls lg}
proc lit::size::match {d} {
    variable rs
    variable pi
    set f0 [lit::spec get f0]
    set w0 [expr {2 * $pi * $f0}]
    set qg [lit::spec get package lg q]
    set qs [lit::spec get package ls q]
    set re_of {{d ls} {
        dict set d ls $ls
        dict set d r_ls [expr {[lit::size::w0] * $ls / [lit::spec get package ls q]}]
        dict set d lg 0.0
        dict set d r_lg 0.0
        set z [dict get [lit::size::response $d [lit::spec get f0] zin] zin]
        set lg [expr {-[lindex $z 1] / [lit::size::w0]}]
        list [expr {[lindex $z 0] + [lit::size::w0] * $lg / [lit::spec get package lg q]}] $lg
    }}
    # scan for the first Ls where Re Zin crosses 50 ohm with a positive Lg, then bisect
    set found 0
    set prev {}
    set seen {}
    for {set ls 0.1e-9} {$ls <= 12e-9} {set ls [expr {$ls + 0.05e-9}]} {
        lassign [apply $re_of $d $ls] re lg
        lappend seen $re
        if {$prev ne {}} {
            lassign $prev pls pre plg
            if {($pre - $rs) * ($re - $rs) <= 0 && $lg > 0 && $plg > 0} {
                set lo $pls
                set hi $ls
                set rlo $pre
                set found 1
                break
            }
        }
        set prev [list $ls $re $lg]
    }
    if {!$found} {
        set top [tcl::mathfunc::max {*}$seen]
        error "sp.s11_max_db: no Ls from 0.1 to 12 nH matches the input to 50 ohm with a positive Lg (Re Zin reaches [format %.1f $top] ohm at most)"
    }
    for {set k 0} {$k < 50} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        lassign [apply $re_of $d $mid] rmid
        if {($rmid - $rs) * ($rlo - $rs) > 0} { set lo $mid; set rlo $rmid } else { set hi $mid }
    }
    set ls [expr {($lo + $hi) / 2}]
    lassign [apply $re_of $d $ls] - lg
    if {$lg <= 0} { error "sp.s11_max_db: the input match needs an Lg of [format %.3g [expr {$lg * 1e9}]] nH, not positive" }
    return [list $ls $lg]
}

proc lit::size::w0 {} {
    variable pi
    return [expr {2 * $pi * [lit::spec get f0]}]
}

# the spiral of best Q at f0 over the layer sets of the choices, for an inductance rounded to a
# grid of 2 %, so that candidates of nearly the same tank share one design; the tank's MIM
# capacitor then tunes out the rounding
proc lit::size::spiral {layersets target} {
    variable spirals
    set grid [expr {exp(round(log($target) / 0.02) * 0.02)}]
    set key [list $layersets [format %.6g $grid]]
    if {[dict exists $spirals $key]} { return [dict get $spirals $key] }
    set best {}
    set reasons {}
    foreach layers $layersets {
        if {[catch {lit::spiral::design $grid $layers [lit::spec get f0]} g]} {
            if {![string match "spiral: no *" $g]} { error $g }
            lappend reasons $g
            continue
        }
        if {$best eq {} || [dict get $g model q] > [dict get $best model q]} { set best $g }
    }
    if {$best eq {}} { error "tank: [join $reasons {; }]" }
    dict set spirals $key $best
    return $best
}

# capacitance of a spiral at its hot end at f0: the underpass across the winding, and the hot
# end's half of the oxide in series with the substrate resistance, as its parallel equivalent
proc lit::size::hot_capacitance {model} {
    set w0 [w0]
    set c [expr {[dict get $model cox] / 2}]
    set rc [expr {$w0 * [dict get $model rsub] * $c}]
    return [expr {[dict get $model cs] + $c / (1 + $rc * $rc)}]
}

# the tank spiral whose MIM capacitor is 'share' of the resonance capacitance at f0, after the
# device capacitance and the spiral's own; returns {spiral mim}. The winding resonates as its
# parallel equivalent L (1 + 1 / Q^2), which at a Q of 3 to 6 is 3 to 11 % above L.
proc lit::size::tank {cpar share layersets} {
    set w0 [w0]
    set chot 0.0
    set stretch 1.0
    set previous {}
    for {set k 0} {$k < 10} {incr k} {
        set sp [spiral $layersets [expr {(1 - $share) / ($w0 * $w0 * ($cpar + $chot) * $stretch)}]]
        set m [dict get $sp model]
        set chot [hot_capacitance $m]
        set stretch [expr {1 + pow([dict get $m rac] / ($w0 * [dict get $m l]), 2)}]
        if {$sp eq $previous} break
        set previous $sp
    }
    set lp [expr {[dict get $sp model l] * $stretch}]
    return [list $sp [expr {1 / ($w0 * $w0 * $lp) - $cpar - $chot}]]
}




proc lit::size::idd {sizes corner} {
    set choices [dict get $sizes choices]
    set s [spread $corner]
    set i1 [dict get $sizes i1]
    set i2 [dict get $sizes i2]
    set core [core]
    set typical [expr {$i1 + $i2 + $i2 / [dict get $choices k] + $i1 / [dict get $sizes nf1] + $core}]
    return [expr {$typical * $s * (1 + [dict get $choices mismatch])}]
}

# the two bounds that the sizer holds, each refusing a case past it
proc lit::size::check_budget {predictions idd_max} {
    variable budget_tolerance
    set values [dict map {corner p} $predictions {dict get $p idd}]
    lassign [pick $values max] corner value
    if {$value > $idd_max * (1 + $budget_tolerance)} {
        error "idd: predicted [format %.3f [expr {$value * 1e3}]] mA at corner $corner, over the limit of [format %g [expr {$idd_max * 1e3}]] mA"
    }
    return [list $corner $value]
}


# binding rows that the model can judge, at the signed-off corners. A predicted gain under its
# limit is refused, because more current is the only cure. NF and S11 are reported as predicted
# misses and left to simulation, since the model's figures are no pass marks.
proc lit::size::check_limits {predictions corners {margins {}}} {
    set limits [lit::spec get limits]
    set misses {}
    foreach {row key sense hard} {gain gain_db min 1 nf nf_max_db max 0 s11 s11_max_db max 0} {
        set bound [dict get $limits $row $sense]
        set less [expr {[dict exists $margins $row] ? [dict get $margins $row] : 0.0}]
        set limit $bound
        if {$less > 0} {
            set bound [expr {$sense eq "max" ? $bound - $less : $bound + $less}]
            set limit "$limit less the $less [dict get $limits $row unit] that mismatch takes"
        }
        set values [dict create]
        foreach corner $corners { dict set values $corner [dict get $predictions $corner $key] }
        lassign [pick $values $sense] corner value
        if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
            set text "[dict get $limits $row figure]: predicted [format %.2f $value] [dict get $limits $row unit] at corner $corner, past the limit of $limit"
            if {$hard} { error $text }
            lappend misses $text
        }
    }
    return $misses
}

# the default choices with the caller's, each a known name with a value of the default's kind
proc lit::size::merge_choices {given} {
    variable choices
    if {[catch {dict size $given}]} { error "lit::size: -choices '$given' is not a list of names and values" }
    dict for {key value} $given {
        if {![dict exists $choices $key]} {
            error "lit::size: -choices: unknown choice '$key' (one of [join [lsort [dict keys $choices]] {, }])"
        }
        set default [dict get $choices $key]
        if {[string is double -strict [lindex $default 0]]} {
            if {$value eq {}} { error "lit::size: -choices: $key is empty" }
            foreach v $value {
                if {![string is double -strict $v]} { error "lit::size: -choices: $key '$value' is not a number" }
            }
            if {[llength $default] == 1 && [llength $value] != 1} {
                error "lit::size: -choices: $key '$value' is not one number"
            }
        }
    }
    return [dict merge $choices $given]
}

# every gm/ID table that the sizer reads: readable, whole, built for the specification's corner,
# and holding the lengths and VDS values that the sizer looks up. One message names the first
# table that fails and the command that builds it.
proc lit::size::check_tables {ch} {
    variable tables
    foreach key {finger_w ref_w} {
        if {abs([dict get $ch $key] - [lit::gmid::finger_width]) > 1e-9} {
            error "lit::size: -choices: $key [dict get $ch $key] um is not the gm/ID tables' finger width of [lit::gmid::finger_width] um"
        }
    }
    set corners [dict keys [lit::spec get corners]]
    set needs [dict create]
    foreach {device l vds} [list [dict get $ch in_device] [dict get $ch l_in] [dict get $ch vds_in] \
            [dict get $ch in_device] [dict get $ch l_in] [dict get $ch vds_cas] \
            [dict get $ch in_device] [dict get $ch l_in] [dict get $ch vds_junction] \
            [dict get $ch cg_device] [dict get $ch l_cg] [dict get $ch vds_cg] \
            [dict get $ch cg_device] [dict get $ch l_cg] [dict get $ch vds_junction] \
            nfet_01v8 [dict get $ch ref_l] 0.3 nfet_01v8 [dict get $ch ctl_l] 0.3] {
        dict lappend needs $device [list $l $vds]
    }
    dict for {device points} $needs {
        set build "build it with 'make gmid' or 'lit::gmid build -device $device -corners {$corners} -out $tables'"
        foreach corner $corners {
            set path [table $device $corner]
            if {[catch {lit::gmid::read_table $path} rows]} { error "lit::size: $rows; $build" }
            set made [lit::gmid::built_for $path]
            set settings [lit::spec get corners $corner]
            foreach key {process temp vdd} {
                if {![dict exists $made $key] || [dict get $made $key] != [dict get $settings $key]} {
                    error "lit::size: gm/ID table $path was not built for corner $corner of the specification ($key [expr {[dict exists $made $key] ? [dict get $made $key] : {not stated}}] against [dict get $settings $key]); $build"
                }
            }
            foreach point [lsort -unique $points] {
                lassign $point l vds
                if {[llength [branch_rows $rows $l $vds]] == 0} {
                    error "lit::size: gm/ID table $path has no rows at L = $l um and VDS = $vds V; $build"
                }
            }
        }
    }
}

proc lit::size::branch_rows {rows l vds} {
    lmap row $rows {
        if {abs([lindex $row 0] - $l) < 1e-9 && abs([lindex $row 1] - $vds) < 1e-9} { set row } else continue
    }
}

# lit::size -topology folded -f0 F -vdd V -idd I [-tables DIR] [-out FILE] [-choices {NAME VALUE ...}]
proc lit::size::run {args} {
    variable choices
    variable tables
    if {[llength $args] % 2} { error "lit::size: options come in pairs (-name value)" }
    set options [dict merge {-topology folded -tables build/gmid -out build/size/lna.tcl -choices {} -allowance {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-topology -f0 -vdd -idd -tables -out -choices -allowance}} { error "lit::size: unknown option '$key'" }
    }
    if {[dict get $options -topology] ne [lit::spec get topology]} {
        error "lit::size: topology '[dict get $options -topology]' is not the specification's ([lit::spec get topology])"
    }
    foreach {key path} {-f0 f0 -vdd vdd -idd idd_max} {
        if {[dict exists $options $key]} {
            set given [dict get $options $key]
            if {![string is double -strict $given]} { error "lit::size: $key '$given' is not a number" }
            set have [lit::spec get $path]
            if {abs($given - $have) > 1e-6 * abs($have)} {
                error "lit::size: $key $given differs from the specification's $have"
            }
        }
    }
    set tables [file normalize [dict get $options -tables]]
    variable spirals {}
    variable iv {}
    variable allowance [expr {[dict get $options -allowance] eq {} ? {} : [lit::allowance::read [dict get $options -allowance]]}]
    set ch [merge_choices [dict get $options -choices]]
    check_tables $ch

    set signoff [lmap {name s} [lit::spec get corners] {
        if {[dict get $s role] eq "signoff"} { set name } else continue
    }]

    set best [select $ch $signoff]
    set sizes [dict get $best sizes]
    dict set sizes gain_i [dict get $best gain_i]
    dict set sizes gmid1_tt [dict get $best gmid1]
    dict set sizes span [dict get $best span]
    set predictions [all_corners $sizes]
    check_budget $predictions [lit::spec get idd_max]
    check_p1db $predictions [expr {[lit::spec get limits p1db min] + [dict get $ch p1db_margin_db]}]
    set misses [check_limits $predictions $signoff [dict create nf [dict get $ch mismatch_nf_db]]]
    dict set sizes misses $misses
    # the same sizes without the layout allowance: the model of the schematic, which the schematic
    # benches are compared with (the predictions themselves when the sizer runs without one)
    if {$allowance eq {}} {
        set bare $predictions
        set bare_span [dict get $sizes span]
    } else {
        set saved $allowance
        set allowance {}
        try {
            set bare [all_corners $sizes]
            set vmin [dict get [lindex [dict get $sizes span] 1] vctl_min]
            set bare_span {}
            foreach corner $signoff {
                set steps [span_steps $sizes $corner {} $vmin]
                dict set bare_span $corner [dict create vctl_min $vmin range_db [lindex $steps end 1] steps $steps]
            }
        } finally {
            set allowance $saved
        }
    }
    dict set sizes schematic $bare
    dict set sizes schematic_span $bare_span
    write [dict get $options -out] $sizes $predictions
    return [dict create sizes $sizes predictions $predictions misses $misses]
}

# DC headroom at one corner from the tables. M1's drain sits one VGS of M1c under vdd, taken as
# M1's own VGS (same size and current; the body effect of M1c roughly cancels its larger VDS),
# and Mcap gets what M2r's VSG and Mctl leave. VDSAT is taken as 1.2 / (gm/ID), close to the
# model's own VDSAT of M1 in the operating-point bench at tt and at the hot low-resistor crossing.
proc lit::size::headroom {sizes corner} {
    set choices [dict get $sizes choices]
    set s [spread $corner]
    set vdd [dict get [lit::spec get corners $corner] vdd]
    set i1 [expr {[dict get $sizes i1] * $s}]
    set m1 [device [table [dict get $choices in_device] $corner] [dict get $choices l_in] \
        [dict get $choices vds_in] $i1 [dict get $sizes w1]]
    set m1_margin [expr {$vdd - [dict get $m1 vgs] - 1.2 / [dict get $m1 gmid]}]
    set i2 [expr {[dict get $sizes i2] * $s}]
    set m2 [device [table [dict get $choices cg_device] $corner] [dict get $choices l_cg] \
        [dict get $choices vds_cg] $i2 [dict get $sizes w2]]
    set icap [expr {$i2 / [dict get $choices k]}]
    set wcap [expr {[dict get $choices mcap_m] * [dict get $choices ref_w]}]
    set cap [device [table nfet_01v8 $corner] [dict get $choices ref_l] 0.3 $icap $wcap]
    set cap_margin [expr {$vdd - [dict get $m2 vgs] - [dict get $choices ctl_vds] - 1.2 / [dict get $cap gmid]}]
    return [list $m1_margin $cap_margin]
}

proc lit::size::check_headroom {sizes corners bound} {
    set values {}
    foreach corner $corners {
        lassign [headroom $sizes $corner] m1 cap
        dict set values $corner/M1 $m1
        dict set values $corner/Mcap $cap
    }
    lassign [pick $values min] where value
    if {$value < $bound} {
        lassign [split $where /] corner device
        error "headroom: $device has [format %.3f $value] V over its VDSAT at corner $corner, under the [format %g $bound] V that the sizer keeps"
    }
    return [list $where $value]
}




proc lit::size::fmt {v} { return [format %.6g $v] }

# one variable of a sizing file, read in a safe interpreter
proc lit::size::sizing_var {path var} {
    if {![file readable $path]} { error "sizing file $path cannot be read (make size)" }
    return [dict get [lit::file_vars $path "sizing file $path" [list $var]] $var]
}

# the model's figures for every corner, read back from a sizing file: of the laid-out block (with
# the layout allowance) or, with 'schematic', of the schematic
proc lit::size::predictions {path {of layout}} {
    set var [dict get {layout predictions schematic schematic_predictions} $of]
    set predictions [sizing_var $path $var]
    if {[catch {dict size $predictions}] || [dict size $predictions] == 0} {
        error "sizing file $path: '$var' is not a dictionary of corners"
    }
    dict for {corner p} $predictions {
        if {[catch {dict get $p f0} f0] || ![string is double -strict $f0]} {
            error "sizing file $path: corner $corner has no f0"
        }
    }
    return $predictions
}

# the sizing file: the sizes that the schematic and the layout read, and the predictions
proc lit::size::write {path sizes predictions} {
    set ch [dict get $sizes choices]
    set fw [dict get $ch finger_w]
    set mim [dict get $sizes mim]
    set ncap [dict get $ch mcap_m]
    set lines [list "# lna sizing, written by lit::size from the specification and the gm/ID tables; do not edit"]
    lappend lines "set sizes \{"
    lappend lines "    M1   {device [dict get $ch in_device] w $fw l [dict get $ch l_in] nf [dict get $sizes nf1]}"
    lappend lines "    M1c  {device [dict get $ch in_device] w $fw l [dict get $ch l_in] nf [dict get $sizes nf1]}"
    lappend lines "    M2   {device [dict get $ch cg_device] w $fw l [dict get $ch l_cg] nf [dict get $sizes nf2]}"
    lappend lines "    M2r  {device [dict get $ch cg_device] w $fw l [dict get $ch l_cg] nf [expr {[dict get $sizes nf2] / [dict get $ch k]}]}"
    lappend lines "    Mctl {device nfet_01v8 w [dict get $ch ref_w] l [dict get $ch ctl_l] nf $ncap}"
    lappend lines "    Mcap {device nfet_01v8 w [dict get $ch ref_w] l [dict get $ch ref_l] nf $ncap}"
    foreach {name key} {Cb cb Cex cex C1 c1 C2 c2 Cg2 cg2 Cd cd} {
        lassign [dict get $mim $key] w n
        lappend lines "    $name [string repeat { } [expr {4 - [string length $name]}]]{device cap_mim_m3_1 w $w l $w nx 1 ny $n}"
    }
    set rl [expr {round([dict get $ch rg] / 2000.0 * 0.35 * 100) / 100.0}]
    lappend lines "    RG   {device res_xhigh_po_0p35 w 0.35 l $rl}"
    lappend lines "\}" ""
    set pi 3.141592653589793
    set f0 [lit::spec get f0]
    set iref [expr {[dict get $sizes i2] / [dict get $ch k] / $ncap}]
    lappend lines "set operating \{"
    foreach {key value} [list i_m1 [dict get $sizes i1] i_m2 [dict get $sizes i2] i_ref $iref \
            ref_w [dict get $ch ref_w] ref_l [dict get $ch ref_l] \
            lg [dict get $sizes lg] ls [dict get $sizes ls]] {
        lappend lines "    [format %-9s $key] [fmt $value]"
    }
    lappend lines "\}" ""
    lappend lines "# tank spirals from lit::spiral: geometry in um, the winding's L, the underpass capacitance cs,"
    lappend lines "# the oxide cox, the substrate resistance rsub, and the resistance at f0 and at DC for every corner"
    lappend lines "set spirals \{"
    foreach n {1 2} {
        set g [dict get $sizes spiral$n]
        set m [dict get $g model]
        set r {}
        set rdc {}
        dict for {corner settings} [lit::spec get corners] {
            set mc [lit::spiral::model $g $f0 [dict get $settings res] [dict get $settings temp]]
            lappend r $corner [fmt [dict get $mc rac]]
            lappend rdc $corner [fmt [dict get $mc rdc]]
        }
        lappend lines "    l$n {layers [list [dict get $g layers]] w [dict get $g w] s [dict get $g s] d [dict get $g d] nr_r [dict get $g turns] l [fmt [dict get $m l]] cs [fmt [dict get $m cs]] cox [fmt [dict get $m cox]] rsub [fmt [dict get $m rsub]] q [format %.3f [dict get $m q]]"
        lappend lines "        r {$r}"
        lappend lines "        rdc {$rdc}}"
    }
    lappend lines "\}" ""
    lappend lines "set passives \{"
    foreach {name key qname} {lg lg lg ls ls ls} {
        set l [dict get $sizes $key]
        lappend lines "    $name {l [fmt $l] r [fmt [expr {2 * $pi * $f0 * $l / [lit::spec get package $qname q]}]]}"
    }
    lappend lines "\}" ""
    variable allowance
    lappend lines "# the layout allowance that this sizing ran with (lit::allowance), empty for none"
    lappend lines "set allowance [list [dict map {k v} $allowance {fmt $v}]]" ""
    foreach {var set about} [list predictions $predictions "model figures for every corner with the layout allowance, for comparison with simulation of the extracted block only" \
            schematic_predictions [dict get $sizes schematic] "the same model without the layout allowance, for comparison with simulation of the schematic only"] {
        lappend lines "# $about"
        if {$allowance eq {} && $var eq "schematic_predictions"} {
            lappend lines "set schematic_predictions \$predictions" ""
            continue
        }
        lappend lines "set $var \{"
        dict for {corner p} $set {
            set items {}
            foreach key {f0 gain_db s11_max_db s11_lo_db s11_hi_db nf_db nf_max_db p1db_dbm p1db_swing_dbm p1db_current_dbm clip_v p1db_x_clip_v p1db_d1_clip_v p1db_down_v share idd i1 i2 gmid1 gmid1c gmid2} {
                lappend items $key [fmt [dict get $p $key]]
            }
            lappend items p1db_limit [dict get $p p1db_limit]
            lappend items noise [dict map {k v} [dict get $p noise] {fmt $v}]
            lappend lines "    $corner {$items}"
        }
        lappend lines "\}" ""
    }
    set span [dict get $sizes span]
    set first [dict get $span [lindex [dict keys $span] 0]]
    lappend lines "set design \{"
    lappend lines "    gain_i [fmt [dict get $sizes gain_i]] gmid_m1 [dict get $sizes gmid1_tt] gmid_m2 [dict get $sizes gmid2] split [dict get $sizes split] k [dict get $ch k]"
    lappend lines "    vctl_min [format %.3f [dict get $first vctl_min]] vctl_max [lit::spec get vdd] range_db [dict get $first range_db]"
    lappend lines "\}" ""
    set bias [lit::bias::size [dict get $sizes i1] [dict get $sizes nf1] $fw [dict get $ch l_in] $iref \
        [dict get $ch ref_w] [dict get $ch ref_l]]
    lappend lines "# the bias cell lna_bias from lit::bias: the unit current (A) and its multiples into the copy of a" \
        "# finger of M1 and into Mcap's reference, the reference resistor, and every device's W and L in um"
    lappend lines "set bias \{"
    dict for {key value} $bias { lappend lines "    [format %-9s $key] [list $value]" }
    lappend lines "\}" ""
    foreach {var set about} [list span $span "the model's gain-control span at the signed-off corners with the layout allowance, each step {vctl range_db s11_db}" \
            schematic_span [dict get $sizes schematic_span] "the same without the layout allowance, down to the same vctl_min, for the schematic's sweep"] {
        lappend lines "# $about"
        if {$allowance eq {} && $var eq "schematic_span"} {
            lappend lines "set schematic_span \$span"
            continue
        }
        lappend lines "set $var \{"
        dict for {corner c} $set {
            lappend lines "    $corner {vctl_min [format %.3f [dict get $c vctl_min]] range_db [dict get $c range_db] steps {[dict get $c steps]}}"
        }
        lappend lines "\}"
    }
    lappend lines "" "# binding rows that the model predicts to miss at a signed-off corner"
    lappend lines "set misses [list [dict get $sizes misses]]"
    lit::write_files [list $path "[join $lines \n]\n"]
    return $path
}

# lit::size -topology folded -f0 2.44e9 -vdd 1.2 -idd 6e-3
proc lit::size {args} {
    return [lit::size::run {*}$args]
}
