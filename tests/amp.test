package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

test amp-1.1 {the committed sizes load} -body {
    set data [lit::amp::load [file join $::root tests cases lna_sizes.tcl]]
    list [dict size [dict get $data sizes]] [dict get $data sizes M1 nf]
} -result {13 38}

test amp-1.2 {a missing sizes file fails} -body {
    lit::amp::load [file join [scratch] none.tcl]
} -returnCodes error -match glob -result {sizes file * cannot be read}

test amp-1.3 {a garbled sizes file fails with the parser's message} -body {
    set path [write_file [file join [scratch] s.tcl] "set sizes \{M1 \{device"]
    catch {lit::amp::load $path} m
    expr {$m eq "sizes file $path: missing close-brace"}
} -result 1

test amp-1.4 {a sizes file without the operating point fails} -body {
    lit::amp::load [write_file [file join [scratch] s.tcl] "set sizes {}\n"]
} -returnCodes error -match glob -result {*'operating' is not set}

test amp-1.5 {a missing device is named} -body {
    lit::amp::load [sizes_with {dict unset sizes RG}]
} -returnCodes error -match glob -result {*device 'RG' is missing}

test amp-1.6 {an unknown device is named} -body {
    lit::amp::load [sizes_with {dict set sizes Rx [dict get $sizes RG]; dict unset sizes RG}]
} -returnCodes error -match glob -result {*unknown device 'Rx'}

test amp-2.1 {M1 at the minimum length loads} -body {
    dict get [lit::amp::load [sizes_with {dict set sizes M1 l 0.150}]] sizes M1 l
} -result 0.150

test amp-2.2 {M1 just under the minimum length fails} -body {
    lit::amp::load [sizes_with {dict set sizes M1 l 0.149}]
} -returnCodes error -result {device M1: l = 0.149 is under the minimum 0.15 of nfet_01v8}

test amp-2.3 {an lvt PMOS just under its 0.35 um minimum fails} -body {
    lit::amp::load [sizes_with {dict set sizes M2 l 0.349}]
} -returnCodes error -result {device M2: l = 0.349 is under the minimum 0.35 of pfet_01v8_lvt}

test amp-2.4 {a garbled finger count fails} -body {
    lit::amp::load [sizes_with {dict set sizes M1 nf 3x}]
} -returnCodes error -result {device M1 nf: '3x' is not a positive whole number}

test amp-2.4b {an odd finger count fails} -body {
    lit::amp::load [sizes_with {dict set sizes M2r nf 7}]
} -returnCodes error -result {device M2r: nf = 7 is odd; the layout needs sources at both ends}

test amp-2.5 {a MIM side of 30 um loads and one just past it fails} -body {
    set ok [dict get [lit::amp::load [sizes_with {dict set sizes Cg2 w 30.0}]] sizes Cg2 w]
    list $ok [catch {lit::amp::load [sizes_with {dict set sizes Cg2 w 30.01}]} message] $message
} -result {30.0 1 {device Cg2: w = 30.01 is outside 2 to 30}}

test amp-2.6 {a MIM side just under 2 um fails} -body {
    lit::amp::load [sizes_with {dict set sizes C2 w 1.99}]
} -returnCodes error -result {device C2: w = 1.99 is outside 2 to 30}

test amp-2.7 {a resistor width that does not match its device fails} -body {
    lit::amp::load [sizes_with {dict set sizes RG w 0.69}]
} -returnCodes error -result {device RG: w = 0.69 does not match res_xhigh_po_0p35}

test amp-2.8 {a MOSFET that the kit does not have fails} -body {
    lit::amp::load [sizes_with {dict set sizes M1 device nokit_nfet}]
} -returnCodes error -result {device M1: 'nokit_nfet' is not a MOSFET of the kit}

test amp-3.1 {a missing operating key is named} -body {
    lit::amp::load [sizes_with {dict unset operating ls}]
} -returnCodes error -match glob -result {*operating key 'ls' is missing}

test amp-3.2 {a garbled operating value fails} -body {
    lit::amp::load [sizes_with {dict set operating i_m1 1.8mA}]
} -returnCodes error -result {operating i_m1: '1.8mA' is not a number}

test amp-3.3 {a zero operating value fails} -body {
    lit::amp::load [sizes_with {dict set operating i_ref 0}]
} -returnCodes error -result {operating i_ref: 0 must be positive}

test amp-3.4 {a sizes file without its spirals fails} -body {
    lit::amp::load [sizes_with {unset spirals}]
} -returnCodes error -match glob -result {sizes file *: 'spirals' is not set}

test amp-3.5 {a spiral without a key, with a garbled value or on unknown layers fails} -body {
    list [catch {lit::amp::load [sizes_with {dict unset spirals l2 cox}]} m1] $m1 \
        [catch {lit::amp::load [sizes_with {dict set spirals l1 r tt 11x}]} m2] $m2 \
        [catch {lit::amp::load [sizes_with {dict set spirals l1 layers {met9}}]} m3] $m3 \
        [catch {lit::amp::load [sizes_with {dict set spirals l1 w 0}]} m4] $m4
} -result {1 {spiral l2: key 'cox' is missing} 1 {spiral l1 r at tt: '11x' is not a number} 1 {spiral l1: layers 'met9' are not met5, or met4 met5} 1 {spiral l1 w: 0 must be positive}}

test amp-4.1 {the schematic has total widths, repeated MIM units and no m=} -body {
    set path [sizes_with {dict set sizes Cb ny 2}]
    set text [lit::amp::spice [lit::amp::load $path] sizes]
    list [regexp -line {^XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=152 L=0.15 nf=38 ad=25.08 as=26.24 pd=164.54 ps=173.12$} $text] \
        [regexp -all -line {^XCb_[12] g1 rf_in } $text] [regexp -nocase {\sm=} $text] \
        [regexp -line {^\.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss$} $text]
} -result {1 2 0 1}

# the text of a generated section of a committed design note
proc section {path name} {
    lassign [lit::amp::markers $name] begin end
    set doc [read_file [file join $::root $path]]
    set first [string first $begin $doc]
    set last [string first $end $doc]
    if {$first < 0 || $last < $first} { return "no $name section in $path" }
    return [string trim [string range $doc [expr {$first + [string length $begin]}] [expr {$last - 1}]]]
}

test amp-5.1 {the committed device table of the lna_amp note equals one written from the current sizer} -body {
    set fresh [lit::amp::device_table [lit::amp::load [dict get [default_sizing] path]]]
    expr {[section doc/lna_amp.md {device table}] eq $fresh}
} -result 1

test amp-5.2 {a document without the section markers is refused} -body {
    lit::amp::splice "# lna_amp\n\nno table here\n" {*}[lit::amp::markers {device table}] "| a |"
} -returnCodes error -match glob -result {the document has no '<!-- device table:*' ... '<!-- end of the device table -->' section}

test amp-5.2b {the committed layer study of the spiral notes equals one made from the current sizer} -body {
    lit::spec load [file join $::root specs ism24.tcl]
    set fresh [lit::spiral::study [lit::amp::tanks [lit::amp::load [dict get [default_sizing] path]]]]
    expr {[section doc/spirals.md {layer study}] eq $fresh}
} -result 1

test amp-5.3 {a MIM capacitance agrees with a hand figure of the kit's area model} -body {
    # 2 fF/um^2 over (17.45 + 0.15)^2 um^2 = 619.5 fF
    set c [lit::size::mim_c [lit::size::mim_model typical] 17.45 17.45]
    expr {abs($c / 619.52e-15 - 1) < 1e-3}
} -result 1

cleanupTests
