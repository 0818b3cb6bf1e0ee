# lit::bias: the constant-gm bias cell lna_bias. Two pnp_05v5 emitters at 1 to 8 set the unit
# current VT ln 8 / R; pfet_01v8_lvt sources copy it, an NMOS-input loop holds the two emitter
# nodes equal, and the outputs feed a diode copy of one finger of M1 (whose gate voltage reaches
# vg1 through an RC low-pass) and Mcap's reference diode.

namespace eval lit::bias {
    # unit current aimed at; the outputs are whole multiples of the one chosen
    variable unit_target 3.0e-6
    # how much further than the least miss Mcap's reference current may land, as a share of it
    variable miss_slack 0.01
    # the emitter ratio, and the reference resistor's device and width
    variable ratio 8
    variable resistor res_xhigh_po_0p69
    variable resistor_w 0.69
    # fixed device sizes: W and L of one unit finger (um)
    variable fixed {
        source   {device pfet_01v8_lvt w 4 l 1}
        load     {device pfet_01v8_lvt w 2 l 1}
        pair     {device nfet_01v8_lvt w 16 l 1}
        tail     {device nfet_01v8 w 8 l 2}
        start_p  {device pfet_01v8_lvt w 0.42 l 8}
        start_n  {device nfet_01v8 w 4 l 1}
        start_k  {device nfet_01v8 w 0.42 l 8}
        cc       {device cap_mim_m3_1 w 22 l 22 nx 1 ny 1}
        rf       {device res_xhigh_po_0p35 w 0.35 l 7}
        cf       {device cap_mim_m3_1 w 22.6 l 22.6 nx 2 ny 1}
    }
    variable ports {vg1 vbn vdd vss}
}

# the kit's xhigh_po resistance of a body l um long and w um wide at a resistor corner, from the
# sheet resistance and head equations of the kit's model files (body and heads, no temperature term)
proc lit::bias::resistance {l w {res typical}} {
    set sheet [lit::kit::xhigh_sheet $res]
    set model [dict get $sheet models]
    set fh [open $model]
    set text [read $fh]
    close $fh
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po r0" $text]
    if {$start < 0} { error "$model: no subcircuit sky130_fd_pr__res_xhigh_po" }
    set body [string range $text $start [string first ".ends sky130_fd_pr__res_xhigh_po" $text $start]]
    if {![regexp {leff = \{l-([0-9.]+)\}} $body -> dl] || ![regexp {weff = \{w-([0-9.]+)\+2\*sw_polycd\}} $body -> dw]
        || ![regexp {rhead0 = \{([0-9.]+)/\(weff-[0-9.]+\*max\(0\.69-w,0\)\+([0-9.]+)\)\}} $body -> hn hd]} {
        error "$model: the xhigh_po length, width or head equations are not in the form expected"
    }
    set rs [dict get $sheet rs]
    set head [dict get $sheet head]
    set leff [expr {$l - $dl}]
    set weff [expr {$w - $dw}]
    set crowd [expr {0.0672 * max(0.69 - $w, 0)}]
    return [expr {$rs * $leff / ($weff - $crowd) + 2.0 * $head * $hn / ($weff - $crowd + $hd)}]
}

# body length (um, to 0.01) of the xhigh_po resistor that gives resistance r
proc lit::bias::length_for {r w} {
    set r1 [resistance 1.0 $w]
    set r2 [resistance 2.0 $w]
    set l [expr {1.0 + ($r - $r1) / ($r2 - $r1)}]
    if {$l < 1.0} { error [format "a %.0f ohm reference resistor would be shorter than 1 um" $r] }
    return [format %.2f $l]
}

# the cell's sizes from the block's sizing: the unit current and the whole multiples n_m1 (into
# the copy of one finger of M1, which carries i_m1 / nf exactly) and n_ref (into Mcap's reference
# diode, which carries i_ref to within the least miss that any unit between half and twice the
# target gives, plus miss_slack). Of the units that land i_ref that close, the one nearest the
# target (by ratio) is kept, so that a small change of the block does not move the unit far.
proc lit::bias::size {i_m1 nf w1 l1 i_ref ref_w ref_l} {
    variable unit_target
    variable miss_slack
    variable ratio
    variable resistor
    variable resistor_w
    variable fixed
    set finger [expr {double($i_m1) / $nf}]
    set candidates {}
    for {set n [expr {max(1, int(0.5 * $finger / $unit_target))}]} {$n <= int(2.0 * $finger / $unit_target) + 1} {incr n} {
        set unit [expr {$finger / $n}]
        set m [expr {max(1, round($i_ref / $unit))}]
        set miss [expr {abs($m * $unit - $i_ref) / $i_ref}]
        lappend candidates [list $n $m $miss $unit]
    }
    set least [lindex [lsort -real -index 2 $candidates] 0 2]
    set best {}
    foreach candidate $candidates {
        if {[lindex $candidate 2] > $least + $miss_slack + 1e-9} continue
        set distance [expr {abs(log([lindex $candidate 3] / $unit_target))}]
        if {$best eq {} || $distance < [lindex $best 4] - 1e-9} { set best [list {*}$candidate $distance] }
    }
    lassign $best n_m1 n_ref miss unit
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set r [expr {$vt * log($ratio) / $unit}]
    set sizes [dict create unit [format %.6g $unit] n_m1 $n_m1 n_ref $n_ref ratio $ratio \
        r [dict create device $resistor w $resistor_w l [length_for $r $resistor_w] ohm [format %.0f $r]] \
        replica [dict create device nfet_01v8 w $w1 l $l1] reference [dict create device nfet_01v8 w $ref_w l $ref_l]]
    return [dict merge $sizes $fixed]
}

# the emitter pair as its own cell bias_pnp: Q1 on ea, the ratio's units of Q2 on eb2, bases and
# collectors on vss
proc lit::bias::pnp_spice {bias {source {}}} {
    set k sky130_fd_pr__
    set lines [list "* bias_pnp schematic, written by lit::netlist from $source; do not edit" ".subckt bias_pnp ea eb2 vss"]
    lappend lines "XQ1 vss vss ea ${k}pnp_05v5_W3p40L3p40"
    for {set i 1} {$i <= [dict get $bias ratio]} {incr i} {
        lappend lines "XQ2_$i vss vss eb2 ${k}pnp_05v5_W3p40L3p40"
    }
    lappend lines ".ends bias_pnp"
    return "[join $lines \n]\n"
}

# the bias section of a sizing file
proc lit::bias::load {path} {
    set bias [lit::size::sizing_var $path bias]
    if {[catch {dict size $bias}]} { error "sizing file $path: 'bias' is not a dictionary" }
    foreach key {unit n_m1 n_ref ratio r replica reference source load pair tail start_p start_n start_k cc rf cf} {
        if {![dict exists $bias $key]} { error "sizing file $path: the bias cell has no '$key'" }
    }
    return $bias
}

# the cell's schematic; multiples are repeated fingers of one device, PNP units repeated instances
proc lit::bias::spice {bias {source {}}} {
    variable ports
    set k sky130_fd_pr__
    set lines [list "* lna_bias schematic, written by lit::netlist from $source; do not edit" ".subckt lna_bias [join $ports]"]
    set out pg
    foreach {name pins role count} [list \
            MP1 {ea pg vdd vdd} source 1  MP2 {eb pg vdd vdd} source 1 \
            MP3 {vgd pg vdd vdd} source [dict get $bias n_m1]  MP4 {vbn pg vdd vdd} source [dict get $bias n_ref] \
            MP5 {nt pg vdd vdd} source 1 \
            MN6 {nt nt vss vss} tail 1  MN5 {cs nt vss vss} tail 1 \
            MN1 {dl eb cs vss} pair 1  MN2 [list $out ea cs vss] pair 1 \
            ML1 {dl dl vdd vdd} load 1  ML2 [list $out dl vdd vdd] load 1 \
            MPS {st vss vdd vdd} start_p 1  MNS1 {st ea vss vss} start_n 1  MNS2 {pg st vss vss} start_k 1 \
            MCD {vgd vdd dd vss} replica 1  MD {dd vgd vss vss} replica 1 \
            MR {vbn vbn vss vss} reference 1] {
        set d [dict get $bias $role]
        # as layout/lna_bias.tcl draws them: sources on the even stripes, MP3 and MP4 in two parts
        # (the second of half the fingers), and each device of the input pair as two halves
        set wf [dict get $d w]
        set parts [list $count]
        if {$name in {MP3 MP4} && $count > 1} {
            set parts [list [expr {$count - $count / 2}] [expr {$count / 2}]]
        } elseif {$name in {MN1 MN2}} {
            set parts {1 1}
            set wf [expr {$wf / 2.0}]
        }
        lappend lines "X$name [join $pins] $k[dict get $d device] W=[lit::amp::fmt [expr {[dict get $d w] * $count}]] L=[lit::amp::fmt [dict get $d l]] nf=$count [lit::diffusion::params [dict get $d device] [dict get $d l] $wf $parts s]"
    }
    lappend lines "XPNP ea eb2 vss bias_pnp"
    lappend lines "XR0 eb eb2 vss $k[dict get $bias r device] L=[dict get $bias r l]"
    lappend lines "XRF vgd vg1 vss $k[dict get $bias rf device] L=[lit::amp::fmt [dict get $bias rf l]]"
    # a MIM larger than the kit's 30 um side is an array of equal units, an instance each
    foreach {name pins role} {XCC {pg vdd} cc XCF {vg1 vss} cf} {
        set d [dict get $bias $role]
        set count [expr {[dict get $d nx] * [dict get $d ny]}]
        for {set i 1} {$i <= $count} {incr i} {
            set suffix [expr {$count > 1 ? "_$i" : ""}]
            lappend lines "$name$suffix [join $pins] $k[dict get $d device] W=[lit::amp::fmt [dict get $d w]] L=[lit::amp::fmt [dict get $d l]]"
        }
    }
    lappend lines ".ends lna_bias"
    return "[join $lines \n]\n"
}

# The transistors of a netlist's lna_bias, as {name drain gate source bulk model}, with the model's
# kit prefix dropped. A schematic and an extraction (whose devices are renumbered and may have
# drain and source swapped) read alike.
proc lit::bias::transistors {text} {
    set body {}
    foreach line [lit::netlist::subckt $text lna_bias] {
        if {[string match +* $line] && $body ne {}} {
            lset body end "[lindex $body end] [string range $line 1 end]"
        } else {
            lappend body $line
        }
    }
    set out {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] < 6 || ![string match x* [lindex $words 0]]} continue
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__([pn]fet_\S+)$} $model -> short]} continue
        lappend out [list [lindex $words 0] {*}[lrange $words 1 4] $short]
    }
    return $out
}

# The device that each probe of the bias benches reads, found by its model and nets: {role
# {instance sign}}, where the sign is -1 for a device whose drain and source are swapped, so that
# its drain-source voltage is read with its schematic's sense.
#   unit  MP1, a source on ea     unit2 MP2, a source on eb     out  one finger of MP3, on vgd
#   m1    MD, the copy of M1      ref   MR, Mcap's reference    high ML2 on pg
#   low   MN2 on pg               tail  MN5 on cs
proc lit::bias::probes {text bias} {
    set roles [list \
        unit  source    pg  ea  vdd \
        unit2 source    pg  eb  vdd \
        out   source    pg  vgd vdd \
        m1    replica   vgd dd  vss \
        ref   reference vbn vbn vss \
        high  load      dl  pg  vdd \
        low   pair      ea  pg  cs \
        tail  tail      nt  cs  vss]
    set devices [transistors $text]
    set found [dict create]
    foreach {role part gate drain source} $roles {
        set model [dict get $bias $part device]
        foreach d $devices {
            lassign $d name dn gn sn bn m
            if {$m ne $model || $gn ne $gate} continue
            if {$dn eq $drain && $sn eq $source} {
                dict set found $role [list $name 1]
            } elseif {$dn eq $source && $sn eq $drain} {
                dict set found $role [list $name -1]
            } else {
                continue
            }
            break
        }
        if {![dict exists $found $role]} {
            error "lna_bias holds no $model with its gate on $gate between $drain and $source (the probe '$role')"
        }
    }
    return $found
}

# a copy of the lna_bias subcircuit of a netlist with its loop opened: lna_bias_probe, whose loop
# amplifier's output devices (every pair and load device with its drain or source on pg) drive the
# new port pgo in place of pg. A netlist where not both kinds are found on pg fails.
proc lit::bias::open_loop {text bias} {
    set body [lit::netlist::subckt $text lna_bias]
    set pair sky130_fd_pr__[dict get $bias pair device]
    set load sky130_fd_pr__[dict get $bias load device]
    set out {}
    set moved {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt\s+lna_bias\s+(.*)$} $line -> ports]} {
            lappend out ".subckt lna_bias_probe $ports pgo pg"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend out ".ends lna_bias_probe"
        } elseif {[llength $words] >= 6 && [string match -nocase x* [lindex $words 0]]
                && [string tolower [lindex $words 5]] in [list $pair $load]
                && ([string equal -nocase [lindex $words 1] pg] || [string equal -nocase [lindex $words 3] pg])} {
            foreach k {1 3} {
                if {[string equal -nocase [lindex $words $k] pg]} { lset words $k pgo }
            }
            lappend out [join $words]
            lappend moved [string tolower [lindex $words 5]]
        } else {
            lappend out $line
        }
    }
    if {$pair ni $moved || $load ni $moved} {
        error "the loop amplifier's output devices are not both found on net pg ([llength $moved] found: [join [lsort -unique $moved] {, }])"
    }
    return "[join $out \n]\n"
}

# the characterisation table that flow/bias_table.tcl writes: {spread {CORNER RATIO ...} core A}
proc lit::bias::table {path} {
    variable tables
    if {![file readable $path]} { error "the bias table $path cannot be read (make bias-table)" }
    set key [list $path [file mtime $path]]
    if {[info exists tables($key)]} { return $tables($key) }
    set vars [lit::file_vars $path "the bias table $path" {spread core}]
    set spread [dict get $vars spread]
    set core [dict get $vars core]
    if {[catch {dict size $spread}]} { error "the bias table $path: 'spread' is not a list of corners and ratios" }
    dict for {corner ratio} $spread {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "the bias table $path: the ratio '$ratio' at corner $corner is not a positive number"
        }
    }
    if {![dict exists $spread tt] || abs([dict get $spread tt] - 1.0) > 1e-9} {
        error "the bias table $path: the ratio at tt must be 1"
    }
    if {![string is double -strict $core] || $core < 0} { error "the bias table $path: the core current '$core' is not a number of amperes" }
    set tables($key) [dict create spread $spread core $core]
    return $tables($key)
}

# the table's text from the bias bench's figures at every corner (corner -> figures)
proc lit::bias::table_text {results source} {
    if {![dict exists $results tt]} { error "the bias table needs the corner tt" }
    set tt [dict get $results tt ibias_ua]
    set lines [list "# the characterisation of lna_bias, written by flow/bias_table.tcl from $source; do not edit" \
        "# the output current into the copy of M1 against its value at tt, at every corner of the specification"]
    set spread {}
    dict for {corner figures} $results {
        lappend spread $corner [format %.5f [expr {[dict get $figures ibias_ua] / $tt}]]
    }
    lappend lines "set spread [list $spread]"
    lappend lines "# the cell's own supply current at tt beside that output (A); it follows the same ratio"
    set tt_figures [dict get $results tt]
    lappend lines "set core [format %.4g [expr {([dict get $tt_figures idd_ua] - [dict get $tt_figures ibias_ua]) * 1e-6}]]"
    return "[join $lines \n]\n"
}
