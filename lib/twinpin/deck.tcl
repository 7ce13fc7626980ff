namespace eval ::twinpin::deck {}

proc ::twinpin::deck::template {name} {
    return [::twinpin::read_file [file join $::twinpin::home decks $name.sp]]
}

proc ::twinpin::deck::fill {name map} {
    set text [string map $map [template $name]]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text placeholder]} {
        ::twinpin::fail decks/$name.sp "placeholder $placeholder is not filled"
    }
    return $text
}

proc ::twinpin::deck::number {value} {
    if {![::twinpin::finite $value]} {
        ::twinpin::fail deck "not a finite number: $value"
    }
    return [format %.15g $value]
}

proc ::twinpin::deck::compose {name values} {
    if {[llength $values] == 0} {
        ::twinpin::fail deck "vector $name is empty"
    }
    # compose reads "1 -2" as a difference, so negative values go in parentheses
    set numbers {}
    foreach value $values {
        set text [number $value]
        if {[string index $text 0] eq "-"} {
            set text ($text)
        }
        lappend numbers $text
    }
    return "compose $name values [join $numbers { }]"
}

# model library and section of a corner
proc ::twinpin::deck::models {corner} {
    global env
    set section [dict get {tt tt ss ss ff ff} $corner]
    return [list [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $section]
}

proc ::twinpin::deck::supplies {cell header} {
    set lines {}
    set map [dict get $header voltage_map]
    dict for {name info} [dict get $cell pg_pins] {
        set supply [dict get $info voltage_name]
        if {![dict exists $map $supply]} {
            ::twinpin::fail [dict get $cell name] "pg_pin $name names voltage $supply, which voltage_map lacks"
        }
        lappend lines "vsupply_$name $name 0 dc [number [dict get $map $supply]]"
    }
    return [join $lines "\n"]
}

# ramp of a table slew, rail to rail
proc ::twinpin::deck::ramp {header slew} {
    set lower [dict get $header slew_lower_threshold_pct_rise]
    set upper [dict get $header slew_upper_threshold_pct_rise]
    set derate [dict get $header slew_derate_from_library]
    if {$upper <= $lower} {
        ::twinpin::fail header "slew thresholds $lower and $upper are not in order"
    }
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

# measured time between slew thresholds as a table transition
proc ::twinpin::deck::transition {header seconds} {
    return [expr {$seconds / [dict get $header slew_derate_from_library]}]
}

proc ::twinpin::deck::supply_voltage {header} {
    return [dict get $header operating_conditions voltage]
}

# everything a job needs to know of one cell, on the kit's netlist or on the one Magic extracted
proc ::twinpin::deck::context {kit corner cell {source plain}} {
    set paths [::twinpin::kit::paths $kit $corner]
    set liberty [dict get $paths liberty]
    set header [::twinpin::kit::header $liberty]
    set info [::twinpin::kit::cell $liberty $cell]
    set name [dict get $info name]
    switch -- $source {
        plain {
            set netlist [::twinpin::netlist::build $kit $name [file join $::twinpin::home build netlist]]
        }
        extracted {
            set netlist [::twinpin::netlist::take [file join $::twinpin::home build extracted $name.spice] $name \
                [file join $::twinpin::home build netlist extracted $kit $name.spice]]
        }
        default {
            ::twinpin::fail $name "unknown netlist '$source', expected plain or extracted"
        }
    }
    set ports [::twinpin::netlist::ports [::twinpin::read_file $netlist]]

    set inputs {}
    set outputs {}
    dict for {pin pinfo} [dict get $info pins] {
        switch -- [dict get $pinfo direction] {
            input {lappend inputs $pin}
            output {lappend outputs $pin}
            default {::twinpin::fail $name "pin $pin has direction [dict get $pinfo direction], which is not built yet"}
        }
    }
    foreach pin [concat $inputs $outputs [dict keys [dict get $info pg_pins]]] {
        if {$pin ni $ports} {
            ::twinpin::fail $netlist "subcircuit $name has no port $pin"
        }
    }
    lassign [models $corner] models section
    return [dict create kit $kit corner $corner cell $name liberty $liberty \
        header $header info $info netlist $netlist ports $ports \
        inputs $inputs outputs $outputs models $models section $section \
        vdd [supply_voltage $header] \
        temperature [dict get $header operating_conditions temperature] \
        time_unit [dict get $header time_unit] \
        capacitance_unit [dict get $header capacitance_unit]]
}

proc ::twinpin::deck::common_map {context} {
    set info [dict get $context info]
    return [list \
        @CELL@ [dict get $context cell] \
        @CORNER@ [dict get $context corner] \
        @MODELS@ [dict get $context models] \
        @SECTION@ [dict get $context section] \
        @NETLIST@ [dict get $context netlist] \
        @TEMP@ [number [dict get $context temperature]] \
        @SUPPLIES@ [supplies $info [dict get $context header]] \
        @PORTS@ [dict get $context ports] \
        @SUBCKT@ [dict get $context cell]]
}

# the single output with a function, which is all that combinational cells built so far have
proc ::twinpin::deck::function_output {context} {
    set info [dict get $context info]
    set found {}
    foreach pin [dict get $context outputs] {
        if {[dict exists $info pins $pin function]} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        ::twinpin::fail [dict get $context cell] "expected one output with a function, found [llength $found]"
    }
    set pin [lindex $found 0]
    return [list $pin [dict get $info pins $pin function]]
}

proc ::twinpin::deck::side_sources {pins} {
    set lines {}
    foreach pin $pins {
        lappend lines "vside_$pin $pin 0 dc 0"
    }
    return [join $lines "\n"]
}

proc ::twinpin::deck::side_alters {pins} {
    set lines {}
    foreach pin $pins {
        lappend lines "  alter vside_$pin dc = run_side_$pin\[k\]"
    }
    return [join $lines "\n"]
}

# one compose line a key of the run list, such as run_ramp from each run's ramp
proc ::twinpin::deck::run_vectors {runs pairs} {
    set lines {}
    foreach {name key} $pairs {
        lappend lines [compose $name [lmap run $runs {dict get $run $key}]]
    }
    return $lines
}
