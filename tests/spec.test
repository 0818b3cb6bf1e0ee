package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set default [read_file [file join $::root specs ism24.tcl]]

# the default specification with one line replaced (or removed when the new text is empty)
proc spec_with {old new} {
    global default
    if {[string first $old $default] < 0} { error "test setup: '$old' is not in the specification" }
    return [lit::spec::parse [string map [list $old $new] $default] test]
}

# line number of a text in the default specification, as the error messages give it
proc line_of {old} {
    global default
    set at [string first $old $default]
    if {$at < 0} { error "test setup: '$old' is not in the specification" }
    return [expr {[regexp -all \n [string range $default 0 $at]] + 1}]
}

test spec-1.1 {the default specification loads} -body {
    set s [lit::spec load [file join $::root specs ism24.tcl]]
    list [dict get $s kit] [dict get $s f0] [dict get $s idd_max] [dict get $s load] \
        [llength [dict keys [dict get $s corners]]] [llength [dict keys [dict get $s limits]]]
} -result {sky130 2440000000.0 0.006 1.5e-13 9 14}

test spec-1.2 {the limits of the specification equal the locked table} -body {
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    lock = tomllib.load(f)
rows = {}
for row in lock["spec"]:
    at = row.get("at", {}).get("temp")
    rows[row["name"]] = [row["figure"], row.get("min"), row.get("max"), row["unit"], row["cell"],
                         row.get("samples"), int(row.get("stretch", False)), at]
print(json.dumps(rows, sort_keys=True))
corners = {c["name"]: [c["process"], c["vdd"], c["temp"], c.get("res", "typical"), c.get("cap", "typical")]
           for c in lock["corner"]}
print(json.dumps(corners, sort_keys=True))
}
    set lines [split [exec python3 -c $script [file join $::root signoff lna.limits.toml]] \n]
    package require json
    set lock [json::json2dict [lindex $lines 0]]
    set lockcorners [json::json2dict [lindex $lines 1]]
    set spec [lit::spec load [file join $::root specs ism24.tcl]]
    set diffs {}
    if {[lsort [dict keys $lock]] ne [lsort [dict keys [dict get $spec limits]]]} { lappend diffs names }
    dict for {name row} $lock {
        lassign $row figure min max unit cell samples stretch temps
        set mine [dict get $spec limits $name]
        foreach {key want} [list figure $figure min $min max $max unit $unit cell $cell samples $samples stretch $stretch temps $temps] {
            set have [expr {[dict exists $mine $key] ? [dict get $mine $key] : "null"}]
            if {$want eq "null" && $have eq "null"} continue
            if {$key in {min max samples stretch}} {
                if {$have eq "null" || $want eq "null" || $have != $want} { lappend diffs "$name $key $have $want" }
            } elseif {$key eq "temps"} {
                if {[llength $have] != [llength $want] || [lmap a $have b $want {expr {$a == $b}}] ne [lrepeat [llength $want] 1]} {
                    lappend diffs "$name temps"
                }
            } elseif {$have ne $want} { lappend diffs "$name $key $have $want" }
        }
    }
    dict for {name row} $lockcorners {
        lassign $row process vdd temp res cap
        set mine [dict get $spec corners $name]
        if {[dict get $mine process] ne $process || [dict get $mine vdd] != $vdd || [dict get $mine temp] != $temp
            || [dict get $mine res] ne $res || [dict get $mine cap] ne $cap || [dict get $mine role] ne "signoff"} {
            lappend diffs "corner $name"
        }
    }
    set diffs
} -result {}

test spec-2.1 {an unknown keyword is named with its line} -body {
    spec_with "load 150 fF" "loadcap 150 fF"
} -returnCodes error -result "test line [line_of {load 150 fF}]: invalid command name \"loadcap\""

test spec-2.2 {a missing key is named} -body {
    spec_with "supply 1.2 V\n" ""
} -returnCodes error -result {test: 'supply' is missing}

test spec-2.3 {a missing package part is named} -body {
    spec_with "package ls q 20\n" ""
} -returnCodes error -result {test: 'package ls' is missing}

test spec-2.4 {a wrong unit fails} -body {
    spec_with "supply 1.2 V" "supply 1.2 A"
} -returnCodes error -result "test line [line_of {supply 1.2 V}]: supply: unit 'A' is not one of V, mV"

test spec-2.5 {a garbled number fails} -body {
    spec_with "current 6 mA" "current six mA"
} -returnCodes error -result "test line [line_of {current 6 mA}]: current: 'six' is not a number"

test spec-2.6 {a kit that is not supported fails} -body {
    spec_with "kit sky130" "kit nokit"
} -returnCodes error -result "test line [line_of {kit sky130}]: kit 'nokit' is not supported (supported: sky130)"

test spec-2.7 {a key given twice fails at the second line} -body {
    spec_with "load 150 fF" "load 150 fF\nload 100 fF"
} -returnCodes error -result "test line [expr {[line_of {load 150 fF}] + 1}]: load is given twice"

test spec-2.8 {an unclosed brace names the line where its command starts} -body {
    spec_with "load 150 fF" "load \{150 fF"
} -returnCodes error -result "test line [line_of {load 150 fF}]: the command does not end (a brace or quote is not closed)"

test spec-2.9 {a line with too many words names its line} -body {
    spec_with "supply 1.2 V" "supply 1.2 V V"
} -returnCodes error -result "test line [line_of {supply 1.2 V}]: supply: expected 'supply VALUE UNIT'"

test spec-2.10 {a command continued over two lines loads, and an error in it names its first line} -body {
    set ok [dict get [spec_with "supply 1.2 V" "supply 1.2 \\\nV"] vdd]
    list $ok [catch {spec_with "supply 1.2 V" "supply 1.2 \\\nA"} m] $m
} -result [list 1.2 1 "test line [line_of {supply 1.2 V}]: supply: unit 'A' is not one of V, mV"]

test spec-3.1 {the supply passes at 1.98 V and fails just past it} -body {
    set ok [dict get [spec_with "supply 1.2 V" "supply 1.98 V"] vdd]
    list $ok [catch {spec_with "supply 1.2 V" "supply 1.981 V"} m] $m
} -result [list 1.98 1 "test line [line_of {supply 1.2 V}]: supply: 1.981 V is outside 0.9 to 1.98 V"]

test spec-3.2 {the current passes at 100 mA and fails just past it} -body {
    set ok [dict get [spec_with "current 6 mA" "current 100 mA"] idd_max]
    list $ok [catch {spec_with "current 6 mA" "current 100.1 mA"} m] $m
} -result [list 0.1 1 "test line [line_of {current 6 mA}]: current: 100.1 mA is outside 0.1 to 100 mA"]

test spec-3.3 {a centre just outside the band fails} -body {
    spec_with "centre 2.44 GHz" "centre 2.481 GHz"
} -returnCodes error -result {test: centre 2.481 GHz is outside the band}

test spec-3.4 {a corner just past the temperature range fails} -body {
    spec_with "temp 85 res high cap high role signoff" "temp 85.1 res high cap high role signoff"
} -returnCodes error -result {test: corner ss at 85.1 C is outside the temperature range -40 to 85 C}

test spec-3.5 {a corner with a missing key fails} -body {
    spec_with "corner fs process fs vdd 1.20 temp 27 res typical cap typical role characterisation" \
        "corner fs process fs vdd 1.20 temp 27 res typical cap typical"
} -returnCodes error -result "test line [line_of {corner fs }]: corner fs: key 'role' is missing"

test spec-3.6 {a limit without a bound fails} -body {
    spec_with "limit p1db figure p1db.p1db_dbm min -20" "limit p1db figure p1db.p1db_dbm"
} -returnCodes error -result "test line [line_of {limit p1db }]: limit p1db: needs min or max"

test spec-3.7 {a pad capacitance just past 5 pF fails} -body {
    spec_with "pad rf_in 120 fF" "pad rf_in 5001 fF"
} -returnCodes error -result "test line [line_of {pad rf_in 120 fF}]: pad rf_in: 5001 fF is outside 0 to 5000 fF"

test spec-3.8 {the spiral's inner hole passes at 0.05 and fails just under it} -body {
    set ok [dict get [spec_with "spiral hole 0.3" "spiral hole 0.05"] spiral hole]
    list $ok [catch {spec_with "spiral hole 0.3" "spiral hole 0.049"} m] $m
} -result [list 0.05 1 "test line [line_of {spiral hole 0.3}]: spiral hole: 0.049 is outside 0.05 to 0.9"]

test spec-3.9 {the spiral's outer bound passes at 2 mm and fails just past it, in um} -body {
    set ok [dict get [spec_with "spiral outer 350 um" "spiral outer 2 mm"] spiral outer]
    list $ok [catch {spec_with "spiral outer 350 um" "spiral outer 2001 um"} m] $m
} -result [list 0.002 1 "test line [line_of {spiral outer 350 um}]: spiral outer: 2001 um is outside 20 to 2000 um"]

test spec-3.9b {a value the kit does not give needs its source} -body {
    list [catch {spec_with "spiral via_tc 0 source" "spiral via_tc 0 source {} ;#"} m1] $m1 \
        [catch {spec_with "spiral substrate 1e-7 S/um2" "spiral substrate 1e-7 S/cm2"} m2] [string range $m2 0 80] \
        [dict get [spec_with "spiral srf 2" "spiral srf 3"] spiral srf]
} -result [list 1 "test line [line_of {spiral via_tc 0}]: spiral via_tc: the value needs its source" 1 "test line [line_of {spiral substrate 1e-7}]: spiral substrate: unit 'S/cm2' is not S/um2" 3]

test spec-3.10 {every unit of the unit table scales to SI} -body {
    list [dict get [spec_with "supply 1.2 V" "supply 1200 mV"] vdd] \
        [dict get [spec_with "current 6 mA" "current 6000 uA"] idd_max] \
        [dict get [spec_with "current 6 mA" "current 0.006 A"] idd_max] \
        [dict get [spec_with "centre 2.44 GHz" "centre 2440 MHz"] f0] \
        [dict get [spec_with "band 2.40 2.48 GHz" "band 2400e6 2480e6 Hz"] band] \
        [dict get [spec_with "load 150 fF" "load 0.15 pF"] load] \
        [dict get [spec_with "reference table ../models/lna_bias_table.tcl" \
            "placeholder reference tc -2.3e-3 high 1.1 low 0.9 core 0.1 mA"] placeholder reference core]
} -result {1.2 0.006 0.006 2440000000.0 {2400000000.0 2480000000.0} 1.5e-13 0.0001}

test spec-3.10b {the reference is given once, by a table found from the specification's folder or by the placeholder} -body {
    set line "reference table ../models/lna_bias_table.tcl"
    set placeholder "placeholder reference tc -2.3e-3 high 1.1 low 0.9 core 100 uA"
    set table [dict get [lit::spec::parse $default test] reference table]
    set stated [dict get [spec_with $line $placeholder] placeholder reference core]
    set both [catch {spec_with $line "$placeholder\n$line"} m1]
    set none [catch {spec_with $line ""} m2]
    list $table $stated $both $m1 $none $m2 [catch {spec_with $line "reference file x.tcl"} m3] $m3
} -result {../models/lna_bias_table.tcl 0.0001 1 {test: give the bias reference once, as 'reference table FILE' or as 'placeholder reference ...'} 1 {test: give the bias reference once, as 'reference table FILE' or as 'placeholder reference ...'} 1 {test line 24: reference: expected 'reference table FILE'}}

test spec-3.11 {pad and routing refuse a pin other than rf_in and rf_src} -body {
    list [catch {spec_with "pad rf_src 40 fF" "pad rf_out 40 fF"} m1] $m1 \
        [catch {spec_with "routing rf_src 40 fF" "routing vdd 40 fF"} m2] $m2
} -result [list 1 "test line [line_of {pad rf_src 40 fF}]: pad: unknown pin 'rf_out' (rf_in or rf_src)" \
    1 "test line [line_of {routing rf_src 40 fF}]: routing: unknown pin 'vdd' (rf_in or rf_src)"]

test spec-4.1 {get without a loaded specification fails} -body {
    set saved $lit::spec::current
    set lit::spec::current {}
    try { lit::spec get vdd } finally { set lit::spec::current $saved }
} -returnCodes error -result {no specification is loaded (lit::spec load FILE)}

test spec-4.2 {a missing specification file fails} -body {
    lit::spec load [file join [scratch] none.tcl]
} -returnCodes error -match glob -result {specification * cannot be read}

test spec-4.3 {a failed load leaves no specification loaded} -body {
    set bad [write_file [file join [scratch] bad.tcl] [string map {"supply 1.2 V" "supply 1.2 A"} $default]]
    lit::spec load [file join $::root specs ism24.tcl]
    set first [list [catch {lit::spec load $bad}] [catch {lit::spec get vdd} m] $m]
    lit::spec load [file join $::root specs ism24.tcl]
    set second [list [catch {lit::spec load [file join [scratch] none.tcl]}] [catch {lit::spec get vdd} m] $m]
    lit::spec load [file join $::root specs ism24.tcl]
    list $first $second
} -result {{1 1 {no specification is loaded (lit::spec load FILE)}} {1 1 {no specification is loaded (lit::spec load FILE)}}}

cleanupTests
