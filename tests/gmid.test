package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set small [file join $::root tests cases gmid_small.tsv]
lit::spec load [file join $::root specs ism24.tcl]

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }

test gmid-1.1 {a lookup on a grid point returns the table value} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 15 -quantity cgg
} -result 1.2e-14

test gmid-1.2 {a lookup between gm/ID points interpolates} -body {
    list [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 12.5 -quantity cgg] 13e-15] \
         [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 12.5 -quantity id] 5.5e-5] \
         [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 12.5 -quantity vgs] 0.65]
} -result {1 1 1}

test gmid-1.3 {a lookup between VDS points interpolates} -body {
    near [lit::gmid lookup -table $small -l 0.15 -vds 0.45 -gmid 12.5 -quantity cgg] 13.5e-15
} -result 1

test gmid-1.4 {derived quantities} -body {
    list [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 10 -quantity ft] [expr {1e-3 / (2 * 3.141592653589793 * 14e-15)}]] \
         [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 10 -quantity id_w] [expr {1e-4 / 40}]] \
         [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 10 -quantity gm_gds] 50]
} -result {1 1 1}

test gmid-2.1 {gm/ID at both ends of the table passes} -body {
    list [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 20 -quantity id] 1e-6] \
         [near [lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 5 -quantity id] 1e-3]
} -result {1 1}

test gmid-2.2 {gm/ID just above the table fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 20.01 -quantity id
} -returnCodes error -result {lookup at L = 0.15, VDS = 0.3: gm/ID 20.01 is outside the table (5 to 20)}

test gmid-2.3 {gm/ID just below the table fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 4.99 -quantity id
} -returnCodes error -result {lookup at L = 0.15, VDS = 0.3: gm/ID 4.99 is outside the table (5 to 20)}

test gmid-2.4 {VDS just below the table fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.29 -gmid 10 -quantity id
} -returnCodes error -result {lookup: VDS = 0.29 V is outside the table (0.3 to 0.6)}

test gmid-2.5 {VDS just above the table fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.61 -gmid 10 -quantity id
} -returnCodes error -result {lookup: VDS = 0.61 V is outside the table (0.3 to 0.6)}

test gmid-2.6 {a length that the table does not hold fails} -body {
    lit::gmid lookup -table $small -l 0.18 -vds 0.3 -gmid 10 -quantity id
} -returnCodes error -result {lookup: L = 0.18 um is not in the table (0.15)}

test gmid-2.7 {an unknown quantity fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 10 -quantity beta
} -returnCodes error -match glob -result {unknown quantity 'beta'*}

test gmid-2.8 {a lookup without gm/ID fails and names the option} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -quantity id
} -returnCodes error -result {lit::gmid lookup: -gmid is required}

test gmid-2.9 {a lookup with a garbled gm/ID fails} -body {
    lit::gmid lookup -table $small -l 0.15 -vds 0.3 -gmid 1O -quantity id
} -returnCodes error -result {lit::gmid lookup: gm/ID '1O' is not a number}

test gmid-3.1 {a garbled table line fails} -body {
    set bad [write_file [file join [scratch] bad.tsv] [string map {"0.15\t0.6\t0.7\t" "0.15\t0.6\tx\t"} [read_file $small]]]
    lit::gmid lookup -table $bad -l 0.15 -vds 0.3 -gmid 10 -quantity id
} -returnCodes error -match glob -result {*bad.tsv line 11: garbled row}

test gmid-3.2 {a table with the wrong columns fails} -body {
    set bad [write_file [file join [scratch] cols.tsv] [string map {"cgg\tcgs" "cgs\tcgg"} [read_file $small]]]
    lit::gmid lookup -table $bad -l 0.15 -vds 0.3 -gmid 10 -quantity id
} -returnCodes error -match glob -result {*cols.tsv line 4: the columns are not *}

test gmid-3.3 {a missing table fails} -body {
    lit::gmid lookup -table [file join [scratch] none.tsv] -l 0.15 -vds 0.3 -gmid 10 -quantity id
} -returnCodes error -match glob -result {gm/ID table * cannot be read}

# two corners whose tables differ by a factor in the drain current
proc two_corners {first second} {
    set dir [scratch]
    set text [read_file $::small]
    foreach corner {a b} factor [list $first $second] {
        set lines {}
        foreach line [split [string trimright $text \n] \n] {
            if {[string match "#*" $line] || [string match "l\t*" $line]} { lappend lines $line; continue }
            set f [split $line \t]
            lset f 3 [expr {[lindex $f 3] * $factor}]
            lset f 4 [expr {[lindex $f 4] * $factor}]
            lappend lines [join $f \t]
        }
        write_file [file join $dir nfet_01v8_$corner.tsv] "[join $lines \n]\n"
    }
    return $dir
}

test gmid-4.1 {the least drain current is found in both orders} -body {
    set d1 [two_corners 1.0 2.0]
    set d2 [two_corners 2.0 1.0]
    list [lindex [lit::gmid worst -device nfet_01v8 -out $d1 -corners {a b} -l 0.15 -vds 0.3 -gmid 10 -quantity id -sense min] 0] \
         [lindex [lit::gmid worst -device nfet_01v8 -out $d2 -corners {a b} -l 0.15 -vds 0.3 -gmid 10 -quantity id -sense min] 0]
} -result {a b}

test gmid-4.2 {the greatest drain current is found in both orders} -body {
    set d1 [two_corners 1.0 2.0]
    set d2 [two_corners 2.0 1.0]
    list [lindex [lit::gmid worst -device nfet_01v8 -out $d1 -corners {a b} -l 0.15 -vds 0.3 -gmid 10 -quantity id -sense max] 0] \
         [lindex [lit::gmid worst -device nfet_01v8 -out $d2 -corners {a b} -l 0.15 -vds 0.3 -gmid 10 -quantity id -sense max] 0]
} -result {b a}

set tiny {-device nfet_01v8 -lengths {0.15} -vds {0.6} -vgs {0.6 0.8 0.01} -workers 2}

test gmid-5.1 {a table point agrees with a separate .op within 1 % and with AC currents of the same device within 2 %} -body {
    # The reference device as the layout generator draws ten 4 um fingers at L = 0.15 um, its
    # junctions typed here by hand: drains on the 5 inner odd stripes of 0.33 um (6.6 um^2, 43.3 um),
    # sources on 4 inner stripes and the 2 end stripes of 0.31 um (7.76 um^2, 51.88 um). The AC runs
    # are at 100 MHz, a tenth of the table's frequency: 1 V on the gate gives the gate current of
    # Cgg, 1 V on the drain the gate current of Cgd and the drain current of Cdd with the junction.
    set out [scratch]
    lit::gmid build {*}$tiny -corners {tt} -out $out
    set table [lit::gmid::read_table [file join $out nfet_01v8_tt.tsv]]
    set row [lsearch -inline -real -index 2 $table 0.7]
    set dir [scratch]
    lit::kit::spiceinit $dir
    set w [expr {2 * acos(-1) * 1e8}]
    write_file [file join $dir op.sp] [join [list "* separate operating point and AC currents" \
        [lit::kit::header tt] ".temp 27" "vg g 0 0.7 ac 1" "vd d 0 0.6 ac 0" \
        "xm d g 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=6.6 as=7.76 pd=43.3 ps=51.88" ".control" "op" \
        "print @m.xm.msky130_fd_pr__nfet_01v8\[id\] @m.xm.msky130_fd_pr__nfet_01v8\[gm\]" \
        "ac lin 1 1e8 1e8" "let cgg = abs(imag(vg#branch)) / $w" "print cgg" \
        "alter vg acmag = 0" "alter vd acmag = 1" "ac lin 1 1e8 1e8" \
        "let cgd = abs(imag(vg#branch)) / $w" "let cdd = abs(imag(vd#branch)) / $w" "print cgd cdd" \
        ".endc" ".end"] \n]\n
    set text [exec env -C $dir ngspice -b op.sp 2>@1]
    set result {}
    # columns: l vds vgs id gm gds cgg cgs cgd cdd vth cbd sid
    foreach {name value tolerance} [list id [lindex $row 3] 0.01 gm [lindex $row 4] 0.01 cgg [lindex $row 6] 0.02 \
            cgd [lindex $row 8] 0.02 cdd [expr {[lindex $row 9] + [lindex $row 11]}] 0.02] {
        if {![regexp "(?:\\\[$name\\\]|\\m$name) = (\\S+)" $text -> sim]} { error "no $name in the separate run" }
        lappend result $name [expr {abs($value - $sim) <= $tolerance * abs($sim)}]
    }
    # the overlaps are in: Cgg well above BSIM4's own, and Cgd some 10 fF for 40 um
    lappend result [expr {[lindex $row 8] > 5e-15}]
} -result {id 1 gm 1 cgg 1 cgd 1 cdd 1 1}

test gmid-5.1b {a row of the deck's fields against a hand calculation} -body {
    # BSIM4's cgg 27 fF, cgs -18 fF, cgd 0.03 fF and capbd 11.6 fF; the AC runs give 46.8 fF on the
    # gate, 9.83 fF from the drain to the gate and 21.5 fF on the drain. The drain overlap is
    # 9.83 - 0.03 = 9.8 fF, the source side's 46.8 - 27 - 9.8 = 10 fF, so Cgs is 28 fF, and Cdd is
    # 21.5 - 11.6 = 9.9 fF.
    set r [lit::gmid::row {0.15 0.6 0.7 1e-4 2e-3 1e-4 27e-15 -18e-15 0.03e-15 -5e-18 0.7 11.6e-15 46.8e-15 9.83e-15 21.5e-15 7e-12}]
    lmap v $r { format %.4g $v }
} -result {0.15 0.6 0.7 0.0001 0.002 0.0001 4.68e-14 2.8e-14 9.83e-15 9.9e-15 0.7 1.16e-14 7e-12}

test gmid-5.2 {a kit that is not on the machine fails and writes no table} -body {
    set out [scratch]
    set saved $::env(PDK)
    set ::env(PDK) nokit
    try {
        catch {lit::gmid build {*}$tiny -corners {tt} -out $out} message
    } finally { set ::env(PDK) $saved }
    list $message [glob -nocomplain -directory $out *.tsv]
} -match glob -result {{no ngspice model library at */nokit/libs.tech/combined} {}}

test gmid-5.3 {a missing model file fails} -body {
    set fake [scratch]
    file mkdir [file join $fake sky130A libs.tech combined continuous]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    try { lit::gmid build {*}$tiny -corners {tt} -out [scratch] } finally { set ::env(PDK_ROOT) $saved }
} -returnCodes error -match glob -result {model file */parameters_fet_tt.spice is missing}

test gmid-5.4 {an ngspice failure at one corner leaves no table at any corner} -body {
    set out [scratch]
    set wrapper [write_file [file join [scratch] ngspice-ss-fails] "#!/bin/sh\ncase \"\$PWD\" in *_ss) exit 3;; esac\nexec ngspice \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    catch {lit::gmid build {*}$tiny -corners {tt ss} -out $out -ngspice $wrapper} message
    list $message [glob -nocomplain -directory $out *.tsv *.tmp]
} -match glob -result {{lit::gmid build failed, no table written: nfet_01v8 at ss: the sweep did not finish*} {}}

test gmid-5.5 {garbled simulator output fails} -body {
    set wrapper [write_file [file join [scratch] ngspice-garbled] "#!/bin/sh\necho 'row 0.15 0.6 0.6 x'\necho 'sweep done'\n"]
    file attributes $wrapper -permissions 0755
    lit::gmid build {*}$tiny -corners {tt} -out [scratch] -ngspice $wrapper
} -returnCodes error -match glob -result {*garbled row: 'row 0.15 0.6 0.6 x'*}

test gmid-5.6 {a device without gm/ID support fails} -body {
    lit::gmid build -device nokit_nfet -corners {tt} -out [scratch]
} -returnCodes error -match glob -result {device 'nokit_nfet' has no gm/ID support*}

test gmid-5.7 {lengths all under the device's minimum fail} -body {
    lit::gmid build -device pfet_01v8_lvt -lengths {0.15 0.18} -corners {tt} -out [scratch]
} -returnCodes error -result {lit::gmid build: no length at or above the minimum of pfet_01v8_lvt}

test gmid-5.8 {a worker count of zero fails} -body {
    lit::gmid build {*}$tiny -workers 0 -corners {tt} -out [scratch]
} -returnCodes error -result {lit::gmid build: -workers must be a positive count}

test gmid-5.9 {a corner that the specification lacks fails} -body {
    lit::gmid build {*}$tiny -corners {nocorner} -out [scratch]
} -returnCodes error -result {the specification has no 'corners nocorner'}

cleanupTests
