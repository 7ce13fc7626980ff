namespace eval ::twinpin::extracted {
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc ::twinpin::extracted::path {kit corner cell pin} {
    return [file join $::twinpin::home build check $kit $corner $cell extracted_$pin.tcl]
}

# the first input pin in the kit's order, where none is named
proc ::twinpin::extracted::default_pin {context} {
    set inputs [dict get $context inputs]
    if {[llength $inputs] == 0} {
        ::twinpin::fail [dict get $context cell] "no input pin"
    }
    return [lindex $inputs 0]
}

# a SPICE value with an optional scale letter (1.3e-16, 0.13f)
proc ::twinpin::extracted::value {text where} {
    variable scales
    if {[string is double -strict $text] && [::twinpin::finite $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnum])$} $text - number scale]
            && [string is double -strict $number] && [::twinpin::finite $number]} {
        return [expr {$number * [dict get $scales [string tolower $scale]]}]
    }
    ::twinpin::fail $where "capacitance '$text' is not a number"
}

# capacitors of the netlist that touch NET, summed by the net at the other end
proc ::twinpin::extracted::wiring {path net} {
    set found [dict create]
    set number 0
    foreach line [split [::twinpin::read_file $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set kind [string tolower [string index $line 0]]
        if {$kind eq "x"} {
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 4} {
            ::twinpin::fail "$path:$number" "cannot read element line '$line'"
        }
        lassign $line name first second text
        if {$net ni [list $first $second]} {
            continue
        }
        if {$kind ne "c"} {
            ::twinpin::fail "$path:$number" "element $name on net $net is not a capacitor, so the net is not one node"
        }
        set other [expr {$first eq $net ? $second : $first}]
        if {$other eq $net} {
            continue
        }
        set sum [expr {[dict exists $found $other] ? [dict get $found $other] : 0.0}]
        dict set found $other [expr {$sum + [value $text "$path:$number"]}]
    }
    if {[dict size $found] == 0} {
        ::twinpin::fail $path "no capacitor on net $net"
    }
    return $found
}

# charge over swing that the wiring takes, each capacitor weighted by how far the pin moves
# against the net at its other end; nets whose change is not known are returned apart
proc ::twinpin::extracted::estimate {wiring pin_change changes} {
    if {$pin_change == 0} {
        ::twinpin::fail estimate "the pin does not move"
    }
    set total 0.0
    set unknown {}
    dict for {net capacitance} $wiring {
        if {![dict exists $changes $net]} {
            lappend unknown $net
            continue
        }
        set total [expr {$total + $capacitance * (1.0 - [dict get $changes $net] / double($pin_change))}]
    }
    return [list $total [lsort $unknown]]
}

# the run of each edge at the slew and side vector of the written figure: a switching one, or
# the held one of an edge that is written from its largest held figure
proc ::twinpin::extracted::choose {runs summary slew where} {
    set chosen {}
    foreach run $runs {
        set edge [dict get $run edge]
        if {[written_kind $run] && [dict get $run side] eq [dict get $summary ${edge}_side]
                && [::twinpin::capacitance::same_slew [dict get $run slew] $slew]} {
            lappend chosen $run
        }
    }
    if {[lsort [lmap run $chosen {dict get $run edge}]] ne {fall rise}} {
        ::twinpin::fail $where "no single run of each edge that gave the written figure at slew $slew s and the written side vector"
    }
    return $chosen
}

proc ::twinpin::extracted::written_kind {run} {
    return [expr {[dict get $run kind] eq "switching"
        || ([dict exists $run rule] && [dict get $run rule] eq "largest_held" && [dict get $run kind] eq "held")}]
}

# output change over the ramp of the plain run that gave the written figure
proc ::twinpin::extracted::plain_output_change {records summary edge slew where} {
    foreach record [::twinpin::records::select $records window ramp edge $edge] {
        if {[written_kind $record] && [dict get $record side] eq [dict get $summary ${edge}_side]
                && [::twinpin::capacitance::same_slew [dict get $record slew] $slew]
                && [dict get $record value] == [dict get $summary $edge]} {
            if {![dict exists $record ramp_output_change]} {
                ::twinpin::fail $where "the $edge record has no ramp_output_change; the records are older than the stage, run make lib"
            }
            return [dict get $record ramp_output_change]
        }
    }
    ::twinpin::fail $where "no plain $edge record gives the written figure"
}

proc ::twinpin::extracted::job {kit corner cell {pin {}}} {
    set context [::twinpin::deck::context $kit $corner $cell extracted]
    set name [dict get $context cell]
    if {$pin eq ""} {
        set pin [default_pin $context]
    }
    if {$pin ni [dict get $context inputs]} {
        ::twinpin::fail $name "no input pin $pin"
    }

    # the written figure of each edge and its side vector
    set slew [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
    set source [::twinpin::records::path $kit $corner $name capacitance_$pin]
    if {![file exists $source]} {
        ::twinpin::fail $source "no capacitance records of $name pin $pin on the kit's netlist"
    }
    lassign [::twinpin::records::load $source] meta plain
    if {[catch {::twinpin::capacitance::summary $plain $pin $slew} summary]} {
        ::twinpin::fail $source $summary
    }
    set runs [choose [::twinpin::capacitance::plan $context $pin] $summary $slew "$name pin $pin"]
    set netlist [dict get $context netlist]
    set wiring [wiring $netlist $pin]

    set folder [::twinpin::run::folder $kit $corner $name extracted_$pin]
    lassign [::twinpin::capacitance::simulate $context $pin $runs $folder] records seconds

    # hand figure of the wiring: supplies and side pins stand still, the output moves as simulated
    set kept {}
    foreach record [::twinpin::records::select $records window ramp] {
        set edge [dict get $record edge]
        set changes [dict create [dict get $record output] [dict get $record ramp_output_change]]
        foreach net [concat [dict keys [dict get $context info pg_pins]] [dict keys [dict get $record side]]] {
            dict set changes $net 0.0
        }
        lassign [estimate $wiring [expr {[dict get $record end] - [dict get $record start]}] $changes] hand unknown
        lappend kept [dict merge $record [dict create source extracted netlist $netlist \
            plain [dict get $summary $edge] plain_records $source \
            plain_output_change [plain_output_change $plain $summary $edge $slew $source] \
            wiring $wiring hand $hand unknown_nets $unknown]]
    }
    set path [path $kit $corner $name $pin]
    ::twinpin::records::save $path $kept [list sessions 1 transients [llength $runs] seconds $seconds]
    return $path
}
