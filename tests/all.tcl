#!/usr/bin/env tclsh
# Unit tests: tclsh tests/all.tcl
package require tcltest
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# keep the totals that the last cleanup prints and then clears
rename tcltest::cleanupTests tcltest::cleanupTests_original
proc tcltest::cleanupTests {args} {
    set ::passed $tcltest::numTests(Passed)
    set ::failed $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::cleanupTests_original {*}$args]
}
set passed 0
set failed 0
set broken [tcltest::runAllTests]

# a test file that cannot be sourced counts as a failure
if {$broken && $failed == 0} { set failed 1 }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
