# lna_amp after extraction: the netlist's checks, the comparison with the schematic and Magic's lean extractions

namespace eval lit::extracted {
    variable goals {nf_cost_db 0.3 gain_cost_db 1.0 f0_shift_pct 1.0}
    # figure of the AC deck, key of the prediction, scale to the deck's unit
    variable figures {
        f0_ghz    f0        1e-9
        gain_db   gain_db   1
        nf_max_db nf_max_db 1
        s11_lo_db s11_lo_db 1
        s11_hi_db s11_hi_db 1
        s11_band_db s11_max_db 1
    }
    # the least number of points at which S11 is taken over the band
    variable band_points 9
}

# the command that writes DIR/extracted/lna_amp.spice for a build folder
proc lit::extracted::command {build} {
    set command "signoff extract signoff/lna.toml lna_amp"
    if {[file normalize $build] ne [file normalize build]} {
        append command " -D build=$build --to [file join $build extracted]"
    }
    return $command
}

# Refuse a missing extraction, or one older than a file it depends on. The schematic counts too
# because the extraction only matches the schematic it was compared with.
proc lit::extracted::require {netlist sources command} {
    if {![file readable $netlist]} {
        error "the extraction $netlist cannot be read; `$command` makes it"
    }
    foreach {label path} $sources {
        if {![file exists $path]} {
            error "the $label $path is missing, so the extraction $netlist cannot be dated"
        }
        if {[file mtime $netlist] < [file mtime $path]} {
            error "the extraction $netlist is older than the $label $path; run `$command` again"
        }
    }
    return $netlist
}

# one row per figure: {figure schematic extracted predicted extracted-schematic extracted-predicted},
# differences of f0 in % and of the others in dB
proc lit::extracted::rows {schematic extracted prediction} {
    variable figures
    variable band_points
    foreach {label source} [list schematic $schematic extraction $extracted] {
        if {![dict exists $source s11_band_points]} { error "the $label run has no figure s11_band_points" }
        set n [dict get $source s11_band_points]
        if {![string is double -strict $n] || $n < $band_points} {
            error "the $label run takes S11 at $n points of the band, fewer than $band_points"
        }
    }
    set rows {}
    foreach {name key scale} $figures {
        foreach {label source} [list schematic $schematic extraction $extracted] {
            if {![dict exists $source $name]} { error "the $label run has no figure $name" }
        }
        if {![dict exists $prediction $key]} { error "the prediction has no figure $key" }
        set s [dict get $schematic $name]
        set e [dict get $extracted $name]
        set p [expr {[dict get $prediction $key] * $scale}]
        if {$name eq "f0_ghz"} {
            if {$s <= 0 || $p <= 0} { error "f0 of the schematic ($s) or the prediction ($p) is not positive" }
            lappend rows [list $name $s $e $p [expr {100.0 * ($e - $s) / $s}] [expr {100.0 * ($e - $p) / $p}]]
        } else {
            lappend rows [list $name $s $e $p [expr {$e - $s}] [expr {$e - $p}]]
        }
    }
    return $rows
}

# the goals over all corners; rows {name corner value bound verdict}, each at its worst corner
proc lit::extracted::check {schematic extracted predictions} {
    variable goals
    set costs [dict create]
    dict for {corner values} $extracted {
        if {![dict exists $schematic $corner]} { error "corner $corner has no schematic run" }
        if {![dict exists $predictions $corner]} { error "corner $corner has no prediction" }
        set table [rows [dict get $schematic $corner] $values [dict get $predictions $corner]]
        foreach row $table { set by([lindex $row 0]) $row }
        dict set costs $corner [dict create \
            nf_cost_db [lindex $by(nf_max_db) 4] \
            gain_cost_db [expr {-[lindex $by(gain_db) 4]}] \
            f0_shift_pct [expr {abs([lindex $by(f0_ghz) 5])}]]
    }
    set result {}
    foreach {name bound} $goals {
        lassign [lit::op::worst $costs $name max] corner value
        lappend result [list $name $corner $value "<= $bound" [expr {$value <= $bound ? "pass" : "fail"}]]
    }
    return $result
}

proc lit::extracted::table {corner rows} {
    set names {f0_ghz {f0 (GHz)} gain_db {gain at the band centre (dB)} nf_max_db {NF max (dB)}
        s11_lo_db {S11 at the band's lower edge (dB)} s11_hi_db {S11 at the band's upper edge (dB)}
        s11_band_db {S11, worst over the band (dB)}}
    set lines [list "| $corner | schematic | extraction | predicted | extraction - schematic | extraction - predicted |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name s e p ds dp
        set unit [expr {$name eq "f0_ghz" ? "%" : "dB"}]
        set digits [expr {$name eq "f0_ghz" ? "%.3f" : "%.2f"}]
        lappend lines [format "| %s | $digits | $digits | $digits | %+.2f %s | %+.2f %s |" \
            [dict get $names $name] $s $e $p $ds $unit $dp $unit]
    }
    return [join $lines \n]
}

# the one-tone deck at a single level with a longer stop time
proc lit::extracted::transient_deck {template stop} {
    set count [regsub -all -line {^(\s*tran\s+\S+\s+)\S+(\s+0\s+\S+\s*)$} $template "\\1$stop\\2" text]
    if {$count != 1} { error "the one-tone deck has $count tran lines, where one is expected" }
    return $text
}

# Magic's script for a flat extraction with resistance; settings are extresist options
# applied before 'extresist all'
proc lit::extracted::magic_script {gds cell settings spice} {
    set lines [list "crashbackups stop" "if \{\[catch \{" "drc off" [list gds read $gds] \
        "if \{\[cellname list exists $cell\] eq 0\} \{ error \{the cell was not read\} \}" \
        [list load $cell] [list flatten ${cell}_flat] [list load ${cell}_flat] "select top cell" "expand" \
        "extract do local" "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" "port makeall" "extract all"]
    foreach {option value} $settings { lappend lines [list extresist $option {*}$value] }
    lappend lines "extresist all" "ext2spice extresist on" [list ext2spice -o $spice] \
        "\} problem\]\} \{ puts \"Error: \$problem\" \} else \{ puts \"\\nSCRIPT FINISHED\" \}" "quit -noprompt"
    return [join $lines \n]\n
}

proc lit::extracted::ports {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no .subckt $cell in the netlist"
    }
    return [string trim $ports]
}

# Magic's subcircuit under the schematic's name and port order, so that a deck can place it
proc lit::extracted::wrap {magic cell schematic} {
    set inner [ports $magic ${cell}_flat]
    set outer [ports $schematic $cell]
    foreach port $outer {
        if {$port ni $inner} { error "Magic's netlist has no port $port" }
    }
    foreach port $inner {
        if {$port ni $outer} { error "Magic's netlist has a port $port that the schematic lacks" }
    }
    return "$magic\n.subckt $cell $outer\nxflat $inner ${cell}_flat\n.ends $cell\n"
}

proc lit::extracted::resistors {text} {
    return [regexp -all -line -nocase {^R\S*\s} $text]
}
