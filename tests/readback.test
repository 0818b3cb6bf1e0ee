package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
if {[info commands lit::readback::read] eq {}} { source [file join $::root tcl litlna readback.tcl] }

lit::spec load [file join $::root specs ism24.tcl]
set writer [file join $::root tests cases spiral_gds.py]
set generator [file join $::root layout spiral.tcl]
set bridge_patch [file join $::root tests cases bridged_turn.patch]
set tank_spirals [dict get [lit::amp::load [file join $::root tests cases lna_sizes.tcl]] spirals]

# a spiral of lit::spiral's geometry drawn by the test writer, with its options (see spiral_gds.py)
proc written {layers w s d turns args} {
    set g [lit::spiral::geometry $layers $w $s $d $turns]
    set gds [file join [scratch] spiral.gds]
    exec $::env(PYTHON_EXE) $::writer $gds spiral layers=[join $layers ,] w=$w s=$s \
        segments=[join [concat {*}[dict get $g segments]]] {*}$args
    return $gds
}

# a spiral drawn by Magic from a copy of the generator, with the marker added after it
proc drawn {generator cell params} {
    if {![file exists $generator]} { error "[file tail $generator] is missing, so no spiral can be drawn in Magic" }
    set dir [scratch]
    set gds [file join $dir $cell.gds]
    set script [write_file [file join $dir draw.tcl] [string map [list @ROOT@ $::root @GENERATOR@ $generator \
        @CELL@ $cell @PARAMS@ [list $params] @GDS@ $gds @DIR@ $dir] {
        if {[catch {
            lappend auto_path @ROOT@/tcl
            package require litlna
            lit::spec load @ROOT@/specs/ism24.tcl
            source @GENERATOR@
            spiral::draw @CELL@ @PARAMS@ @GDS@ @DIR@/mag
        } message]} {
            puts stderr "drawing @CELL@ failed: $message"
            exit 1
        }
        exit 0
    }]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& [file join $dir magic.log]}]} {
        error "Magic failed on $cell: [lindex [split [string trim [read_file [file join $dir magic.log]]] \n] end]"
    }
    exec $::env(PYTHON_EXE) [file join $::root layout marker.py] $gds $cell
    return $gds
}

# the sized spiral's parameters for the generator
proc tank {key} {
    set sized [dict get $::tank_spirals $key]
    return [dict create layers [dict get $sized layers] w [dict get $sized w] s [dict get $sized s] \
        d [dict get $sized d] turns [dict get $sized nr_r]]
}

# read-back against the geometry: layers and turns exactly, w, s and d within 5 nm
proc matches {r layers w s d turns} {
    set out {}
    if {[dict get $r layers] ne $layers} { lappend out "layers [dict get $r layers], not $layers" }
    if {[dict get $r turns] != $turns} { lappend out "turns [dict get $r turns], not $turns" }
    foreach {name value} [list w $w s $s d $d] {
        if {abs([dict get $r $name] - $value) > 0.005 + 1e-9} { lappend out "$name [dict get $r $name], not $value" }
    }
    return [expr {$out eq {} ? "ok" : [join $out {; }]}]
}

proc refusal {gds} {
    catch {lit::readback::read $gds spiral} message
    return [regsub {^.*: readback spiral: } $message {}]
}

test readback-1.1 {a met5 spiral of the writer reads back its geometry} -body {
    set r [lit::readback::read [written met5 6 1.6 180 4.5] spiral]
    set g [lit::spiral::geometry met5 6 1.6 180 4.5]
    list [matches $r met5 6 1.6 180 4.5] [expr {abs([dict get $r length] - [dict get $g length]) < 0.005}]
} -result {ok 1}

test readback-1.2 {a stacked spiral with its p stub below, vias in a subcell and an offset origin} -body {
    set r [lit::readback::read [written {met4 met5} 2.5 1.6 151.58 9 pstub=down hier=1 origin=-40,12.5] spiral]
    set g [lit::spiral::geometry {met4 met5} 2.5 1.6 151.58 9]
    list [matches $r {met4 met5} 2.5 1.6 151.58 9] [expr {abs([dict get $r length] - [dict get $g length]) < 0.005}]
} -result {ok 1}

test readback-1.3 {of two met3 routes the shorter is taken, in both orders} -body {
    set plain [lit::readback::read [written {met4 met5} 2.5 1.6 151.58 9] spiral]
    set forward [lit::readback::read [written {met4 met5} 2.5 1.6 151.58 9 branch=1] spiral]
    set reverse [lit::readback::read [written {met4 met5} 2.5 1.6 151.58 9 branch=1 order=reverse] spiral]
    list [expr {$forward eq $plain}] [expr {$reverse eq $plain}] [dict get $plain underpass]
} -result {1 1 36.9}

test readback-1.4 {the least width and the least gap are found in both orders} -body {
    set forward [lit::readback::read [written met5 6 1.6 180 4.5 widen=5:0.2 narrow=9:0.3] spiral]
    set reverse [lit::readback::read [written met5 6 1.6 180 4.5 widen=5:0.2 narrow=9:0.3 order=reverse] spiral]
    list [dict get $forward w] [dict get $forward s] [dict get $reverse w] [dict get $reverse s]
} -result {5.7 1.4 5.7 1.4}

test readback-1.5 {a stub end past the marker and metal wholly outside it are accepted} -body {
    list [matches [lit::readback::read [written met5 6 1.6 180 4.5 marker=tight] spiral] met5 6 1.6 180 4.5] \
        [matches [lit::readback::read [written met5 6 1.6 180 4.5 stray=outside] spiral] met5 6 1.6 180 4.5]
} -result {ok ok}

test readback-2.1 {a cell without the marker is refused} -body {
    refusal [written met5 6 1.6 180 4.5 marker=none]
} -result {no inductor marker 82/24}

test readback-2.2 {two marker rectangles are refused} -body {
    refusal [written met5 6 1.6 180 4.5 marker=two]
} -result {2 inductor marker rectangles 82/24, where one is allowed}

test readback-2.3 {stray metal and a loose via under the marker are refused} -body {
    list [refusal [written met5 6 1.6 180 4.5 stray=inside]] [refusal [written met5 6 1.6 180 4.5 stray=via]]
} -result {{stray metal: met4 at (87.500, 87.500) under the inductor marker is not connected to the path from p to n} {stray metal: via4 at (89.600, 89.600) under the inductor marker is not connected to the path from p to n}}

test readback-2.3b {a conductor under the marker that is not Manhattan is refused} -body {
    refusal [written met5 6 1.6 180 4.5 stray=diagonal]
} -result {met4 at (87.500, 87.500) is not Manhattan}

test readback-2.4 {metal across the marker's edge is refused} -body {
    refusal [written met5 6 1.6 180 4.5 crossing=1]
} -result {met3 at (193.600, 89.000) lies partly under the inductor marker 82/24 and partly outside it}

test readback-2.5 {a broken winding is refused, on one layer and on two} -body {
    list [refusal [written met5 6 1.6 180 4.5 gap=3]] [refusal [written {met4 met5} 2.5 1.6 151.58 9 gap=7]]
} -result {{broken path: no conducting path from p to n} {broken path: no conducting path from p to n}}

test readback-2.6 {a missing terminal label is refused by its name} -body {
    list [refusal [written met5 6 1.6 180 4.5 nolabel=p]] [refusal [written met5 6 1.6 180 4.5 nolabel=n]]
} -result {{no terminal label p} {no terminal label n}}

test readback-2.7 {a missing GDS file or cell fails} -body {
    set gds [written met5 6 1.6 180 4.5]
    list [regsub {^.*: readback \S+: } [catch {lit::readback::read $gds.none spiral} m; set m] {}] \
        [regsub {^.*: readback \S+: } [catch {lit::readback::read $gds other} m; set m] {}]
} -match glob -result {{no GDS file */spiral.gds.none} {no cell other in */spiral.gds}}

test readback-3.1 {the read fails without a working PYTHON_EXE} -body {
    set saved $::env(PYTHON_EXE)
    try {
        unset ::env(PYTHON_EXE)
        catch {lit::readback::read x.gds spiral} unset
        set ::env(PYTHON_EXE) [auto_execok false]
        catch {lit::readback::read x.gds spiral} failing
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
    list $unset $failing
} -match glob -result {{lit::readback: PYTHON_EXE is not set (a Python with the klayout module)} {lit::readback: */false failed on spiral of x.gds: *}}

test readback-3.2 {a garbled read-back fails with one message} -body {
    set good "BEGIN READBACK\nlayers = met5\nw = 4\ns = 1.6\nd = 150\nturns = 3\nlength = 1612\nunderpass = 16.8\nEND READBACK\n"
    set out [list [dict get [lit::readback::parse $good] turns]]
    foreach text [list "" [string map {"s = 1.6" "s 1.6"} $good] [string map {"s = 1.6\n" ""} $good] \
        [string map {"d = 150" "d = wide"} $good] [string map {"= met5" "= met3"} $good]] {
        catch {lit::readback::parse $text} message
        lappend out $message
    }
    set out
} -result {3 {lit::readback: no BEGIN READBACK ... END READBACK block in the output} {lit::readback: unparsed line 's 1.6'} {lit::readback: the read-back gives no s} {lit::readback: d 'wide' is not a number} {lit::readback: layers 'met3' are not met5 or met4 met5}}

test readback-4.1 {the model of a read-back is lit::spiral's model of the read geometry} -body {
    set m [lit::readback::model [written {met4 met5} 2.5 1.6 151.58 9] spiral 2.44e9 high 85]
    set g [lit::spiral::geometry {met4 met5} 2.5 1.6 151.58 9]
    set ref [lit::spiral::model $g 2.44e9 high 85]
    list [expr {[dict get $m l] == [dict get $ref l]}] [expr {[dict get $m r] == [dict get $ref rac]}] \
        [expr {[dict get $m c] == [dict get $ref cox] + [dict get $ref cs]}] [lsort [dict keys $m]]
} -result {1 1 1 {c l r}}

test readback-4.2 {the model needs a specification} -body {
    set saved $lit::spec::current
    set lit::spec::current {}
    try {
        catch {lit::readback::model x.gds spiral 2.44e9 typical 27} message
    } finally {
        set lit::spec::current $saved
    }
    set message
} -result {lit::readback::model: no specification is loaded (lit::spec load specs/ism24.tcl)}

test readback-5.1 {spirals drawn by the generator read back their geometry} -body {
    set out {}
    foreach {cell params} [list spiral_l1 [tank l1] spiral_l2 [tank l2] \
        spiral_met5 {layers met5 w 4 s 1.6 d 150 turns 3} spiral_stack {layers {met4 met5} w 3 s 1.6 d 120 turns 4.25}] {
        set r [lit::readback::read [drawn $generator $cell $params] $cell]
        lappend out $cell [matches $r {*}[lmap key {layers w s d turns} {dict get $params $key}]]
    }
    set out
} -result {spiral_l1 ok spiral_l2 ok spiral_met5 ok spiral_stack ok}

test readback-5.2 {a bridged turn reads back as fewer turns and a lower L} -body {
    if {![file exists $bridge_patch]} { error "tests/cases/bridged_turn.patch is missing, so the bridged turn cannot be drawn" }
    if {![file exists $generator]} { error "layout/spiral.tcl is missing, so the bridged turn cannot be drawn" }
    set dir [file join [scratch] layout]
    file mkdir $dir
    file copy $generator [file join $::root layout lib.tcl] $dir
    if {[catch {exec patch -s [file join $dir spiral.tcl] $bridge_patch} message]} {
        error "tests/cases/bridged_turn.patch does not apply to layout/spiral.tcl: $message"
    }
    set params [tank l2]
    set plain [drawn $generator spiral_l2 $params]
    set bridged [drawn [file join $dir spiral.tcl] spiral_l2 $params]
    set turns [list [dict get [lit::readback::read $plain spiral_l2] turns] [dict get [lit::readback::read $bridged spiral_l2] turns]]
    set l [list [dict get [lit::readback::model $plain spiral_l2 2.44e9 typical 27] l] \
        [dict get [lit::readback::model $bridged spiral_l2 2.44e9 typical 27] l]]
    list [expr {[lindex $turns 1] < [lindex $turns 0]}] [expr {[lindex $l 1] < [lindex $l 0]}]
} -result {1 1}

test readback-9.1 {the comparison with the sizing holds w, s and d to 5 nm and refuses a case just past it} -body {
    set drawn {layers {met4 met5} w 2.5 s 1.6 d 151.58 nr_r 9.0}
    set read {layers {met4 met5} w 2.505 s 1.6 d 151.575 turns 9 length 1 underpass 1}
    set past {layers {met4 met5} w 2.5051 s 1.6 d 151.58 turns 9 length 1 underpass 1}
    list [lit::readback::compare $read $drawn] [lit::readback::compare $past $drawn]
} -result {{} {{w 2.5051 against 2.5}}}

test readback-9.2 {a turn or a layer set that differs is named} -body {
    set drawn {layers {met4 met5} w 2.5 s 1.6 d 151.58 nr_r 9.0}
    lit::readback::compare {layers met5 w 2.5 s 1.6 d 151.58 turns 8.5 length 1 underpass 1} $drawn
} -result {{layers met5 against met4 met5} {turns 8.5 against 9}}

test readback-9.3 {a drawn spiral without a key or with a garbled number fails} -body {
    list [catch {lit::readback::compare {layers met5 w 1 s 1 d 1 turns 1} {layers met5 w 1 s 1 d 1}} m1] $m1 \
        [catch {lit::readback::compare {layers met5 w 1 s 1 d 1 turns 1} {layers met5 w 1 s x d 1 nr_r 1}} m2] $m2
} -result {1 {lit::readback::compare: the drawn spiral has no nr_r} 1 {lit::readback::compare: the drawn spiral's s 'x' is not a number}}

cleanupTests
