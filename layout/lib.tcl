# Magic Tcl helpers shared by the cell layouts. Coordinates are internal units (5 nm).

namespace eval lay {
    variable scale 200
    variable workdir .
}

# the build folder and the sizing file of a drawing, from BUILD and SIZING as make sets them
proc lay::sources {root} {
    global env
    set build [file join $root [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]
    set sizing [expr {[info exists env(SIZING)] ? $env(SIZING) : [file join $build size lna.tcl]}]
    if {![file readable $sizing]} { error "no sizing file $sizing (make size)" }
    return [list $build $sizing]
}

proc lay::u {um} {
    variable scale
    return [expr {int(round($um * $scale))}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# contact tile with both metals grown around it
proc lay::via {type x1 y1 x2 y2} {
    set layers [dict get {
        mcon {li m1 0 12}
        via1 {m1 m2 0 12}
        via2 {m2 m3 22 22}
        via3 {m3 m4 22 22}
        via4 {m4 m5 0 0}
    } $type]
    lassign $layers lower upper gx gy
    rect $lower [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    rect $upper [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    rect $type $x1 $y1 $x2 $y2
}

# stacked vias from met1 (or met2) up to another metal, centred on a point
proc lay::stack {x y from to {size 0}} {
    set order {m1 m2 m3 m4}
    set types {via1 via2 via3}
    set mins {via1 52 via2 56 via3 64}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        set type [lindex $types $k]
        set half [expr {max([dict get $mins $type], $size) / 2}]
        via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# horizontal or vertical wire along a centre line
proc lay::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y - $h + $width}]
}

proc lay::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x - $h + $width}] $y2
}

proc lay::pin {name layer x1 y1 x2 y2 {class inout}} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
}

# rectangles of one layer in a saved cell, merged into touching groups
proc lay::shapes {cell layer} {
    variable workdir
    set fh [open [file join $workdir $cell.mag]]
    set text [read $fh]
    close $fh
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
            continue
        }
        if {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    return [merge $rects]
}

proc lay::merge {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ri [root parent $i]
                set rj [root parent $j]
                if {$ri != $rj} { set parent($ri) $rj }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r [root parent $i]
        lassign [lindex $rects $i] x1 y1 x2 y2
        if {[dict exists $groups $r]} {
            lassign [dict get $groups $r] gx1 gy1 gx2 gy2
            dict set groups $r [list [expr {min($gx1,$x1)}] [expr {min($gy1,$y1)}] \
                [expr {max($gx2,$x2)}] [expr {max($gy2,$y2)}]]
        } else {
            dict set groups $r [list $x1 $y1 $x2 $y2]
        }
    }
    return [lsort -integer -index 0 [dict values $groups]]
}

proc lay::root {arrayName i} {
    upvar 1 $arrayName parent
    while {$parent($i) != $i} { set i $parent($i) }
    return $i
}

proc lay::shift {boxes dx dy {mirror 0}} {
    set out {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        if {$mirror} {
            lappend out [list [expr {$dx - $x2}] [expr {$y1 + $dy}] [expr {$dx - $x1}] [expr {$y2 + $dy}]]
        } else {
            lappend out [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return [lsort -integer -index 0 $out]
}

# generate a kit device and place its origin at (x, y); returns the cell name
proc lay::device {name gencell x y args} {
    variable workdir
    set orient {}
    if {[lindex $args 0] eq "-mirror"} {
        set orient h
        set args [lrange $args 1 end]
    }
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell {*}$orient child 0 0 parent $x $y
    identify $name
    select clear
    writeall force $cell
    return $cell
}

# extent of a generated device around its origin, found by drawing it once and removing it
proc lay::extent {gencell args} {
    set flag {}
    if {[lindex $args 0] eq "-mirror"} {
        set flag -mirror
        set args [lrange $args 1 end]
    }
    device probe $gencell 0 0 {*}$flag {*}$args
    select cell probe
    set bbox [box values]
    delete
    select clear
    return $bbox
}

# A multi-finger MOSFET from the kit generator, wired for use: poly and met1 gate bars at
# both ends, met2 straps on every source/drain stripe, even stripes to one bus and odd
# stripes to the other, and met2 stubs on the guard ring at its two clear corners.
# updir says where the odd stripes go (n or s). gateside is w, e or both. Options: busw, the
# width of the two buses, and gatew, the width of the met1 gate connectors.
# options: busw and gatew, the widths of the buses and gate pads; viasrc and viadrn, the share in
# percent of each even and odd stripe that carries met1 (centred); odd, the layer of the odd stripes' straps and bus:
# m2, or m3 through a via1 and via2 column on the met1 share, which keeps the odd straps off the
# even ones' met2 and so lowers the coupling between the two nets; ringvias 0 leaves out the via1
# at the guard ring's corners, which an odd finger count's last strap would crowd
proc lay::mos {name gencell x y w l nf updir gateside {options {}}} {
    set options [dict merge {busw 120 gatew 60 viasrc 100 viadrn 100 odd m2 ringvias 1} $options]
    set odd_layer [dict get $options odd]
    if {$odd_layer ni {m2 m3}} { error "lay::mos $name: odd straps in '$odd_layer', not m2 or m3" }
    set cell [device $name $gencell $x $y w $w l $l nf $nf guard 1 \
        viagb 100 viagt 100 viagl 0 viagr 0 viasrc [dict get $options viasrc] viadrn [dict get $options viadrn]]

    set m1 [shift [shapes $cell metal1] $x $y]
    set pc [shift [shapes $cell polycont] $x $y]
    set poly [shift [shapes $cell poly] $x $y]

    # classify metal1: stripes span the centre line, ring sides are the widest groups
    set stripes {}
    set others {}
    foreach b $m1 {
        lassign $b x1 y1 x2 y2
        if {$y1 < $y && $y2 > $y} { lappend stripes $b } else { lappend others $b }
    }
    set stripes [lsort -integer -index 0 $stripes]
    if {[llength $stripes] != $nf + 1} {
        error "lay::mos $name: found [llength $stripes] source/drain stripes, expected [expr {$nf + 1}]"
    }
    set dy1 [lindex $stripes 0 1]
    set dy2 [lindex $stripes 0 3]
    set ringtop {}
    set ringbot {}
    foreach b [lsort -integer -index 1 $others] {
        lassign $b x1 y1 x2 y2
        if {$x2 - $x1 > ([lindex $stripes end 2] - [lindex $stripes 0 0])} {
            if {$y1 > $y} { set ringtop $b } else { set ringbot $b }
        }
    }
    if {$ringtop eq {} || $ringbot eq {}} { error "lay::mos $name: guard ring metal not found" }
    lassign $ringtop rx1 - rx2 -

    # gate contact rows above and below the diffusion
    set top {}
    set bot {}
    foreach b $pc {
        if {[lindex $b 1] > $y} { lappend top $b } else { lappend bot $b }
    }
    set px1 [lindex [lsort -integer -index 0 $poly] 0 0]
    set px2 [lindex [lsort -integer -index 2 $poly] end 2]
    set gx1 [expr {$gateside in {w both} ? $rx1 - 60 : [lindex [lsort -integer -index 0 [concat $top $bot]] 0 0] - 12}]
    set gx2 [expr {$gateside in {e both} ? $rx2 + 60 : [lindex [lsort -integer -index 2 [concat $top $bot]] end 2] + 12}]
    set rows {}
    foreach row [list $top $bot] {
        set cy1 [lindex $row 0 1]
        set cy2 [lindex $row 0 3]
        rect poly $px1 [expr {$cy1 - 16}] $px2 [expr {$cy2 + 16}]
        rect m1 $gx1 [expr {$cy1 - 6}] $gx2 [expr {$cy2 + 6}]
        lappend rows [list [expr {$cy1 - 6}] [expr {$cy2 + 6}]]
    }
    set gyb [lindex $rows 1 0]
    set gyt [lindex $rows 0 1]
    set gatew [dict get $options gatew]
    set gates {}
    if {$gateside in {w both}} { lappend gates [list [expr {$gx1 - $gatew}] $gyb $gx1 $gyt] }
    if {$gateside in {e both}} { lappend gates [list $gx2 $gyb [expr {$gx2 + $gatew}] $gyt] }
    foreach g $gates { rect m1 {*}$g }
    set gate [lindex $gates 0]

    # straps: via1 along each stripe, met2 out past the ring to a bus
    set ytop [expr {[lindex $ringtop 3] + 60}]
    set ybot [expr {[lindex $ringbot 1] - 60}]
    set busw [dict get $options busw]
    set k 0
    set even {}
    set odd {}
    foreach s $stripes {
        lassign $s sx1 sy1 sx2 sy2
        set cx [expr {($sx1 + $sx2) / 2}]
        via via1 [expr {$cx - 26}] [expr {$sy1 + 12}] [expr {$cx + 26}] [expr {$sy2 - 12}]
        set goesup [expr {($k % 2 == 1) == ($updir eq "n")}]
        set layer m2
        if {$k % 2 == 1 && $odd_layer eq "m3"} {
            set layer m3
            via via2 [expr {$cx - 28}] [expr {$sy1 + 12}] [expr {$cx + 28}] [expr {$sy2 - 12}]
        }
        set half [expr {$layer eq "m3" ? 30 : 26}]
        if {$goesup} {
            rect $layer [expr {$cx - $half}] $sy1 [expr {$cx + $half}] [expr {$ytop + $busw}]
        } else {
            rect $layer [expr {$cx - $half}] [expr {$ybot - $busw}] [expr {$cx + $half}] $sy2
        }
        if {$k % 2 == 0} { lappend even $cx } else { lappend odd $cx }
        incr k
    }
    set evenup [expr {$updir ne "n"}]
    set evenbus [list [expr {[lindex $even 0] - 26}] 0 [expr {[lindex $even end] + 26}] 0]
    set oh [expr {$odd_layer eq "m3" ? 30 : 26}]
    set oddbus [list [expr {[lindex $odd 0] - $oh}] 0 [expr {[lindex $odd end] + $oh}] 0]
    if {$evenup} {
        lset evenbus 1 $ytop; lset evenbus 3 [expr {$ytop + $busw}]
        lset oddbus 1 [expr {$ybot - $busw}]; lset oddbus 3 $ybot
    } else {
        lset oddbus 1 $ytop; lset oddbus 3 [expr {$ytop + $busw}]
        lset evenbus 1 [expr {$ybot - $busw}]; lset evenbus 3 $ybot
    }
    rect m2 {*}$evenbus
    rect $odd_layer {*}$oddbus

    # guard ring: via1 at both corners on the side that only odd straps cross
    set side [expr {$updir eq "n" ? $ringtop : $ringbot}]
    lassign $side sx1 sy1 sx2 sy2
    set cy [expr {($sy1 + $sy2) / 2}]
    set ring {}
    foreach cx [expr {[dict get $options ringvias] ? [list [expr {$sx1 + 50}] [expr {$sx2 - 50}]] : {}}] {
        via via1 [expr {$cx - 26}] [expr {$cy - 26}] [expr {$cx + 26}] [expr {$cy + 26}]
        lappend ring [list $cx $cy]
    }

    select cell $name
    set bbox [box values]
    select clear
    return [dict create cell $cell bbox $bbox gate $gate gates $gates even $evenbus odd $oddbus \
        ring $ring ringside $side ringtop $ringtop ringbot $ringbot stripes $stripes]
}

# MIM capacitor: returns the bottom (met3) plate groups, the top plate (the largest met4
# group), every unit's top plate, and the met4 strips that the generator draws onto the bottom plates
proc lay::mim {name x y w l nx ny {mirror 0}} {
    set flag [expr {$mirror ? "-mirror" : ""}]
    set cell [device $name sky130_fd_pr__cap_mim_m3_1 $x $y {*}$flag w $w l $l nx $nx ny $ny]
    set bottom [shift [shapes $cell metal3] $x $y $mirror]
    set groups [shift [shapes $cell metal4] $x $y $mirror]
    set area {}
    foreach g $groups {
        lassign $g x1 y1 x2 y2
        lappend area [list [expr {($x2 - $x1) * ($y2 - $y1)}] $g]
    }
    set area [lsort -integer -decreasing -index 0 $area]
    set top [lindex $area 0 1]
    set strips {}
    foreach a [lrange $area 1 end] { lappend strips [lindex $a 1] }
    # every unit's top plate of an array, west to east; the strips onto the bottom plates are
    # under 2 um wide
    set tops {}
    foreach g $groups {
        lassign $g x1 y1 x2 y2
        if {$x2 - $x1 > 400 && $y2 - $y1 > 400} { lappend tops $g }
    }
    select cell $name
    set bbox [box values]
    select clear
    return [dict create cell $cell bbox $bbox bottom $bottom top $top tops [lsort -integer -index 0 $tops] strips $strips]
}

# xhigh_po resistor without guard ring: returns its two met1 terminals, lower first
proc lay::res {name gencell x y l} {
    set cell [device $name $gencell $x $y l $l guard 0]
    set ends [lsort -integer -index 1 [shift [shapes $cell metal1] $x $y]]
    if {[llength $ends] != 2} { error "lay::res $name: found [llength $ends] terminals" }
    select cell $name
    set bbox [box values]
    select clear
    return [dict create cell $cell bbox $bbox ends $ends]
}

# Current density

namespace eval lay {
    variable lef_names {m1 met1 m2 met2 m3 met3 m4 met4 m5 met5 mcon mcon via1 via via2 via2 via3 via3 via4 via4}
    variable wires {m1 m2 m3 m4 m5}
    # every element checked so far, as {net element description current capacity}
    variable density {}
}

proc lay::tech_lefs {} {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set dir [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd techlef]
    return [lmap corner {nom min max} { file join $dir sky130_fd_sc_hd__$corner.tlef }]
}

# The least DC limit of every layer over the given tech LEFs, in mA per um of wire width or mA
# per cut, with each cut's width, spacing and lower enclosure in um. The AC (RMS) limits are
# not read, because every current that the layout checks is a DC one.
proc lay::current_limits {{paths {}}} {
    variable lef_names
    variable wires
    if {$paths eq {}} { set paths [tech_lefs] }
    set limits {}
    foreach path $paths {
        if {![file readable $path]} { error "tech LEF $path cannot be read" }
        set fh [open $path]
        set text [read $fh]
        close $fh
        foreach {layer name} $lef_names {
            set first [string first "\nLAYER $name\n" $text]
            set last [string first "\nEND $name\n" $text $first]
            if {$first < 0 || $last < 0} { error "tech LEF $path has no layer $name" }
            set body [string range $text $first $last]
            set lines [regexp -all -inline -line {^\s*DCCURRENTDENSITY\s.*$} $body]
            if {$lines eq {}} { error "tech LEF $path gives no current limit for $name" }
            set line [lindex $lines 0]
            if {![regexp {DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;} $line -> found] ||
                    ![string is double -strict $found] || $found <= 0} {
                error "tech LEF $path: the current limit of $name is not read ([string trim $line])"
            }
            if {![dict exists $limits $layer limit] || $found < [dict get $limits $layer limit]} {
                dict set limits $layer limit $found
            }
            if {$layer ni $wires} {
                foreach {key pattern} {width {WIDTH\s+([0-9.]+)\s*;} spacing {SPACING\s+([0-9.]+)\s*;}
                        enclosure {ENCLOSURE\s+BELOW\s+([0-9.]+)\s}} {
                    if {![regexp -line "^\\s*$pattern" $body -> value]} {
                        error "tech LEF $path gives no cut $key for $name"
                    }
                    dict set limits $layer $key $value
                }
            }
        }
    }
    return $limits
}

# the worst-corner current of each branch in a sizing's predictions, with the mismatch allowance
# on i1 and i2; idd is left as it is because the sizer already counts mismatch in it
proc lay::branch_currents {predictions mismatch} {
    if {![string is double -strict $mismatch] || $mismatch < 0} { error "mismatch allowance '$mismatch' is not a number" }
    if {[catch {dict size $predictions}] || [dict size $predictions] == 0} {
        error "the sizing's predictions are not a dictionary of corners"
    }
    set worst {i1 {0 {}} i2 {0 {}} idd {0 {}}}
    dict for {corner p} $predictions {
        foreach key {i1 i2 idd} {
            if {[catch {dict get $p $key} value] || ![string is double -strict $value] || $value <= 0} {
                error "the sizing's prediction at corner $corner has no current $key"
            }
            if {$value > [lindex [dict get $worst $key] 0]} { dict set worst $key [list $value $corner] }
        }
    }
    set out {}
    dict for {key pair} $worst {
        lassign $pair value corner
        set scale [expr {$key eq "idd" ? 1.0 : 1.0 + $mismatch}]
        dict set out $key [list [expr {$value * $scale * 1e3}] $corner]
    }
    return $out
}

# cuts that Magic puts in a via area of w by h (internal units)
proc lay::cut_count {limits type w h} {
    set cut [u [dict get $limits $type width]]
    set space [u [dict get $limits $type spacing]]
    set border [u [dict get $limits $type enclosure]]
    set nx [expr {max(0, ($w - 2 * $border + $space) / ($cut + $space))}]
    set ny [expr {max(0, ($h - 2 * $border + $space) / ($cut + $space))}]
    return [expr {$nx * $ny}]
}

# the least cuts, or the least wire width in internal units, that carry a current (mA)
proc lay::cuts_for {limits type current} {
    return [expr {max(1, int(ceil($current / [dict get $limits $type limit])))}]
}

proc lay::width_for {limits layer current} {
    return [u [expr {ceil(100.0 * $current / [dict get $limits $layer limit]) / 100.0}]]
}

# one element against its limit: amount is a cut count for a via, a width in um for a wire
proc lay::check_current {limits net element layer amount current} {
    variable density
    variable wires
    if {![dict exists $limits $layer limit]} { error "no current limit is known for $layer" }
    set per [dict get $limits $layer limit]
    set capacity [expr {$per * $amount}]
    if {$layer in $wires} {
        set what [format "%s wire %.2f um wide" $layer $amount]
        set unit "mA per um"
    } else {
        set what "$layer array of $amount cuts"
        set unit "mA per cut"
    }
    # a relative 1e-9 so that a current exactly on the limit is not refused by rounding
    if {$current > $capacity * (1 + 1e-9)} {
        error [format "net %s: the %s (%s) carries %.3f mA, over its limit of %.3f mA (%g %s)" \
            $net $element $what $current $capacity $per $unit]
    }
    lappend density [list $net $element $what $current $capacity]
    return [expr {$capacity / $current}]
}
