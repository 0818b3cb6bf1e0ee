package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set levels {-20 -18 -16 -14 -12}

# compression point
test p1db-1.1 {the 1 dB point is interpolated between the levels on either side} -body {
    format %.3f [lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} 20.0]
} -result -15.000

test p1db-1.2 {a gain just short of the 1 dB fall is not taken} -body {
    format %.3f [lit::p1db::compression $levels {20.0 19.9 19.5 19.001 18.0} 20.0]
} -result -13.998

test p1db-1.3 {a gain just past the 1 dB fall is taken} -body {
    format %.3f [lit::p1db::compression $levels {20.0 19.9 19.5 18.999 18.0} 20.0]
} -result -14.004

test p1db-1.4 {of two falls the first is taken, the smaller one first} -body {
    format %.3f [lit::p1db::compression $levels {20.0 18.9 20.0 17.0 16.0} 20.0]
} -result -18.182

test p1db-1.5 {of two falls the first is taken, the larger one first} -body {
    format %.3f [lit::p1db::compression $levels {20.0 17.0 20.0 18.9 16.0} 20.0]
} -result -19.333

test p1db-1.6 {expansion before the fall is measured from the lowest level} -body {
    format %.3f [lit::p1db::compression $levels {20.0 20.4 20.2 19.5 18.5} 20.0]
} -result -13.000

test p1db-1.7 {a gain that never falls 1 dB fails and names the highest level} -body {
    lit::p1db::compression $levels {20.0 19.9 19.5 19.2 19.001} 20.0
} -returnCodes error -result {the gain does not fall 1 dB under 20.000 dB up to the highest level of -12 dBm}

# agreement with the AC gain
test p1db-2.1 {a lowest level just inside 0.1 dB over the AC gain passes} -body {
    format %.3f [lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} 19.9001]
} -result -15.000

test p1db-2.2 {a lowest level just inside 0.1 dB under the AC gain passes} -body {
    format %.3f [lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} 20.0999]
} -result -15.000

test p1db-2.3 {a lowest level just over 0.1 dB over the AC gain fails} -body {
    lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} 19.8999
} -returnCodes error -result {the gain at the lowest level (-20 dBm) is 20.0000 dB, 0.1001 dB from the AC gain of 19.8999 dB, over 0.1 dB}

test p1db-2.4 {a lowest level just over 0.1 dB under the AC gain fails} -body {
    lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} 20.1001
} -returnCodes error -result {the gain at the lowest level (-20 dBm) is 20.0000 dB, 0.1001 dB from the AC gain of 20.1001 dB, over 0.1 dB}

# garbled input
test p1db-3.1 {empty lists fail} -body {
    lit::p1db::compression {} {} 20.0
} -returnCodes error -result {no levels to find the compression from}

test p1db-3.2 {lists of different lengths fail} -body {
    lit::p1db::compression $levels {20.0 19.9 19.5 18.5} 20.0
} -returnCodes error -result {5 levels but 4 gains}

test p1db-3.3 {a level that is not a number fails} -body {
    lit::p1db::compression {-20 -18 x -14 -12} {20.0 19.9 19.5 18.5 17.0} 20.0
} -returnCodes error -result {level 'x' is not a number}

test p1db-3.4 {a gain that is not a number fails} -body {
    lit::p1db::compression $levels {20.0 19.9 nan 18.5 17.0} 20.0
} -returnCodes error -result {gain 'nan' at level -16 dBm is not a number}

test p1db-3.5 {an AC gain that is not a number fails} -body {
    lit::p1db::compression $levels {20.0 19.9 19.5 18.5 17.0} {}
} -returnCodes error -result {the AC gain is not a number: ''}

test p1db-3.6 {levels that do not rise fail} -body {
    lit::p1db::compression {-20 -18 -18 -14 -12} {20.0 19.9 19.5 18.5 17.0} 20.0
} -returnCodes error -result {level -18 dBm does not rise from -18 dBm}

test p1db-3.7 {a missing figure fails and names it} -body {
    lit::p1db::column {pin_0 -20 gain_0 20.0 pin_1 -18} pin 3
} -returnCodes error -result {compression figure pin_2 is missing}

test p1db-3.8 {figures that are not a dictionary fail} -body {
    lit::p1db::column {pin_0 -20 gain_0} pin 1
} -returnCodes error -result {the compression figures are not a list of names and values}

# prediction
test p1db-4.1 {a difference just inside the limit passes, the larger one in either order} -body {
    list [lit::p1db::prediction_check {tt -11.0 ss -10.0} {tt -12.4999 ss -10.5}] \
        [lit::p1db::prediction_check {tt -10.0 ss -11.0} {tt -10.5 ss -9.5001}]
} -match glob -result {{tt 1.4999* pass} {ss -1.4999* pass}}

test p1db-4.2 {a difference just past the limit fails in either sign} -body {
    list [lindex [lit::p1db::prediction_check {tt -11.0} {tt -12.5001}] 2] \
        [lindex [lit::p1db::prediction_check {tt -11.0} {tt -9.4999}] 2]
} -result {fail fail}

test p1db-4.3 {a corner without a prediction fails} -body {
    lit::p1db::prediction_check {tt -11.0 ss -10.0} {tt -11.0}
} -returnCodes error -result {corner ss has no predicted P1dB}

test p1db-4.4 {a prediction that is not a number fails} -body {
    lit::p1db::prediction_check {tt -11.0} {tt low}
} -returnCodes error -result {corner tt: the predicted P1dB is not a number: 'low'}

test p1db-4.5 {a sizing without p1db_dbm fails and names the key} -body {
    set path [write_file [file join [scratch] lna.tcl] "set schematic_predictions {tt {f0 2.44e9 gain_db 24.0}}\n"]
    lit::p1db::predicted $path tt
} -returnCodes error -match glob -result {sizing file */lna.tcl: corner tt has no p1db_dbm}

test p1db-4.6 {the sizing's p1db_dbm is read at every corner asked for} -body {
    set path [write_file [file join [scratch] lna.tcl] \
        "set schematic_predictions {tt {f0 2.44e9 p1db_dbm -11.5} ss {f0 2.36e9 p1db_dbm -9.5}}\n"]
    lit::p1db::predicted $path {ss tt}
} -result {ss -9.5 tt -11.5}

# deck
test p1db-5.1 {the deck at tt agrees with the AC gain at the lowest level and reaches compression} -setup {
    lit::spec load [file join $::root specs ism24.tcl]
} -body {
    set sizing [dict get [default_sizing] path]
    set netlist [dict get [lit::netlist -sizing $sizing -out [file join [scratch] lna.spice]] lna_amp]
    set count [dict get $lit::p1db::sweep count]
    set figures [dict get [lit::op::run -deck [file join $::root benches lna_amp_p1db.sp] -out [scratch] \
        -corners {tt} -sizing $sizing -schematic $netlist -values [lit::p1db::values] \
        -figures [lit::p1db::names $count]] tt]
    set p1db [lit::p1db::compression [lit::p1db::column $figures pin $count] \
        [lit::p1db::column $figures gain $count] [dict get $figures ac_gain_db]]
    string is double -strict $p1db
} -result 1

cleanupTests
