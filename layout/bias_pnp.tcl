# bias_pnp layout, sourced by layout/run.tcl: the emitter pair of lna_bias as a 3 x 3 array of
# vertical PNPs painted here (the kit's generator only places its fixed cell), Q1 at the centre
# and the eight units of Q2 around it
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
lassign [lay::sources $root] build sizing

proc um {x} { return [lay::u $x] }

# the array holds one unit of Q1 and eight of Q2
source $sizing
if {![info exists bias] || [dict get $bias ratio] != 8} { error "the sizing's emitter ratio is not the 1 to 8 that this array draws" }

file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
snap internal
drc off
load bias_pnp -force

# one PNP centred on (x, y): a 3.40 um emitter in an n-base with a contacted base ring, inside a
# contacted p-tap ring for the collector; the li of both rings is joined, as base and collector
# both go to vss. Returns the emitter's met1 pad.
proc pnp {x y} {
    set he [um 1.7]
    set nb [um 2.97]
    set bi [um 2.15]
    set bo [um 2.57]
    set ci [um 3.42]
    set co [um 3.84]
    lay::rect nbase [expr {$x - $nb}] [expr {$y - $nb}] [expr {$x + $nb}] [expr {$y + $nb}]
    lay::rect pdiff [expr {$x - $he}] [expr {$y - $he}] [expr {$x + $he}] [expr {$y + $he}]
    # emitter contacts, li and met1 pad
    set ec [um 1.5]
    lay::rect pdiffc [expr {$x - $ec}] [expr {$y - $ec}] [expr {$x + $ec}] [expr {$y + $ec}]
    set el [um 1.62]
    lay::rect li [expr {$x - $el}] [expr {$y - $el}] [expr {$x + $el}] [expr {$y + $el}]
    set mc [um 1.2]
    lay::rect viali [expr {$x - $mc}] [expr {$y - $mc}] [expr {$x + $mc}] [expr {$y + $mc}]
    set pad [um 1.4]
    lay::rect m1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    # base ring and collector ring, each with a contact strip and li on it
    foreach {inner outer diff cont} [list $bi $bo nsubdiff nsubdiffcont $ci $co psubdiff psubdiffcont] {
        foreach {x1 y1 x2 y2} [list \
                [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y - $inner}] \
                [expr {$x - $outer}] [expr {$y + $inner}] [expr {$x + $outer}] [expr {$y + $outer}] \
                [expr {$x - $outer}] [expr {$y - $inner}] [expr {$x - $inner}] [expr {$y + $inner}] \
                [expr {$x + $inner}] [expr {$y - $inner}] [expr {$x + $outer}] [expr {$y + $inner}]] {
            lay::rect $diff $x1 $y1 $x2 $y2
            lay::rect li $x1 $y1 $x2 $y2
        }
        set k [expr {($outer - $inner - [um 0.17]) / 2}]
        foreach {x1 y1 x2 y2} [list \
                [expr {$x - $outer + $k}] [expr {$y - $outer + $k}] [expr {$x + $outer - $k}] [expr {$y - $inner - $k}] \
                [expr {$x - $outer + $k}] [expr {$y + $inner + $k}] [expr {$x + $outer - $k}] [expr {$y + $outer - $k}]] {
            lay::rect $cont [expr {$x1 + [um 0.3]}] $y1 [expr {$x2 - [um 0.3]}] $y2
        }
    }
    # li bridges from the base ring to the collector ring on the left and right
    foreach side {-1 1} {
        set a [expr {$x + $side * $bo}]
        set b [expr {$x + $side * $ci}]
        lay::rect li $a [expr {$y - [um 0.5]}] $b [expr {$y + [um 0.5]}]
    }
    return [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
}

# the array: units on a pitch that lets neighbouring collector rings overlap
set pitch [um 7.68]
set pads {}
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        dict set pads $row,$col [pnp [expr {$col * $pitch}] [expr {$row * $pitch}]]
    }
}

# Q2's emitters: met2 along rows 0 and 2 and up columns 0 and 2, with a via1 on each pad
set w2 [um 1.0]
foreach row {0 2} {
    lay::hwire m2 [expr {-[um 1.4]}] [expr {2 * $pitch + [um 1.4]}] [expr {$row * $pitch}] $w2
}
foreach col {0 2} {
    lay::vwire m2 [expr {$col * $pitch}] [expr {-[um 0.5]}] [expr {2 * $pitch + [um 0.5]}] $w2
}
dict for {key pad} $pads {
    if {$key eq "1,1"} continue
    lassign [split $key ,] row col
    lay::stack [expr {$col * $pitch}] [expr {$row * $pitch}] m1 m2 [um 0.8]
}
# Q1's emitter rises to met3 and leaves under the array's bottom edge, over row 0's middle unit
set lo [expr {-[um 3.84]}]
set foot [expr {$lo - [um 1.5]}]
lay::stack $pitch $pitch m1 m3 [um 0.8]
lay::vwire m3 $pitch $foot $pitch [um 1.0]

# Q2's emitters leave from the west end of row 0's met2, and the collector ring from its bottom
# side near the east corner; every pin sits on met3 at the bottom edge, where lna_bias meets it
set x2 [expr {-[um 1.4]}]
lay::stack [expr {$x2 + [um 0.4]}] 0 m2 m3 [um 0.8]
lay::vwire m3 [expr {$x2 + [um 0.4]}] $foot 0 [um 0.8]
set xv [expr {2 * $pitch + [um 2.6]}]
lay::rect viali [expr {$lo + [um 0.4]}] [expr {$lo + [um 0.1]}] [expr {2 * $pitch - $lo - [um 0.4]}] [expr {$lo + [um 0.32]}]
lay::rect m1 [expr {$lo + [um 0.3]}] $lo [expr {2 * $pitch - $lo - [um 0.3]}] [expr {$lo + [um 0.42]}]
lay::rect m1 [expr {$xv - [um 0.45]}] $lo [expr {$xv + [um 0.45]}] [expr {$lo + [um 0.9]}]
lay::stack $xv [expr {$lo + [um 0.45]}] m1 m3 [um 0.5]
lay::vwire m3 $xv $foot [expr {$lo + [um 0.45]}] [um 0.8]

lay::pin ea m3 [expr {$pitch - [um 0.5]}] $foot [expr {$pitch + [um 0.5]}] [expr {$foot + [um 0.6]}]
lay::pin eb2 m3 [expr {$x2}] $foot [expr {$x2 + [um 0.8]}] [expr {$foot + [um 0.6]}]
lay::pin vss m3 [expr {$xv - [um 0.4]}] $foot [expr {$xv + [um 0.4]}] [expr {$foot + [um 0.6]}]

select top cell
save bias_pnp
gds write [file join $build gds bias_pnp.gds]
