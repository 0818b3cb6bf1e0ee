# lit::diffusion: source and drain junctions of a MOSFET as the kit's layout generator draws it
#
# The kit's MOSFET subcircuits set ad, as, pd and ps to zero unless they are given, so a schematic
# without them has no junction capacitance. The generator draws a device of nf fingers as nf + 1
# diffusion stripes across the finger width; at the shortest lengths the two end stripes of a
# device of two fingers or more are a little narrower than the inner ones, and the stripes of a
# one-finger device narrower still. Magic's extraction gives each finger a half of each inner stripe
# that it shares and the whole of an end stripe, with a stripe's perimeter taken all round it
# (the gate edges in, as the kit's models expect with permod = 1). models/diffusion.tcl holds the
# stripe widths that Magic extracts for each device and length (flow/diffusion.tcl writes it).
#
# A device is drawn in one or more parts side by side, each of its own fingers; in every part the
# even stripes (the two ends among them, when the part has an even count) belong to one terminal,
# named by 'end', and the odd stripes to the other.

namespace eval lit::diffusion {
    variable path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] models diffusion.tcl]
    variable cache [dict create]
}

# the stripe widths of the file, as {device {length {end E inner I single S} ...} ...}; read once a file
proc lit::diffusion::table {{file {}}} {
    variable path
    variable cache
    if {$file eq {}} { set file $path }
    if {[dict exists $cache $file]} { return [dict get $cache $file] }
    if {![file readable $file]} { error "the diffusion file $file cannot be read; `make diffusion` writes it" }
    set vars [lit::file_vars $file "the diffusion file $file" {pdk stripes}]
    set pdk [dict get $vars pdk]
    set stripes [dict get $vars stripes]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {$pdk ne $kit} { error "the diffusion file $file is for the kit $pdk, not $kit" }
    if {[catch {dict size $stripes}]} { error "the diffusion file $file: 'stripes' is not a dictionary" }
    dict for {device lengths} $stripes {
        if {[catch {dict size $lengths}]} { error "the diffusion file $file: $device is not a list of lengths and widths" }
        dict for {l widths} $lengths {
            if {![string is double -strict $l] || $l <= 0} { error "the diffusion file $file: $device has the length '$l'" }
            if {[catch {dict size $widths}] || [lsort [dict keys $widths]] ne {end inner single}} {
                error "the diffusion file $file: $device at L = $l does not give end, inner and single"
            }
            dict for {key value} $widths {
                if {![string is double -strict $value] || $value <= 0} {
                    error "the diffusion file $file: $device at L = $l has the $key width '$value'"
                }
            }
        }
    }
    dict set cache $file $stripes
    return $stripes
}

# {end E inner I single S} of a device at a length of the file; anything else is refused
proc lit::diffusion::stripes {device l {file {}}} {
    set table [table $file]
    if {![dict exists $table $device]} { error "no diffusion stripes of $device in [expr {$file eq {} ? $lit::diffusion::path : $file}]" }
    dict for {length widths} [dict get $table $device] {
        if {abs($length - $l) < 1e-6} { return $widths }
    }
    error "no diffusion stripes of $device at L = $l in [expr {$file eq {} ? $lit::diffusion::path : $file}]; `make diffusion` measures the lengths it lists"
}

# ad, as, pd and ps (um^2 and um) of a device of finger width wf drawn in parts, a list of finger
# counts, with the terminal 'end' (d or s) on the even stripes of every part
proc lit::diffusion::terminals {device l wf parts end {file {}}} {
    if {$end ni {d s}} { error "the terminal on the even stripes is '$end', not d or s" }
    if {![string is double -strict $wf] || $wf <= 0} { error "finger width '$wf' is not a positive number" }
    if {$parts eq {}} { error "a device of no parts" }
    set widths [stripes $device $l $file]
    set c [dict get $widths inner]
    set area [dict create even 0.0 odd 0.0]
    set perim [dict create even 0.0 odd 0.0]
    foreach nf $parts {
        if {![string is integer -strict $nf] || $nf < 1} { error "a part of '$nf' fingers" }
        set e [dict get $widths [expr {$nf == 1 ? "single" : "end"}]]
        for {set k 0} {$k <= $nf} {incr k} {
            set width [expr {$k == 0 || $k == $nf ? $e : $c}]
            set side [expr {$k % 2 ? "odd" : "even"}]
            dict set area $side [expr {[dict get $area $side] + $wf * $width}]
            dict set perim $side [expr {[dict get $perim $side] + 2 * ($wf + $width)}]
        }
    }
    set other [expr {$end eq "s" ? "d" : "s"}]
    return [dict create a$end [dict get $area even] p$end [dict get $perim even] \
        a$other [dict get $area odd] p$other [dict get $perim odd]]
}

# the instance parameters ' ad=.. as=.. pd=.. ps=..' for a netlist line
proc lit::diffusion::params {device l wf parts end {file {}}} {
    set t [terminals $device $l $wf $parts $end $file]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" [dict get $t ad] [dict get $t as] [dict get $t pd] [dict get $t ps]]
}

# Reading Magic's extraction of the generator's devices, for flow/diffusion.tcl

# the fingers of an ext2spice text, as {drain source {ad .. as .. pd .. ps .. w ..}}
proc lit::diffusion::fingers {text what} {
    set fingers {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__\S+\s+(.*)$} $line -> d s rest]} continue
        set p [dict create]
        foreach word $rest {
            if {[regexp {^(ad|as|pd|ps|w|l)=([-0-9.eE+]+)$} $word -> key value]} { dict set p $key $value }
        }
        foreach key {ad as pd ps w} {
            if {![dict exists $p $key]} { error "$what: the extraction gives no $key in '$line'" }
        }
        lappend fingers [list $d $s $p]
    }
    return $fingers
}

# the stripe width of a one-finger device of finger width w: both stripes are ends, and alike
proc lit::diffusion::single {text w what} {
    set fingers [fingers $text $what]
    if {[llength $fingers] != 1} { error "$what: the extraction gives [llength $fingers] fingers, not 1" }
    set p [lindex $fingers 0 2]
    if {abs([dict get $p ad] - [dict get $p as]) > 1e-6} { error "$what: the one finger's stripes differ: ad [dict get $p ad], as [dict get $p as]" }
    return [format %.4g [expr {[dict get $p ad] / $w}]]
}

# {end E inner I} from the ext2spice text of one two-finger device of finger width w: the inner
# stripe is the one net that both fingers share, and each finger holds half of it
proc lit::diffusion::widths {text w what} {
    set fingers [fingers $text $what]
    if {[llength $fingers] != 2} { error "$what: the extraction gives [llength $fingers] fingers, not 2" }
    lassign $fingers f1 f2
    set shared {}
    foreach net [lrange $f1 0 1] { if {$net in [lrange $f2 0 1]} { lappend shared $net } }
    if {[llength $shared] != 1} { error "$what: the two fingers share [llength $shared] diffusion nets, not 1" }
    set inner {}
    set end {}
    foreach f $fingers {
        lassign $f d s p
        foreach {net a} [list $d [dict get $p ad] $s [dict get $p as]] {
            if {$net eq $shared} { lappend inner [expr {2.0 * $a / $w}] } else { lappend end [expr {$a / $w}] }
        }
    }
    foreach list [list $inner $end] {
        if {abs([lindex $list 0] - [lindex $list 1]) > 1e-6} { error "$what: the two fingers' stripes differ: $list" }
    }
    return [dict create end [format %.4g [lindex $end 0]] inner [format %.4g [lindex $inner 0]]]
}

# The transistors of a subcircuit as {key {terminal {area A perimeter P} ...} ...}, summed over every
# instance with the same key: the model without the kit prefix, the gate net, the two
# diffusion nets in order and L. A net is taken up to its first '__' or '#', so that the nodes
# of a resistance extraction ('x__label7xt89') count as their net; the drain and source of an
# extracted finger may come in either order. A transistor line without ad, as, pd, ps and L, or
# with a value that is not a number, fails.
proc lit::diffusion::devices {text cell} {
    set lines {}
    foreach line [lit::netlist::subckt $text $cell] {
        if {[string match +* $line] && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} continue
        set model [lindex $words 5]
        if {![regexp -nocase {(?:^|__)([np]fet_\S+)$} $model -> kind]} continue
        lassign [lrange $words 1 3] d g s
        set p [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} { dict set p [string tolower $key] $value }
        }
        foreach key {ad as pd ps l} {
            if {![dict exists $p $key]} { error "$cell: the transistor '[lindex $words 0]' has no $key" }
            if {![string is double -strict [dict get $p $key]]} { error "$cell: the transistor '[lindex $words 0]' has $key '[dict get $p $key]'" }
        }
        set nets {}
        foreach net [list $d $g $s] { lappend nets [lindex [split [string map {__ \x01 # \x01} [string tolower $net]] \x01] 0] }
        lassign $nets dn gn sn
        set key [list [string tolower $kind] $gn [lsort [list $dn $sn]] [format %.4g [dict get $p l]]]
        foreach {net a per} [list $dn [dict get $p ad] [dict get $p pd] $sn [dict get $p as] [dict get $p ps]] {
            set old [expr {[dict exists $out $key $net] ? [dict get $out $key $net] : {area 0.0 perimeter 0.0}}]
            dict set out $key $net [dict create area [expr {[dict get $old area] + $a}] perimeter [expr {[dict get $old perimeter] + $per}]]
        }
    }
    if {[dict size $out] == 0} { error "$cell: no transistor found" }
    return $out
}

# The differences between the junctions of a cell's schematic and its extraction, each transistor
# of the schematic against the sum over its extracted fingers; empty when every area and perimeter
# agrees within 1e-3 um^2 or um. Extracted dummies (gate and diffusions on one net) are left out.
proc lit::diffusion::compare {schematic extraction cell} {
    set want [devices $schematic $cell]
    set got [devices $extraction $cell]
    set out {}
    dict for {key terminals} $want {
        lassign $key model gate nets l
        set what "$model gated by $gate on [join $nets { and }] at L = $l"
        if {![dict exists $got $key]} { lappend out "$what: not in the extraction"; continue }
        dict for {net values} $terminals {
            if {![dict exists $got $key $net]} { lappend out "$what: no diffusion on $net in the extraction"; continue }
            foreach q {area perimeter} {
                set a [dict get $values $q]
                set b [dict get $got $key $net $q]
                if {abs($a - $b) > 1e-3} { lappend out [format "%s: %s of %s %g in the schematic, %g in the extraction" $what $q $net $a $b] }
            }
        }
    }
    dict for {key terminals} $got {
        lassign $key model gate nets
        # a dummy, its gate and both diffusions on one rail, carries no current and is no device of
        # the schematic
        if {[lsort -unique [concat $gate $nets]] eq [list $gate]} continue
        if {![dict exists $want $key]} {
            lassign $key model gate nets l
            lappend out "$model gated by $gate on [join $nets { and }] at L = $l: not in the schematic"
        }
    }
    return $out
}
