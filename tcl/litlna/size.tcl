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
        gmid_cg 6
        k 10
        mcap_m 8
        ref_w 4
        ref_l 0.5
        ctl_l 0.15
        peak_bound 0.6
        peak_dbm -20
        mismatch 0.05
        mim_share 0.3
        cb_ratio 3
        rg 20e3
        cg2 1.8e-12
        span_margin_db 2
        headroom 0.05
        ctl_vds 0.15
        gmid_in {5 6 7 8 9 10 11 12 13 14 15 16}
        spiral_layers {met5 {met4 met5}}
    }
    # spiral designs of this sizing run, by layer sets and inductance
    variable spirals {}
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

# reference current against tt: T / R(T), with the resistor's corner factor
proc lit::size::spread {corner} {
    set ref [lit::spec get placeholder reference]
    set settings [lit::spec get corners $corner]
    set t [dict get $settings temp]
    set factor [dict get {typical 1.0} typical]
    switch [dict get $settings res] {
        high { set factor [dict get $ref high] }
        low { set factor [dict get $ref low] }
        default { set factor 1.0 }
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
    set scale [expr {$width / 10.0}]
    set density [expr {$current / $width}]
    set pairs [lit::gmid::branch [lit::gmid::read_table $table] $l $vds]
    if {[llength $pairs] < 2} { error "$table has no gm/ID curve at L = $l, VDS = $vds" }
    set low [lit::gmid::value [lindex $pairs 0 1] id_w]
    if {$weak && $density < $low} {
        set row [lindex $pairs 0 1]
        set gmid [lindex $pairs 0 0]
        set ratio [expr {$density / $low}]
        set sid [lit::gmid::value $row sid]
        return [dict create gmid $gmid gm [expr {$gmid * $current}] \
            cgg [expr {[lit::gmid::value $row cgg] * $scale}] cdd [expr {[lit::gmid::value $row cdd] * $scale}] \
            vgs [lit::gmid::value $row vgs] sid2 [expr {$sid * $sid * $scale * $ratio}]]
    }
    set gmid [lit::gmid::invert -table $table -l $l -vds $vds -quantity id_w -value $density]
    set out [dict create gmid $gmid gm [expr {$gmid * $current}]]
    foreach q {cgg cdd vgs} {
        set v [lit::gmid lookup -table $table -l $l -vds $vds -gmid $gmid -quantity $q]
        dict set out $q [expr {$q eq "vgs" ? $v : $v * $scale}]
    }
    set sid [lit::gmid lookup -table $table -l $l -vds $vds -gmid $gmid -quantity sid]
    dict set out sid2 [expr {$sid * $sid * $scale}]
    return $out
}

proc lit::size::table {device corner} {
    variable tables
    return [file join $tables ${device}_$corner.tsv]
}

# small-signal response at one frequency; returns gain (vs EMF / 2), S11 and the noise factor
proc lit::size::response {d f} {
    variable rs
    variable k_boltzmann
    variable pi
    set w [expr {2 * $pi * $f}]
    set t [expr {[dict get $d temp] + 273.15}]
    set kt4 [expr {4 * $k_boltzmann * $t}]
    set kt0 [expr {4 * $k_boltzmann * 290.0}]
    set gm [c [dict get $d gm1]]

    set zlg [cadd [c [dict get $d r_lg]] [jw $w [dict get $d lg]]]
    set zcp [cap $w [dict get $d cp_in]]
    set zs [cpar [cadd [c [dict get $d r_ls]] [jw $w [dict get $d ls]]] [cap $w [dict get $d cp_src]]]
    set zct [cap $w [dict get $d ct]]
    set zcb [cap $w [dict get $d cb]]

    set zsrc [cadd [c $rs] $zlg]
    set hth [cdiv $zcp [cadd $zsrc $zcp]]
    set zg [cadd [cpar $zsrc $zcp] $zcb]
    set loop [cadd [cadd $zg $zct] [cadd $zs [cmul $gm [cmul $zs $zct]]]]
    set gmt [cdiv [cmul $gm [cmul $zct $hth]] $loop]

    set zcore [cadd [cadd $zcb $zct] [cadd $zs [cmul $gm [cmul $zs $zct]]]]
    set zin [cadd $zlg [cpar $zcore $zcp]]
    set s11 [cdiv [csub $zin [c $rs]] [cadd $zin [c $rs]]]

    set zx [cpar [spiral_z $d 1 $w] [cap $w [dict get $d cx]]]
    set gm2 [c [dict get $d gm2]]
    set gz [cmul $gm2 $zx]
    set share [cdiv $gz [cadd [c 1] $gz]]
    set z2 [cpar [spiral_z $d 2 $w] [cap $w [dict get $d co]]]
    set path [cmul $share $z2]

    # output noise, V^2/Hz
    set src [expr {$kt0 * $rs * [cabs2 [cmul $gmt $path]]}]
    set noise [dict create]
    dict set noise lg [expr {$kt4 * [dict get $d r_lg] * [cabs2 [cmul $gmt $path]]}]
    set loopgain [cdiv [cmul $gm $zct] $loop]
    dict set noise ls [expr {$kt4 * [dict get $d r_ls] * [cabs2 [cmul $loopgain $path]]}]
    dict set noise rg [expr {$kt4 / [dict get $d rg] * [cabs2 [cmul [cmul $zg $loopgain] $path]]}]
    set drain [csub [c 1] [cdiv [cmul $gm [cmul $zs $zct]] $loop]]
    dict set noise m1 [expr {[dict get $d sid1] * [cabs2 [cmul $drain $path]]}]
    dict set noise tank1 [expr {$kt4 * [lindex [cinv $zx] 0] * [cabs2 $path]}]
    dict set noise m2 [expr {[dict get $d sid2] * [cabs2 [cdiv $z2 [cadd [c 1] $gz]]]}]
    dict set noise tank2 [expr {$kt4 * [lindex [cinv $z2] 0] * [cabs2 $z2]}]
    set total $src
    dict for {name v} $noise { set total [expr {$total + $v}] }

    return [dict create \
        gain_db [expr {20 * log10(2 * [cabs [cmul $gmt $path]])}] \
        s11_db [expr {20 * log10([cabs $s11])}] \
        nf_db [expr {10 * log10($total / $src)}] \
        gm_total [cabs $gmt] share [cabs $share] zin $zin \
        noise [dict map {k v} $noise {expr {$v / $src}}]]
}

# one-port of tank spiral 1 or 2 from its hot end, the other end on AC ground
proc lit::size::spiral_z {d n w} {
    variable pi
    foreach key {l r cs cox rsub} { set $key [dict get $d ${key}$n] }
    return [lit::spiral::impedance $l $r $cs $cox $rsub [expr {$w / (2 * $pi)}]]
}

# frequency sweep: the gain peak and the band figures
proc lit::size::predict {d} {
    set f0 [lit::spec get f0]
    lassign [lit::spec get band] flo fhi
    set best -1e9
    set fpk 0
    for {set f 1.8e9} {$f <= 3.2e9 + 1} {set f [expr {$f + 2e6}]} {
        set g [dict get [response $d $f] gain_db]
        if {$g > $best} { set best $g; set fpk $f }
    }
    set mid [response $d $f0]
    set lo [response $d $flo]
    set hi [response $d $fhi]
    set s11 [expr {max([dict get $lo s11_db], [dict get $mid s11_db], [dict get $hi s11_db])}]
    set nf [expr {max([dict get $lo nf_db], [dict get $mid nf_db], [dict get $hi nf_db])}]
    return [dict create f0 $fpk gain_db [dict get $mid gain_db] s11_max_db $s11 \
        s11_lo_db [dict get $lo s11_db] s11_hi_db [dict get $hi s11_db] nf_db [dict get $mid nf_db] \
        nf_max_db $nf gm_total [dict get $mid gm_total] share [dict get $mid share]]
}

# peak drain current of M1 and M2 at the specification's input level
proc lit::size::peaks {d prediction} {
    variable rs
    set choices [dict get $d choices]
    set p [expr {1e-3 * pow(10, [dict get $choices peak_dbm] / 10.0)}]
    set vs [expr {sqrt(8 * $rs * $p)}]
    set i1 [expr {[dict get $prediction gm_total] * $vs}]
    return [list $i1 [expr {$i1 * [dict get $prediction share]}]]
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
    set m1 [device [table [dict get $choices in_device] $corner] [dict get $choices l_in] \
        [dict get $choices vds_in] $i1 [dict get $sizes w1]]
    set m2 [device [table [dict get $choices cg_device] $corner] [dict get $choices l_cg] \
        [dict get $choices vds_cg] $i2 [dict get $sizes w2]]

    set cap {}
    foreach name {cex cb c1 c2} {
        lassign [dict get $sizes mim $name] w n
        dict set cap $name [expr {$n * [mim_c $mim $w $w]}]
    }
    set tanks {}
    foreach n {1 2} {
        set m [lit::spiral::model [dict get $sizes spiral$n] $f0 [dict get $settings res] [dict get $settings temp]]
        dict set tanks l$n [dict get $m l]
        dict set tanks r$n [dict get $m rac]
        foreach key {cs cox rsub} { dict set tanks $key$n [dict get $m $key] }
    }
    return [dict create {*}$tanks choices $choices temp [dict get $settings temp] spread $s i1 $i1 i2 $i2 \
        gm1 [dict get $m1 gm] sid1 [dict get $m1 sid2] gm2 [dict get $m2 gm] sid2 [dict get $m2 sid2] \
        gmid1 [dict get $m1 gmid] gmid2 [dict get $m2 gmid] \
        ct [expr {[dict get $m1 cgg] + [dict get $cap cex]}] cb [dict get $cap cb] \
        lg [dict get $sizes lg] ls [dict get $sizes ls] \
        r_lg [expr {$w0 * [dict get $sizes lg] / [lit::spec get package lg q]}] \
        r_ls [expr {$w0 * [dict get $sizes ls] / [lit::spec get package ls q]}] \
        cp_in [expr {[lit::spec get pad rf_in] + [lit::spec get routing rf_in]}] \
        cp_src [expr {[lit::spec get pad rf_src] + [lit::spec get routing rf_src]}] \
        rg [dict get $choices rg] \
        cx [expr {[dict get $cap c1] + [dict get $m1 cdd] + [dict get $m2 cgg]}] \
        co [expr {[dict get $cap c2] + [lit::spec get load] + [dict get $m2 cdd]}]]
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
        set z [dict get [lit::size::response $d [lit::spec get f0]] zin]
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
# grid of 0.25 %, so that candidates of nearly the same tank share one design
proc lit::size::spiral {layersets target} {
    variable spirals
    set grid [expr {exp(round(log($target) / 0.0025) * 0.0025)}]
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

# the worst-corner current budget: typical branch current I for M1 and for M2
proc lit::size::budget {choices idd_max nf1} {
    set spreads {}
    foreach corner [dict keys [lit::spec get corners]] { dict set spreads $corner [spread $corner] }
    lassign [pick $spreads max] worst smax
    set total [expr {$idd_max / ($smax * (1 + [dict get $choices mismatch]))}]
    set core [lit::spec get placeholder reference core]
    set k [dict get $choices k]
    set i [expr {($total - $core) / (2 + 1.0 / $k + 1.0 / $nf1)}]
    if {$i <= 0} {
        error "current: the budget of [format %.3g [expr {$idd_max * 1e3}]] mA leaves no current for the branches at corner $worst (x[format %.2f $smax])"
    }
    return [list $i $worst $smax]
}

# one candidate: M1's gm/ID and the current gain from the input to M1's drain
proc lit::size::candidate {choices i gmid1 gain_i} {
    set fw [dict get $choices finger_w]
    set tt_in [table [dict get $choices in_device] tt]
    set idw [lit::gmid lookup -table $tt_in -l [dict get $choices l_in] -vds [dict get $choices vds_in] -gmid $gmid1 -quantity id_w]
    set nf1 [expr {max(2, 2 * int(round($i / $idw / $fw / 2.0)))}]
    set w1 [expr {$nf1 * $fw}]
    set m1 [device $tt_in [dict get $choices l_in] [dict get $choices vds_in] $i $w1]

    set tt_cg [table [dict get $choices cg_device] tt]
    set idw2 [lit::gmid lookup -table $tt_cg -l [dict get $choices l_cg] -vds [dict get $choices vds_cg] -gmid [dict get $choices gmid_cg] -quantity id_w]
    set k [dict get $choices k]
    # an even finger count for M2r too, so that both ends of every device are sources
    set nf2 [expr {max(2 * $k, 2 * $k * int(round($i / $idw2 / $fw / (2.0 * $k))))}]
    set w2 [expr {$nf2 * $fw}]
    set m2 [device $tt_cg [dict get $choices l_cg] [dict get $choices vds_cg] $i $w2]

    set ct [expr {[dict get $m1 gm] / ($gain_i * [w0])}]
    set cex [expr {$ct - [dict get $m1 cgg]}]
    if {$cex < 0.05e-12} {
        error "p1db: M1 alone has [format %.3g [expr {[dict get $m1 cgg] * 1e15}]] fF of Cgg, more than the Ct of [format %.3g [expr {$ct * 1e15}]] fF that the current gain allows"
    }
    set share [dict get $choices mim_share]
    set layersets [dict get $choices spiral_layers]
    set cxpar [expr {[dict get $m1 cdd] + [dict get $m2 cgg]}]
    lassign [tank $cxpar $share $layersets] spiral1 c1
    set copar [expr {[lit::spec get load] + [dict get $m2 cdd]}]
    lassign [tank $copar $share $layersets] spiral2 c2
    set mim [mim_model typical]
    set sizes [dict create choices $choices i1 $i i2 $i nf1 $nf1 w1 $w1 nf2 $nf2 w2 $w2 \
        spiral1 $spiral1 spiral2 $spiral2 l1 [dict get $spiral1 model l] l2 [dict get $spiral2 model l] \
        lg 1e-9 ls 1e-9 mim [dict create \
            cex [mim_units $mim $cex] cb [mim_units $mim [expr {[dict get $choices cb_ratio] * $ct}]] \
            c1 [mim_units $mim $c1] c2 [mim_units $mim $c2] cg2 [mim_units $mim [dict get $choices cg2]]]]
    set d [corner_model $sizes tt]
    lassign [match $d] ls lg
    dict set sizes ls $ls
    dict set sizes lg $lg
    return $sizes
}

# predictions at every corner of the specification for a sized block
proc lit::size::all_corners {sizes} {
    set out {}
    foreach corner [dict keys [lit::spec get corners]] {
        set d [corner_model $sizes $corner]
        set p [predict $d]
        lassign [peaks $d $p] p1 p2
        dict set p peak1_ratio [expr {$p1 / [dict get $d i1]}]
        dict set p peak2_ratio [expr {$p2 / [dict get $d i2]}]
        dict set p i1 [dict get $d i1]
        dict set p i2 [dict get $d i2]
        dict set p gmid1 [dict get $d gmid1]
        dict set p gmid2 [dict get $d gmid2]
        dict set p idd [idd $sizes $corner]
        dict set out $corner $p
    }
    return $out
}

proc lit::size::idd {sizes corner} {
    set choices [dict get $sizes choices]
    set s [spread $corner]
    set i1 [dict get $sizes i1]
    set i2 [dict get $sizes i2]
    set core [lit::spec get placeholder reference core]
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

proc lit::size::check_peaks {predictions bound corners} {
    set worst {}
    foreach corner $corners {
        foreach key {peak1_ratio peak2_ratio} {
            dict set worst $corner/$key [dict get $predictions $corner $key]
        }
    }
    lassign [pick $worst max] where value
    if {$value > $bound} {
        lassign [split $where /] corner key
        set device [expr {$key eq "peak1_ratio" ? "M1" : "M2"}]
        error "p1db: the peak signal current of $device at -20 dBm is [format %.3f $value] of its DC current at corner $corner, over the bound of $bound"
    }
    return [list $where $value]
}

# binding rows that the model can judge, at the signed-off corners. A predicted gain under its
# limit is refused, because more current is the only cure. NF and S11 are reported as predicted
# misses and left to simulation, since the model's figures are no pass marks.
proc lit::size::check_limits {predictions corners} {
    set limits [lit::spec get limits]
    set misses {}
    foreach {row key sense hard} {gain gain_db min 1 nf nf_max_db max 0 s11 s11_max_db max 0} {
        set bound [dict get $limits $row $sense]
        set values [dict create]
        foreach corner $corners { dict set values $corner [dict get $predictions $corner $key] }
        lassign [pick $values $sense] corner value
        if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
            set text "[dict get $limits $row figure]: predicted [format %.2f $value] [dict get $limits $row unit] at corner $corner, past the limit of $bound"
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
    set corners [dict keys [lit::spec get corners]]
    set needs [dict create]
    foreach {device l vds} [list [dict get $ch in_device] [dict get $ch l_in] [dict get $ch vds_in] \
            [dict get $ch cg_device] [dict get $ch l_cg] [dict get $ch vds_cg] \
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
    set options [dict merge {-topology folded -tables build/gmid -out build/size/lna.tcl -choices {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-topology -f0 -vdd -idd -tables -out -choices}} { error "lit::size: unknown option '$key'" }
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
    set ch [merge_choices [dict get $options -choices]]
    check_tables $ch

    set signoff [lmap {name s} [lit::spec get corners] {
        if {[dict get $s role] eq "signoff"} { set name } else continue
    }]

    # the current split depends on M1's finger count through its mirror, so repeat until it settles
    set nf_guess 32
    for {set pass 0} {$pass < 4} {incr pass} {
        lassign [budget $ch [lit::spec get idd_max] $nf_guess] i worst smax
        set best [select $ch $i $signoff]
        set nf1 [dict get $best sizes nf1]
        if {$nf1 == $nf_guess} break
        set nf_guess $nf1
    }
    set sizes [dict get $best sizes]
    dict set sizes gain_i [dict get $best gain_i]
    dict set sizes gmid1_tt [dict get $best gmid1]
    set predictions [all_corners $sizes]
    check_budget $predictions [lit::spec get idd_max]
    check_peaks $predictions [dict get $ch peak_bound] $signoff
    set misses [check_limits $predictions $signoff]
    dict set sizes span [span $sizes]
    dict set sizes misses $misses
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

# for each gm/ID of M1, the largest current gain that holds the peak bound, then the least NF
proc lit::size::select {ch i signoff} {
    set best {}
    set reasons {}
    foreach gmid1 [dict get $ch gmid_in] {
        set gain_i 2.0
        set ok 0
        for {set k 0} {$k < 8} {incr k} {
            if {[catch {candidate $ch $i $gmid1 $gain_i} sizes]} {
                lappend reasons "gm/ID $gmid1: $sizes"
                break
            }
            set predictions {}
            foreach corner $signoff {
                set d [corner_model $sizes $corner]
                set p [response $d [lit::spec get f0]]
                lassign [peaks $d $p] p1 p2
                dict set predictions $corner [dict create peak1_ratio [expr {$p1 / [dict get $d i1]}] \
                    peak2_ratio [expr {$p2 / [dict get $d i2]}] nf_db [dict get $p nf_db]]
            }
            if {[catch {check_headroom $sizes [dict keys [lit::spec get corners]] [dict get $ch headroom]} message]} {
                lappend reasons "gm/ID $gmid1: $message"
                break
            }
            lassign [check_peaks_value $predictions $signoff] worstratio
            set target [expr {[dict get $ch peak_bound] * 0.98}]
            if {$worstratio <= [dict get $ch peak_bound] && $worstratio > 0.9 * $target} { set ok 1; break }
            set gain_i [expr {$gain_i * $target / $worstratio}]
        }
        if {!$ok} continue
        set nf [dict get $predictions tt nf_db]
        if {$best eq {} || $nf < [dict get $best nf]} {
            set best [dict create nf $nf sizes $sizes gmid1 $gmid1 gain_i $gain_i]
        }
    }
    if {$best eq {}} {
        error "lit::size: no gm/ID of M1 from [lindex [dict get $ch gmid_in] 0] to [lindex [dict get $ch gmid_in] end] gives a design ([join $reasons {; }])"
    }
    return $best
}

proc lit::size::check_peaks_value {predictions corners} {
    set worst 0
    foreach corner $corners {
        foreach key {peak1_ratio peak2_ratio} {
            set worst [expr {max($worst, [dict get $predictions $corner $key])}]
        }
    }
    return $worst
}

# gain-control span at tt: the vctl at which the gain is the range row plus a margin below its top
proc lit::size::span {sizes} {
    set choices [dict get $sizes choices]
    set d [corner_model $sizes tt]
    set top [dict get [response $d [lit::spec get f0]] gain_db]
    set want [expr {[lit::spec get limits gainctl_range min] + [dict get $choices span_margin_db]}]
    set tt_cg [table [dict get $choices cg_device] tt]
    set tt_n [table nfet_01v8 tt]
    set wctl [expr {[dict get $choices mcap_m] * [dict get $choices ref_w]}]
    set imax [expr {[dict get $sizes i2] / [dict get $choices k]}]
    set steps {}
    set vctl [lit::spec get vdd]
    set found {}
    for {set k 0} {$k <= 240} {incr k} {
        set vctl [expr {[lit::spec get vdd] - 0.005 * $k}]
        # Mctl in saturation with its source near ground sets the replica current below the cap
        set ictl [ctl_current $tt_n $vctl $wctl [dict get $choices ctl_l]]
        set irep [expr {min($imax, $ictl)}]
        set i2 [expr {$irep * [dict get $choices k]}]
        set m2 [device $tt_cg [dict get $choices l_cg] [dict get $choices vds_cg] $i2 [dict get $sizes w2] 1]
        dict set d gm2 [dict get $m2 gm]
        dict set d sid2 [dict get $m2 sid2]
        set r [response $d [lit::spec get f0]]
        set range [expr {$top - [dict get $r gain_db]}]
        lappend steps [list [format %.3f $vctl] [format %.2f $range] [format %.2f [dict get $r s11_db]]]
        if {$range >= $want} { set found $vctl; break }
    }
    if {$found eq {}} {
        error "gainctl.range_db: the model reaches only [format %.2f $range] dB of control, short of $want dB"
    }
    return [dict create vctl_min $found vctl_max [lit::spec get vdd] range_db [format %.2f $range] steps $steps]
}

# drain current of the control device at a gate voltage, from the table's VGS column
proc lit::size::ctl_current {table vctl width l} {
    set rows [lit::gmid::read_table $table]
    set best {}
    foreach row $rows {
        if {abs([lindex $row 0] - $l) < 1e-9 && abs([lindex $row 1] - 0.3) < 1e-9} {
            lappend best [list [lindex $row 2] [lindex $row 3]]
        }
    }
    set best [lsort -real -index 0 $best]
    set prev {}
    foreach pair $best {
        lassign $pair v i
        if {$v >= $vctl} {
            if {$prev eq {}} { return [expr {$i * $width / 10.0}] }
            lassign $prev pv pi
            set t [expr {($vctl - $pv) / ($v - $pv)}]
            return [expr {($pi + $t * ($i - $pi)) * $width / 10.0}]
        }
        set prev $pair
    }
    return [expr {[lindex $best end 1] * $width / 10.0}]
}

proc lit::size::fmt {v} { return [format %.6g $v] }

# the model's figures for every corner, read back from a sizing file
proc lit::size::predictions {path} {
    if {![file readable $path]} { error "sizing file $path cannot be read (make size)" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} { error "sizing file $path: $message" }
        if {![$child eval {info exists predictions}]} { error "sizing file $path: 'predictions' is not set" }
        set predictions [$child eval {set predictions}]
    } finally {
        interp delete $child
    }
    if {[catch {dict size $predictions}] || [dict size $predictions] == 0} {
        error "sizing file $path: 'predictions' is not a dictionary of corners"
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
    foreach {name key} {Cb cb Cex cex C1 c1 C2 c2 Cg2 cg2} {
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
    lappend lines "# model figures for every corner, for comparison with simulation only"
    lappend lines "set predictions \{"
    dict for {corner p} $predictions {
        set items {}
        foreach key {f0 gain_db s11_max_db s11_lo_db s11_hi_db nf_db nf_max_db idd i1 i2 gmid1 gmid2 peak1_ratio peak2_ratio} {
            lappend items $key [fmt [dict get $p $key]]
        }
        lappend lines "    $corner {$items}"
    }
    lappend lines "\}" ""
    set span [dict get $sizes span]
    lappend lines "set design \{"
    lappend lines "    gain_i [fmt [dict get $sizes gain_i]] gmid_m1 [dict get $sizes gmid1_tt] k [dict get $ch k]"
    lappend lines "    vctl_min [format %.3f [dict get $span vctl_min]] vctl_max [dict get $span vctl_max] range_db [dict get $span range_db]"
    lappend lines "\}"
    lappend lines "" "# binding rows that the model predicts to miss at a signed-off corner"
    lappend lines "set misses [list [dict get $sizes misses]]"
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]
    puts $fh [join $lines \n]
    close $fh
    file rename -force $path.tmp $path
    return $path
}

# lit::size -topology folded -f0 2.44e9 -vdd 1.2 -idd 6e-3
proc lit::size {args} {
    return [lit::size::run {*}$args]
}
