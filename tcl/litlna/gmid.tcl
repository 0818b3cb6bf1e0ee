# lit::gmid: gm/ID tables from the kit's models, one ngspice process per corner, and lookups

namespace eval lit::gmid {
    variable columns {l vds vgs id gm gds cgg cgs cgd cdd vth cbd sid}
    variable params {id gm gds cgg cgs cgd cdd vth capbd}
    variable devices {
        nfet_01v8     {polarity n lmin 0.15}
        pfet_01v8     {polarity p lmin 0.15}
        nfet_01v8_lvt {polarity n lmin 0.15}
        pfet_01v8_lvt {polarity p lmin 0.35}
    }
    variable defaults {
        -vgs {0 1.8 0.01}
        -vds {0.1 0.2 0.3 0.6 0.9 1.2}
        -lengths {0.15 0.18 0.25 0.35 0.5}
        -workers 2
        -out build/gmid
        -split corner
        -ngspice ngspice
    }
    # the reference device: ten fingers of 4 um, the finger width that the layout draws, because
    # the kit's models are binned by finger width and a narrow finger moves the threshold
    variable reference_w 40
    variable reference_nf 10
    variable cache [dict create]
    # falling branches and the L and VDS grids of the cached tables
    variable curves [dict create]
    variable grids [dict create]
    variable noise_frequency 1e9
}

proc lit::gmid::device_info {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "device '$device' has no gm/ID support (supported: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc lit::gmid::grid {start stop step} {
    foreach v [list $start $stop $step] {
        if {![string is double -strict $v]} { error "VGS sweep: '$v' is not a number" }
    }
    if {$step <= 0 || $stop < $start} { error "VGS sweep: need start <= stop and a positive step" }
    set n [expr {int(round(($stop - $start) / $step))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [format %.4f [expr {$start + $k * $step}]] }
    return $out
}

# one deck: a .control section that types out every bias point. At each point the operating
# point gives BSIM4's values, and two AC runs at the noise frequency give the gate current for 1 V
# on the gate and the gate and drain currents for 1 V on the drain (as capacitances); parse_run
# takes the overlap capacitances, which BSIM4's cgg, cgs, cgd and cdd leave out, from them. The
# reference device has its source and drain junctions as the layout generator draws ten fingers,
# sources on the even stripes (lit::diffusion).
proc lit::gmid::deck {device corner header lengths vdslist vgslist} {
    variable params
    variable noise_frequency
    variable reference_w
    variable reference_nf
    set info [device_info $device]
    set sign [expr {[dict get $info polarity] eq "p" ? -1 : 1}]
    set model sky130_fd_pr__$device
    set probe "@m.xref.m$model"
    set wf [expr {$reference_w / double($reference_nf)}]
    set junctions [dict create]
    foreach l $lengths {
        dict set junctions $l [lit::diffusion::terminals $device $l $wf [list $reference_nf] s]
    }
    set first [dict get $junctions [lindex $lengths 0]]
    set lines [list "* gm/ID sweep of $model at corner $corner, written by lit::gmid" \
        ".include $header" ".temp [dict get [lit::spec get corners $corner] temp]" \
        ".param lref=[lindex $lengths 0] [join [lmap k {ad as pd ps} { format %sref=%.6g $k [dict get $first $k] }]]" \
        "vgs g 0 0 ac 1" "vds d 0 0 ac 0" \
        "xref d g 0 0 $model W=$reference_w L={lref} nf=$reference_nf ad={adref} as={asref} pd={pdref} ps={psref}" \
        "* noiseless sense of the drain current, 1 V per A" \
        "hsense n 0 vds 1" ".control"]
    set wac [format %.10g [expr {2 * acos(-1) * $noise_frequency}]]
    foreach l $lengths {
        lappend lines "alterparam lref = $l"
        foreach k {ad as pd ps} { lappend lines [format "alterparam %sref = %.6g" $k [dict get $junctions $l $k]] }
        lappend lines "reset"
        foreach vds $vdslist {
            lappend lines "alter vds dc = [expr {$sign * $vds}]"
            foreach vgs $vgslist {
                set fields {}
                foreach p $params { lappend fields "\$&$probe\[$p\]" }
                lappend lines "alter vgs dc = [expr {$sign * $vgs}]" "op" \
                    "alter vgs acmag = 1" "alter vds acmag = 0" "ac lin 1 $noise_frequency $noise_frequency" \
                    "let acx = abs(imag(vgs#branch)) / $wac" "set acgg = \"\$&acx\"" \
                    "alter vgs acmag = 0" "alter vds acmag = 1" "ac lin 1 $noise_frequency $noise_frequency" \
                    "let acx = abs(imag(vgs#branch)) / $wac" "set acgd = \"\$&acx\"" \
                    "let acx = abs(imag(vds#branch)) / $wac" "set acdd = \"\$&acx\"" \
                    "noise v(n) vgs lin 1 $noise_frequency $noise_frequency" \
                    "echo row $l $vds $vgs [join $fields] \$acgg \$acgd \$acdd \$&onoise_spectrum" "destroy all"
            }
        }
    }
    lappend lines "echo sweep done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# a table row from the fields that the deck echoes: L, VDS, VGS, BSIM4's id gm gds cgg cgs cgd
# cdd vth capbd, the AC capacitances acgg (gate, 1 V on the gate), acgd (gate, 1 V on the drain)
# and acdd (drain, 1 V on the drain), and the noise. The table's cgg is acgg and its cgd acgd,
# overlaps in; cgs is BSIM4's with the rest of the gate's overlap (source side and the small gate
# to body overlap); cdd is acdd less the drain junction capbd, which stays in cbd on its own.
proc lit::gmid::row {fields} {
    lassign $fields l vds vgs id gm gds cgg cgs cgd cdd vth cbd acgg acgd acdd sid
    foreach v {cgg cgs cgd cbd} { set $v [expr {abs([set $v])}] }
    set ovd [expr {$acgd - $cgd}]
    set ovs [expr {$acgg - $cgg - $ovd}]
    return [list $l $vds $vgs $id $gm $gds $acgg [expr {$cgs + $ovs}] $acgd [expr {$acdd - $cbd}] $vth $cbd $sid]
}

# rows of a finished run; every row line must parse and the count must be right
proc lit::gmid::parse_run {text expected} {
    variable columns
    set rows {}
    set done 0
    foreach line [split $text \n] {
        if {[string match "row *" $line]} {
            set fields [lrange $line 1 end]
            if {[llength $fields] != [llength $columns] + 3} { error "garbled row: '$line'" }
            foreach f $fields {
                if {![string is double -strict $f]} { error "garbled row: '$line'" }
            }
            lappend rows [row $fields]
        } elseif {$line eq "sweep done"} {
            set done 1
        }
    }
    if {!$done} { error "the sweep did not finish" }
    if {[llength $rows] != $expected} { error "the sweep gave [llength $rows] rows, expected $expected" }
    return $rows
}

# table text: header lines, column names, then one row per bias point as magnitudes
proc lit::gmid::format_table {device corner modelfiles rows} {
    variable columns
    set settings [lit::spec get corners $corner]
    set lines [list "# litlna gm/ID table" "# kit sky130 [expr {[info exists ::env(PDK)] ? $::env(PDK) : {sky130A}}]" \
        "# device sky130_fd_pr__$device" \
        "# corner $corner process [dict get $settings process] temp [dict get $settings temp] vdd [dict get $settings vdd]" \
        "# models [join $modelfiles { }]" \
        "# reference W = $lit::gmid::reference_w um, nf = $lit::gmid::reference_nf, junctions as drawn; magnitudes in V, A, S, F; cgg, cgs, cgd and cdd with the overlaps, cbd the drain junction; sid in A/sqrt(Hz) at 1 GHz" \
        [join $columns \t]]
    foreach row $rows {
        set out {}
        foreach v $row { lappend out [format %.6g [expr {abs($v)}]] }
        lappend lines [join $out \t]
    }
    return "[join $lines \n]\n"
}

# run the decks of one job list, at most 'workers' ngspice processes at once
proc lit::gmid::run_jobs {jobs workers ngspice} {
    variable running 0
    variable finished [dict create]
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set dir [dict get $job dir]
            set cmd [list | env -C $dir $ngspice -b [file tail [dict get $job deck]] 2>@1]
            if {[catch {open $cmd r} chan]} {
                dict set finished [dict get $job name] [list 1 "cannot start ngspice: $chan"]
                continue
            }
            fconfigure $chan -blocking 0
            incr running
            fileevent $chan readable [list lit::gmid::collect $chan [dict get $job name]]
            variable output
            set output($chan) {}
        }
        if {$running > 0} { vwait lit::gmid::running }
    }
    return $finished
}

proc lit::gmid::collect {chan name} {
    variable output
    variable finished
    variable running
    append output($chan) [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set status [catch {close $chan} message]
        dict set finished $name [list $status $output($chan)]
        unset output($chan)
        incr running -1
    }
}

# lit::gmid build -device D -corners {...}: writes OUT/D_CORNER.tsv for every corner
proc lit::gmid::build {args} {
    variable defaults
    set options [dict merge $defaults $args]
    foreach key [dict keys $options] {
        if {$key ni {-device -corners -vgs -vds -lengths -workers -out -split -ngspice}} {
            error "lit::gmid build: unknown option '$key'"
        }
    }
    foreach key {-device -corners} {
        if {![dict exists $options $key]} { error "lit::gmid build: $key is required" }
    }
    set device [dict get $options -device]
    set info [device_info $device]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} { error "lit::gmid build: -workers must be a positive count" }
    set lengths {}
    foreach l [dict get $options -lengths] {
        if {![string is double -strict $l]} { error "lit::gmid build: length '$l' is not a number" }
        if {$l >= [dict get $info lmin] - 1e-9} { lappend lengths $l }
    }
    if {$lengths eq {}} { error "lit::gmid build: no length at or above the minimum of $device" }
    set vdslist [dict get $options -vds]
    foreach v $vdslist {
        if {![string is double -strict $v] || $v <= 0} { error "lit::gmid build: VDS '$v' is not a positive number" }
    }
    set vgslist [grid {*}[dict get $options -vgs]]
    set out [file normalize [dict get $options -out]]
    set split [dict get $options -split]
    if {$split ni {corner sweep}} { error "lit::gmid build: -split must be corner or sweep" }

    # one job per corner, or one per (L, VDS) sweep for the speed comparison
    set jobs {}
    set plan [dict create]
    foreach corner [dict get $options -corners] {
        set settings [lit::spec get corners $corner]
        set run [file join $out run ${device}_$corner]
        file delete -force $run
        file mkdir $run
        lit::kit::spiceinit $run
        set header [file join $run header.spice]
        set text [lit::kit::header [dict get $settings process] [dict get $settings res] [dict get $settings cap]]
        set fh [open $header w]
        puts -nonewline $fh $text
        close $fh
        set pieces [expr {$split eq "corner" ? [list [list $lengths $vdslist]] : {}}]
        if {$split eq "sweep"} {
            foreach l $lengths { foreach v $vdslist { lappend pieces [list [list $l] [list $v]] } }
        }
        set k 0
        foreach piece $pieces {
            lassign $piece ls vs
            set name $corner/$k
            set deck [file join $run sweep$k.sp]
            set fh [open $deck w]
            puts -nonewline $fh [deck $device $corner $header $ls $vs $vgslist]
            close $fh
            lappend jobs [dict create name $name dir $run deck $deck]
            dict set plan $corner $k [expr {[llength $ls] * [llength $vs] * [llength $vgslist]}]
            incr k
        }
        dict set plan $corner models [lmap line [split $text \n] {
            if {[string match ".include *" $line]} { lindex $line 1 } else continue
        }]
    }
    set finished [run_jobs $jobs $workers [dict get $options -ngspice]]

    # tables are written only from complete runs, through a temporary file
    variable cache
    set written {}
    set problems {}
    dict for {corner parts} $plan {
        set rows {}
        set ok 1
        dict for {k count} [dict remove $parts models] {
            lassign [dict get $finished $corner/$k] status text
            set fh [open [file join $out run ${device}_$corner sweep$k.log] w]
            puts -nonewline $fh $text
            close $fh
            if {[catch {parse_run $text $count} part]} {
                lappend problems "$device at $corner: $part (ngspice exit [expr {$status ? {non-zero} : 0}])"
                set ok 0
                break
            }
            lappend rows {*}$part
        }
        set table [file join $out ${device}_$corner.tsv]
        file delete -force $table
        forget $table
        if {!$ok} continue
        if {[catch {lit::write_files [list $table [format_table $device $corner [dict get $parts models] $rows]]} message]} {
            lappend problems $message
            continue
        }
        lappend written $table
    }
    if {$problems ne {}} {
        foreach t $written { file delete -force $t }
        error "lit::gmid build failed, no table written: [join $problems {; }]"
    }
    return $written
}

# the rows of a table, cached by path; a garbled line fails
proc lit::gmid::read_table {path} {
    variable columns
    variable cache
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    if {![file readable $path]} { error "gm/ID table $path cannot be read" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set rows {}
    set header 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq "" || [string match "#*" $line]} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} { error "$path line $n: the columns are not [join $columns { }]" }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} { error "$path line $n: garbled row" }
        foreach f $fields {
            if {![string is double -strict $f]} { error "$path line $n: garbled row" }
        }
        lappend rows $fields
    }
    if {!$header} { error "$path: no column line" }
    if {$rows eq {}} { error "$path: no rows" }
    dict set cache $path $rows
    return $rows
}

# width of the reference device and of one of its fingers, in um
proc lit::gmid::reference_width {} { return $lit::gmid::reference_w }
proc lit::gmid::finger_width {} { return [expr {$lit::gmid::reference_w / double($lit::gmid::reference_nf)}] }

# drop a table and what was derived from it from the caches
proc lit::gmid::forget {path} {
    variable cache
    variable curves
    variable grids
    dict unset cache $path
    dict unset grids $path
    set curves [dict filter $curves script {key value} {expr {[lindex $key 0] ne $path}}]
}

# the falling branch of a table at one L and VDS, computed once
proc lit::gmid::curve {path l vds} {
    variable curves
    set key [list $path [format %.9g $l] [format %.9g $vds]]
    if {![dict exists $curves $key]} { dict set curves $key [branch [read_table $path] $l $vds] }
    return [dict get $curves $key]
}

# the lengths and VDS values of a table, sorted
proc lit::gmid::axes {path} {
    variable grids
    if {![dict exists $grids $path]} {
        set rows [read_table $path]
        dict set grids $path [list [lsort -real -unique [lmap r $rows {lindex $r 0}]] \
            [lsort -real -unique [lmap r $rows {lindex $r 1}]]]
    }
    return [dict get $grids $path]
}

# the corner that a table states in its header, as {name N process P temp T vdd V}
proc lit::gmid::built_for {path} {
    if {![file readable $path]} { error "gm/ID table $path cannot be read" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^# corner (\S+) process (\S+) temp (\S+) vdd (\S+)$} $line -> name process temp vdd]} {
            return [dict create name $name process $process temp $temp vdd $vdd]
        }
    }
    return {}
}

proc lit::gmid::value {row column} {
    variable columns
    set derived {ft gm_gds id_w cgg_w gm_id}
    if {$column in $derived} {
        lassign $row l vds vgs id gm gds cgg
        switch $column {
            ft { return [expr {$gm / (2 * 3.141592653589793 * $cgg)}] }
            gm_gds { return [expr {$gm / $gds}] }
            id_w { return [expr {$id / double($lit::gmid::reference_w)}] }
            cgg_w { return [expr {$cgg / double($lit::gmid::reference_w)}] }
            gm_id { return [expr {$gm / $id}] }
        }
    }
    set i [lsearch -exact $columns $column]
    if {$i < 0} { error "unknown quantity '$column' (one of [join [concat $columns $derived] {, }])" }
    return [lindex $row $i]
}

# the falling branch of gm/ID against VGS at one L and VDS, as {gmid row} pairs with gm/ID
# falling; points under 1 nA are left out, because their gm/ID is numerical noise, and a point
# that does not fall below the one before it is skipped
proc lit::gmid::branch {rows l vds} {
    set curve {}
    foreach row $rows {
        if {abs([lindex $row 0] - $l) < 1e-9 && abs([lindex $row 1] - $vds) < 1e-9 && [lindex $row 3] > 1e-9} {
            lappend curve $row
        }
    }
    set curve [lsort -real -index 2 $curve]
    set peak -1
    set ipeak 0
    set i 0
    foreach row $curve {
        set g [value $row gm_id]
        if {$g > $peak} { set peak $g; set ipeak $i }
        incr i
    }
    set pairs {}
    set last Inf
    foreach row [lrange $curve $ipeak end] {
        set g [value $row gm_id]
        if {$g >= $last} continue
        lappend pairs [list $g $row]
        set last $g
    }
    return $pairs
}

proc lit::gmid::along {pairs gmid quantity where} {
    if {[llength $pairs] < 2} { error "$where: the table has no gm/ID curve there" }
    set high [lindex $pairs 0 0]
    set low [lindex $pairs end 0]
    if {$gmid > $high || $gmid < $low} {
        error "$where: gm/ID $gmid is outside the table ([format %.3g $low] to [format %.3g $high])"
    }
    for {set i 0} {$i < [llength $pairs] - 1} {incr i} {
        lassign [lindex $pairs $i] g1 r1
        lassign [lindex $pairs [expr {$i + 1}]] g2 r2
        if {$gmid <= $g1 && $gmid >= $g2} {
            set t [expr {$g1 == $g2 ? 0.0 : ($g1 - $gmid) / ($g1 - $g2)}]
            set v1 [value $r1 $quantity]
            set v2 [value $r2 $quantity]
            return [expr {$v1 + $t * ($v2 - $v1)}]
        }
    }
    error "$where: gm/ID $gmid not bracketed"
}

# lit::gmid lookup -table PATH -l L -vds V -gmid G -quantity Q
proc lit::gmid::lookup {args} {
    set options [dict create {*}$args]
    foreach key {-l -vds -gmid -quantity} {
        if {![dict exists $options $key]} { error "lit::gmid lookup: $key is required" }
    }
    if {[dict exists $options -table]} {
        set path [dict get $options -table]
    } else {
        foreach key {-device -corner} {
            if {![dict exists $options $key]} { error "lit::gmid lookup: -table or -device and -corner are required" }
        }
        set out [expr {[dict exists $options -out] ? [dict get $options -out] : "build/gmid"}]
        set path [file join $out [dict get $options -device]_[dict get $options -corner].tsv]
    }
    read_table $path
    set l [dict get $options -l]
    set vds [dict get $options -vds]
    set gmid [dict get $options -gmid]
    foreach {name v} [list L $l VDS $vds gm/ID $gmid] {
        if {![string is double -strict $v]} { error "lit::gmid lookup: $name '$v' is not a number" }
    }
    lassign [axes $path] lengths vdsgrid
    if {[lsearch -real $lengths $l] < 0 && ![llength [lmap x $lengths {if {abs($x - $l) < 1e-9} {set x} else continue}]]} {
        error "lookup: L = $l um is not in the table ([join $lengths {, }])"
    }
    if {$vds < [lindex $vdsgrid 0] - 1e-9 || $vds > [lindex $vdsgrid end] + 1e-9} {
        error "lookup: VDS = $vds V is outside the table ([lindex $vdsgrid 0] to [lindex $vdsgrid end])"
    }
    set where "lookup at L = $l, VDS = $vds"
    set below [lindex $vdsgrid 0]
    set above [lindex $vdsgrid end]
    foreach v $vdsgrid {
        if {$v <= $vds + 1e-9} { set below $v }
    }
    foreach v [lreverse $vdsgrid] {
        if {$v >= $vds - 1e-9} { set above $v }
    }
    set q1 [along [curve $path $l $below] $gmid [dict get $options -quantity] $where]
    if {abs($above - $below) < 1e-12} { return $q1 }
    set q2 [along [curve $path $l $above] $gmid [dict get $options -quantity] $where]
    return [expr {$q1 + ($vds - $below) / ($above - $below) * ($q2 - $q1)}]
}

# gm/ID at which a quantity that falls with gm/ID (id_w, say) takes a value, at one L and VDS
proc lit::gmid::invert {args} {
    set options [dict create {*}$args]
    foreach key {-table -l -vds -quantity -value} {
        if {![dict exists $options $key]} { error "lit::gmid invert: $key is required" }
    }
    read_table [dict get $options -table]
    set l [dict get $options -l]
    set vds [dict get $options -vds]
    set quantity [dict get $options -quantity]
    set target [dict get $options -value]
    set where "invert at L = $l, VDS = $vds"
    set pairs [curve [dict get $options -table] $l $vds]
    if {[llength $pairs] < 2} { error "$where: the table has no gm/ID curve there" }
    set first [value [lindex $pairs 0 1] $quantity]
    set last [value [lindex $pairs end 1] $quantity]
    if {$target < min($first, $last) || $target > max($first, $last)} {
        error "$where: $quantity = [format %.4g $target] is outside the table ([format %.4g $first] to [format %.4g $last])"
    }
    for {set i 0} {$i < [llength $pairs] - 1} {incr i} {
        lassign [lindex $pairs $i] g1 r1
        lassign [lindex $pairs [expr {$i + 1}]] g2 r2
        set v1 [value $r1 $quantity]
        set v2 [value $r2 $quantity]
        if {($target - $v1) * ($target - $v2) <= 0} {
            set t [expr {$v1 == $v2 ? 0.0 : ($target - $v1) / ($v2 - $v1)}]
            return [expr {$g1 + $t * ($g2 - $g1)}]
        }
    }
    error "$where: $quantity = $target is not bracketed"
}

# the corner with the least or greatest value of a lookup; ties keep the first corner
proc lit::gmid::worst {args} {
    set options [dict create {*}$args]
    foreach key {-corners -sense} {
        if {![dict exists $options $key]} { error "lit::gmid worst: $key is required" }
    }
    set sense [dict get $options -sense]
    if {$sense ni {min max}} { error "lit::gmid worst: -sense must be min or max" }
    set best {}
    foreach corner [dict get $options -corners] {
        set v [lookup {*}[dict remove $options -corners -sense] -corner $corner]
        if {$best eq {} || ($sense eq "max" ? $v > $bestv : $v < $bestv)} {
            set best $corner
            set bestv $v
        }
    }
    if {$best eq {}} { error "lit::gmid worst: no corners" }
    return [list $best $bestv]
}

# lit::gmid build|lookup|worst ...
proc lit::gmid {subcommand args} {
    switch -- $subcommand {
        build { return [lit::gmid::build {*}$args] }
        lookup { return [lit::gmid::lookup {*}$args] }
        worst { return [lit::gmid::worst {*}$args] }
        default { error "lit::gmid: unknown subcommand '$subcommand' (build, lookup or worst)" }
    }
}
