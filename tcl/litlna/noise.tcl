# noise contributions of lna_amp from .noise

namespace eval lit::noise {
    variable deck [file normalize [file join [file dirname [info script]] .. .. benches lna_amp_noise.sp]]
    variable terms {lg ls rg m1 m1c tank1 m2 tank2}
    variable order {source lg ls rg m1 m1c control tank1 m2 tank2 bias}

    # instance paths as ngspice flattens them, matched whole or as a prefix
    variable groups {
        rs source  rlg lg  rls ls
        xdut.xrg rg  xdut.rrg rg
        xdut.xm1 m1  xdut.xm1c m1c  xdut.xm2 m2
        xdut.xm2r control  xdut.xmctl control  xdut.xmcap control
        xl1 tank1  xl2 tank2
        xmcd bias  xmd bias  rbf bias  xmr bias  xrgcopy bias
    }
}

# one-point ASCII raw file as a dict of vector name and value
proc lit::noise::raw {path} {
    if {![file readable $path]} { error "noise raw file $path cannot be read" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp {(?n)^Flags:\s*real\s*$} $text]} { error "noise raw file $path: not a real one-point plot" }
    if {![regexp {(?n)^No\. Variables:\s*(\d+)\s*$} $text -> count]} { error "noise raw file $path: no variable count" }
    if {![regexp {(?n)^No\. Points:\s*1\s*$} $text]} { error "noise raw file $path: not exactly one point" }
    # the two sections by position: a regular expression over a raw file of thousands of
    # generators takes minutes
    set v [string first "\nVariables:\n" $text]
    set w [string first "\nValues:\n" $text]
    if {$v < 0 || $w < $v} {
        error "noise raw file $path: no Variables and Values sections"
    }
    set header [string range $text [expr {$v + 12}] [expr {$w - 1}]]
    set body [string range $text [expr {$w + 9}] end]

    set names {}
    foreach line [split $header \n] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
            error "noise raw file $path: unparsed variable line '[string trim $line]'"
        }
        lappend names $name
    }
    if {[llength $names] != $count} { error "noise raw file $path: [llength $names] variables listed, $count declared" }

    set values [lassign $body point]
    if {$point ne "0" || [llength $values] != $count} {
        error "noise raw file $path: expected $count values for point 0"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} { error "noise raw file $path: value '$value' of $name is not a number" }
        dict set result $name $value
    }
    return $result
}

# group of one device, from its flattened name (rs, r.xl1.rskin, m.xdut.xm1.msky130_fd_pr__nfet_01v8);
# extra holds further instance paths and their groups (those of an extraction)
proc lit::noise::group {device {extra {}}} {
    variable groups
    set parts [split [string tolower $device] .]
    if {[llength $parts] > 1} {
        if {![regexp {^[a-z]$} [lindex $parts 0]]} { error "garbled noise device name '$device'" }
        set parts [lrange $parts 1 end]
    }
    if {"" in $parts} { error "garbled noise device name '$device'" }
    # a key names the device's path or one of its leading parts (xdut.xm1 for xdut.xm1.msky130...)
    set found {}
    for {set i 0} {$i < [llength $parts]} {incr i} {
        set key [join [lrange $parts 0 $i] .]
        foreach map [list $groups $extra] {
            if {[dict exists $map $key]} { lappend found [dict get $map $key] }
        }
    }
    if {[llength $found] != 1} { error "device '$device' is in [llength $found] groups, expected one" }
    return [lindex $found 0]
}

# name continues parent after a . or _
proc lit::noise::inside {parent name} {
    set n [string length $parent]
    return [expr {[string length $name] > $n + 1 && [string equal -length $n $parent $name]
        && [string index $name $n] in {. _}}]
}

# generators among the output noise vectors: {name {device DEVICE group GROUP power V^2/Hz}}.
# A device's total (onoise.m.xdut.xm1...) is the prefix of its generators (...msky130_fd_pr__nfet_01v8.id)
# and is left out, so that no noise is counted twice.
proc lit::noise::generators {vectors {extra {}}} {
    set names {}
    dict for {name value} $vectors {
        if {$name eq "onoise_spectrum" || ![string match onoise* $name]} continue
        if {![regexp {^onoise[._][^._]} $name]} { error "garbled noise vector name '$name'" }
        lappend names $name
    }

    # a name is a device's total when another name continues it; its parent is the longest other
    # name that it continues (a name continues another after a . or _), found by looking up every
    # prefix of it that ends before a . or _, so that thousands of generators stay quick
    set known [dict create]
    foreach name $names { dict set known $name 1 }
    set totals [dict create]
    set parents [dict create]
    foreach name $names {
        set parent {}
        set n [string length $name]
        for {set i 1} {$i < $n - 1} {incr i} {
            if {[string index $name $i] ni {. _}} continue
            set prefix [string range $name 0 $i-1]
            if {[dict exists $known $prefix]} {
                dict set totals $prefix 1
                set parent $prefix
            }
        }
        dict set parents $name $parent
    }
    set result [dict create]
    foreach name $names {
        if {[dict exists $totals $name]} continue
        set parent [dict get $parents $name]
        set device [string range [expr {$parent eq {} ? $name : $parent}] 7 end]
        set power [expr {[dict get $vectors $name] ** 2}]
        if {[catch {group $device $extra} group]} { error "noise generator '$name': $group" }
        dict set result $name [dict create device $device group $group power $power]
    }
    return $result
}

# each group's output noise over the source's (its share of F - 1), F from their sum and the
# check against the analysis's own NF
proc lit::noise::terms {vectors nf_db {tolerance 0.01} {extra {}}} {
    variable order
    set generators [generators $vectors $extra]
    set powers [dict create]
    set devices [dict create]
    dict for {name g} $generators {
        set group [dict get $g group]
        if {![dict exists $powers $group]} { dict set powers $group 0.0 }
        dict set powers $group [expr {[dict get $powers $group] + [dict get $g power]}]
        dict set devices [dict get $g device] 1
    }
    if {![dict exists $powers source] || [dict get $powers source] <= 0} {
        error "no noise contribution from the source resistor rs"
    }

    set source [dict get $powers source]
    set shares [dict create]
    set f 1.0
    set names $order
    foreach name [lsort [dict keys $powers]] { if {$name ni $names} { lappend names $name } }
    foreach name $names {
        if {$name eq "source" || ![dict exists $powers $name]} continue
        dict set shares $name [expr {[dict get $powers $name] / $source}]
        set f [expr {$f + [dict get $shares $name]}]
    }
    set nf_sum [expr {10 * log10($f)}]
    if {abs($nf_sum - $nf_db) > $tolerance} {
        error [format "NF from the generators %.4f dB and from the analysis %.4f dB differ by more than %g dB" \
            $nf_sum $nf_db $tolerance]
    }
    return [dict create shares $shares f $f nf_sum_db $nf_sum nf_db $nf_db \
        generators [dict keys $generators] devices [dict keys $devices]]
}

# the model's noise shares of one corner, or {} when the sizing has none yet
proc lit::noise::predicted {predictions corner} {
    variable terms
    if {![dict exists $predictions $corner]} { error "the sizing has no predictions for corner $corner" }
    set p [dict get $predictions $corner]
    if {![dict exists $p noise]} { return {} }
    set noise [dict get $p noise]
    if {[catch {dict size $noise}]} { error "corner $corner: predicted noise is not a dictionary" }
    foreach name $terms {
        if {![dict exists $noise $name]} { error "corner $corner: predicted noise has no term $name" }
        if {![string is double -strict [dict get $noise $name]]} {
            error "corner $corner: predicted noise term $name '[dict get $noise $name]' is not a number"
        }
    }
    return $noise
}

# the schematic with the gate resistor's kit device as a linear resistor of the given value; in an
# extraction, whose instances Magic numbers, the one xhigh_po instance is the gate resistor
proc lit::noise::linear_rg {text ohms} {
    set lines {}
    set found 0
    set named [regexp -nocase -line {^\s*XRG\s} $text]
    foreach line [split $text \n] {
        if {($named && [regexp -nocase {^\s*XRG\s+(\S+)\s+(\S+)\s+\S+\s+\S+} $line -> a b])
                || (!$named && [regexp -nocase {^\s*X\S*\s+(\S+)\s+(\S+)\s+\S+\s+\S*res_xhigh_po\S*} $line -> a b])} {
            set line [format "RRG %s %s %.6g" $a $b $ohms]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error [expr {$named ? "the schematic has $found XRG lines, expected one" : "the netlist has no XRG line and $found xhigh_po instances, expected one"}]
    }
    return [join $lines \n]
}

# the kit device and its parameters on the XRG line, for the deck's copy of it
proc lit::noise::rg_device {text} {
    if {[regexp -nocase -line {^\s*XRG\s} $text]} {
        if {[regexp -all -nocase -line {^\s*XRG\s} $text] != 1
                || ![regexp -nocase -line {^\s*XRG\s+\S+\s+\S+\s+\S+\s+(\S.*?)\s*$} $text -> device]} {
            error "the schematic has no single XRG line"
        }
        return $device
    }
    set lines [regexp -all -nocase -line -inline {^\s*X\S*\s+\S+\s+\S+\s+\S+\s+\S*res_xhigh_po\S*.*$} $text]
    if {[llength $lines] != 1} { error "the netlist has [llength $lines] xhigh_po instances and no XRG line, expected one" }
    regexp -nocase {^\s*X\S*\s+\S+\s+\S+\s+\S+\s+(\S.*?)\s*$} [lindex $lines 0] -> device
    return $device
}

# both runs at each corner: the kit's R_G, then R_G as a linear resistor of the kit's value there
proc lit::noise::simulate {args} {
    variable deck
    set options [dict merge [dict create -sizing build/size/lna.tcl -schematic build/netlist/lna_amp.spice \
        -out build/noise -corners {tt ss} -ngspice ngspice -groups {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-sizing -schematic -out -corners -ngspice -groups}} { error "lit::noise::simulate: unknown option '$key'" }
    }
    set extra [dict get $options -groups]
    set out [dict get $options -out]
    set schematic [dict get $options -schematic]
    if {![file readable $schematic]} { error "$schematic cannot be read" }
    set fh [open $schematic]
    set text [read $fh]
    close $fh
    set device [rg_device $text]
    set common [list -deck $deck -sizing [dict get $options -sizing] -ngspice [dict get $options -ngspice] \
        -figures {rg_ohm nf_db} -values [list RGDEVICE $device]]

    set results [dict create]
    foreach corner [dict get $options -corners] {
        set start [clock milliseconds]
        set kit [lit::op::run {*}$common -schematic $schematic -out [file join $out kit] -corners $corner]
        set rg [dict get $kit $corner rg_ohm]
        if {$rg <= 0} { error "corner $corner: the kit's R_G measures $rg ohm" }
        set kit_terms [terms [raw [file join $out kit $corner noise.raw]] [dict get $kit $corner nf_db] 0.01 $extra]

        set copy [file join $out lna_amp_rg_$corner.spice]
        set fh [open $copy w]
        puts -nonewline $fh [linear_rg $text $rg]
        close $fh
        set linear [lit::op::run {*}$common -schematic $copy -out [file join $out linear] -corners $corner]
        set linear_terms [terms [raw [file join $out linear $corner noise.raw]] [dict get $linear $corner nf_db] 0.01 $extra]

        dict set results $corner [dict create rg_ohm $rg kit $kit_terms linear $linear_terms \
            seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return $results
}

# markdown table of one corner: simulated shares with the linear R_G beside the model's
proc lit::noise::table {corner result predicted} {
    variable order
    set linear [dict get $result linear]
    set shares [dict get $linear shares]
    set lines [list "| $corner | simulated | predicted |" "|---|---|---|"]
    set sum 0.0
    foreach name $order {
        if {$name eq "source"} continue
        set sim none
        if {[dict exists $shares $name]} { set sim [format %.4f [dict get $shares $name]] }
        set pred -
        if {$predicted ne {} && [dict exists $predicted $name]} {
            set pred [format %.4f [dict get $predicted $name]]
            set sum [expr {$sum + [dict get $predicted $name]}]
        }
        lappend lines "| $name | $sim | $pred |"
    }
    set pred_f -
    set pred_nf -
    if {$predicted ne {}} {
        set pred_f [format %.4f [expr {1 + $sum}]]
        set pred_nf [format %.3f [expr {10 * log10(1 + $sum)}]]
    }
    lappend lines [format "| F, 1 + the terms | %.4f | %s |" [dict get $linear f] $pred_f]
    lappend lines [format "| NF from the terms, dB | %.3f | %s |" [dict get $linear nf_sum_db] $pred_nf]
    lappend lines [format "| NF from the analysis, dB | %.3f | |" [dict get $linear nf_db]]
    lappend lines [format "| NF with the kit's R_G, dB | %.3f | |" [dict get $result kit nf_db]]
    return [join $lines \n]
}

# The noise groups of an extraction of lna_amp, as instance paths in the deck (xdut.NAME) and
# their groups: each transistor finger goes to its device of the schematic, found by its model,
# gate net and diffusion nets (a net up to its first '__', as signoff's extraction names the
# pieces of a net), the replica, control and cap devices to 'control' as in the schematic's
# table, and each wire resistor to 'wire NET', its net. A finger that matches no device of the
# schematic, a resistor whose two ends lie on different nets, or an extraction without one,
# fails.
proc lit::noise::extraction_groups {extraction schematic} {
    set devices [dict create]
    foreach line [lit::netlist::subckt $schematic lna_amp] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 6 || ![regexp -nocase {^xm} [lindex $w 0]]} continue
        lassign [lrange $w 1 3] d g s
        set name [string tolower [string range [lindex $w 0] 1 end]]
        set group [expr {$name in {m2r mctl mcap} ? "control" : $name}]
        set key [list [string tolower [lindex $w 5]] [string tolower $g] [lsort [list [string tolower $d] [string tolower $s]]]]
        if {[dict exists $devices $key]} { error "two transistors of the schematic share the nets of [lindex $w 0]" }
        dict set devices $key $group
    }
    set base {{net} { lindex [split [string map {__ \x01} [string tolower $net]] \x01] 0 }}
    set out [dict create]
    set wires 0
    foreach line [lit::netlist::subckt $extraction lna_amp] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 4} continue
        set inst [string tolower [lindex $w 0]]
        if {[string match r* $inst]} {
            lassign [lmap n [lrange $w 1 2] {apply $base $n}] a b
            if {$a ne $b} { error "the wire resistor [lindex $w 0] joins the nets $a and $b" }
            dict set out xdut.$inst "wire $a"
            incr wires
        } elseif {[string match x* $inst] && [regexp -nocase {res_xhigh_po} $line]} {
            # the gate resistor, the one kit resistor of the cell
            dict set out xdut.$inst rg
        } elseif {[string match x* $inst] && [llength $w] >= 6 && [regexp -nocase {fet} [lindex $w 5]]} {
            lassign [lmap n [lrange $w 1 3] {apply $base $n}] d g s
            set key [list [string tolower [lindex $w 5]] $g [lsort [list $d $s]]]
            if {![dict exists $devices $key]} {
                if {[lsort -unique [list $d $g $s]] eq [list $g]} { dict set out xdut.$inst dummy; continue }
                error "the extracted transistor [lindex $w 0] ([lindex $w 5], gate $g, diffusions $d and $s) matches no transistor of the schematic"
            }
            dict set out xdut.$inst [dict get $devices $key]
        }
    }
    if {$wires == 0} { error "the extraction holds no wire resistor" }
    return $out
}

# the breakdown of the output noise at one corner, the schematic's beside the extraction's, as a
# table of shares of F - 1 (each wire group by its net, then their sum); both results from
# lit::noise::simulate, the linear R_G run of each
proc lit::noise::breakdown {corner schematic extraction} {
    variable order
    set a [dict get $schematic linear shares]
    set b [dict get $extraction linear shares]
    set lines [list "| $corner | schematic | extraction | extraction - schematic |" "|---|---|---|---|"]
    set names {}
    foreach name $order { if {$name ne "source" && ([dict exists $a $name] || [dict exists $b $name])} { lappend names $name } }
    set wires [lsort [lmap n [concat [dict keys $a] [dict keys $b]] { expr {[string match "wire *" $n] ? $n : [continue]} }]]
    set wires [lsort -unique $wires]
    set wsum 0.0
    foreach name [concat $names $wires] {
        set x [expr {[dict exists $a $name] ? [dict get $a $name] : 0.0}]
        set y [expr {[dict exists $b $name] ? [dict get $b $name] : 0.0}]
        if {[string match "wire *" $name]} { set wsum [expr {$wsum + $y}] }
        lappend lines [format "| %s | %.4f | %.4f | %+.4f |" $name $x $y [expr {$y - $x}]]
    }
    lappend lines [format "| all wire resistance | 0 | %.4f | %+.4f |" $wsum $wsum]
    lappend lines [format "| F, 1 + the terms | %.4f | %.4f | %+.4f |" [dict get $schematic linear f] [dict get $extraction linear f] \
        [expr {[dict get $extraction linear f] - [dict get $schematic linear f]}]]
    lappend lines [format "| NF from the analysis, dB | %.3f | %.3f | %+.3f |" [dict get $schematic linear nf_db] [dict get $extraction linear nf_db] \
        [expr {[dict get $extraction linear nf_db] - [dict get $schematic linear nf_db]}]]
    return [join $lines \n]
}
