# lna_amp layout, sourced by layout/run.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
lassign [lay::sources $root] build sizing
source $sizing
foreach var {sizes predictions design} {
    if {![info exists $var]} { error "sizing file $sizing has no '$var'" }
}
if {[catch {package present litlna}]} {
    lappend auto_path [file join $root tcl]
    package require litlna
}

# TECH_LEFS can name other tech LEFs than the kit's for the current limits.
set lefs [expr {[info exists env(TECH_LEFS)] ? $env(TECH_LEFS) : {}}]

# worst-corner branch currents in mA
set limits [lay::current_limits $lefs]
set currents [lay::branch_currents $predictions [dict get $lit::size::choices mismatch]]
set i1 [lindex [dict get $currents i1] 0]
set i2 [lindex [dict get $currents i2] 0]
set idd [lindex [dict get $currents idd] 0]
set ix [expr {$i1 + $i2}]
set irep [expr {$i2 / [dict get $design k]}]

# everything sits above the vss rail, whose width follows idd
proc um {x} { return [lay::u $x] }
set vssw [expr {max([um 1.6], [lay::width_for $limits m3 $idd])}]
set lift [expr {$vssw - [um 1.6]}]
proc y {v} { return [expr {[um $v] + $::lift}] }

file mkdir [file join $build mag] [file join $build gds]
set lay::workdir [file join $build mag]
cd $lay::workdir

units internal
snap internal
drc off
file delete -force lna_amp.mag
load lna_amp -force

proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}
proc mosgen {name} { return sky130_fd_pr__[size $name device] }
proc at {d key args} { return [lindex [dict get $d $key] {*}$args] }
proc cx {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2}] }
proc cy {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }
proc width {b} { return [expr {[lindex $b 2] - [lindex $b 0]}] }
proc height {b} { return [expr {[lindex $b 3] - [lindex $b 1]}] }
proc lowest {boxes} { return [lindex [lsort -integer -index 1 $boxes] 0] }
proc hull {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        set x1 [expr {min($x1, [lindex $b 0])}]
        set y1 [expr {min($y1, [lindex $b 1])}]
        set x2 [expr {max($x2, [lindex $b 2])}]
        set y2 [expr {max($y2, [lindex $b 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc grow {b d} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# checked elements
proc cuts {type box} {
    global limits
    return [lay::cut_count $limits $type [width $box] [height $box]]
}
proc via_array {net element type box current} {
    global limits
    lay::via $type {*}$box
    lay::check_current $limits $net $element $type [cuts $type $box] $current
}
proc wire {net element layer box current {across h}} {
    global limits
    lay::rect $layer {*}$box
    set w [expr {$across eq "h" ? [height $box] : [width $box]}]
    lay::check_current $limits $net $element $layer [expr {$w / 200.0}] $current
}

# stacked via arrays over one box
proc stack {net element box from to current} {
    set order {m1 m2 m3 m4 m5}
    set types {via1 via2 via3 via4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        set type [lindex $types $k]
        set b $box
        if {$type eq "via4"} { set b [grow $box -30] }
        via_array $net "$element [lindex $order $k]-[lindex $order $k+1]" $type $b $current
        if {$type eq "via4"} { lay::rect m5 {*}[grow $b 62] }
    }
}

# met2 bus under met3 and met4
proc strong_bus {net element bus current {top m4}} {
    lassign $bus x1 y1 x2 y2
    lay::rect m3 {*}$bus
    if {$top eq "m4"} { lay::rect m4 {*}$bus }
    set n [expr {max(1, ([width $bus] - 200) / 800)}]
    set total 0
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x1 + 100 + $k * ([width $bus] - 200 - 160) / $n}]
        set b [list $x [expr {$y1 + 30}] [expr {$x + 160}] [expr {$y2 - 30}]]
        lay::via via2 {*}$b
        if {$top eq "m4"} { lay::via via3 {*}$b }
        incr total [cuts via2 $b]
    }
    lay::check_current $::limits $net "$element via2 arrays" via2 $total $current
    lay::check_current $::limits $net "$element met3" m3 [expr {[height $bus] / 200.0}] $current
}

# The inner source/drain straps of a device serve two fingers each, so each one carries 2 / nf
# of the device's current, through a met2 strap and a column of via1 cuts.
proc straps {net element dev parity nf current {layer m2}} {
    global limits
    set stripes [dict get $dev stripes]
    set inner [lrange $stripes 1 end-1]
    set k 1
    set worst {}
    foreach s $inner {
        if {($k % 2 == 0) == ($parity eq "even")} { set worst $s }
        incr k
    }
    if {$worst eq {}} { return }
    lassign $worst sx1 sy1 sx2 sy2
    set share [expr {2.0 * $current / $nf}]
    set h [expr {$sy2 - $sy1 - 24}]
    if {$layer eq "m3"} {
        # the met1 share of the stripe, its via1 and via2 column and a met3 strap
        lay::check_current $limits $net "$element strap" m3 0.3 $share
        lay::check_current $limits $net "$element strap" via2 [cuts via2 [list 0 0 56 $h]] $share
    } else {
        lay::check_current $limits $net "$element strap" m2 0.26 $share
    }
    lay::check_current $limits $net "$element strap" via1 [cuts via1 [list 0 0 52 $h]] $share
    lay::check_current $limits $net "$element stripe" mcon [cuts mcon [list 0 0 46 [expr {$sy2 - $sy1}]]] $share
}

proc mos_args {name {nf {}}} {
    if {$nf eq {}} { set nf [size $name nf] }
    return [list w [size $name w] l [size $name l] nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0]
}
proc mim_args {name} {
    return [list w [size $name w] l [size $name l] nx [size $name nx] ny [size $name ny]]
}
proc place_mos {name x y updir gateside {options {}} {nf {}} {label {}}} {
    if {$nf eq {}} { set nf [size $name nf] }
    if {$label eq {}} { set label $name }
    set device [mosgen $name]
    return [lay::mos $label $device $x $y [size $name w] [size $name l] $nf $updir $gateside $options]
}

# via1 at a ring side's corners
proc ring_taps {dev side} {
    lassign [dict get $dev $side] rx1 ry1 rx2 ry2
    set yc [expr {($ry1 + $ry2) / 2}]
    set taps {}
    foreach x [list [expr {$rx1 + 50}] [expr {$rx2 - 50}]] {
        lay::via via1 [expr {$x - 26}] [expr {$yc - 26}] [expr {$x + 26}] [expr {$yc + 26}]
        lappend taps [list $x $yc]
    }
    return $taps
}

# A guard ring's metal1 side carried out past the ring's end and up to met3 there, clear of the
# end source/drain straps, which run too close to the ring's corners for a met2 tie.
proc ring_tie {dev side dir reach} {
    lassign [dict get $dev $side] rx1 ry1 rx2 ry2
    if {$dir eq "w"} {
        set x [expr {$rx1 - $reach}]
        lay::rect m1 [expr {$x - 60}] $ry1 $rx1 $ry2
    } else {
        set x [expr {$rx2 + $reach}]
        lay::rect m1 $rx2 $ry1 [expr {$x + 60}] $ry2
    }
    set y [expr {($ry1 + $ry2) / 2}]
    set pad [list [expr {$x - 60}] [expr {$y - 70}] [expr {$x + 60}] [expr {$y + 70}]]
    lay::rect m1 {*}[grow $pad 12]
    stack ring "tie" $pad m1 m3 0
    return [list $x $y]
}

set busw [expr {max(200, [lay::width_for $limits m3 $ix])}]
set busw [expr {($busw + 1) / 2 * 2}]
set gatew 200
set gap [um 3]
set wide [list busw $busw gatew $gatew]

# M2 folded into two rows
set nf2 [expr {[size M2 nf] / 2}]
foreach name {M1 M1c Mctl Mcap M2r} { set ext($name) [lay::extent [mosgen $name] {*}[mos_args $name]] }
set ext(M2) [lay::extent [mosgen M2] {*}[mos_args M2 $nf2]]
foreach name {Cb Cex} { set ext($name) [lay::extent sky130_fd_pr__cap_mim_m3_1 -mirror {*}[mim_args $name]] }
foreach name {C1 C2 Cg2} { set ext($name) [lay::extent sky130_fd_pr__cap_mim_m3_1 {*}[mim_args $name]] }
set ext(Cd) [lay::extent sky130_fd_pr__cap_mim_m3_1 -mirror {*}[mim_args Cd]]

# west column
set Cex [lay::mim Cex [expr {[um 1] - [lindex $ext(Cex) 0]}] [expr {[y 3] - [lindex $ext(Cex) 1]}] \
    [size Cex w] [size Cex l] [size Cex nx] [size Cex ny] 1]
set cexbox [dict get $Cex bbox]
set Cb [lay::mim Cb [expr {[um 1] - [lindex $ext(Cb) 0]}] [expr {[lindex $cexbox 3] + $gap - [lindex $ext(Cb) 1]}] \
    [size Cb w] [size Cb l] [size Cb nx] [size Cb ny] 1]
set cbbox [dict get $Cb bbox]
set westx [expr {max([lindex $cexbox 2], [lindex $cbbox 2])}]

# g1 spine and RG
set g1x1 [expr {$westx + [um 1]}]
set g1x2 [expr {$g1x1 + [um 2]}]
set RG [lay::res RG sky130_fd_pr__[size RG device] [expr {($g1x1 + $g1x2) / 2}] [expr {[lindex $cbbox 3] + [um 4]}] [size RG l]]
set g1y1 [y 2.2]
set g1y2 [y 3.7]

# M1 under M1c
set left [expr {$g1x2 + [um 2] + 60 + $gatew}]
set x1 [expr {$left - [lindex $ext(M1) 0]}]
set y1 [expr {[y 7] - [lindex $ext(M1) 1]}]
set M1 [place_mos M1 $x1 $y1 n both $wide]
set y1c [expr {$y1 + [at $M1 odd 1] - [at $M1 even 1]}]
set M1c [place_mos M1c $x1 $y1c s w $wide]
set m1box [dict get $M1 bbox]
set m1cbox [dict get $M1c bbox]

# M2 rows east of M1c, and east of C1, which sits over M1c from its x bus on and can reach past
# M1c where M1 is narrow
set c1right [expr {[lindex [dict get $M1c even] 0] + [um 0.5] + [um 3.5] - [lindex $ext(C1) 0] + [lindex $ext(C1) 2]}]
set m2left [expr {max([lindex $m1cbox 2] + [um 4], $c1right + [um 2]) + 60 + $gatew}]
set xa [expr {$m2left - [lindex $ext(M2) 0]}]
# M2's drains carry met1 on the middle 30 % of each stripe only, with their straps in met3, so
# that the coupling from x to rf_out across M2 is less than half of that of met1 and met2 straps
# on every stripe (0.79 fF per stripe pair and 4 um finger in Magic's extraction of a test row)
set m2opts [concat $wide {viasrc 30 viadrn 30 odd m3}]
set M2a [place_mos M2 $xa $y1c s both $m2opts $nf2 M2a]
set yb [expr {$y1c + [at $M2a even 1] - [at $M2a odd 1]}]
set M2b [place_mos M2 $xa $yb n both $m2opts $nf2 M2b]
set abox [dict get $M2a bbox]
set bbox [dict get $M2b bbox]
lay::rect nwell [lindex $abox 0] [expr {[lindex $abox 3] - [um 0.5]}] [lindex $abox 2] [expr {[lindex $bbox 1] + [um 0.5]}]

# node x
set xbus [dict get $M1c even]
set sbus [dict get $M2a even]
set bridge [list [lindex $xbus 0] [lindex $sbus 1] [lindex $sbus 2] [lindex $sbus 3]]
lay::rect m2 [lindex $xbus 2] [expr {min([lindex $xbus 1], [lindex $sbus 1])}] \
    [lindex $sbus 0] [expr {max([lindex $xbus 3], [lindex $sbus 3])}]
strong_bus x "M1c drain and M2 source bus" $bridge $ix
set plate [list [expr {[lindex $xbus 0] + [um 0.5]}] [lindex $xbus 1] \
    [expr {[lindex $m1cbox 2] + [um 1]}] [expr {[lindex $xbus 3] + [um 2.5]}]]
lay::rect m3 {*}$plate
lay::rect m4 {*}$plate
set pb [list [lindex $plate 0] [expr {[lindex $xbus 3] + 100}] [lindex $plate 2] [expr {[lindex $plate 3] - 60}]]
via_array x "plate" via3 [grow $pb -40] $ix

set c1x [expr {[lindex $plate 0] + [um 3.5] - [lindex $ext(C1) 0]}]
set C1 [lay::mim C1 $c1x [expr {[lindex $plate 3] + [um 1.5] - [lindex $ext(C1) 1]}] \
    [size C1 w] [size C1 l] [size C1 nx] [size C1 ny]]
set c1box [dict get $C1 bbox]
set c1top [dict get $C1 top]
set c1low [lowest [dict get $C1 bottom]]
set drop [list [expr {[lindex $c1top 0] + 100}] [expr {[lindex $plate 3] - 100}] \
    [expr {[lindex $c1top 2] - 100}] [expr {[lindex $c1low 1] + 280}]]
lay::rect m4 {*}$drop

# M2 gate ends up to met4
foreach dev [list $M2a $M2b] {
    foreach g [dict get $dev gates] { stack vg2 "M2 gate end" $g m1 m4 0 }
}

# Cg2 over M2
set rfx [expr {[lindex [at $M2a gates 1] 2] + [um 2]}]
set rfx2 [expr {$rfx + [um 2]}]
set nbus [dict get $M2b odd]
set m2tiex [expr {[lindex [dict get $M2b ringtop] 0] - 60 - $gatew - [um 1.2]}]
set cg2x1 [expr {max([lindex [at $M2a gates 0] 0], $m2tiex + 50 + [um 1.5])}]
set Cg2 [lay::mim Cg2 [expr {$cg2x1 - [lindex $ext(Cg2) 0]}] [expr {[lindex $nbus 3] + [um 2.2] - [lindex $ext(Cg2) 1]}] \
    [size Cg2 w] [size Cg2 l] [size Cg2 nx] [size Cg2 ny]]
set cg2box [dict get $Cg2 bbox]

# replica column, C2 under it
set replx [expr {max([lindex $cg2box 2], $rfx2) + [um 2.5] + 60 + $gatew}]
set eastx [expr {max($rfx2 + [um 3.5], $replx - 60 - $gatew)}]
set C2 [lay::mim C2 [expr {$eastx - [lindex $ext(C2) 0]}] [expr {[y 3] - [lindex $ext(C2) 1]}] \
    [size C2 w] [size C2 l] [size C2 nx] [size C2 ny]]
set c2box [dict get $C2 bbox]
set ycap [expr {max([y 7], [lindex $c2box 3] + [um 1.5] + 60 + $busw) - [lindex $ext(Mcap) 1]}]
set Mcap [place_mos Mcap [expr {$replx - [lindex $ext(Mcap) 0]}] $ycap n e $wide]
set yctl [expr {$ycap + [at $Mcap odd 1] - [at $Mcap even 1]}]
set Mctl [place_mos Mctl [expr {$replx - [lindex $ext(Mctl) 0]}] $yctl n e $wide]
set ctlbox [dict get $Mctl bbox]
set y2r [expr {[lindex $ctlbox 3] + [um 3] - [lindex $ext(M2r) 1]}]
set M2r [place_mos M2r [expr {$replx + [um 1] - [lindex $ext(M2r) 0]}] $y2r s w $wide]
set m2rbox [dict get $M2r bbox]
set replright [expr {max([lindex [at $Mcap gates 0] 2], [lindex [at $Mctl gates 0] 2], [lindex $m2rbox 2])}]
set tiex [expr {max([lindex [dict get $Mcap ringbot] 2], [lindex [dict get $Mctl ringbot] 2]) + 60 + $gatew + [um 1.2]}]
set tiex [expr {max($tiex, [lindex $c2box 2] + [um 1.5] + 50, [lindex [dict get $M2r ringtop] 2] + [um 0.8] + 60 + [um 1] + 100)}]
set right [expr {max($replright, $tiex + 50, [lindex $c2box 2]) + [um 1.5]}]
set right [expr {max($right, $tiex + 100 + [um 3.3])}]

# The decoupling MIM sits over the replica column, east of Cg2 and under the vdd rail, and the
# cell grows east and north where the sizing's Cd needs more room than the column leaves.
set dx1 [expr {max([lindex $cg2box 2], $rfx2) + [um 1.5]}]
set dy1 [expr {max([lindex $m2rbox 3], [lindex [dict get $M2r even] 3]) + [um 4]}]
set right [expr {max($right, $dx1 + [width $ext(Cd)] + [um 0.3])}]

# vdd rail
set railh [expr {max([um 2], [lay::width_for $limits m3 $idd])}]
set top [expr {max([lindex [dict get $RG bbox] 3], [lindex $c1box 3], [lindex $bbox 3] + [um 4], \
    [lindex $cg2box 3], [lindex $m2rbox 3] + [um 2]) + [um 4]}]
set top [expr {max($top, $dy1 + [height $ext(Cd)] + [um 0.5] + $railh)}]
set rail [list [expr {[lindex $m1cbox 0] - 60 - $gatew - [um 2]}] [expr {$top - $railh}] $right $top]
wire vdd "north rail" m3 $rail $idd

# g1 to both ends of M1's gate
set cbtop [dict get $Cb top]
set cextop [dict get $Cex top]
set rglow [at $RG ends 0]
# Short stubs at the foot of each top plate keep the spine, and the gate's capacitance, short.
foreach t [list $cbtop $cextop] {
    lay::rect m4 [expr {[lindex $t 2] - [um 1]}] [expr {[lindex $t 1] + [um 0.5]}] $g1x2 [expr {[lindex $t 1] + [um 3.5]}]
}
lay::rect m4 $g1x1 $g1y1 $g1x2 [expr {[lindex $cbtop 1] + [um 3.5]}]
# RG takes only its bias current, so a narrow line reaches it
set rgx [cx [at $RG ends 0]]
lay::rect m4 [expr {$rgx - 40}] [expr {[lindex $cbtop 1] + [um 3]}] [expr {$rgx + 40}] [expr {[cy $rglow] + 100}]
set gw [at $M1 gates 0]
set ge [at $M1 gates 1]
lay::rect m4 $g1x1 $g1y1 [lindex $ge 2] $g1y2
foreach g [list $gw $ge] {
    stack g1 "M1 gate end" $g m1 m4 0
    lay::rect m4 [lindex $g 0] $g1y1 [lindex $g 2] [lindex $g 3]
}

# RG's heads are too small for a via array, so met1 pads are grown over the body for two cuts each
proc rg_pad {net head top} {
    set x [cx $head]
    set y [cy $head]
    set pad [list [expr {$x - 40}] [expr {$y - 90}] [expr {$x + 40}] [expr {$y + 90}]]
    lay::rect m1 [expr {$x - 40}] [expr {$y - 102}] [expr {$x + 40}] [expr {$y + 102}]
    stack $net "RG head" $pad m1 $top 0
}
rg_pad g1 $rglow m4

# vg1 pin
set rghigh [at $RG ends 1]
rg_pad vg1 $rghigh m2
lay::rect m2 0 [expr {[cy $rghigh] - 60}] [cx $rghigh] [expr {[cy $rghigh] + 60}]
lay::pin vg1 m2 0 [expr {[cy $rghigh] - 60}] [um 0.5] [expr {[cy $rghigh] + 60}] input

# rf_in and rf_src
set cbbot [lowest [dict get $Cb bottom]]
lay::pin rf_in m3 0 [expr {[cy $cbbot] - [um 2]}] [expr {[lindex $cbbot 0] + 200}] [expr {[cy $cbbot] + [um 2]}] input
set cexbot [lowest [dict get $Cex bottom]]
set src [dict get $M1 even]
strong_bus rf_src "M1 source bus" $src $i1 m3
set srcw [list [expr {[lindex $cexbot 2] - 200}] [expr {max([y 2.3], [lindex $cexbot 1] + 200)}] [lindex $src 0] [lindex $src 3]]
wire rf_src "strap to Cex" m3 $srcw $i1
lay::pin rf_src m3 0 [expr {[lindex $cexbot 1] + 200}] [expr {[lindex $cexbot 0] + 200}] [expr {[lindex $cexbot 1] + [um 3]}]
lay::rect m3 0 [expr {[lindex $cexbot 1] + 200}] [expr {[lindex $cexbot 0] + 200}] [expr {[lindex $cexbot 1] + [um 3]}]

# vss
foreach a [dict get $M1 ring] b [ring_taps $M1c ringbot] {
    lassign $a xa ya
    lassign $b xb yb
    lay::rect m2 [expr {$xa - 26}] $ya [expr {$xa + 26}] $yb
}
# The guard rings carry no DC current, so a single tie east of M1's gate end will do. The rail
# starts at that tie, to keep it away from the g1 strap under M1.
lassign [ring_tie $M1 ringbot e [expr {60 + $gatew + [um 1.2]}]] x y
lay::rect m3 [expr {$x - 50}] [um 0.3] [expr {$x + 50}] $y
set vrail [list [expr {$x - 50}] [um 0.3] $right [y 1.9]]
wire vss "south rail" m3 $vrail $idd
set capsrc [dict get $Mcap even]
lay::rect m2 [lindex $capsrc 0] [y 1.0] [lindex $capsrc 2] [lindex $capsrc 3]
via_array vss "Mcap source" via2 [list [lindex $capsrc 0] [y 0.6] [lindex $capsrc 2] [y 1.6]] $irep
foreach dev [list $Mcap $Mctl] {
    set reach [expr {$tiex - [lindex [dict get $dev ringbot] 2]}]
    lassign [ring_tie $dev ringbot e $reach] x y
    lay::rect m3 [expr {$x - 50}] [um 0.3] [expr {$x + 50}] $y
}
set c2bot [lowest [dict get $C2 bottom]]
lay::rect m3 [lindex $c2bot 0] [um 0.3] [lindex $c2bot 2] [lindex $c2bot 1]
lay::pin vss m3 [expr {$right - [um 0.5]}] [um 0.3] $right [y 1.9]

# vg2 in met5
set rdrn [dict get $M2r odd]
set ctldrn [dict get $Mctl odd]
lay::rect m2 [expr {max([lindex $rdrn 0], [lindex $ctldrn 0])}] [lindex $ctldrn 1] \
    [expr {min([lindex $rdrn 2], [lindex $ctldrn 2])}] [lindex $rdrn 3]
set rg [at $M2r gates 0]
stack vg2 "M2r gate" $rg m1 m2 $irep
lay::rect m2 [lindex $rg 0] [lindex $rdrn 1] [lindex $rg 2] [lindex $rg 3]
lay::rect m2 [lindex $rg 0] [lindex $rdrn 1] [lindex $rdrn 0] [lindex $rdrn 3]
set cg2top [dict get $Cg2 top]
set strapy1 [expr {[lindex $nbus 3] + [um 0.6]}]
set strapy2 [expr {$strapy1 + [um 2]}]
set vgx1 [expr {[lindex [at $M2a gates 0] 0] - [um 0.4]}]
set rgp [list [expr {[lindex $rg 0] - [um 0.4]}] [expr {[lindex $rg 1] + 100}] \
    [expr {[lindex $rg 2] + [um 0.4]}] [expr {[lindex $rg 3] - 100}]]
lay::rect m5 $vgx1 $strapy1 [lindex $rgp 2] $strapy2
foreach g [list [at $M2a gates 0] [at $M2a gates 1]] gb [list [at $M2b gates 0] [at $M2b gates 1]] {
    set b [list [expr {[lindex $g 0] - [um 0.4]}] [expr {[lindex $g 1] + 100}] \
        [expr {[lindex $g 2] + [um 0.4]}] [expr {[lindex $gb 3] - 100}]]
    lay::rect m5 [lindex $b 0] [lindex $b 1] [lindex $b 2] $strapy2
    foreach gg [list $g $gb] {
        set p [list [lindex $b 0] [expr {[lindex $gg 1] + 100}] [lindex $b 2] [expr {[lindex $gg 3] - 100}]]
        lay::rect m4 {*}$p
        lay::via via4 {*}[grow $p -40]
    }
}
stack vg2 "M2r gate" $rg m2 m4 $irep
lay::rect m4 {*}$rgp
lay::via via4 {*}[grow $rgp -40]
lay::rect m5 [lindex $rgp 0] [expr {min([lindex $rgp 1], $strapy1)}] [lindex $rgp 2] [expr {max([lindex $rgp 3], $strapy2)}]

# Cg2 down to the strap
foreach cx1 [list [expr {[lindex $cg2top 0] + [um 0.5]}] [expr {[lindex $cg2top 2] - [um 2.5]}]] {
    set cp [list $cx1 [expr {[lindex $cg2top 1] + [um 0.5]}] [expr {$cx1 + [um 2]}] [expr {[lindex $cg2top 3] - [um 0.5]}]]
    lay::via via4 {*}$cp
    lay::rect m5 {*}[grow $cp 62]
    lay::rect m5 [expr {[lindex $cp 0] - 62}] $strapy1 [expr {[lindex $cp 2] + 62}] [lindex $cp 3]
}

# vdd
set cg [at $M1c gates 0]
stack vdd "M1c gate" $cg m1 m3 0
lay::rect m3 [lindex $cg 0] [lindex $cg 1] [lindex $cg 2] $top
set c1b [hull [dict get $C1 bottom]]
lay::rect m3 [lindex $c1b 0] [expr {[lindex $c1b 3] - 200}] [lindex $c1b 2] $top
set cgb [hull [dict get $Cg2 bottom]]
lay::rect m3 [lindex $cgb 0] [expr {[lindex $cgb 3] - 200}] [lindex $cgb 2] $top
# Row A's ring has no tie of its own, because it shares row B's n-well.
lassign [ring_tie $M2b ringtop w [expr {60 + $gatew + [um 1.2]}]] x y
if {$y < [lindex $c1b 1] + 200} { error "the ring of M2's upper row lies below C1's bottom plate" }
lay::rect m3 [expr {[lindex $c1b 2] - 200}] [expr {$y - 50}] [expr {$x + 50}] $top
set rsrc [dict get $M2r even]
strong_bus vdd "M2r source bus" $rsrc $irep m3
lay::rect m3 [lindex $rsrc 0] [lindex $rsrc 1] [lindex $rsrc 2] $top
lassign [ring_tie $M2r ringtop e [um 0.8]] x y
lay::rect m3 [lindex $rsrc 2] [expr {$y - 50}] [expr {$x + 50}] [lindex $rsrc 3]

# x and vdd pins
set xr [list [lindex $plate 0] [lindex $plate 1] [expr {[lindex $plate 0] + [um 2.5]}] $top]
wire x "riser to the pin" m4 $xr $ix v
lay::pin x m4 [lindex $xr 0] [expr {$top - [um 1]}] [lindex $xr 2] $top
lay::pin vdd m3 [expr {[lindex $xr 2] + [um 1]}] [expr {$top - $railh}] [expr {[lindex $xr 2] + [um 3]}] $top

# rf_out, half of i2 in each row's bus
set dbus [dict get $M2a odd]
set ihalf [expr {$i2 / 2}]
foreach b [list $dbus $nbus] {
    set b [list [lindex $b 0] [lindex $b 1] $rfx2 [lindex $b 3]]
    wire rf_out "M2 drain bus" m3 $b $ihalf
}

# The drain buses and their join are met3 alone, because every extra layer adds fringe
# capacitance from rf_out to the grounds.
set leadh [expr {max([um 2], max(2, [lay::cuts_for $limits via4 $i2]) * [um 1.6] + [um 0.4], [lay::width_for $limits m5 $i2])}]
set lead [list $rfx [y 4] $rfx2 [expr {[y 4] + $leadh}]]
set rfs [list $rfx [y 4] $rfx2 [lindex $nbus 3]]
wire rf_out "join of the drain buses" m3 $rfs $i2 v
stack rf_out "lead" $lead m3 m5 $i2
wire rf_out "lead to the pin" m5 [list $rfx [y 4] $right [expr {[y 4] + $leadh}]] $i2

# C2 under the lead
set c2top [dict get $C2 top]
set cp [list [expr {[lindex $c2top 0] + [um 0.5]}] [expr {max([lindex $c2top 1] + [um 0.5], [y 4] + 100)}] \
    [expr {[lindex $c2top 2] - [um 0.5]}] [expr {min([lindex $c2top 3] - [um 0.5], [y 4] + $leadh - 100)}]]
if {[height $cp] < [um 1.2]} { error "the rf_out lead misses C2's top plate" }
lay::via via4 {*}$cp
lay::pin rf_out m5 [expr {$right - [um 1]}] [y 4] $right [expr {[y 4] + $leadh}] output

# control pins on the replica gates
foreach {dev pinname} {Mctl vctl Mcap vbn} {
    set g [at [set $dev] gates 0]
    stack $pinname "gate" $g m1 m2 0
    lay::pin $pinname m2 {*}$g input
}

# decoupling MIM
# Its bottom plate joins M2r's source riser and the vdd rail. Its top plate reaches down past the
# bottom plate to the replica's vss tie column, which stops 1.5 um short of the capacitor.
set dx2 [expr {$right - [um 0.3]}]
set decap [lay::mim Cd [expr {$dx2 - [lindex $ext(Cd) 2]}] [expr {$dy1 - [lindex $ext(Cd) 1]}] \
    [size Cd w] [size Cd l] [size Cd nx] [size Cd ny] 1]
set db [hull [dict get $decap bottom]]
lay::rect m3 [lindex $db 0] [expr {[lindex $db 3] - 200}] [lindex $db 2] $top
set dt [dict get $decap top]
if {$tiex - 100 < [lindex $dt 0] + 200 || $tiex + 100 > [lindex $dt 2] - 200} {
    error "the replica's vss tie column misses the decoupling MIM's top plate"
}
set tietop [expr {[lindex $db 1] - [um 1.5]}]
lay::rect m4 [expr {$tiex - 100}] [expr {$tietop - [um 2]}] [expr {$tiex + 100}] [expr {[lindex $dt 1] + 200}]
lay::rect m3 [expr {$tiex - 100}] [um 0.3] [expr {$tiex + 100}] $tietop
lay::via via3 [expr {$tiex - 70}] [expr {$tietop - [um 2] + 30}] [expr {$tiex + 70}] [expr {$tietop - 30}]

# source/drain straps
straps rf_src "M1 source" $M1 even [size M1 nf] $i1
straps d1 "M1 drain" $M1 odd [size M1 nf] $i1
straps x "M1c drain" $M1c even [size M1c nf] $i1
straps x "M2 source" $M2a even $nf2 [expr {$i2 / 2}]
straps rf_out "M2 drain" $M2a odd $nf2 [expr {$i2 / 2}] m3

puts "current density at the worst corner (net, element, current mA, limit mA, margin):"
foreach row $lay::density {
    lassign $row net element what current capacity
    if {$current <= 0} continue
    puts [format "  %-7s %-45s %-28s %7.3f %8.3f %6.2f" $net $element $what $current $capacity [expr {$capacity / $current}]]
}

select top cell
save lna_amp
gds write [file join $build gds lna_amp.gds]
