# lna_amp sizes file and the schematic written from it

namespace eval lit::amp {
    variable kit_prefix sky130_fd_pr__
    variable devices {
        M1   {kind mos pins {d1 g1 rf_src vss}}
        M1c  {kind mos pins {x vdd d1 vss}}
        M2   {kind mos pins {rf_out vg2 x vdd}}
        M2r  {kind mos pins {vg2 vg2 vdd vdd}}
        Mctl {kind mos pins {vg2 vctl nc vss}}
        Mcap {kind mos pins {nc vbn vss vss}}
        Cb   {kind mim pins {g1 rf_in}}
        Cex  {kind mim pins {g1 rf_src}}
        C1   {kind mim pins {x vdd}}
        C2   {kind mim pins {rf_out vss}}
        Cg2  {kind mim pins {vg2 vdd}}
        Cd   {kind mim pins {vss vdd}}
        RG   {kind res pins {vg1 g1 vss}}
    }
    variable ports {rf_in rf_src rf_out x vg1 vbn vctl vdd vss}
    # how layout/lna_amp.tcl draws each transistor: the terminal on the even stripes (those at both
    # ends), and in how many equal parts (M2 as M2a and M2b)
    variable drawing {
        M1   {end s parts 1}
        M1c  {end d parts 1}
        M2   {end s parts 2}
        M2r  {end s parts 1}
        Mctl {end s parts 1}
        Mcap {end s parts 1}
    }
    variable lna_ports {rf_in rf_src rf_out vctl vdd vss}
    variable operating_keys {i_m1 i_m2 i_ref ref_w ref_l lg ls}
    variable spiral_keys {layers w s d nr_r l cs cox rsub q r rdc}
    variable mos_models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable lmin {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35}
}

proc lit::amp::number {where value} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

proc lit::amp::integer {where value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$where: '$value' is not a positive whole number"
    }
    return $value
}

# read and check a sizes file; returns {sizes DICT operating DICT spirals DICT}
proc lit::amp::load {path} {
    variable devices
    variable operating_keys
    if {![file readable $path]} { error "sizes file $path cannot be read" }
    set vars [lit::file_vars $path "sizes file $path" {sizes operating spirals}]
    foreach var {sizes operating spirals} {
        set $var [dict get $vars $var]
        if {[catch {dict size [set $var]}]} {
            error "sizes file $path: '$var' is not a dictionary"
        }
    }
    foreach name [dict keys $sizes] {
        if {![dict exists $devices $name]} { error "sizes file $path: unknown device '$name'" }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $sizes $name]} { error "sizes file $path: device '$name' is missing" }
        check_device $name [dict get $sizes $name]
    }
    foreach key [dict keys $operating] {
        if {$key ni $operating_keys} { error "sizes file $path: unknown operating key '$key'" }
    }
    foreach key $operating_keys {
        if {![dict exists $operating $key]} { error "sizes file $path: operating key '$key' is missing" }
        set value [number "operating $key" [dict get $operating $key]]
        if {$value <= 0} { error "operating $key: $value must be positive" }
    }
    check_spirals $spirals
    return [dict create sizes $sizes operating $operating spirals $spirals]
}

# the two tank spirals: every key, positive numbers, and a resistance for at least one corner
proc lit::amp::check_spirals {spirals} {
    variable spiral_keys
    foreach name [dict keys $spirals] {
        if {$name ni {l1 l2}} { error "spirals: unknown spiral '$name'" }
    }
    foreach name {l1 l2} {
        if {![dict exists $spirals $name]} { error "spirals: spiral '$name' is missing" }
        set spec [dict get $spirals $name]
        if {[catch {dict size $spec}]} { error "spiral $name: not a key and value list" }
        foreach key $spiral_keys {
            if {![dict exists $spec $key]} { error "spiral $name: key '$key' is missing" }
        }
        foreach key [dict keys $spec] {
            if {$key ni $spiral_keys} { error "spiral $name: unknown key '$key'" }
        }
        if {[dict get $spec layers] ni {met5 {met4 met5}}} {
            error "spiral $name: layers '[dict get $spec layers]' are not met5, or met4 met5"
        }
        foreach key {w s d nr_r l cs cox rsub q} {
            set value [number "spiral $name $key" [dict get $spec $key]]
            if {$value <= 0} { error "spiral $name $key: $value must be positive" }
        }
        foreach key {r rdc} {
            set r [dict get $spec $key]
            if {[catch {dict size $r}] || [dict size $r] == 0} { error "spiral $name: $key is not a list of corners and values" }
            dict for {corner value} $r {
                if {[number "spiral $name $key at $corner" $value] <= 0} { error "spiral $name $key at $corner: $value must be positive" }
            }
        }
    }
}

proc lit::amp::check_device {name spec} {
    variable devices
    variable mos_models
    variable lmin
    if {[catch {dict size $spec}]} { error "device $name: not a key and value list" }
    set kind [dict get $devices $name kind]
    set wanted [dict get {mos {device w l nf} mim {device w l nx ny} res {device w l}} $kind]
    foreach key [dict keys $spec] {
        if {$key ni $wanted} { error "device $name: unknown key '$key'" }
    }
    foreach key $wanted {
        if {![dict exists $spec $key]} { error "device $name: key '$key' is missing" }
    }
    set device [dict get $spec device]
    foreach key {w l} { number "device $name $key" [dict get $spec $key] }
    set w [dict get $spec w]
    set l [dict get $spec l]
    switch $kind {
        mos {
            if {$device ni $mos_models} { error "device $name: '$device' is not a MOSFET of the kit" }
            integer "device $name nf" [dict get $spec nf]
            if {[dict get $spec nf] % 2} {
                error "device $name: nf = [dict get $spec nf] is odd; the layout needs sources at both ends"
            }
            if {$l < [dict get $lmin $device]} {
                error "device $name: l = $l is under the minimum [dict get $lmin $device] of $device"
            }
            if {$w < 0.42} { error "device $name: w = $w is under the minimum 0.42" }
        }
        mim {
            if {$device ne "cap_mim_m3_1"} { error "device $name: '$device' is not cap_mim_m3_1" }
            integer "device $name nx" [dict get $spec nx]
            integer "device $name ny" [dict get $spec ny]
            foreach key {w l} {
                set v [dict get $spec $key]
                if {$v < 2 || $v > 30} { error "device $name: $key = $v is outside 2 to 30" }
            }
        }
        res {
            if {![regexp {^res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)$} $device -> code]} {
                error "device $name: '$device' is not an xhigh_po resistor of the kit"
            }
            set width [string map {p .} $code]
            if {abs($w - $width) > 1e-9} { error "device $name: w = $w does not match $device" }
            if {$l < 0.5} { error "device $name: l = $l is under the minimum 0.5" }
        }
    }
}

# the finger counts of the parts in which layout/lna_amp.tcl draws a transistor of nf fingers
proc lit::amp::parts {name nf} {
    variable drawing
    set n [dict get $drawing $name parts]
    set parts [lrepeat $n [expr {$nf / $n}]]
    lset parts end [expr {$nf - ($n - 1) * ($nf / $n)}]
    return $parts
}

# ad, as, pd and ps (um^2 and um) of a transistor of lna_amp of nf fingers of wf um, as drawn
proc lit::amp::terminals {name device l wf nf} {
    variable drawing
    return [lit::diffusion::terminals $device $l $wf [parts $name $nf] [dict get $drawing $name end]]
}

# the same as instance parameters, for a transistor's netlist line
proc lit::amp::junctions {name spec} {
    variable drawing
    return [lit::diffusion::params [dict get $spec device] [dict get $spec l] [dict get $spec w] \
        [parts $name [dict get $spec nf]] [dict get $drawing $name end]]
}

proc lit::amp::fmt {value} {
    return [format %.6g $value]
}

# SPICE subcircuit of lna_amp; arrays are written as repeated instances
proc lit::amp::spice {data {source {}}} {
    variable devices
    variable ports
    variable kit_prefix
    set sizes [dict get $data sizes]
    set lines [list "* lna_amp schematic, written by lit::netlist from $source; do not edit"]
    lappend lines ".subckt lna_amp [join $ports]"
    dict for {name info} $devices {
        set spec [dict get $sizes $name]
        set pins [join [dict get $info pins]]
        set model $kit_prefix[dict get $spec device]
        set w [dict get $spec w]
        set l [dict get $spec l]
        switch [dict get $info kind] {
            mos {
                set nf [dict get $spec nf]
                lappend lines "X$name $pins $model W=[fmt [expr {$w * $nf}]] L=[fmt $l] nf=$nf [junctions $name $spec]"
            }
            mim {
                set count [expr {[dict get $spec nx] * [dict get $spec ny]}]
                for {set i 1} {$i <= $count} {incr i} {
                    set suffix [expr {$count > 1 ? "_$i" : ""}]
                    lappend lines "X$name$suffix $pins $model W=[fmt $w] L=[fmt $l]"
                }
            }
            res {
                lappend lines "X$name $pins $model L=[fmt $l]"
            }
        }
    }
    lappend lines ".ends lna_amp"
    return "[join $lines \n]\n"
}

# SPICE subcircuit of lna: lna_amp with its bias cell lna_bias, which feeds the gate-bias line vg1
# and Mcap's reference vbn, and its two tank spirals as the inductor model of models/inductor.spice. The spirals' resistance at f0 and at DC follows the corner, so it is a
# parameter of the subcircuit (rt1, rdc1, rt2, rdc2) with the sizing's typical values as defaults;
# the bench runner passes the corner's values.
proc lit::amp::spice_lna {data {source {}}} {
    variable lna_ports
    set lines [list "* lna schematic: lna_amp, lna_bias and the tank spirals, written by lit::netlist from $source; do not edit"]
    set params {}
    foreach n {1 2} {
        set sp [dict get $data spirals l$n]
        foreach {key name} {r rt rdc rdc} {
            if {![dict exists $sp $key tt]} { error "the sizing has no $key of spiral l$n at corner tt" }
            lappend params $name$n=[fmt [dict get $sp $key tt]]
        }
    }
    lappend lines ".subckt lna [join $lna_ports] [join $params]"
    lappend lines "xamp rf_in rf_src rf_out x vg1 vbn vctl vdd vss lna_amp"
    lappend lines "xbias vg1 vbn vdd vss lna_bias"
    # L1 from x to vdd, L2 from rf_out to vss; both substrate ends on vss
    foreach n {1 2} pins {{x vdd vss} {rf_out vss vss}} {
        set sp [dict get $data spirals l$n]
        set geometry {}
        foreach key {w s d nr_r l cs cox rsub} name {w s d nr_r ind cs cox rsub} {
            lappend geometry $name=[fmt [dict get $sp $key]]
        }
        lappend lines "xl$n [join $pins] inductor [join $geometry] r={rt$n} rdc={rdc$n}"
    }
    lappend lines ".ends lna"
    return "[join $lines \n]\n"
}

# the device table of the cell's design note, from a sizes file
proc lit::amp::device_table {data} {
    set roles {
        M1   {input device, poly and met1 gate bars at both ends of every finger}
        M1c  {cascode, gate on vdd, stacked on M1 with shared drain straps}
        M2   {common gate, n-well and guard ring on vdd}
        M2r  {diode replica of M2}
        Mctl {gain-control device, gate on vctl}
        Mcap {caps the replica current at a copy of the bias cell's reference}
        Cb   {DC block}
        Cex  {gate-source capacitor}
        C1   {interstage tank, x to vdd}
        C2   {output tank, rf_out to vss}
        Cg2  {RF ground at the gate of M2}
        Cd   {vdd to vss decoupling inside the cell}
        RG   {gate choke}
    }
    set sizes [dict get $data sizes]
    set mim [lit::size::mim_model typical]
    set lines [list "| Part | Device | Size | Role |" "|---|---|---|---|"]
    dict for {name role} $roles {
        set spec [dict get $sizes $name]
        set w [dict get $spec w]
        set l [dict get $spec l]
        switch [dict get $lit::amp::devices $name kind] {
            mos {
                set size "[dict get $spec nf] x $w / $l um"
                if {$name eq "M2r"} {
                    append role " (K = [expr {[dict get $sizes M2 nf] / [dict get $spec nf]}])"
                }
            }
            mim {
                set units [expr {[dict get $spec nx] * [dict get $spec ny]}]
                set c [expr {$units * [lit::size::mim_c $mim $w $l] * 1e12}]
                set size [format "%s%s um square, %.3g pF" [expr {$units > 1 ? "$units x " : ""}] $w $c]
            }
            res {
                set size [format "%s x %s um, %.3g squares" $w $l [expr {$l / $w}]]
            }
        }
        lappend lines "| [expr {$name eq {RG} ? {R_G} : $name}] | [dict get $spec device] | $size | $role |"
    }
    return [join $lines \n]
}

# the marker lines around a generated section of a design note
proc lit::amp::markers {name} {
    return [list "<!-- $name: written by doc/tables.tcl from the sizing (make doc); do not edit -->" \
        "<!-- end of the $name -->"]
}

# the tank inductances of a sizing, as {l1 L l2 L}
proc lit::amp::tanks {data} {
    return [dict create l1 [dict get $data spirals l1 l] l2 [dict get $data spirals l2 l]]
}

# a document with the text between two marker lines replaced
proc lit::amp::splice {text begin end body} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "the document has no '$begin' ... '$end' section" }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n$body\n[string range $text $last end]"
}

# a copy of the lna subcircuit of a netlist, lna_taps, whose inner nets vg1 and vbn are also ports
# (after the others, before the parameters), for a bench that holds the bias lines
proc lit::amp::taps {text} {
    set body [lit::netlist::subckt $text lna]
    set words [lrange [regexp -all -inline {\S+} [lindex $body 0]] 2 end]
    set first [lsearch -regexp $words {=}]
    if {$first < 0} { set first [llength $words] }
    set ports [lrange $words 0 $first-1]
    if {$ports ne {rf_in rf_src rf_out vctl vdd vss}} { error "the subcircuit lna has the ports '$ports'" }
    set inner [join [lrange $body 1 end-1] \n]
    foreach net {vg1 vbn} {
        if {![regexp -nocase "(^|\\s)${net}(\\s|\$)" $inner]} { error "the subcircuit lna has no net $net" }
    }
    set head ".subckt lna_taps [join $ports] vg1 vbn [join [lrange $words $first end]]"
    return "$head\n$inner\n.ends lna_taps\n"
}
