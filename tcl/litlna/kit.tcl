# lit::kit: the PDK's ngspice models for a corner

namespace eval lit::kit {
    variable rescap_files {typical nom high high low low}
}

proc lit::kit::library {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set lib [file join $::env(PDK_ROOT) $pdk libs.tech combined]
    if {![file isdirectory $lib]} { error "no ngspice model library at $lib" }
    return $lib
}

# the kit's own corner section, with the resistor and capacitor files of the corner
proc lit::kit::header {process {res typical} {cap typical}} {
    variable rescap_files
    set lib [library]
    set files {}
    foreach file [list parameters_fet_$process parameters_res_[dict get $rescap_files $res] \
            parameters_cap_[dict get $rescap_files $cap] models_global models_fet models_bjt \
            models_diodes models_resistors models_capacitors] {
        lappend files [file join $lib continuous $file.spice]
    }
    lappend files [file join $lib rescap res_${res}__cap_${cap}.spice]
    set lines {
        "* model header written by litlna"
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    }
    foreach path $files {
        if {![file readable $path]} { error "model file $path is missing" }
        lappend lines ".include $path"
    }
    return "[join $lines \n]\n"
}

proc lit::kit::spiceinit {dir} {
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
}
