#!/usr/bin/env tclsh
# lna_amp small-signal response at the typical corner, beside the sizer's prediction
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require litlna
cd $root

lit::spec load specs/ism24.tcl
set corners [expr {$argc > 0 ? $argv : {tt}}]
set figures {f0_ghz gain_db s11_lo_db s11_hi_db nf_mid_db nf_max_db}
set results [lit::op::run -deck benches/lna_amp_ac.sp -out build/ac -corners $corners -figures $figures]
source build/size/lna.tcl
set predicted [dict map {corner p} [dict filter $predictions key {*}$corners] {expr {[dict get $p f0] / 1e9}}]
lassign [lit::op::f0_check $results $predicted [lit::spec get limits f0_prediction max]] worst err verdict
puts "| corner | figure | simulated | predicted |"
puts "|---|---|---|---|"
foreach corner $corners {
    set p [dict get $predictions $corner]
    set sim [dict get $results $corner]
    foreach {name key scale} {f0_ghz f0 1e-9 gain_db gain_db 1 s11_lo_db s11_lo_db 1 s11_hi_db s11_hi_db 1 nf_mid_db nf_db 1 nf_max_db nf_max_db 1} {
        puts [format "| %s | %s | %.3f | %.3f |" $corner $name [dict get $sim $name] [expr {[dict get $p $key] * $scale}]]
    }
}
puts ""
puts [format "f0 against the prediction: worst %.2f %% at %s, %s" $err $worst $verdict]
exit [expr {$verdict ne "pass"}]
