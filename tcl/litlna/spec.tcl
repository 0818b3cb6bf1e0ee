# lit::spec: the specification file, read in a safe interpreter whose only commands are its keywords

namespace eval lit::spec {
    variable current {}
    # the file that the loaded specification came from
    variable path {}
    variable kits {sky130}
    variable topologies {folded}
    variable units {
        frequency {GHz 1e9 MHz 1e6 Hz 1}
        voltage {V 1 mV 1e-3}
        current {A 1 mA 1e-3 uA 1e-6}
        capacitance {pF 1e-12 fF 1e-15}
        temperature {C 1}
        length {um 1e-6 mm 1e-3}
    }
    variable limit_units {dB dBm mA % V GHz ps}
    variable processes {tt ss ff sf fs}
    variable rescap {typical high low}
    variable roles {signoff characterisation crossing}
    variable required {kit topology band centre supply current load temperature
        {package lg} {package ls} {pad rf_in} {pad rf_src} {routing rf_in} {routing rf_src}
        {spiral outer} {spiral hole} {spiral srf} {spiral substrate} {spiral via_tc}}
}

proc lit::spec::number {where value} {
    if {![string is double -strict $value]} { error "$where: '$value' is not a number" }
    return $value
}

# a value with its unit, in SI
proc lit::spec::quantity {where value unit kind} {
    variable units
    number $where $value
    set table [dict get $units $kind]
    if {![dict exists $table $unit]} {
        error "$where: unit '$unit' is not one of [join [dict keys $table] {, }]"
    }
    return [expr {double([format %.12g [expr {$value * [dict get $table $unit]}]])}]
}

# value, low and high in the unit that the message shows
proc lit::spec::range {where value low high {unit {}}} {
    if {$value < $low || $value > $high} {
        set u [expr {$unit eq {} ? {} : " $unit"}]
        error "$where: [format %.6g $value]$u is outside $low to $high$u"
    }
    return $value
}

proc lit::spec::arity {keyword args count usage} {
    if {[llength $args] != $count} { error "$keyword: expected '$keyword $usage'" }
}

proc lit::spec::once {key} {
    upvar 1 spec spec
    if {[dict exists $spec {*}$key]} { error "[join $key] is given twice" }
}

# keyword handlers; each receives the spec dict by name
# one name out of a supported list
proc lit::spec::choice {keyword supported specvar args} {
    upvar 1 $specvar spec
    arity $keyword $args 1 NAME
    once $keyword
    set name [lindex $args 0]
    if {$name ni $supported} {
        error "$keyword '$name' is not supported (supported: [join $supported {, }])"
    }
    dict set spec $keyword $name
}

proc lit::spec::kw_kit {specvar args} {
    upvar 1 $specvar spec
    variable kits
    choice kit $kits spec {*}$args
}

proc lit::spec::kw_topology {specvar args} {
    upvar 1 $specvar spec
    variable topologies
    choice topology $topologies spec {*}$args
}

proc lit::spec::kw_band {specvar args} {
    upvar 1 $specvar spec
    arity band $args 3 "LOW HIGH UNIT"
    once band
    lassign $args low high unit
    set low [quantity band $low $unit frequency]
    set high [quantity band $high $unit frequency]
    range "band low edge" [expr {$low / 1e9}] 0.1 20 GHz
    range "band high edge" [expr {$high / 1e9}] 0.1 20 GHz
    if {$low >= $high} { error "band: the low edge must be under the high edge" }
    dict set spec band [list $low $high]
}

proc lit::spec::kw_centre {specvar args} {
    upvar 1 $specvar spec
    arity centre $args 2 "VALUE UNIT"
    once f0
    dict set spec f0 [quantity centre {*}$args frequency]
}

# one value with its unit, held to a range in the unit that messages show
proc lit::spec::single {keyword key kind unit scale low high specvar args} {
    upvar 1 $specvar spec
    arity $keyword $args 2 "VALUE UNIT"
    once $key
    set value [quantity $keyword {*}$args $kind]
    range $keyword [expr {$value * $scale}] $low $high $unit
    dict set spec $key $value
}

proc lit::spec::kw_supply {specvar args} {
    upvar 1 $specvar spec
    single supply vdd voltage V 1 0.9 1.98 spec {*}$args
}

proc lit::spec::kw_current {specvar args} {
    upvar 1 $specvar spec
    single current idd_max current mA 1e3 0.1 100 spec {*}$args
}

proc lit::spec::kw_load {specvar args} {
    upvar 1 $specvar spec
    single load load capacitance fF 1e15 1 10000 spec {*}$args
}

proc lit::spec::kw_temperature {specvar args} {
    upvar 1 $specvar spec
    arity temperature $args 3 "LOW HIGH UNIT"
    once temp_range
    lassign $args low high unit
    set low [range "temperature low" [quantity temperature $low $unit temperature] -55 150 C]
    set high [range "temperature high" [quantity temperature $high $unit temperature] -55 150 C]
    if {$low >= $high} { error "temperature: the low end must be under the high end" }
    dict set spec temp_range [list $low $high]
}

proc lit::spec::kw_package {specvar args} {
    upvar 1 $specvar spec
    arity package $args 3 "lg|ls q VALUE"
    lassign $args part key value
    if {$part ni {lg ls}} { error "package: unknown part '$part' (lg or ls)" }
    if {$key ne "q"} { error "package $part: unknown key '$key' (q)" }
    once [list package $part]
    dict set spec package $part q [range "package $part q" [number "package $part q" $value] 1 500]
}

# pad and routing capacitance at one bonded pin
proc lit::spec::pin_capacitance {keyword limit specvar args} {
    upvar 1 $specvar spec
    arity $keyword $args 3 "PIN VALUE UNIT"
    lassign $args pin value unit
    if {$pin ni {rf_in rf_src}} { error "$keyword: unknown pin '$pin' (rf_in or rf_src)" }
    once [list $keyword $pin]
    set c [quantity "$keyword $pin" $value $unit capacitance]
    range "$keyword $pin" [expr {$c * 1e15}] 0 $limit fF
    dict set spec $keyword $pin $c
}

proc lit::spec::kw_pad {specvar args} {
    upvar 1 $specvar spec
    pin_capacitance pad 5000 spec {*}$args
}

proc lit::spec::kw_routing {specvar args} {
    upvar 1 $specvar spec
    pin_capacitance routing 1000 spec {*}$args
}

# spiral search bounds, and the values the kit does not give, each with its source
proc lit::spec::kw_spiral {specvar args} {
    upvar 1 $specvar spec
    set key [lindex $args 0]
    set settings [lrange $args 1 end]
    once [list spiral $key]
    switch -- $key {
        outer {
            arity "spiral outer" $settings 2 "VALUE UNIT"
            set d [quantity "spiral outer" {*}$settings length]
            range "spiral outer" [expr {$d * 1e6}] 20 2000 um
            dict set spec spiral outer $d
        }
        hole { plain_spiral spec hole RATIO 0.05 0.9 $settings }
        srf { plain_spiral spec srf MULTIPLE 1 10 $settings }
        substrate {
            if {[lindex $settings 1] ne "S/um2"} { error "spiral substrate: unit '[lindex $settings 1]' is not S/um2" }
            sourced_spiral spec substrate 1e-10 1e-4 [lreplace $settings 1 1]
        }
        via_tc { sourced_spiral spec via_tc -0.01 0.01 $settings }
        default { error "spiral: unknown key '$key' (outer, hole, srf, substrate or via_tc)" }
    }
}

# a bare number held to a range
proc lit::spec::plain_spiral {specvar key usage low high settings} {
    upvar 1 $specvar spec
    arity "spiral $key" $settings 1 $usage
    dict set spec spiral $key [range "spiral $key" [number "spiral $key" [lindex $settings 0]] $low $high]
}

# a number that the kit does not give, held to a range and stated with its source
proc lit::spec::sourced_spiral {specvar key low high settings} {
    upvar 1 $specvar spec
    if {[llength $settings] != 3 || [lindex $settings 1] ne "source" || [string trim [lindex $settings 2]] eq ""} {
        error "spiral $key: the value needs its source"
    }
    lassign $settings value - text
    dict set spec spiral $key [expr {double([range "spiral $key" [number "spiral $key" $value] $low $high])}]
    dict set spec spiral ${key}_source $text
}

# the bias cell's characterisation, a table file of lit::bias (path from the specification's folder)
proc lit::spec::kw_reference {specvar args} {
    upvar 1 $specvar spec
    arity "reference" $args 2 "table FILE"
    lassign $args part path
    if {$part ne "table"} { error "reference: expected 'reference table FILE'" }
    once [list reference table]
    dict set spec reference table $path
}

proc lit::spec::kw_placeholder {specvar args} {
    upvar 1 $specvar spec
    set part [lindex $args 0]
    set settings [lrange $args 1 end]
    once [list placeholder $part]
    switch -- $part {
        reference {
            arity "placeholder reference" $settings 9 "tc VALUE high VALUE low VALUE core VALUE UNIT"
            lassign $settings k1 tc k2 high k3 low k4 core unit
            if {[list $k1 $k2 $k3 $k4] ne {tc high low core}} {
                error "placeholder reference: expected 'tc VALUE high VALUE low VALUE core VALUE UNIT'"
            }
            range "placeholder reference tc" [number "placeholder reference tc" $tc] -0.01 0.01
            range "placeholder reference high" [number "placeholder reference high" $high] 1 2
            range "placeholder reference low" [number "placeholder reference low" $low] 0.5 1
            set i [quantity "placeholder reference core" $core $unit current]
            range "placeholder reference core" [expr {$i * 1e6}] 0 2000 uA
            dict set spec placeholder reference [dict create tc $tc high $high low $low core $i]
        }
        default { error "placeholder: unknown part '$part' (reference)" }
    }
}

proc lit::spec::kw_corner {specvar args} {
    upvar 1 $specvar spec
    variable processes
    variable rescap
    variable roles
    if {[llength $args] < 1 || [llength $args] % 2 != 1} {
        error "corner: expected 'corner NAME key value ...'"
    }
    set name [lindex $args 0]
    set settings [lrange $args 1 end]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "corner '$name': the name must be a lower-case word" }
    once [list corners $name]
    set keys {process vdd temp res cap role}
    dict for {key value} $settings {
        if {$key ni $keys} { error "corner $name: unknown key '$key'" }
    }
    foreach key $keys {
        if {![dict exists $settings $key]} { error "corner $name: key '$key' is missing" }
    }
    if {[dict get $settings process] ni $processes} {
        error "corner $name: unknown process '[dict get $settings process]'"
    }
    foreach key {res cap} {
        if {[dict get $settings $key] ni $rescap} { error "corner $name: $key must be one of [join $rescap {, }]" }
    }
    if {[dict get $settings role] ni $roles} { error "corner $name: role must be one of [join $roles {, }]" }
    range "corner $name vdd" [number "corner $name vdd" [dict get $settings vdd]] 0.9 1.98 V
    number "corner $name temp" [dict get $settings temp]
    dict set spec corners $name $settings
}

proc lit::spec::kw_limit {specvar args} {
    upvar 1 $specvar spec
    variable limit_units
    if {[llength $args] < 1 || [llength $args] % 2 != 1} {
        error "limit: expected 'limit NAME key value ...'"
    }
    set name [lindex $args 0]
    set settings [lrange $args 1 end]
    once [list limits $name]
    set keys {figure min max unit cell samples stretch temps}
    dict for {key value} $settings {
        if {$key ni $keys} { error "limit $name: unknown key '$key'" }
    }
    foreach key {figure unit cell} {
        if {![dict exists $settings $key]} { error "limit $name: key '$key' is missing" }
    }
    if {![dict exists $settings min] && ![dict exists $settings max]} {
        error "limit $name: needs min or max"
    }
    if {![regexp {^[a-z0-9_]+\.[a-z0-9_]+$} [dict get $settings figure]]} {
        error "limit $name: figure '[dict get $settings figure]' is not BENCH.NAME"
    }
    foreach key {min max} {
        if {[dict exists $settings $key]} { number "limit $name $key" [dict get $settings $key] }
    }
    if {[dict get $settings unit] ni $limit_units} {
        error "limit $name: unit '[dict get $settings unit]' is not one of [join $limit_units {, }]"
    }
    if {[dict exists $settings samples]} {
        set n [dict get $settings samples]
        if {![string is integer -strict $n] || $n < 1} { error "limit $name: samples '$n' is not a positive count" }
    }
    set stretch [expr {[dict exists $settings stretch] ? [dict get $settings stretch] : 0}]
    if {$stretch ni {0 1}} { error "limit $name: stretch must be 0 or 1" }
    dict set settings stretch $stretch
    if {[dict exists $settings temps]} {
        foreach t [dict get $settings temps] { number "limit $name temps" $t }
    }
    dict set spec limits $name $settings
}

proc lit::spec::parse {text {source specification}} {
    variable required
    set spec [dict create]
    set interp [interp create -safe]
    try {
        foreach command [$interp eval {info commands}] {
            if {$command ni {if expr set list}} { catch {$interp hide $command} }
        }
        foreach keyword {kit topology band centre supply current load temperature package pad routing placeholder reference spiral corner limit} {
            $interp alias $keyword lit::spec::collect $keyword
        }
        variable collecting {}

        # one whole command at a time, so that an error names the line where it starts
        set command {}
        set first 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$command eq {}} { set first $number }
            append command $line \n
            if {![info complete $command] || [regexp {(^|[^\\])(\\\\)*\\$} $line]} continue
            if {[catch {$interp eval $command} message]} {
                error "$source line $first: $message"
            }
            set command {}
        }
        if {[string trim $command] ne {}} {
            error "$source line $first: the command does not end (a brace or quote is not closed)"
        }
        set spec $collecting
    } finally {
        interp delete $interp
    }
    foreach key $required {
        if {[llength $key] == 2} {
            set path $key
        } else {
            set path [dict get {kit kit topology topology band band centre f0 supply vdd current idd_max
                load load temperature temp_range} $key]
        }
        if {![dict exists $spec {*}$path]} { error "$source: '[join $key]' is missing" }
    }
    set sources [expr {[dict exists $spec placeholder reference] + [dict exists $spec reference table]}]
    if {$sources != 1} {
        error "$source: give the bias reference once, as 'reference table FILE' or as 'placeholder reference ...'"
    }
    lassign [dict get $spec band] low high
    set f0 [dict get $spec f0]
    if {$f0 <= $low || $f0 >= $high} { error "$source: centre [expr {$f0 / 1e9}] GHz is outside the band" }
    if {![dict exists $spec corners tt]} { error "$source: corner 'tt' is missing" }
    if {![dict exists $spec limits]} { error "$source: no limit is given" }
    lassign [dict get $spec temp_range] tlow thigh
    dict for {name settings} [dict get $spec corners] {
        set t [dict get $settings temp]
        if {$t < $tlow || $t > $thigh} {
            error "$source: corner $name at $t C is outside the temperature range [format %g $tlow] to [format %g $thigh] C"
        }
    }
    return $spec
}

proc lit::spec::collect {keyword args} {
    variable collecting
    set spec $collecting
    kw_$keyword spec {*}$args
    set collecting $spec
    return
}

proc lit::spec::load {path} {
    variable current

    # a failed load leaves no specification, so that later commands refuse to run
    set current {}
    set lit::spec::path {}
    if {![file readable $path]} { error "specification $path cannot be read" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set current [parse $text $path]
    # a table that the specification names is found from the specification's own folder
    if {[dict exists $current reference table]} {
        dict set current reference table [file normalize [file join [file dirname $path] [dict get $current reference table]]]
    }
    set lit::spec::path [file normalize $path]
    return $current
}

# the file of the loaded specification
proc lit::spec::origin {} {
    variable current
    if {$current eq {}} { error "no specification is loaded (lit::spec load FILE)" }
    return $lit::spec::path
}

proc lit::spec::get {args} {
    variable current
    if {$current eq {}} { error "no specification is loaded (lit::spec load FILE)" }
    if {![dict exists $current {*}$args]} { error "the specification has no '[join $args]'" }
    return [dict get $current {*}$args]
}

# lit::spec load FILE | lit::spec get KEY ...
proc lit::spec {subcommand args} {
    switch -- $subcommand {
        load { return [lit::spec::load {*}$args] }
        get { return [lit::spec::get {*}$args] }
        file { return [lit::spec::origin {*}$args] }
        default { error "lit::spec: unknown subcommand '$subcommand' (load, get or file)" }
    }
}
