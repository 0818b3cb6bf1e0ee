# lna_bias layout, sourced by layout/run.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
lassign [lay::sources $root] build sizing
source $sizing
if {![info exists bias]} { error "sizing file $sizing has no 'bias'" }
set lefs [expr {[info exists env(TECH_LEFS)] ? $env(TECH_LEFS) : {}}]
set limits [lay::current_limits $lefs]

set lay::workdir [file join $build mag]
file mkdir $lay::workdir [file join $build gds]
cd $lay::workdir

# the emitter pair comes in from its own GDS, and its .mag gives its pins
set pnpgds [file join $build gds bias_pnp.gds]
if {![file readable $pnpgds]} { error "no emitter pair $pnpgds (make layout draws bias_pnp first)" }
gds read $pnpgds
writeall force bias_pnp

units internal
snap internal
drc off
file delete -force lna_bias.mag
load lna_bias -force

proc um {x} { return [lay::u $x] }
proc cx {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2}] }
proc cy {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }
proc grow {b d} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}
proc part {role key} { return [dict get $::bias $role $key] }

# The worst-corner supply current of the cell: every unit that the sources copy, at the largest
# spread that a ΔVEB/R reference reaches over corners and temperature (+35 %), with 50 % on top.
set units [expr {[dict get $bias n_m1] + [dict get $bias n_ref] + 3 + 1}]
set imax [expr {1e3 * [dict get $bias unit] * $units * 1.35 * 1.5}]

# Transistor row
# Every transistor stands in one row with the bottoms of its guard rings in line, PMOS to the
# west in one n-well and NMOS to the east. Odd stripes (drains) strap up, even stripes (sources)
# down to a bus under the ring. Each section has a met1 rail over its rings' bottom sides and
# those buses, which ties the rings and every source on the section's supply. Everything else
# rises in met3 into the routing channel above the row.
set busw 80
set gatew 200
set opts [list busw $busw gatew $gatew ringvias 0]
set rowy [um 1.5]
set gap [um 1.2]

# name role fingers drain source gate; a source of "-" is the section's rail, and a dummy has
# every terminal on the rail
set half_ref [expr {[dict get $bias n_ref] / 2}]
set half_m1 [expr {[dict get $bias n_m1] / 2}]
set pmos [list \
    DP1 source 1 dummy - - \
    MP4a source $half_ref vbn - pg \
    MP3a source [expr {[dict get $bias n_m1] - $half_m1}] vgd - pg \
    MP1 source 1 ea - pg \
    MP2 source 1 eb - pg \
    MP3b source $half_m1 vgd - pg \
    MP4b source [expr {[dict get $bias n_ref] - $half_ref}] vbn - pg \
    MP5 source 1 nt - pg \
    DP2 source 1 dummy - - \
    ML1 load 1 dl - dl \
    ML2 load 1 pg - dl \
    MPS start_p 1 st - vss]
set nmos [list \
    MN6 tail 1 nt - nt \
    MN5 tail 1 cs - nt \
    DN1 pair_half 1 dummy - - \
    MN1a pair_half 1 dl cs eb \
    MN2a pair_half 1 pg cs ea \
    MN2b pair_half 1 pg cs ea \
    MN1b pair_half 1 dl cs eb \
    DN2 pair_half 1 dummy - - \
    MNS1 start_n 1 st - ea \
    MNS2 start_k 1 pg - st \
    MR reference 1 vbn - vbn \
    MD replica 1 dd - vgd \
    MCD replica 1 vgd dd vdd]
# The input pair is drawn as two halves each, MN1 MN2 MN2 MN1, between dummies.
dict set bias pair_half [dict replace [dict get $bias pair] w [expr {[part pair w] / 2.0}]]

# every riser: {net x y-of-its-foot}, the foot being the via stack where it leaves its terminal
set risers {}
proc riser {net x y} { lappend ::risers [list $net $x $y] }

proc draw_row {devices rail x} {
    global bias opts rowy gap gatew busw
    set first $x
    set high 0
    set busses {}
    foreach {name role nf drain source gate} $devices {
        if {$nf < 1} continue
        set gen sky130_fd_pr__[part $role device]
        set w [part $role w]
        set l [part $role l]
        if {$drain eq "dummy"} {
            set ext [lay::extent $gen w $w l $l nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]
            set x0 [expr {$x - [lindex $ext 0]}]
            set y0 [expr {$rowy - [lindex $ext 1]}]
            set cell [lay::device $name $gen $x0 $y0 w $w l $l nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]
            # a dummy is one met1 sheet over its ring, from the rail up
            select cell $name
            set b [box values]
            select clear
            set high [expr {max($high, [lindex $b 3])}]
            lay::rect m1 [expr {[lindex $b 0] + 30}] [expr {[lindex $b 1] + 30}] [expr {[lindex $b 2] - 30}] [expr {[lindex $b 3] - 30}]
            set x [expr {[lindex $b 2] + $gap}]
            continue
        }
        set ext [lay::extent $gen w $w l $l nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]
        # the gate pad sits 60 + gatew west of the ring, which starts 58 inside the extent
        set x0 [expr {$x + 60 + $gatew + [um 0.3] - [lindex $ext 0] - 58}]
        set y0 [expr {$rowy - [lindex $ext 1]}]
        set d [lay::mos $name $gen $x0 $y0 $w $l $nf n w $opts]
        lassign [dict get $d ringbot] rx1 ry1 rx2 ry2
        if {$ry1 != $rowy + 30} { error "device $name: its guard ring's bottom is at $ry1, not in line with the row at [expr {$rowy + 30}]" }
        set high [expr {max($high, [lindex [dict get $d bbox] 3])}]
        set g [dict get $d gate]
        if {[lindex $g 0] < $x} { error "device $name: its gate pad starts west of its column" }

        # gate: a via stack at the pad's top end
        set gx [cx $g]
        set gy [expr {[lindex $g 3] - 60}]
        lay::stack $gx $gy m1 m3
        riser $gate $gx $gy

        # drain bus: a via stack at its middle
        set top [dict get $d odd]
        set tx [cx $top]
        set ty [cy $top]
        lay::stack $tx $ty m2 m3
        riser $drain $tx $ty

        # source bus: on the rail through via1 cuts, or carried east past the ring to a riser
        set bot [dict get $d even]
        set right [lindex [dict get $d bbox] 2]
        if {$source eq "-"} {
            lay::via via1 [lindex $bot 0] [expr {[lindex $bot 1] + 14}] [lindex $bot 2] [expr {[lindex $bot 3] - 14}]
        } else {
            dict lappend busses $source $bot
            set ex [expr {$rx2 + [um 0.9]}]
            set right [expr {$ex + 50}]
            lay::rect m2 [lindex $bot 0] [lindex $bot 1] [expr {$ex + 50}] [lindex $bot 3]
            lay::stack $ex [cy $bot] m2 m3
            riser $source $ex [cy $bot]
        }
        set x [expr {$right + $gap}]
    }
    # the rail: met1 over the ring bottoms and the source buses
    set ybus [expr {$rowy + 30 - 60 - $busw}]
    lay::rect m1 [expr {$first - [um 1.3]}] $ybus $x [expr {$rowy + 30 + 46}]
    return [list $first $x $ybus $high]
}

set x0 [um 3]
lassign [draw_row $pmos vdd $x0] pwest peast ybus phigh
set nwest [expr {$peast + [um 2.5]}]
lassign [draw_row $nmos vss $nwest] - neast -
lay::rect nwell [expr {$pwest - [um 1.9]}] [expr {$ybus - [um 0.2]}] [expr {$peast - $gap + [um 0.2]}] $phigh

# each rail rises at its west end
foreach {net x} [list vdd [expr {$pwest - [um 0.8]}] vss [expr {$nwest - [um 0.8]}]] {
    set y [expr {$ybus + 93}]
    lay::stack $x $y m1 m3
    riser $net $x $y
}

# Routing channel
# One met4 track a net over the row, each riser ending on its track with a via3. The nets that the
# MIM top plates reach in met5 sit at the channel's top with room for their via4 landings.
set rowtop 0
foreach r $risers { set rowtop [expr {max($rowtop, [lindex $r 2])}] }
set tracks {}
set y [expr {$rowtop + [um 1.2]}]
foreach net {vss vdd nt cs dl st dd vbn vgd ea eb eb2} {
    dict set tracks $net $y
    incr y 240
}
incr y [expr {400 - 240}]
foreach net {pg vg1} {
    dict set tracks $net $y
    incr y 400
}
set chantop [expr {$y - 400 + [um 0.8] + 60}]

# Upper row
# The emitter pair, the two resistors and the two MIM capacitors stand over the channel with their
# bottoms in line, and drop to their tracks. Each is moved east in 0.5 um steps until none of its
# risers would cross a riser of the transistor row that reaches a higher track.
set ytop [expr {$chantop + [um 1.5]}]
set uppers {}
proc clash {net x} {
    global risers tracks
    set mine [dict get $tracks $net]
    foreach r $risers {
        lassign $r other rx ry
        if {abs($rx - $x) >= 54 + 54 + 60 || ($other eq $net && $rx == $x)} continue
        if {$other eq $net || [dict get $tracks $other] >= $mine - 54 - 60} { return 1 }
    }
    return 0
}
proc place_upper {name width nets_at x} {
    # nets_at: {net offset-from-the-west-edge ...}; returns the west edge that clears the row
    for {set k 0} {$k < 400} {incr k} {
        set ok 1
        foreach {net dx} $nets_at {
            if {[clash $net [expr {$x + $dx}]]} { set ok 0; break }
        }
        if {$ok} { return $x }
        incr x 100
    }
    error "no place for $name over the transistor row that clears its risers"
}

set k sky130_fd_pr__
set extcc [lay::extent ${k}cap_mim_m3_1 w [part cc w] l [part cc l] nx [part cc nx] ny [part cc ny]]
set extcf [lay::extent ${k}cap_mim_m3_1 w [part cf w] l [part cf l] nx [part cf nx] ny [part cf ny]]
set x [um 2]

# CC, pg to vdd: the bottom plate drops at its west end, the top plate reaches pg in met5
set ccw [expr {[lindex $extcc 2] - [lindex $extcc 0]}]
# the bottom plates of an array of nx units, 1.2 um apart, each drop 1 um in from their west edge
proc plate_offsets {ext nx net} {
    set pitch [expr {([lindex $ext 2] - [lindex $ext 0] + 240) / $nx}]
    set out {}
    for {set i 0} {$i < $nx} {incr i} { lappend out $net [expr {200 + $i * $pitch}] }
    return $out
}
set x [place_upper CC $ccw [plate_offsets $extcc [part cc nx] vdd] $x]
set CC [lay::mim CC [expr {$x - [lindex $extcc 0]}] [expr {$ytop - [lindex $extcc 1]}] [part cc w] [part cc l] [part cc nx] [part cc ny]]
foreach bot [dict get $CC bottom] { riser vdd [expr {[lindex $bot 0] + 200}] $ytop }
set ccbox [dict get $CC bbox]
set x [expr {[lindex $ccbox 2] + [um 3]}]

# the emitter pair, its pins on met3 along its bottom edge
set fh [open bias_pnp.mag]
set pins {}
foreach line [split [read $fh] \n] {
    if {[regexp {^rlabel metal3 (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\w+)$} $line -> x1 y1 x2 y2 pin]} {
        dict set pins $pin [list $x1 $y1 $x2 $y2]
    }
}
close $fh
foreach pin {ea eb2 vss} {
    if {![dict exists $pins $pin]} { error "bias_pnp.mag has no met3 pin $pin" }
}
set pnpfoot [lindex [dict get $pins ea] 1]
set pnpwest [lindex [dict get $pins eb2] 0]
set offsets {}
foreach pin {ea eb2 vss} { lappend offsets $pin [expr {[cx [dict get $pins $pin]] - $pnpwest}] }
set x [place_upper bias_pnp 0 $offsets [expr {$x + [um 4]}]]
set px [expr {$x - $pnpwest}]
set py [expr {$ytop - $pnpfoot}]
box 0 0 0 0
getcell bias_pnp child 0 0 parent $px $py
identify xpnp
select clear
foreach pin {ea eb2 vss} {
    set b [dict get $pins $pin]
    riser $pin [expr {[cx $b] + $px}] [expr {[lindex $b 1] + $py}]
}
select cell xpnp
set pnpbox [box values]
select clear
set x [expr {[lindex $pnpbox 2] + [um 3]}]

# the two resistors: the lower head drops straight down, the upper one beside the body
proc place_res {name role low high x} {
    global ytop
    set gen sky130_fd_pr__[part $role device]
    set l [part $role l]
    set ext [lay::extent $gen l $l guard 0]
    set x [place_upper $name 0 [list $low 0 $high 180] [expr {$x - [lindex $ext 0]}]]
    set R [lay::res $name $gen $x [expr {$ytop + [um 1] - [lindex $ext 1]}] $l]
    lassign [dict get $R ends] lo hi
    lay::stack [cx $lo] [cy $lo] m1 m3
    riser $low [cx $lo] [cy $lo]
    lay::stack [cx $hi] [cy $hi] m1 m3
    lay::rect m3 [expr {[cx $hi] - 54}] [expr {[cy $hi] - 54}] [expr {[cx $hi] + 180 + 40}] [expr {[cy $hi] + 54}]
    riser $high [expr {[cx $hi] + 180}] [cy $hi]
    return [expr {[lindex [dict get $R bbox] 2] + 180 + [um 3]}]
}
set x [place_res R0 r eb2 eb $x]
set x [place_res RF rf vgd vg1 $x]

# CF, vg1 to vss
set x [place_upper CF 0 [plate_offsets $extcf [part cf nx] vss] $x]
set CF [lay::mim CF [expr {$x - [lindex $extcf 0]}] [expr {$ytop - [lindex $extcf 1]}] [part cf w] [part cf l] [part cf nx] [part cf ny]]
foreach bot [dict get $CF bottom] { riser vss [expr {[lindex $bot 0] + 200}] $ytop }
set cfbox [dict get $CF bbox]

# top plates down to their tracks: a via4 at the foot of the plate, a met5 strap, and a via4
# landing on the track
set landings {}
foreach {cap net} [list $CC pg $CF vg1] {
  foreach t [dict get $cap tops] {
    set tx [expr {[lindex $t 0] + [um 2]}]
    set v [list [expr {$tx - 120}] [expr {[lindex $t 1] + 100}] [expr {$tx + 120}] [expr {[lindex $t 1] + 340}]]
    lay::via via4 {*}$v
    lay::rect m5 {*}[grow $v 62]
    set ty [dict get $tracks $net]
    set land [list [expr {$tx - 120}] [expr {$ty - 120}] [expr {$tx + 120}] [expr {$ty + 120}]]
    lay::via via4 {*}$land
    lay::rect m4 {*}[grow $land 40]
    lay::rect m5 [expr {$tx - 182}] [expr {$ty - 182}] [expr {$tx + 182}] [lindex [grow $v 62] 3]
    dict lappend landings $net $tx
  }
}

# Tracks and risers
set east [expr {max($neast, [lindex $cfbox 2]) + [um 1]}]
set pins_east {vg1 vbn vdd vss}
set spans {}
foreach r $risers {
    lassign $r net rx ry
    dict lappend spans $net $rx
}
dict for {net xs} $landings { foreach xx $xs { dict lappend spans $net $xx } }
dict for {net y} $tracks {
    if {![dict exists $spans $net]} { error "net $net has a track but nothing on it" }
    set xs [dict get $spans $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
    set x2 [expr {$net in $pins_east ? $east : [tcl::mathfunc::max {*}$xs] + 60}]
    lay::hwire m4 $x1 $x2 $y 120
    if {$net in $pins_east} {
        lay::pin $net m4 [expr {$east - [um 1]}] [expr {$y - 60}] $east [expr {$y + 60}] \
            [expr {$net in {vg1 vbn} ? "output" : "inout"}]
    }
}
foreach r $risers {
    lassign $r net rx ry
    set ty [dict get $tracks $net]
    lay::vwire m3 $rx [expr {min($ry, $ty)}] [expr {max($ry, $ty)}] 80
    lay::stack $rx $ty m3 m4
}

# no two risers of different nets may come within the met3 spacing, pads included
set boxes {}
foreach r $risers {
    lassign $r net rx ry
    set ty [dict get $tracks $net]
    lappend boxes [list $net [expr {$rx - 54}] [expr {min($ry, $ty) - 54}] [expr {$rx + 54}] [expr {max($ry, $ty) + 54}]]
}
set n [llength $boxes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $boxes $i] a ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $boxes $j] b bx1 by1 bx2 by2
        if {$a eq $b && ($ax1 == $bx1 || $ax1 >= $bx2 + 60 || $bx1 >= $ax2 + 60)} continue
        if {$ax1 < $bx2 + 60 && $bx1 < $ax2 + 60 && $ay1 < $by2 + 60 && $by1 < $ay2 + 60} {
            error "the risers of $a and $b come too close near x [expr {($ax1 + $ax2) / 400.0}] um"
        }
    }
}

# Current density
# The supply current flows through each rail's riser and its track; vgd carries the copy of M1.
foreach {net current} [list vdd $imax vss $imax vgd [expr {$imax * [dict get $bias n_m1] / $units}]] {
    lay::check_current $limits $net "track" m4 0.6 $current
    lay::check_current $limits $net "riser" m3 0.4 $current
    lay::check_current $limits $net "riser via3" via3 1 $current
    lay::check_current $limits $net "riser via2" via2 1 $current
    if {$net ne "vgd"} {
        lay::check_current $limits $net "rail" m1 [expr {($rowy + 76 - $ybus) / 200.0}] $current
        lay::check_current $limits $net "rail via1" via1 1 $current
    }
}
puts "current density at the worst corner (net, element, current mA, limit mA, margin):"
foreach row $lay::density {
    lassign $row net element what current capacity
    puts [format "  %-5s %-12s %-28s %7.3f %8.3f %6.2f" $net $element $what $current $capacity [expr {$capacity / $current}]]
}

select top cell
save lna_bias
gds write [file join $build gds lna_bias.gds]
