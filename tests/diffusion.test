# lit::diffusion: junction areas and perimeters as the kit's generator draws, and the file of
# stripe widths that flow/diffusion.tcl writes from Magic's extraction
package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc round4 {d} { dict map {k v} $d { format %.4f $v } }

# a stripe file of one device and length, with its widths replaced
proc stripe_file {text} {
    return [write_file [file join [scratch] stripes.tcl] $text]
}

test diffusion-1.1 {M1 of thirty 4 um fingers at L = 0.15 um, sources at both ends, against a hand calculation} -body {
    # sources: 14 inner stripes of 0.33 um and 2 end stripes of 0.31 um, each 4 um across:
    # 4 (14 x 0.33 + 2 x 0.31) = 20.96 um^2 and 14 x 2 (4 + 0.33) + 2 x 2 (4 + 0.31) = 138.48 um;
    # drains: 15 inner stripes, 60 x 0.33 = 19.8 um^2 and 15 x 8.66 = 129.9 um. Magic's extraction
    # of the drawn lna_amp sums to the same over M1's fingers.
    round4 [lit::diffusion::terminals nfet_01v8 0.15 4 {30} s]
} -result {as 20.9600 ps 138.4800 ad 19.8000 pd 129.9000}

test diffusion-1.2 {the drain on the even stripes takes the ends, as M1c's} -body {
    round4 [lit::diffusion::terminals nfet_01v8 0.15 4 {30} d]
} -result {ad 20.9600 pd 138.4800 as 19.8000 ps 129.9000}

test diffusion-1.3 {a device in two parts has two pairs of ends, as M2} -body {
    # two parts of 30 fingers of 4 um at 0.29 um stripes: sources 2 x 16 stripes, 2 x 4 x 16 x 0.29
    # = 37.12 um^2, drains 2 x 15, 34.8 um^2
    round4 [lit::diffusion::terminals pfet_01v8_lvt 0.35 4 {30 30} s]
} -result {as 37.1200 ps 274.5600 ad 34.8000 pd 257.4000}

test diffusion-1.4 {a one-finger device takes the one-finger stripe at both terminals} -body {
    # 0.29 um at L = 0.15 um, where a device of more fingers has 0.31 um ends
    list [round4 [lit::diffusion::terminals nfet_01v8 0.15 4 {1} s]] [round4 [lit::diffusion::terminals nfet_01v8 0.15 8 {1 1} s]]
} -result {{as 1.1600 ps 8.5800 ad 1.1600 pd 8.5800} {as 4.6400 ps 33.1600 ad 4.6400 pd 33.1600}}

test diffusion-1.5 {a part of an odd count has one end at each terminal} -body {
    # three fingers: stripes end, inner, inner, end, the even ones 0 and 2
    round4 [lit::diffusion::terminals nfet_01v8 0.15 4 {3} s]
} -result {as 2.5600 ps 17.2800 ad 2.5600 pd 17.2800}

test diffusion-1.6 {the netlist line carries the four parameters} -body {
    lit::diffusion::params nfet_01v8 0.15 4 {30} s
} -result {ad=19.8 as=20.96 pd=129.9 ps=138.48}

test diffusion-2.1 {a length that the file does not hold fails, naming the target that measures it} -body {
    lit::diffusion::terminals nfet_01v8 0.2 4 {2} s
} -returnCodes error -match glob -result {no diffusion stripes of nfet_01v8 at L = 0.2 in *models/diffusion.tcl; `make diffusion` measures the lengths it lists}

test diffusion-2.2 {a device that the file does not hold fails} -body {
    lit::diffusion::terminals nokit_nfet 0.15 4 {2} s
} -returnCodes error -match glob -result {no diffusion stripes of nokit_nfet in *models/diffusion.tcl}

test diffusion-2.3 {a terminal other than d or s, a part of no fingers and a garbled width fail} -body {
    list [catch {lit::diffusion::terminals nfet_01v8 0.15 4 {2} g} m1] $m1 \
        [catch {lit::diffusion::terminals nfet_01v8 0.15 4 {2 0} s} m2] $m2 \
        [catch {lit::diffusion::terminals nfet_01v8 0.15 4x {2} s} m3] $m3 \
        [catch {lit::diffusion::terminals nfet_01v8 0.15 4 {} s} m4] $m4
} -result {1 {the terminal on the even stripes is 'g', not d or s} 1 {a part of '0' fingers} 1 {finger width '4x' is not a positive number} 1 {a device of no parts}}

test diffusion-2.4 {a missing file fails, naming the target that writes it} -body {
    lit::diffusion::terminals nfet_01v8 0.15 4 {2} s [file join [scratch] none.tcl]
} -returnCodes error -match glob -result {the diffusion file */none.tcl cannot be read; `make diffusion` writes it}

test diffusion-2.5 {a garbled file fails, naming the file and what is wrong} -body {
    set out {}
    set texts [list \
        "set pdk sky130A\nset stripes \{nfet_01v8 \{0.15 \{end 0.31 inner 0.33\}\}\}\n" \
        "set pdk sky130A\nset stripes \{nfet_01v8 \{0.15 \{end 0.31 inner 0.33x single 0.29\}\}\}\n" \
        "set pdk sky130A\nset stripes \{nfet_01v8 \{0.15x \{end 0.31 inner 0.33 single 0.29\}\}\}\n" \
        "set pdk sky130A\n" \
        "set pdk nokit\nset stripes \{nfet_01v8 \{0.15 \{end 0.31 inner 0.33 single 0.29\}\}\}\n" \
        "set pdk sky130A\nset stripes \{nfet_01v8 \{0.15 \{end 0.31 inner 0.33 single 0.29\}\}\n"]
    foreach text $texts {
        catch {lit::diffusion::terminals nfet_01v8 0.15 4 {2} s [stripe_file $text]} message
        lappend out [regsub {^the diffusion file [^ :]+} $message {FILE}]
    }
    set out
} -result {{FILE: nfet_01v8 at L = 0.15 does not give end, inner and single} {FILE: nfet_01v8 at L = 0.15 has the inner width '0.33x'} {FILE: nfet_01v8 has the length '0.15x'} {FILE: 'stripes' is not set} {FILE is for the kit nokit, not sky130A} {FILE: missing close-brace}}

# ext2spice lines of Magic's extraction of the kit's generator, two fingers of 4 um at L = 0.15 um
# and one (as flow/diffusion.tcl reads them)
set two {* NGSPICE file created from d_0_2.ext - technology: sky130A
.subckt sky130_fd_pr__nfet_01v8_24PXZV a_n227_n574#
X0 a_63_n400# a_15_422# a_n33_n400# a_n227_n574# sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X1 a_n33_n400# a_n81_n488# a_n125_n400# a_n227_n574# sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
.ends
}
set one {X0 a_15_n400# a_n29_n488# a_n73_n400# a_n227_n574# sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
}

test diffusion-3.1 {the stripes of a two-finger and a one-finger extraction} -body {
    # the shared net a_n33_n400# holds half of the inner stripe in each finger: 2 x 0.66 / 4 = 0.33;
    # the ends 1.24 / 4 = 0.31; one finger 1.16 / 4 = 0.29
    list [lit::diffusion::widths $two 4 two] [lit::diffusion::single $one 4 one]
} -result {{end 0.31 inner 0.33} 0.29}

test diffusion-3.2 {an extraction with the wrong count of fingers fails} -body {
    list [catch {lit::diffusion::widths $one 4 one} m1] $m1 [catch {lit::diffusion::single $two 4 two} m2] $m2 \
        [catch {lit::diffusion::widths "* nothing\n" 4 none} m3] $m3
} -result {1 {one: the extraction gives 1 fingers, not 2} 1 {two: the extraction gives 2 fingers, not 1} 1 {none: the extraction gives 0 fingers, not 2}}

test diffusion-3.3 {a finger without its area, fingers that share no net, or that differ, fail} -body {
    set noarea [string map {as=0.66 {}} $two]
    set apart [string map {a_n33_n400#\ a_n81 a_n34_n400#\ a_n81} $two]
    set unequal [string map {"ad=0.66 pd=4.33 as=1.24" "ad=0.66 pd=4.33 as=1.26"} $two]
    set odd [string map {"as=1.16" "as=1.20"} $one]
    lmap text [list $noarea $apart $unequal] {
        catch {lit::diffusion::widths $text 4 two} m
        set m
    }
} -match glob -result {{two: the extraction gives no as in 'X0 *'} {two: the two fingers share 0 diffusion nets, not 1} {two: the two fingers' stripes differ: 0.31 0.315}}

test diffusion-3.4 {a one-finger extraction whose two stripes differ fails} -body {
    lit::diffusion::single [string map {"as=1.16" "as=1.20"} $one] 4 one
} -returnCodes error -result {one: the one finger's stripes differ: ad 1.16, as 1.20}

test diffusion-4.1 {flow/diffusion.tcl on this machine's Magic writes the committed stripe file} -body {
    set dir [scratch]
    exec tclsh [file join $::root flow diffusion.tcl] -build $dir -out [file join $dir diffusion.tcl]
    expr {[read_file [file join $dir diffusion.tcl]] eq [read_file [file join $::root models diffusion.tcl]]}
} -result 1

test diffusion-4.2 {the committed schematics carry the junctions as drawn} -body {
    # M1 of the committed sizing, as the netlist writes it from the stripe file
    set data [lit::amp::load [file join $::root tests cases lna_sizes.tcl]]
    set spec [dict get $data sizes M1]
    set t [lit::amp::terminals M1 [dict get $spec device] [dict get $spec l] [dict get $spec w] [dict get $spec nf]]
    set line [lsearch -inline -regexp [split [lit::amp::spice $data] \n] {^XM1 }]
    list [regexp [format {ad=%s as=%s pd=%s ps=%s$} [lit::amp::fmt [dict get $t ad]] [lit::amp::fmt [dict get $t as]] \
        [lit::amp::fmt [dict get $t pd]] [lit::amp::fmt [dict get $t ps]]] $line] \
        [llength [lsearch -all -regexp [split [read_file [file join $::root schematic lna_bias.spice]] \n] {^XM\S+ .* ad=\S+ as=\S+ pd=\S+ ps=\S+$}]]
} -result {1 17}

# a schematic of one two-finger device and its extraction, written as signoff extract writes one:
# a finger each, drain and source of the second swapped, nets split by the resistance extraction
set sch_cell {.subckt c d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.64 as=2.48 pd=17.32 ps=17.24
.ends c
}
set ext_cell {.subckt c d g s vss
X0 d__a1 g__b1 s__c1 vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.66 as=1.24 ps=8.62 w=4 l=0.15
X1 s__c2 g__b2 d__a2 vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.32 ps=8.66 w=4 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=0.15
.ends c
}

test diffusion-5.1 {a schematic's junctions equal the sums over its extracted fingers, in either order of drain and source, a dummy left out} -body {
    lit::diffusion::compare $sch_cell $ext_cell c
} -result {}

test diffusion-5.2 {a missing finger, an area just past the tolerance and a device that the schematic lacks are each named} -body {
    set one [string map {"X1 s__c2 g__b2 d__a2 vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.32 ps=8.66 w=4 l=0.15\n" ""} $ext_cell]
    set past [string map {as=1.32 as=1.3211} $ext_cell]
    set inside [string map {as=1.32 as=1.3209} $ext_cell]
    set extra [string map {"X2 vss vss vss" "X2 vss g vss"} $ext_cell]
    list [lit::diffusion::compare $sch_cell $one c] [lit::diffusion::compare $sch_cell $past c] \
        [lit::diffusion::compare $sch_cell $inside c] [lit::diffusion::compare $sch_cell $extra c]
} -result {{{nfet_01v8 gated by g on d and s at L = 0.15: area of d 2.64 in the schematic, 1.32 in the extraction} {nfet_01v8 gated by g on d and s at L = 0.15: perimeter of d 17.32 in the schematic, 8.66 in the extraction} {nfet_01v8 gated by g on d and s at L = 0.15: area of s 2.48 in the schematic, 1.24 in the extraction} {nfet_01v8 gated by g on d and s at L = 0.15: perimeter of s 17.24 in the schematic, 8.62 in the extraction}} {{nfet_01v8 gated by g on d and s at L = 0.15: area of d 2.64 in the schematic, 2.6411 in the extraction}} {} {{nfet_01v8 gated by g on vss and vss at L = 0.15: not in the schematic}}}

test diffusion-5.3 {a transistor without its junctions, a garbled value, a cell without transistors or a missing cell fail} -body {
    set out {}
    foreach {text cell} [list [string map {" ad=2.64" ""} $sch_cell] c [string map {ad=2.64 ad=2.64x} $sch_cell] c \
            ".subckt c a b\nR1 a b 1k\n.ends c\n" c $sch_cell other] {
        catch {lit::diffusion::compare $text $ext_cell $cell} m
        lappend out $m
    }
    set out
} -result {{c: the transistor 'XM1' has no ad} {c: the transistor 'XM1' has ad '2.64x'} {c: no transistor found} {the netlist holds no subcircuit other}}

cleanupTests
