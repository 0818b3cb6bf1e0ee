# lna_amp layout, sourced by layout/run.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
set build [file join $root [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]
set sizing [expr {[info exists env(SIZING)] ? $env(SIZING) : [file join $build size lna.tcl]}]
if {![file readable $sizing]} { error "no sizing file $sizing (make size)" }
source $sizing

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
proc um {x} { return [lay::u $x] }

proc at {d key args} { return [lindex [dict get $d $key] {*}$args] }
proc cx {b} { return [expr {([lindex $b 0] + [lindex $b 2]) / 2}] }
proc cy {b} { return [expr {([lindex $b 1] + [lindex $b 3]) / 2}] }
proc clamp {v lo hi} { return [expr {min(max($v, $lo), $hi)}] }

# plate groups of a stacked MIM: the lowest unit, and the box around every unit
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

# met3 over a met2 bus, joined by via2 tiles every 2 um
proc bus_to_m3 {bus} {
    lassign $bus x1 y1 x2 y2
    lay::rect m3 $x1 $y1 $x2 $y2
    set y [cy $bus]
    for {set x [expr {$x1 + 40}]} {$x + 40 <= $x2} {incr x 400} {
        lay::via via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    }
}

# placement, left to right along the signal: Cb, Cex and RG, M1 under M1c, M2, C2
proc mos_args {name} {
    return [list w [size $name w] l [size $name l] nf [size $name nf] guard 1 viagb 100 viagt 100 viagl 0 viagr 0]
}
proc mim_args {name} {
    return [list w [size $name w] l [size $name l] nx [size $name nx] ny [size $name ny]]
}
proc place_mos {name x y updir gateside} {
    return [lay::mos $name [mosgen $name] $x $y [size $name w] [size $name l] [size $name nf] $updir $gateside]
}
proc width {b} { return [expr {[lindex $b 2] - [lindex $b 0]}] }
proc height {b} { return [expr {[lindex $b 3] - [lindex $b 1]}] }

foreach name {M1 M1c M2 M2r Mctl Mcap} { set ext($name) [lay::extent [mosgen $name] {*}[mos_args $name]] }
foreach name {Cex C1 C2 Cg2} { set ext($name) [lay::extent sky130_fd_pr__cap_mim_m3_1 {*}[mim_args $name]] }
set ext(Cb) [lay::extent sky130_fd_pr__cap_mim_m3_1 -mirror {*}[mim_args Cb]]
set gap [um 4]

set x [expr {[um 1] - [lindex $ext(Cb) 0]}]
set Cb [lay::mim Cb $x [expr {[um 2] - [lindex $ext(Cb) 1]}] [size Cb w] [size Cb l] [size Cb nx] [size Cb ny] 1]
set left [expr {[lindex [dict get $Cb bbox] 2] + $gap}]
set Cex [lay::mim Cex [expr {$left - [lindex $ext(Cex) 0]}] [expr {[um 2] - [lindex $ext(Cex) 1]}] \
    [size Cex w] [size Cex l] [size Cex nx] [size Cex ny]]
set cexbox [dict get $Cex bbox]
set RG [lay::res RG sky130_fd_pr__[size RG device] [cx $cexbox] [expr {[lindex $cexbox 3] + [um 8]}] [size RG l]]

set left [expr {[lindex $cexbox 2] + [um 8]}]
set x1 [expr {$left - [lindex $ext(M1) 0]}]
set y1 [expr {[um 3] - [lindex $ext(M1) 1]}]
set M1 [place_mos M1 $x1 $y1 n w]
# M1c is raised by the distance between M1's two buses, so that its source bus lies on M1's drain bus
set y1c [expr {$y1 + [at $M1 odd 1] - [at $M1 even 1]}]
set M1c [place_mos M1c $x1 $y1c s e]
set left [expr {[lindex [dict get $M1c bbox] 2] + [um 6]}]
set M2 [place_mos M2 [expr {$left - [lindex $ext(M2) 0]}] $y1c s e]
set m2box [dict get $M2 bbox]

# replica row above M1c, then C1 above M2 and clear of the replica
set yr [expr {$y1c + [um 16]}]
# the replica row starts 1 um in, so that the vss spine on M1's left corner clears M2r's source bus
set left [expr {[lindex [dict get $M1c bbox] 0] + [um 1]}]
foreach {name updir side} {M2r n w Mctl n w Mcap s e} {
    set $name [place_mos $name [expr {$left - [lindex $ext($name) 0]}] $yr $updir $side]
    set left [expr {[lindex [dict get [set $name] bbox] 2] + [um 2]}]
}
set c1left [expr {max([lindex $m2box 0] + [um 2], $left + [um 1])}]
set C1 [lay::mim C1 [expr {$c1left - [lindex $ext(C1) 0]}] [expr {[lindex $m2box 3] + [um 5] - [lindex $ext(C1) 1]}] \
    [size C1 w] [size C1 l] [size C1 nx] [size C1 ny]]
set c1box [dict get $C1 bbox]

# C2 right of M2, clear of the vg2 drop east of M2 and C1 and of the rf_out drop
set m2gate [dict get $M2 gate]
set eastx [expr {max([lindex $m2gate 2] + 300, [lindex $c1box 2] + [um 1] + 100)}]
set drn [dict get $M2 odd]
set ox [expr {[lindex $drn 2] - 60}]
set dropx [expr {$ox + 700}]
set left [expr {max([lindex $m2box 2] + $gap, $eastx + 100 + [um 1], $dropx + 100 + [um 1])}]
set C2 [lay::mim C2 [expr {$left - [lindex $ext(C2) 0]}] [expr {[um 2] - [lindex $ext(C2) 1]}] \
    [size C2 w] [size C2 l] [size C2 nx] [size C2 ny]]

# Cg2 centred on the replica row but with the vg2 riser well inside it
set vg2x [expr {[at $M2r odd 2] + 300}]
set half [expr {([lindex $ext(Cg2) 2] - [lindex $ext(Cg2) 0]) / 2}]
set rcx [expr {([lindex [dict get $M2r bbox] 0] + [lindex [dict get $Mcap bbox] 2]) / 2}]
set rcx [clamp $rcx [expr {$vg2x - $half + [um 3]}] [expr {$vg2x + $half - [um 3]}]]

# Cg2 lifted above whatever it overhangs (input capacitors, RG, C2, the g1 strap)
set g1y1 [expr {[at $Cex top 3] + 400}]
set g1y2 [expr {$g1y1 + 200}]
set g1x [expr {[at $M1 gate 0] - 200}]
set top [expr {max([lindex [dict get $Mcap bbox] 3], [lindex $c1box 3])}]
foreach box [list [dict get $Cb bbox] $cexbox [dict get $RG bbox] [dict get $C2 bbox] \
        [list [at $Cb top 2] 0 [expr {$g1x + 100}] $g1y2]] {
    if {[lindex $box 0] < $rcx + $half + $gap && [lindex $box 2] > $rcx - $half - $gap} {
        set top [expr {max($top, [lindex $box 3])}]
    }
}
set top [expr {$top + [um 6]}]
set Cg2 [lay::mim Cg2 [expr {$rcx - ([lindex $ext(Cg2) 0] + [lindex $ext(Cg2) 2]) / 2}] [expr {$top - [lindex $ext(Cg2) 1]}] \
    [size Cg2 w] [size Cg2 l] [size Cg2 nx] [size Cg2 ny]]

# g1: Cb and Cex top plates, RG, M1 gate
set cbtop [dict get $Cb top]
set cextop [dict get $Cex top]
set m1gate [dict get $M1 gate]
lay::rect m4 [expr {[lindex $cbtop 2] - 100}] $g1y1 $g1x $g1y2
# the strap also runs down Cb's right edge, because a short Cb can end below it
# (400 under the top, past the stub of a stacked Cb)
lay::rect m4 [expr {[lindex $cbtop 2] - 200}] [expr {min($g1y1, [lindex $cbtop 3] - 400)}] [lindex $cbtop 2] $g1y2
lay::rect m4 [expr {[cx $cextop] - 100}] [expr {[lindex $cextop 3] - 100}] [expr {[cx $cextop] + 100}] $g1y2
set rglow [at $RG ends 0]
set rgx [cx $rglow]
set rgy [cy $rglow]
lay::rect m4 [expr {$rgx - 100}] $g1y1 [expr {$rgx + 100}] [expr {$rgy + 44}]
lay::stack $rgx $rgy m1 m4
set gy [expr {[lindex $m1gate 1] + 500}]
lay::rect m4 [expr {$g1x - 100}] [expr {$gy - 44}] [expr {$g1x + 100}] $g1y2
lay::rect m4 [expr {$g1x - 100}] [expr {$gy - 44}] [cx $m1gate] [expr {$gy + 44}]
lay::stack [cx $m1gate] $gy m1 m4

# vg1 pin on RG's upper end
set rghigh [at $RG ends 1]
lay::stack [cx $rghigh] [cy $rghigh] m1 m2
lay::pin vg1 m2 [expr {[cx $rghigh] - 26}] [expr {[cy $rghigh] - 38}] [expr {[cx $rghigh] + 300}] [expr {[cy $rghigh] + 38}] input

# rf_in pin on Cb's bottom plate
set cbbot [lindex [dict get $Cb bottom] 0]
lay::pin rf_in m3 0 [expr {[cy $cbbot] - 200}] [expr {[lindex $cbbot 0] + 200}] [expr {[cy $cbbot] + 200}] input

# rf_src: M1 sources to Cex bottom plate and the pin
set src [dict get $M1 even]
bus_to_m3 $src
set cexbot [lowest [dict get $Cex bottom]]
lay::rect m3 [expr {[lindex $cexbot 2] - 200}] [lindex $src 1] [lindex $src 0] [lindex $src 3]
# a stacked Cex starts higher, behind the stub of its top plates
lay::rect m3 [expr {[lindex $cexbot 2] - 200}] [lindex $src 1] [lindex $cexbot 2] \
    [expr {max([lindex $src 3], [lindex $cexbot 1] + 200)}]
set px [expr {min([lindex $src 0] + 400, [lindex $src 2] - 200)}]
lay::pin rf_src m3 $px 0 [expr {$px + 200}] [lindex $src 1]

# vss: M1 and M1c rings joined at both corners, down to the bottom rail and up to the replica
foreach a [dict get $M1 ring] b [dict get $M1c ring] {
    lassign $a xa ya
    lassign $b xb yb
    lay::rect m2 [expr {$xa - 26}] $ya [expr {$xa + 26}] $yb
    lay::stack $xa [expr {($ya + $yb) / 2}] m2 m3
}
lassign [at $M1 ring 1] vssx vssy
set vssy [expr {($vssy + [at $M1c ring 1 1]) / 2}]
set c2bot [lowest [dict get $C2 bottom]]
set railtop 300
lay::rect m3 [expr {$vssx + 30}] 100 [expr {$vssx + 130}] [expr {$vssy + 50}]
lay::rect m3 [expr {$vssx + 30}] 100 [lindex $c2bot 2] $railtop
lay::rect m3 [lindex $c2bot 0] 100 [lindex $c2bot 2] [lindex $c2bot 1]
lay::pin vss m3 [expr {[lindex $c2bot 0] - 1000}] 100 [expr {[lindex $c2bot 0] - 600}] $railtop

lassign [at $M1 ring 0] spinex spiney
set spiney [expr {($spiney + [at $M1c ring 0 1]) / 2}]
set vssbar [expr {[lindex [dict get $M2r odd] 3] + 330}]
lay::rect m3 [expr {$spinex - 90}] $spiney [expr {$spinex + 10}] [expr {$vssbar + 150}]
set mcapsrc [dict get $Mcap even]
lay::rect m3 [expr {$spinex - 90}] $vssbar [lindex $mcapsrc 2] [expr {$vssbar + 150}]
foreach p [dict get $Mctl ring] {
    lassign $p x y
    lay::stack $x $y m2 m3
    lay::rect m3 [expr {$x - 44}] $y [expr {$x + 44}] $vssbar
}
bus_to_m3 $mcapsrc
lay::rect m3 [lindex $mcapsrc 0] [lindex $mcapsrc 1] [lindex $mcapsrc 2] $vssbar

# nc: Mctl sources to Mcap drain
set ctlsrc [dict get $Mctl even]
set capdrn [dict get $Mcap odd]
lay::rect m2 [lindex $ctlsrc 0] [lindex $ctlsrc 1] [lindex $capdrn 2] [lindex $ctlsrc 3]

# vg2: M2r drain and gate, Mctl drain, Cg2 top plate, M2 gate
set rdrn [dict get $M2r odd]
set ctldrn [dict get $Mctl odd]
set rgate [dict get $M2r gate]
set vg2y1 [expr {[lindex $rdrn 3] + 50}]
set vg2y2 [expr {$vg2y1 + 120}]
lay::rect m2 [lindex $rgate 0] $vg2y1 [lindex $ctldrn 2] $vg2y2
lay::rect m2 [lindex $rdrn 0] [lindex $rdrn 3] [lindex $rdrn 2] $vg2y1
lay::rect m2 [lindex $ctldrn 0] [lindex $ctldrn 3] [lindex $ctldrn 2] $vg2y1
set gx [cx $rgate]
set gtop [expr {[lindex $rgate 3] - 40}]
lay::stack $gx $gtop m1 m2
lay::rect m2 [expr {$gx - 26}] $gtop [expr {$gx + 26}] $vg2y1
set vg2y [expr {($vg2y1 + $vg2y2) / 2}]
lay::stack $vg2x $vg2y m2 m4
set cg2top [dict get $Cg2 top]
set c1bot [hull [dict get $C1 bottom]]
set hy1 [expr {[lindex $c1bot 3] + 260}]
set hy2 [expr {$hy1 + 200}]
# the riser spans the strap to M2 whether C1's top edge lies above or below the replica's vg2 bus
lay::rect m4 [expr {$vg2x - 100}] [expr {min($vg2y - 44, $hy1)}] [expr {$vg2x + 100}] \
    [expr {max([lindex [lowest [dict get $Cg2 bottom]] 1] + 280, $hy2)}]
lay::rect m4 [expr {$vg2x - 100}] $hy1 [expr {$eastx + 100}] $hy2
set gyt [expr {[lindex $m2gate 3] - 100}]
lay::rect m4 [expr {$eastx - 100}] [expr {$gyt - 44}] [expr {$eastx + 100}] $hy2
lay::rect m4 [cx $m2gate] [expr {$gyt - 44}] $eastx [expr {$gyt + 44}]
lay::stack [cx $m2gate] $gyt m1 m4

# vdd: M2r source and ring, M1c gate, C1 and Cg2 bottom plates
set rsrc [dict get $M2r even]
bus_to_m3 $rsrc
set rail1 [expr {[lindex $rsrc 1] - 250}]
set rail2 [expr {$rail1 + 150}]
set cgate [dict get $M1c gate]
# the rail reaches back over M1c's gate as well when a narrow M1c ends short of M2r's source bus
set railx [expr {min([lindex $rsrc 0], [cx $cgate] - 50)}]
lay::rect m3 $railx $rail1 [expr {[lindex $c1bot 0] + 200}] $rail2
lay::rect m3 [lindex $rsrc 0] $rail1 [lindex $rsrc 2] [lindex $rsrc 1]
lassign [at $M2r ring 1] x y
lay::stack $x $y m2 m3
lay::rect m3 [expr {$x - 44}] $rail1 [expr {$x + 44}] $y
set cgy [expr {[lindex $cgate 3] - 100}]
lay::stack [cx $cgate] $cgy m1 m3
lay::rect m3 [expr {[cx $cgate] - 50}] $cgy [expr {[cx $cgate] + 50}] $rail2
# C1 to Cg2 up C1's left edge and along the foot of Cg2, well clear of the replica's vss bar
set cg2bot [lowest [dict get $Cg2 bottom]]
lay::rect m3 [lindex $c1bot 0] [expr {min($rail1, [lindex $c1bot 3] - 400)}] \
    [expr {[lindex $c1bot 0] + 400}] [expr {[lindex $cg2bot 1] + 400}]
lay::rect m3 [expr {min([lindex $cg2bot 2] - 400, [lindex $c1bot 0])}] [lindex $cg2bot 1] \
    [expr {[lindex $c1bot 0] + 400}] [expr {[lindex $cg2bot 1] + 400}]
lay::pin vdd m3 [expr {[lindex $c1bot 0] - 800}] $rail1 [expr {[lindex $c1bot 0] - 400}] $rail2

# x: M1c drains, M2 sources and ring, C1 top plate
set xbus1 [dict get $M1c even]
set xbus2 [dict get $M2 even]
lay::rect m2 [lindex $xbus1 2] [lindex $xbus2 1] [lindex $xbus2 0] [lindex $xbus1 3]
lassign [at $M2 ring 0] rx ry
set xw [expr {$rx - 280}]
lay::rect m2 $xw [expr {$ry - 26}] [expr {$rx + 26}] [expr {$ry + 26}]
lay::rect m2 $xw [expr {$ry - 26}] [expr {$xw + 60}] [lindex $xbus1 3]
set xpx [expr {[lindex $xbus1 2] + 500}]
lay::stack $xpx [cy $xbus2] m2 m3
lay::pin x m3 [expr {$xpx - 100}] [lindex $xbus2 1] [expr {$xpx + 100}] [lindex $xbus2 3]

# C1 can sit partly or wholly past the end of M2's source bus, so the riser steps across below C1
set c1top [dict get $C1 top]
set busx [clamp [cx $c1top] [expr {[lindex $xbus2 0] + 100}] [expr {[lindex $xbus2 2] - 100}]]
set platex [clamp $busx [expr {[lindex $c1top 0] + 200}] [expr {[lindex $c1top 2] - 200}]]
set ymid [expr {([lindex $xbus2 3] + [lindex $c1box 1]) / 2}]
lay::stack $busx [cy $xbus2] m2 m4
lay::rect m4 [expr {$busx - 100}] [cy $xbus2] [expr {$busx + 100}] [expr {$ymid + 100}]
lay::rect m4 [expr {min($busx, $platex) - 100}] [expr {$ymid - 100}] [expr {max($busx, $platex) + 100}] [expr {$ymid + 100}]
lay::rect m4 [expr {$platex - 100}] [expr {$ymid - 100}] [expr {$platex + 100}] [expr {[lindex [lowest [dict get $C1 bottom]] 1] + 280}]

# rf_out: M2 drains to C2 top plate
lay::stack $ox [cy $drn] m2 m4
set c2top [dict get $C2 top]
# the strap drops in the gap before C2 to a height inside C2's lowest top plate
set c2low [lowest [dict get $C2 bottom]]
set ys [clamp [cy $drn] [expr {[lindex $c2low 1] + 170}] [expr {[lindex $c2low 3] - 170}]]
lay::rect m4 [expr {$ox - 60}] [expr {[cy $drn] - 90}] [expr {$dropx + 100}] [expr {[cy $drn] + 90}]
lay::rect m4 [expr {$dropx - 100}] [expr {$ys - 90}] [expr {$dropx + 100}] [expr {[cy $drn] + 90}]
lay::rect m4 [expr {$dropx - 100}] [expr {$ys - 90}] [expr {[lindex $c2top 0] + 200}] [expr {$ys + 90}]
lay::pin rf_out m4 [expr {$ox + 300}] [expr {[cy $drn] - 90}] [expr {$ox + 700}] [expr {[cy $drn] + 90}] output

# control pins on the replica gates
foreach {dev pinname} {Mctl vctl Mcap vbn} {
    set g [dict get [set $dev] gate]
    set y [expr {[lindex $g 1] + 200}]
    lay::stack [cx $g] $y m1 m2
    lay::pin $pinname m2 [expr {[cx $g] - 26}] [expr {$y - 38}] [expr {[cx $g] + 26}] [expr {$y + 38}] input
}

select top cell
save lna_amp
gds write [file join $build gds lna_amp.gds]
