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

test spec-2.1 {an unknown keyword is named} -body {
    spec_with "load 150 fF" "loadcap 150 fF"
} -returnCodes error -result {test: invalid command name "loadcap"}

test spec-2.2 {a missing key is named} -body {
    spec_with "supply 1.2 V\n" ""
} -returnCodes error -result {test: 'supply' is missing}

test spec-2.3 {a missing package part is named} -body {
    spec_with "package ls q 20\n" ""
} -returnCodes error -result {test: 'package ls' is missing}

test spec-2.4 {a wrong unit fails} -body {
    spec_with "supply 1.2 V" "supply 1.2 A"
} -returnCodes error -result {test: supply: unit 'A' is not one of V, mV}

test spec-2.5 {a garbled number fails} -body {
    spec_with "current 6 mA" "current six mA"
} -returnCodes error -result {test: current: 'six' is not a number}

test spec-2.6 {a kit that is not supported fails} -body {
    spec_with "kit sky130" "kit nokit"
} -returnCodes error -result {test: kit 'nokit' is not supported (supported: sky130)}

test spec-2.7 {a key given twice fails} -body {
    spec_with "load 150 fF" "load 150 fF\nload 100 fF"
} -returnCodes error -result {test: load is given twice}

test spec-3.1 {the supply passes at 1.98 V and fails just past it} -body {
    set ok [dict get [spec_with "supply 1.2 V" "supply 1.98 V"] vdd]
    list $ok [catch {spec_with "supply 1.2 V" "supply 1.981 V"} m] $m
} -result {1.98 1 {test: supply: 1.981 V is outside 0.9 to 1.98 V}}

test spec-3.2 {the current passes at 100 mA and fails just past it} -body {
    set ok [dict get [spec_with "current 6 mA" "current 100 mA"] idd_max]
    list $ok [catch {spec_with "current 6 mA" "current 100.1 mA"} m] $m
} -result {0.1 1 {test: current: 100.1 mA is outside 0.1 to 100 mA}}

test spec-3.3 {a centre just outside the band fails} -body {
    spec_with "centre 2.44 GHz" "centre 2.481 GHz"
} -returnCodes error -result {test: centre 2.481 GHz is outside the band}

test spec-3.4 {a corner just past the temperature range fails} -body {
    spec_with "temp 85 res high cap high role signoff" "temp 85.1 res high cap high role signoff"
} -returnCodes error -result {test: corner ss at 85.1 C is outside the temperature range -40 to 85 C}

test spec-3.5 {a corner with a missing key fails} -body {
    spec_with "corner fs process fs vdd 1.20 temp 27 res typical cap typical role characterisation" \
        "corner fs process fs vdd 1.20 temp 27 res typical cap typical"
} -returnCodes error -result {test: corner fs: key 'role' is missing}

test spec-3.6 {a limit without a bound fails} -body {
    spec_with "limit p1db figure p1db.p1db_dbm min -20" "limit p1db figure p1db.p1db_dbm"
} -returnCodes error -result {test: limit p1db: needs min or max}

test spec-3.7 {a pad capacitance just past 5 pF fails} -body {
    spec_with "pad rf_in 300 fF" "pad rf_in 5001 fF"
} -returnCodes error -result {test: pad rf_in: 5001 fF is outside 0 to 5000 fF}

test spec-4.1 {get without a loaded specification fails} -body {
    set saved $lit::spec::current
    set lit::spec::current {}
    try { lit::spec get vdd } finally { set lit::spec::current $saved }
} -returnCodes error -result {no specification is loaded (lit::spec load FILE)}

test spec-4.2 {a missing specification file fails} -body {
    lit::spec load [file join [scratch] none.tcl]
} -returnCodes error -match glob -result {specification * cannot be read}

cleanupTests
