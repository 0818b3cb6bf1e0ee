# lit::spiral: square spiral inductors in met5, or met4 and met5 in parallel, with their model.
# Every kit value comes from the kit's files: widths, spacings, thicknesses and via resistances
# from the tech LEF, sheet resistances and temperature coefficients from the ngspice models, and
# capacitances from Magic's extraction rules. The substrate conductance is the specification's.

namespace eval lit::spiral {
    variable mu0 [expr {4e-7 * 3.141592653589793}]
    variable pi 3.141592653589793
    variable kitdata {}
    variable stacks {met5 {met5} {met4 met5} {met4 met5}}
    variable defaults {
        -layers {met5}
        -report q
        -corner tt
    }
    # search grid: widths in steps of 0.5 um and turns in quarter turns
    variable width_step 0.5
    variable width_max 20.0
    variable turn_min 1.5
    variable turn_max 10.0
}

# one LEF layer or via block as a dict of its statements
proc lit::spiral::lef_layer {text name} {
    set first [string first "\nLAYER $name\n" $text]
    set last [string first "\nEND $name\n" $text $first]
    if {$first < 0 || $last < 0} { error "the tech LEF has no layer $name" }
    set body [string range $text $first $last]
    set out {}
    foreach line [split $body \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set words [string map {; {}} $line]
        switch -glob -- $line {
            "WIDTH *" { if {![dict exists $out width]} { dict set out width [lindex $words 1] } }
            "SPACING *" { dict set out spacing [lindex $words 1] }
            "THICKNESS *" { dict set out thickness [lindex $words 1] }
            "RESISTANCE RPERSQ *" { dict set out lef_rsh [lindex $words 2] }
            "RESISTANCE *" { dict set out resistance [lindex $words 1] }
            "ENCLOSURE BELOW *" { dict set out enc_below [lindex $words 2] }
            "ENCLOSURE ABOVE *" { dict set out enc_above [lindex $words 2] }
        }
    }
    # a spacing table: the first width row is the minimum spacing, later rows apply to wide wires
    if {[regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+\S+\s+([^;]*);} $body -> table]} {
        set rows {}
        foreach {key width space} $table {
            if {$key ne "WIDTH"} { error "the tech LEF's spacing table of $name is not read" }
            lappend rows [list $width $space]
        }
        dict set out spacing [lindex $rows 0 1]
        dict set out wide $rows
    }
    return $out
}

proc lit::spiral::slurp {path} {
    if {![file readable $path]} { error "kit file $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# the layers that a spiral uses, from the kit's tech LEF, models and Magic rules
proc lit::spiral::kit {} {
    variable kitdata
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set root [file join $::env(PDK_ROOT) $pdk]
    if {[dict exists $kitdata $root]} { return [dict get $kitdata $root] }
    if {![file isdirectory $root]} { error "no kit at $root" }
    set lefdir [file join $root libs.ref sky130_fd_sc_hd techlef]
    set models [file join $root libs.tech combined continuous]
    set lef [dict create]
    foreach {key file} {nom sky130_fd_sc_hd__nom.tlef high sky130_fd_sc_hd__max.tlef low sky130_fd_sc_hd__min.tlef} {
        dict set lef $key [slurp [file join $lefdir $file]]
    }
    set resistors [slurp [file join $models models_resistors.spice]]
    set tech [slurp [file join $root libs.tech magic $pdk.tech]]
    set data {}
    foreach layer {met3 met4 met5} {
        set d [lef_layer [dict get $lef nom] $layer]
        foreach key {width spacing thickness} {
            if {![dict exists $d $key]} { error "the tech LEF gives no $key for $layer" }
        }
        set n [string index $layer end]
        foreach {corner file} {nom nom high high low low} {
            set text [slurp [file join $models parameters_res_$file.spice]]
            if {![regexp "sw_sky130_fd_pr__res_generic_m${n}_rs = \\{(\[-0-9.e+\]+)\\+corner_factor\\*(\[-0-9.e+\]+)\\}" $text -> base delta]} {
                error "parameters_res_$file.spice gives no sheet resistance for $layer"
            }
            dict set d rsh $corner [expr {$base + $delta}]
        }
        foreach key {tc1 tc2} {
            if {![regexp "\\.param\\s+${key}sky130_fd_pr__res_generic_m$n=\\s*(\[-0-9.e+\]+)" $resistors -> v]} {
                error "models_resistors.spice gives no $key for $layer"
            }
            dict set d $key $v
        }
        if {![regexp -line "^\\.model sky130_fd_pr__res_generic_m$n r \[^\n\]*tref = (\[0-9.\]+)\\s*$" $resistors -> tref]} {
            error "models_resistors.spice gives no tref for $layer"
        }
        dict set d tref $tref
        foreach {key rule} {area defaultareacap perimeter defaultperimeter} {
            if {![regexp "\n\\s*$rule\\s+allm$n\\s+metal$n\\s+(\[0-9.\]+)" $tech -> v]} {
                error "$pdk.tech gives no $rule for $layer"
            }
            # aF per um^2 and aF per um
            dict set d $key [expr {$v * 1e-18}]
        }
        dict set data $layer $d
    }
    foreach upper {met4 met5} {
        set n [string index $upper end]
        if {![regexp "\n\\s*defaultoverlap\\s+allm$n\\s+metal$n\\s+allm3\\s+metal3\\s+(\[0-9.\]+)" $tech -> v]} {
            error "$pdk.tech gives no overlap of $upper over met3"
        }
        dict set data $upper over_met3 [expr {$v * 1e-18}]
    }
    foreach via {via3 via4} {
        set d [lef_layer [dict get $lef nom] $via]
        foreach corner {high low} {
            dict set d resistance_$corner [dict get [lef_layer [dict get $lef $corner] $via] resistance]
        }
        dict set d resistance_nom [dict get $d resistance]
        dict set data $via $d
    }
    dict set kitdata $root $data
    return $data
}

# width and spacing rules of a layer set: the strictest of its layers; a via4 row must fit
proc lit::spiral::rules {layers} {
    set kit [kit]
    set width 0
    set spacing 0
    foreach layer $layers {
        set width [expr {max($width, [dict get $kit $layer width])}]
        set spacing [expr {max($spacing, [dict get $kit $layer spacing])}]
    }
    if {[llength $layers] == 2} {
        set via [dict get $kit via4]
        set width [expr {max($width, [dict get $via width] + 2 * max([dict get $via enc_below], [dict get $via enc_above]))}]
    }
    return [list $width $spacing]
}

proc lit::spiral::check_layers {layers} {
    if {$layers ni {met5 {met4 met5}}} {
        error "spiral layers '$layers' are not supported (met5, or met4 met5)"
    }
}

# least spacing at a width, from the wide-wire rows of each layer
proc lit::spiral::spacing_at {layers width} {
    set kit [kit]
    set spacing 0
    foreach layer $layers {
        set s [dict get $kit $layer spacing]
        if {[dict exists $kit $layer wide]} {
            foreach row [dict get $kit $layer wide] {
                lassign $row w rowspace
                if {$width >= $w} { set s $rowspace }
            }
        }
        set spacing [expr {max($spacing, $s)}]
    }
    return $spacing
}

# centre-line segments of a square spiral from its outer corner inwards: {x1 y1 x2 y2} in um
proc lit::spiral::segments {d w s turns} {
    set pitch [expr {$w + $s}]
    set count [expr {int(round(4 * $turns))}]
    set a [expr {$d - $w}]
    set x [expr {$w / 2.0}]
    set y [expr {$w / 2.0}]
    set out {}
    for {set i 1} {$i <= $count} {incr i} {
        set length [expr {$i == 1 ? $a : $a - (($i - 2) / 2) * $pitch}]
        if {$length <= 0} { error "the spiral closes before its last turn" }
        switch [expr {($i - 1) % 4}] {
            0 { set nx [expr {$x + $length}]; set ny $y }
            1 { set nx $x; set ny [expr {$y + $length}] }
            2 { set nx [expr {$x - $length}]; set ny $y }
            3 { set nx $x; set ny [expr {$y - $length}] }
        }
        lappend out [list $x $y $nx $ny]
        set x $nx
        set y $ny
    }
    return $out
}

# the geometry of one spiral, checked against the kit's rules and the specification's bounds
proc lit::spiral::geometry {layers w s d turns} {
    check_layers $layers
    foreach {name v} [list width $w spacing $s "outer size" $d turns $turns] {
        if {![string is double -strict $v] || $v <= 0} { error "spiral $name '$v' is not a positive number" }
    }
    lassign [rules $layers] wmin smin
    set smin [expr {max($smin, [spacing_at $layers $w])}]
    if {$w < $wmin - 1e-9} { error "spiral width $w um is under the kit's minimum of $wmin um for [join $layers +]" }
    if {$s < $smin - 1e-9} { error "spiral spacing $s um is under the kit's minimum of $smin um for [join $layers +] at width $w um" }
    if {abs(4 * $turns - round(4 * $turns)) > 1e-9 || $turns < 1} {
        error "spiral turns $turns is not a whole number of quarter turns from 1 up"
    }
    set bound [lit::spec get spiral outer]
    if {$d > $bound * 1e6 + 1e-9} { error "spiral outer size $d um is over the specification's bound of [format %g [expr {$bound * 1e6}]] um" }
    set inner [expr {$d - 2 * $turns * $w - 2 * ($turns - 1) * $s}]
    set hole [lit::spec get spiral hole]
    if {$inner < $hole * $d - 1e-9} {
        error "spiral inner hole [format %.2f $inner] um is under [format %g $hole] of the outer size $d um"
    }
    set segs [segments $d $w $s $turns]
    set length 0.0
    foreach seg $segs {
        lassign $seg x1 y1 x2 y2
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return [dict create layers $layers w $w s $s d $d turns $turns inner $inner length $length \
        area [expr {$d * $d}] segments $segs]
}

# current-sheet inductance of a square spiral, from the mean diameter and the fill ratio
proc lit::spiral::l_sheet {g} {
    variable mu0
    set n [dict get $g turns]
    set dout [expr {[dict get $g d] * 1e-6}]
    set din [expr {[dict get $g inner] * 1e-6}]
    set davg [expr {($dout + $din) / 2}]
    set rho [expr {($dout - $din) / ($dout + $din)}]
    return [expr {$mu0 * $n * $n * $davg * 1.27 / 2 * (log(2.07 / $rho) + 0.18 * $rho + 0.13 * $rho * $rho)}]
}

# Greenhouse sum: self inductance of each straight bar and the mutual inductance of every pair
# of parallel segments, positive for currents in the same sense
proc lit::spiral::l_greenhouse {g} {
    variable mu0
    variable pi
    set t [thickness [dict get $g layers]]
    set w [dict get $g w]
    set segs [dict get $g segments]
    set total 0.0
    foreach seg $segs {
        lassign $seg x1 y1 x2 y2
        set l [expr {(abs($x2 - $x1) + abs($y2 - $y1)) * 1e-6}]
        set wt [expr {($w + $t) * 1e-6}]
        set total [expr {$total + $mu0 * $l / (2 * $pi) * (log(2 * $l / $wt) + 0.50049 + $wt / (3 * $l))}]
    }
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set m [mutual [lindex $segs $i] [lindex $segs $j]]
            set total [expr {$total + 2 * $m}]
        }
    }
    return $total
}

# mutual inductance of two straight filaments, zero unless parallel
proc lit::spiral::mutual {a b} {
    variable mu0
    variable pi
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ahor [expr {$ay1 == $ay2}]
    set bhor [expr {$by1 == $by2}]
    if {$ahor != $bhor} { return 0.0 }
    if {$ahor} {
        set dist [expr {abs($ay1 - $by1) * 1e-6}]
        set p1 $ax1; set p2 $ax2; set q1 $bx1; set q2 $bx2
    } else {
        set dist [expr {abs($ax1 - $bx1) * 1e-6}]
        set p1 $ay1; set p2 $ay2; set q1 $by1; set q2 $by2
    }
    set sign [expr {(($p2 - $p1) * ($q2 - $q1)) > 0 ? 1.0 : -1.0}]
    set a1 [expr {min($p1, $p2) * 1e-6}]
    set a2 [expr {max($p1, $p2) * 1e-6}]
    set b1 [expr {min($q1, $q2) * 1e-6}]
    set b2 [expr {max($q1, $q2) * 1e-6}]
    if {$dist == 0} { return 0.0 }
    # x asinh(x / d) - sqrt(x^2 + d^2), with asinh written out
    set f {{x d} { expr {$x * log($x / $d + sqrt(($x / $d) ** 2 + 1)) - sqrt($x * $x + $d * $d)} }}
    set m [expr {[apply $f [expr {$a2 - $b1}] $dist] - [apply $f [expr {$a2 - $b2}] $dist]
        - [apply $f [expr {$a1 - $b1}] $dist] + [apply $f [expr {$a1 - $b2}] $dist]}]
    return [expr {$sign * $mu0 / (4 * $pi) * $m}]
}

# total metal thickness of the layer set, for the self inductance of a bar
proc lit::spiral::thickness {layers} {
    set kit [kit]
    set t 0.0
    foreach layer $layers { set t [expr {$t + [dict get $kit $layer thickness]}] }
    return $t
}

# sheet resistance at a resistor corner and temperature
proc lit::spiral::rsh {layer rescorner temp} {
    set d [dict get [kit] $layer]
    set corner [dict get {typical nom high high low low} $rescorner]
    set dt [expr {$temp - [dict get $d tref]}]
    return [expr {[dict get $d rsh $corner] * (1 + [dict get $d tc1] * $dt + [dict get $d tc2] * $dt * $dt)}]
}

# resistance factor of a conductor of thickness t at skin depth delta: t / (delta (1 - exp(-t / delta)))
proc lit::spiral::skin {rsh t f} {
    variable mu0
    variable pi
    set sigma [expr {1.0 / ($rsh * $t * 1e-6)}]
    set delta [expr {sqrt(2.0 / (2 * $pi * $f * $mu0 * $sigma)) * 1e6}]
    return [expr {$t / ($delta * (1 - exp(-$t / $delta)))}]
}

# cuts of a via in a square of side w
proc lit::spiral::cuts {via w} {
    set d [dict get [kit] $via]
    set enc [expr {max([dict get $d enc_below], [dict get $d enc_above])}]
    set per [expr {int(floor(($w - 2 * $enc + [dict get $d spacing]) / ([dict get $d width] + [dict get $d spacing])))}]
    return [expr {max(1, $per) ** 2}]
}

# the stated model at one frequency, resistor corner and temperature
proc lit::spiral::model {g f rescorner temp} {
    variable pi
    set kit [kit]
    set layers [dict get $g layers]
    set w [dict get $g w]
    set length [dict get $g length]
    set l [l_sheet $g]

    # winding: layers in parallel, each with its own skin factor
    set gdc 0.0
    set gac 0.0
    foreach layer $layers {
        set r [rsh $layer $rescorner $temp]
        set rdc [expr {$r * $length / $w}]
        set gdc [expr {$gdc + 1.0 / $rdc}]
        set gac [expr {$gac + 1.0 / ($rdc * [skin $r [dict get $kit $layer thickness] $f])}]
    }

    # underpass in met3 across every turn, reached through via4 and via3 at both ends
    set under [expr {[dict get $g turns] * ($w + [dict get $g s]) + $w}]
    set r3 [rsh met3 $rescorner $temp]
    set rudc [expr {$r3 * $under / $w}]
    set ruac [expr {$rudc * [skin $r3 [dict get $kit met3 thickness] $f]}]
    set corner [dict get {typical nom high high low low} $rescorner]
    set tc [lit::spec get spiral via_tc]
    set rvia 0.0
    foreach via {via4 via3} {
        set rvia [expr {$rvia + 2 * [dict get $kit $via resistance_$corner] / [cuts $via $w] * (1 + $tc * ($temp - 27))}]
    }
    set rdc [expr {1.0 / $gdc + $rudc + $rvia}]
    set rac [expr {1.0 / $gac + $ruac + $rvia}]

    # capacitance of the lowest spiral layer to the substrate, the underpass under the turns, and
    # the substrate conductance under the metal
    set bottom [lindex $layers 0]
    set area [expr {$length * $w}]
    set cox [expr {$area * [dict get $kit $bottom area] + 2 * $length * [dict get $kit $bottom perimeter]
        + $under * $w * [dict get $kit met3 area]}]
    set cs [expr {[dict get $g turns] * $w * $w * [dict get $kit $bottom over_met3]}]
    set rsub [expr {2.0 / ($area * [lit::spec get spiral substrate])}]

    set q [q_at $l $rac $cs $cox $rsub $f]
    return [dict create l $l rdc $rdc rac $rac cox $cox cs $cs rsub $rsub q $q \
        srf [srf $l $rac $cs $cox $rsub $f] f $f]
}

# one-port impedance at the hot end with the other end on AC ground: the winding, the underpass
# across it, and the hot end's half of the oxide in series with its substrate resistance
proc lit::spiral::impedance {l r cs cox rsub f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    lassign [list $r [expr {$w * $l}]] a b
    set den [expr {$a * $a + $b * $b}]
    set gr [expr {$a / $den}]
    set gi [expr {-$b / $den}]
    set gi [expr {$gi + $w * $cs}]
    if {$cox > 0} {
        set xc [expr {-1.0 / ($w * $cox / 2)}]
        set den [expr {$rsub * $rsub + $xc * $xc}]
        set gr [expr {$gr + $rsub / $den}]
        set gi [expr {$gi - $xc / $den}]
    }
    set den [expr {$gr * $gr + $gi * $gi}]
    return [list [expr {$gr / $den}] [expr {-$gi / $den}]]
}

proc lit::spiral::q_at {l r cs cox rsub f} {
    lassign [impedance $l $r $cs $cox $rsub $f] re im
    return [expr {$im / $re}]
}

# the first frequency above f where the reactance turns capacitive
proc lit::spiral::srf {l r cs cox rsub f} {
    set lo $f
    if {[lindex [impedance $l $r $cs $cox $rsub $lo] 1] <= 0} { return $lo }
    set hi [expr {2 * $f}]
    while {[lindex [impedance $l $r $cs $cox $rsub $hi] 1] > 0} {
        set lo $hi
        set hi [expr {2 * $hi}]
        if {$hi > 1e12} { return $hi }
    }
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex [impedance $l $r $cs $cox $rsub $mid] 1] > 0} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2}]
}

# outer size for an inductance at a width, spacing and turn count; {} when the bounds leave none
proc lit::spiral::outer_for {target layers w s turns} {
    set bound [expr {[lit::spec get spiral outer] * 1e6}]
    set hole [lit::spec get spiral hole]
    # least outer size that leaves the hole
    set dmin [expr {(2 * $turns * $w + 2 * ($turns - 1) * $s) / (1 - $hole)}]
    if {$dmin > $bound} { return {} }
    set make {{layers w s d turns} {
        set inner [expr {$d - 2 * $turns * $w - 2 * ($turns - 1) * $s}]
        lit::spiral::l_sheet [dict create turns $turns d $d inner $inner]
    }}
    if {[apply $make $layers $w $s $dmin $turns] > $target} { return {} }
    if {[apply $make $layers $w $s $bound $turns] < $target} { return {} }
    set lo $dmin
    set hi $bound
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[apply $make $layers $w $s $mid $turns] < $target} { set lo $mid } else { set hi $mid }
    }
    # the drawing grid is 5 nm
    return [expr {ceil($hi * 200) / 200.0}]
}

# the spiral of best Q at f0 for an inductance, with self-resonance at least the stated multiple
# of f0; returns the geometry with its model at the typical corner
proc lit::spiral::design {target layers f {spacing {}}} {
    variable width_step
    variable width_max
    variable turn_min
    variable turn_max
    check_layers $layers
    lassign [rules $layers] wmin smin
    set margin [lit::spec get spiral srf]
    set widths [list $wmin]
    for {set w [expr {ceil(($wmin + 1e-9) / $width_step) * $width_step}]} {$w <= $width_max + 1e-9} {set w [expr {$w + $width_step}]} {
        lappend widths $w
    }
    set candidates {}
    foreach w $widths {
        set s [expr {$spacing eq {} ? [max_spacing $layers $w] : $spacing}]
        for {set turns $turn_min} {$turns <= $turn_max + 1e-9} {set turns [expr {$turns + 0.25}]} {
            set d [outer_for $target $layers $w $s $turns]
            if {$d eq {}} continue
            if {[catch {geometry $layers $w $s $d $turns} g]} continue
            set m [model $g $f typical 27]
            if {[dict get $m srf] < $margin * $f} continue
            lappend candidates [list [dict get $m q] $g $m]
        }
    }
    if {$candidates eq {}} {
        error "spiral: no [join $layers +] spiral of [format %.3g [expr {$target * 1e9}]] nH fits the bound of [format %g [expr {[lit::spec get spiral outer] * 1e6}]] um with its self-resonance at [format %g $margin] f0"
    }
    return [best $candidates]
}

# the candidate of greatest Q; ties keep the first
proc lit::spiral::best {candidates} {
    set best {}
    foreach c $candidates {
        if {$best eq {} || [lindex $c 0] > [lindex $best 0]} { set best $c }
    }
    lassign $best q g m
    return [dict merge $g [dict create model $m]]
}

# lit::spiral -L 3n -layers {met4 met5} -report q|geometry|model [-corner NAME] [-f F]
proc lit::spiral {args} {
    if {[llength $args] % 2} { error "lit::spiral: options come in pairs (-name value)" }
    set options [dict merge $lit::spiral::defaults $args]
    foreach key [dict keys $options] {
        if {$key ni {-L -layers -report -corner -f -spacing}} { error "lit::spiral: unknown option '$key'" }
    }
    if {![dict exists $options -L]} { error "lit::spiral: -L is required" }
    set target [lit::spiral::value -L [dict get $options -L]]
    if {$target <= 0 || $target > 100e-9} { error "lit::spiral: -L [dict get $options -L] is outside 0 to 100 nH" }
    set f [expr {[dict exists $options -f] ? [lit::spiral::value -f [dict get $options -f]] : [lit::spec get f0]}]
    set layers [dict get $options -layers]
    foreach layer $layers {
        if {$layer ni {met3 met4 met5}} { error "lit::spiral: unknown layer '$layer' (met5, or met4 met5)" }
    }
    set report [dict get $options -report]
    if {$report ni {q geometry model}} { error "lit::spiral: -report '$report' is not q, geometry or model" }
    set corner [dict get $options -corner]
    set settings [lit::spec get corners $corner]
    set spacing [expr {[dict exists $options -spacing] ? [dict get $options -spacing] : {}}]
    set g [lit::spiral::design $target $layers $f $spacing]
    set m [lit::spiral::model $g $f [dict get $settings res] [dict get $settings temp]]
    switch $report {
        geometry {
            return [dict create layers $layers turns [dict get $g turns] w [dict get $g w] s [dict get $g s] \
                d [dict get $g d] inner [dict get $g inner] length [dict get $g length] area [dict get $g area]]
        }
        model {
            return [dict merge [dict remove $m f] [dict create l_greenhouse [lit::spiral::l_greenhouse $g]]]
        }
        q {
            return [dict create l [dict get $m l] rdc [dict get $m rdc] rac [dict get $m rac] \
                c [expr {[dict get $m cox] + [dict get $m cs]}] q [dict get $m q] srf [dict get $m srf] \
                area [dict get $g area]]
        }
    }
}

# a value with an SI suffix: 3n, 2.44G, 5e-9
proc lit::spiral::value {option text} {
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {[regexp {^([-+0-9.eE]+)([pnumkMG])$} $text -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * [dict get {p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9} $suffix]}]
    }
    error "lit::spiral: $option '$text' is not a number"
}

# the layer study: met5 alone against met4 and met5 in parallel, for the tank inductances of a
# sizing, as markdown tables at the typical corner (Q also at ss)
proc lit::spiral::study {tanks} {
    set f [lit::spec get f0]
    set ss [lit::spec get corners ss]
    set lines {}

    # best of each layer set at each inductance
    lappend lines "| Tank | Layers | w / s / d um | Turns | L nH | R DC ohm | R at f0 ohm | C fF | Q at f0 | Q at ss | SRF GHz | Area um^2 |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name l} $tanks {
        foreach layers {met5 {met4 met5}} {
            set g [design $l $layers $f]
            set m [dict get $g model]
            set qss [dict get [model $g $f [dict get $ss res] [dict get $ss temp]] q]
            lappend lines [format "| %s | %s | %.1f / %.1f / %.1f | %s | %.2f | %.1f | %.1f | %.0f | %.2f | %.2f | %.1f | %.0f |" \
                $name [join $layers +] [dict get $g w] [dict get $g s] [dict get $g d] [dict get $g turns] \
                [expr {[dict get $m l] * 1e9}] [dict get $m rdc] [dict get $m rac] \
                [expr {([dict get $m cox] + [dict get $m cs]) * 1e15}] [dict get $m q] $qss \
                [expr {[dict get $m srf] / 1e9}] [dict get $g area]]
        }
    }
    lappend lines ""

    # over width and turns, each at the outer size that gives the inductance
    dict for {name l} $tanks {
        lappend lines "[string toupper $name] at [format %.2f [expr {$l * 1e9}]] nH, Q at f0 (R at f0 in ohm, C in fF, SRF in GHz) for each width and turn count that fits:" ""
        lappend lines "| w um | Turns | met5 | met4+met5 |"
        lappend lines "|---|---|---|---|"
        foreach w {2 4 6 8 12 16} {
            foreach turns {2 3 4 5 6 8 10} {
                set cells {}
                foreach layers {met5 {met4 met5}} {
                    set s [max_spacing $layers $w]
                    set d [outer_for $l $layers $w $s $turns]
                    if {$d eq {} || [catch {geometry $layers $w $s $d $turns} g]} { lappend cells "-"; continue }
                    set m [model $g $f typical 27]
                    lappend cells [format "%.2f (%.1f, %.0f, %.1f)" [dict get $m q] [dict get $m rac] \
                        [expr {([dict get $m cox] + [dict get $m cs]) * 1e15}] [expr {[dict get $m srf] / 1e9}]]
                }
                if {$cells ne {- -}} { lappend lines "| $w | $turns | [join $cells { | }] |" }
            }
        }
        lappend lines ""
    }

    # the substrate conductance is the project's assumption, so its effect is shown
    set g0 [lit::spec get spiral substrate]
    lappend lines "| Tank | Layers | Q at half the substrate conductance | Q as stated | Q at twice it |"
    lappend lines "|---|---|---|---|---|"
    dict for {name l} $tanks {
        set g [design $l {met4 met5} $f]
        set qs {}
        foreach k {0.5 1 2} {
            dict set lit::spec::current spiral substrate [expr {$g0 * $k}]
            lappend qs [format %.2f [dict get [model $g $f typical 27] q]]
        }
        dict set lit::spec::current spiral substrate $g0
        lappend lines "| $name | met4+met5 | [join $qs { | }] |"
    }
    return [join $lines \n]
}

proc lit::spiral::max_spacing {layers w} {
    lassign [rules $layers] wmin smin
    return [expr {max($smin, [spacing_at $layers $w])}]
}
