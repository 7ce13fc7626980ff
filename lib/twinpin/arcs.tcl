namespace eval ::twinpin::arcs {
    # Timing types map to arc classes. An empty class marks a type that neither kit uses, and
    # a type missing from this list stops the check.
    variable types {
        combinational combinational
        combinational_rise combinational
        combinational_fall combinational
        three_state_enable three_state_enable
        three_state_enable_rise three_state_enable
        three_state_enable_fall three_state_enable
        three_state_disable three_state_disable
        three_state_disable_rise three_state_disable
        three_state_disable_fall three_state_disable
        rising_edge rising_edge
        falling_edge falling_edge
        clear clear
        preset preset
        setup_rising setup
        setup_falling setup
        hold_rising hold
        hold_falling hold
        recovery_rising recovery
        recovery_falling recovery
        removal_rising removal
        removal_falling removal
        non_seq_setup_rising non_seq_setup
        non_seq_setup_falling non_seq_setup
        non_seq_hold_rising non_seq_hold
        non_seq_hold_falling non_seq_hold
        min_pulse_width min_pulse_width
        minimum_period {}
        skew_rising {}
        skew_falling {}
        nochange_high_high {}
        nochange_high_low {}
        nochange_low_high {}
        nochange_low_low {}
        max_clock_tree_path {}
        min_clock_tree_path {}
    }

    # class, then the report_dcalc analysis, the results of every edge and the OpenSTA arc
    # types. report_dcalc shows hold checks only with -min and setup checks only with -max,
    # every other arc with both. A latch turns its arcs into the Latch types of OpenSTA.
    variable classes {
        combinational {max delay {combinational {Latch D to Q}}}
        three_state_enable {max delay {{tristate enable}}}
        three_state_disable {max delay {{tristate disable}}}
        rising_edge {max delay {{Reg Clk to Q} {Latch En to Q}}}
        falling_edge {max delay {{Reg Clk to Q} {Latch En to Q}}}
        clear {max delay {{Reg Set/Clr}}}
        preset {max delay {{Reg Set/Clr}}}
        setup {max check setup}
        hold {min check hold}
        recovery {max check recovery}
        removal {max check removal}
        non_seq_setup {max check {{non-sequential setup}}}
        non_seq_hold {max check {{non-sequential hold}}}
        min_pulse_width {max check width}
    }

    variable results {delay {delay slew} check check}

    # the related pins of these classes take the clock slew
    variable clocked {rising_edge falling_edge setup hold recovery removal}

    # the project's own cells, KIT__NAME in the library
    variable own {a2bb2oi_1 mux2i_1 xnor2_1 einvp_1 dfrtp_1 inv_8 nand2_1 buf_1}

    variable per_class 4
    variable stride 25
    variable least_arcs 60
    variable least_cells 20

    # Each point gives the data slew and the clock slew in ps and a place for the load on the
    # load axis of the output pin itself, because that axis ends anywhere from 21 fF to 5 pF
    # across the kits. The place is below the first value, above the last, or 0.3 of the way
    # through interval N (from value N to N + 1). The slews read every row of the shared hd
    # and hdll slew axis (10 ps to 1.5 ns, 7 values) and of the 3-value constraint axes.
    variable points {
        p1 6.1 81.0 4
        p2 37.3 413.0 above
        p3 171.0 2230.0 below
        p4 903.0 6.8 2
        p5 2090.0 15.7 6
    }

    variable below 0.6
    variable above 1.4
    variable fraction 0.3

    # ten decimals show every bit of the single precision tables of OpenSTA
    variable digits 10

    variable numeral {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

    # table lines of report_dcalc by their first character (0 for a digit, a space for any
    # blank), because one pattern with every shape takes twice as long on a kit log
    variable shapes {}
    foreach {first shape} {
        - {-+ \w+ = N|N \|(?:\s+N)+}
        0 {N \|(?:\s+N)+}
        | {\|\s+(?:\w+ = N|N(?:\s+N)*)}
        v {v\s+-+}
        { } {\s+(?:\w+ = N|N(?:\s+N)*|-+)}
        T {Table (?:is indexed by|value(?: constant)? = N)}
        P {PVT scale factor = N}
    } {
        dict set shapes $first "^(?:[string map [list N $numeral] $shape])\$"
    }
    unset first shape
}

proc ::twinpin::arcs::identifier {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

# library tables

# fF per capacitance unit of the library
proc ::twinpin::arcs::load_unit {library} {
    return [expr {[::twinpin::kit::capacitance_unit $library [::twinpin::liberty::label $library]] * 1e15}]
}

proc ::twinpin::arcs::templates {library} {
    set templates [dict create]
    foreach template [::twinpin::liberty::children $library lu_table_template] {
        set entry [dict create]
        foreach number {1 2 3} {
            dict set entry variable_$number [::twinpin::liberty::unquote \
                [::twinpin::liberty::attribute_or $template variable_$number {}]]
            dict set entry index_$number [lindex [::twinpin::liberty::complexes $template index_$number] 0]
        }
        dict set templates [::twinpin::liberty::unquote [lindex [dict get $template names] 0]] $entry
    }
    return $templates
}

# load values of the first delay table of a timing group that is indexed by load
proc ::twinpin::arcs::load_axis {timing templates} {
    foreach table [::twinpin::liberty::children $timing] {
        if {[dict get $table type] ni {cell_rise cell_fall rise_transition fall_transition}} {
            continue
        }
        set name [::twinpin::liberty::unquote [lindex [dict get $table names] 0]]
        if {![dict exists $templates $name]} {
            continue
        }
        foreach number {1 2 3} {
            if {[dict get $templates $name variable_$number] ne "total_output_net_capacitance"} {
                continue
            }
            set values [lindex [::twinpin::liberty::complexes $table index_$number] 0]
            if {![llength $values]} {
                set values [dict get $templates $name index_$number]
            }
            return [::twinpin::liberty::numbers [join $values ,]]
        }
    }
    return {}
}

# sample

# cells in name order that a netlist can hold, each with its pins, its arcs {from to class},
# its clock pins and the load axis in fF of every output pin that has one
proc ::twinpin::arcs::cells {library} {
    variable types
    variable classes
    variable clocked
    set templates [templates $library]
    set unit [load_unit $library]
    set found [dict create]
    foreach cell [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        if {[dict exists $found $name] || ![identifier $name]
                || [llength [::twinpin::liberty::children $cell bus]]
                || [llength [::twinpin::liberty::children $cell bundle]]} {
            continue
        }
        set pins [dict create]
        set arcs {}
        set axes [dict create]
        set usable 1
        foreach pin [::twinpin::liberty::children $cell pin] {
            set direction [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin direction {}]]
            if {$direction eq "internal"} {
                continue
            }
            foreach to [lmap text [dict get $pin names] {::twinpin::liberty::unquote $text}] {
                if {$direction ni {input output inout} || ![identifier $to]} {
                    set usable 0
                }
                dict set pins $to $direction
                foreach timing [::twinpin::liberty::children $pin timing] {
                    set type [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type combinational]]
                    if {![dict exists $types $type]} {
                        ::twinpin::fail [::twinpin::liberty::label $library] "cell $name pin $to has timing_type $type, which has no arc class"
                    }
                    set class [dict get $types $type]
                    if {$class eq ""} {
                        continue
                    }
                    set related [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]]
                    foreach from [regexp -all -inline {\S+} $related] {
                        set arc [list $from $to $class]
                        if {$arc ni $arcs} {
                            lappend arcs $arc
                        }
                    }
                    if {[lindex [dict get $classes $class] 1] eq "delay" && ![dict exists $axes $to]} {
                        set axis [load_axis $timing $templates]
                        if {[llength $axis]} {
                            dict set axes $to [lmap value $axis {expr {$value * $unit}}]
                        }
                    }
                }
            }
        }
        set clocks {}
        foreach arc $arcs {
            lassign $arc from to class
            if {![dict exists $pins $from]} {
                set usable 0
            }
            if {$class in $clocked && $from ni $clocks} {
                lappend clocks $from
            }
        }
        if {$usable && [llength $arcs]} {
            dict set found $name [dict create name $name pins $pins arcs $arcs clocks $clocks axes $axes]
        }
    }
    set cells {}
    foreach name [lsort -dictionary [dict keys $found]] {
        lappend cells [dict get $found $name]
    }
    return $cells
}

# the first cell in name order with one input, one output and a combinational arc between them
proc ::twinpin::arcs::driver {cells library} {
    foreach cell $cells {
        set inputs [dict keys [dict filter [dict get $cell pins] value input]]
        set outputs [dict keys [dict filter [dict get $cell pins] value output]]
        if {[llength $inputs] == 1 && [llength $outputs] == 1
                && [list {*}$inputs {*}$outputs combinational] in [dict get $cell arcs]} {
            return [dict create cell [dict get $cell name] from [lindex $inputs 0] to [lindex $outputs 0]]
        }
    }
    ::twinpin::fail [::twinpin::liberty::label $library] "no cell with one input and one output can drive the pin loads"
}

# Cells are taken in dictionary order of name. For every class, the cells that have it are
# cut into four runs of equal length and the first cell of each run gives all its arcs of
# that class. Every 25th cell (the 1st, the 26th and so on) gives all its arcs, and so does
# each of the project's own cells that the library holds (KIT__inv_8 and the rest, where KIT
# is the library name up to its first double underscore). Cells with bus or bundle pins or
# with names that are no plain Verilog identifier are left out. Every input pin of a sampled
# cell is also loaded on a copy of the cell, which the first cell with one input and one
# output in name order drives.
proc ::twinpin::arcs::sample {library} {
    variable classes
    variable per_class
    variable stride
    variable own
    set cells [cells $library]

    set chosen [dict create]
    dict for {class info} $classes {
        set having {}
        foreach cell $cells {
            if {[lsearch -exact -index 2 [dict get $cell arcs] $class] >= 0} {
                lappend having $cell
            }
        }
        if {![llength $having]} {
            ::twinpin::fail [::twinpin::liberty::label $library] "no cell has a $class arc"
        }
        for {set run 0} {$run < $per_class} {incr run} {
            set cell [lindex $having [expr {$run * [llength $having] / $per_class}]]
            foreach arc [dict get $cell arcs] {
                if {[lindex $arc 2] eq $class} {
                    dict set chosen [list [dict get $cell name] {*}$arc] 1
                }
            }
        }
    }
    set kit [regsub {__.*$} [::twinpin::liberty::unquote [lindex [dict get $library names] 0]] {}]
    set owned [lmap name $own {string cat $kit __ $name}]
    set index 0
    foreach cell $cells {
        if {$index % $stride == 0 || [dict get $cell name] in $owned} {
            foreach arc [dict get $cell arcs] {
                dict set chosen [list [dict get $cell name] {*}$arc] 1
            }
        }
        incr index
    }

    # instances in name order, arcs in the order of their cell
    set instances {}
    set arcs {}
    foreach cell $cells {
        set instance u[llength $instances]
        foreach arc [dict get $cell arcs] {
            lassign $arc from to class
            if {[dict exists $chosen [list [dict get $cell name] {*}$arc]]} {
                lappend arcs [dict create cell [dict get $cell name] instance $instance from $from to $to \
                    class $class analysis [lindex [dict get $classes $class] 0]]
            }
        }
        if {[llength $arcs] && [dict get [lindex $arcs end] cell] eq [dict get $cell name]} {
            lappend instances [dict create name $instance cell [dict get $cell name] pins [dict get $cell pins] \
                clocks [dict get $cell clocks] axes [dict get $cell axes]]
        }
    }

    # pin loads
    set driver [driver $cells $library]
    set probes {}
    foreach instance $instances {
        dict for {pin direction} [dict get $instance pins] {
            if {$direction eq "input"} {
                set copy c[string range [dict get $instance name] 1 end]
                lappend probes [dict create probe $copy cell [dict get $instance cell] pin $pin driver d[llength $probes]]
            }
        }
    }
    return [dict create library [::twinpin::liberty::label $library] instances $instances arcs $arcs \
        driver $driver probes $probes]
}

proc ::twinpin::arcs::enough {plan} {
    variable least_arcs
    variable least_cells
    set arcs [llength [dict get $plan arcs]]
    set cells [llength [dict get $plan instances]]
    if {$arcs < $least_arcs} {
        ::twinpin::fail [dict get $plan library] "the sample holds $arcs arcs, $least_arcs at least are needed"
    }
    if {$cells < $least_cells} {
        ::twinpin::fail [dict get $plan library] "the sample holds $cells cells, $least_cells at least are needed"
    }
}

proc ::twinpin::arcs::counts {plan} {
    variable classes
    set counts [dict create]
    foreach class [dict keys $classes] {
        dict set counts $class 0
    }
    foreach arc [dict get $plan arcs] {
        dict incr counts [dict get $arc class]
    }
    return $counts
}

# stimulus

proc ::twinpin::arcs::place {axis place} {
    variable below
    variable above
    variable fraction
    set last [expr {[llength $axis] - 1}]
    if {$place eq "below"} {
        return [expr {$below * [lindex $axis 0]}]
    }
    if {$place eq "above"} {
        return [expr {$above * [lindex $axis end]}]
    }
    set interval [expr {min($place, $last)}]
    if {$interval < 1} {
        return [lindex $axis 0]
    }
    set low [lindex $axis [expr {$interval - 1}]]
    return [expr {$low + $fraction * ([lindex $axis $interval] - $low)}]
}

# name, data slew, clock slew and {port load} pairs of each point, where an output without a
# load axis keeps no load
proc ::twinpin::arcs::stimulus {plan} {
    variable points
    set stimulus {}
    foreach {point slew clock place} $points {
        set loads {}
        foreach instance [dict get $plan instances] {
            dict for {pin axis} [dict get $instance axes] {
                lappend loads [dict get $instance name]_$pin [format %.4f [place $axis $place]]
            }
        }
        lappend stimulus [list $point $slew $clock $loads]
    }
    return $stimulus
}

proc ::twinpin::arcs::clock_ports {plan} {
    set ports {}
    foreach instance [dict get $plan instances] {
        foreach pin [dict get $instance clocks] {
            lappend ports [dict get $instance name]_$pin
        }
    }
    return $ports
}

# the OpenSTA runs

# every pin of a sampled instance on a port named after the instance and the pin, and every
# input of its copy on the net of a driver of its own
proc ::twinpin::arcs::verilog {plan} {
    set ports {}
    set declarations {}
    set instances {}
    foreach instance [dict get $plan instances] {
        set connections {}
        dict for {pin direction} [dict get $instance pins] {
            set port [dict get $instance name]_$pin
            lappend ports $port
            lappend declarations "  $direction $port;"
            lappend connections ".$pin\($port\)"
        }
        lappend instances "  [dict get $instance cell] [dict get $instance name] ([join $connections {, }]);"
    }

    set driver [dict get $plan driver]
    set nets [dict create]
    set wires {}
    set drivers {}
    foreach probe [dict get $plan probes] {
        set name [dict get $probe driver]
        set net n[string range $name 1 end]
        dict set nets [dict get $probe probe] [dict get $probe pin] $net
        set port ${name}_[dict get $driver from]
        lappend ports $port
        lappend declarations "  input $port;"
        lappend wires "  wire $net;"
        lappend drivers "  [dict get $driver cell] $name (.[dict get $driver from]\($port\), .[dict get $driver to]\($net\));"
    }
    foreach instance [dict get $plan instances] {
        set copy c[string range [dict get $instance name] 1 end]
        set connections {}
        foreach pin [dict keys [dict get $instance pins]] {
            set net [expr {[dict exists $nets $copy $pin] ? [dict get $nets $copy $pin] : ""}]
            lappend connections ".$pin\($net\)"
        }
        lappend instances "  [dict get $instance cell] $copy ([join $connections {, }]);"
    }
    lappend declarations {*}$wires
    lappend instances {*}$drivers
    return "module arcs ([join $ports {, }]);\n[join $declarations \n]\n\n[join $instances \n]\nendmodule\n"
}

# one report per instance, pin pair and analysis, in the order of the arcs
proc ::twinpin::arcs::reports {plan} {
    set reports {}
    foreach arc [dict get $plan arcs] {
        set report [list [dict get $arc instance] [dict get $arc from] [dict get $arc to] [dict get $arc analysis]]
        if {$report ni $reports} {
            lappend reports $report
        }
    }
    return $reports
}

proc ::twinpin::arcs::loads {plan} {
    set driver [dict get $plan driver]
    set loads {}
    foreach probe [dict get $plan probes] {
        lappend loads [list [dict get $probe probe] [dict get $probe cell] [dict get $probe pin] \
            [dict get $probe driver] [dict get $driver from] [dict get $driver to]]
    }
    return $loads
}

# the report headers that the script writes, in order
proc ::twinpin::arcs::headers {plan} {
    variable points
    set headers {}
    foreach {point slew clock place} $points {
        foreach report [reports $plan] {
            lappend headers [list arc $point {*}$report]
        }
    }
    foreach load [loads $plan] {
        lappend headers [list load {*}$load]
    }
    return $headers
}

proc ::twinpin::arcs::script {plan library verilog} {
    variable digits
    set map [list @LIBRARY@ $library @VERILOG@ $verilog @TOP@ arcs @POINTS@ [join [stimulus $plan] "\n    "] \
        @CLOCKS@ [clock_ports $plan] @REPORTS@ [join [reports $plan]] @LOADS@ [join [loads $plan]] \
        @DIGITS@ $digits]
    return [::twinpin::fill_template [file join $::twinpin::home sta arcs.tcl] $map]
}

# log reader

# every line must be known, so a warning, an error, an empty or cut report and an unknown
# line all stop the check; a report is a list of rows, each with its line, kind and quantity
proc ::twinpin::arcs::read_log {text source} {
    set lines [split [string trimright $text] \n]
    set count [llength $lines]
    set number 0
    set reports {}
    set ended 0
    while {$number < $count} {
        set line [lindex $lines $number]
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        check_line $source $number $line
        if {$ended} {
            ::twinpin::fail $source:$number "line after the end of the run: [string trim $line]"
        }
        if {[regexp {^twinpin arc (\S+) (\S+) (\S+) (\S+) (min|max)$} $line - point instance from to analysis]} {
            set report [dict create kind arc point $point instance $instance from $from to $to \
                analysis $analysis line $number header [lrange $line 1 end]]
        } elseif {[regexp {^twinpin load (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line - probe cell pin instance from to]} {
            set report [dict create kind load probe $probe probe_cell $cell pin $pin instance $instance \
                from $from to $to analysis max line $number header [lrange $line 1 end]]
        } elseif {$line eq "twinpin end"} {
            set ended 1
            continue
        } else {
            ::twinpin::fail $source:$number "unexpected line in the OpenSTA log: [string trim $line]"
        }
        set rows [parse_report $lines number $source $report]
        dict set report rows $rows
        dict set report cell [dict get [lindex $rows end] cell]
        set types {}
        foreach row $rows {
            if {[dict get $row kind] eq "type"} {
                lappend types [dict get $row type]
            }
        }
        dict set report types [lsort -unique $types]
        if {[dict get $report kind] eq "load"} {
            dict set report capacitance [capacitance $report $source]
        }
        lappend reports $report
    }
    if {!$ended} {
        ::twinpin::fail $source:$count "the OpenSTA log ends before the end of the run"
    }
    return $reports
}

proc ::twinpin::arcs::describe {report} {
    set text "[dict get $report instance] [dict get $report from] to [dict get $report to]"
    if {[dict get $report kind] eq "load"} {
        return "$text (load of [dict get $report probe]/[dict get $report pin])"
    }
    return "$text ([dict get $report point] point, -[dict get $report analysis])"
}

# rise and fall load of a driver report, which must agree over all its tables
proc ::twinpin::arcs::capacitance {report source} {
    variable numeral
    set found [dict create]
    foreach row [dict get $report rows] {
        if {[dict get $row kind] ne "table"
                || ![regexp "total_output_net_capacitance = ($numeral)\$" [dict get $row text] - value]} {
            continue
        }
        set edge [lindex [dict get $row edge] end]
        if {$edge ni {^ v}} {
            ::twinpin::fail $source:[dict get $row line] "[describe $report] has edge [dict get $row edge], a load needs a rising or falling output"
        }
        set direction [expr {$edge eq "^" ? "rise" : "fall"}]
        if {[dict exists $found $direction] && [dict get $found $direction value] != $value} {
            ::twinpin::fail $source:[dict get $row line] "[describe $report] shows $direction loads\
                [dict get $found $direction value] and $value"
        }
        if {![dict exists $found $direction]} {
            dict set found $direction [dict create value $value line [dict get $row line]]
        }
    }
    foreach direction {rise fall} {
        if {![dict exists $found $direction]} {
            ::twinpin::fail $source:[dict get $report line] "[describe $report] shows no $direction load"
        }
    }
    return [dict create rise [dict get $found rise] fall [dict get $found fall]]
}

# paths::check_line on the few lines that can be a warning or an error, as its pattern is slow
proc ::twinpin::arcs::check_line {source number line} {
    set head [string tolower [string trimleft $line]]
    if {[string match warning* $head] || [string match error* $head]} {
        ::twinpin::paths::check_line $source $number $line
    }
}

# next line that is not blank, which must not be the next marker
proc ::twinpin::arcs::next_line {lines numberName source report what} {
    upvar 1 $numberName number
    while {$number < [llength $lines]} {
        set line [lindex $lines $number]
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        check_line $source $number $line
        if {[string match "twinpin *" $line]} {
            break
        }
        return $line
    }
    ::twinpin::fail $source:$number "the report of [describe $report] ends where $what was expected"
}

proc ::twinpin::arcs::peek {lines number} {
    while {$number < [llength $lines]} {
        set line [lindex $lines $number]
        if {[string trim $line] ne ""} {
            return $line
        }
        incr number
    }
    return ""
}

proc ::twinpin::arcs::parse_report {lines numberName source report} {
    upvar 1 $numberName number
    variable numeral
    variable shapes
    set edge_pattern {^(\S+) ([v^]|[01XZ]{2}) -> (\S+) ([v^]|[01XZ]{2})$}
    set result_pattern "^(Delay|Slew|Check) = $numeral\$"
    set driver_pattern "^Driver waveform slew = $numeral\$"
    set rows {}
    set context [dict create cell {} type {} edge {}]

    while {[set ahead [peek $lines $number]] ne "" && ![string match "twinpin *" $ahead]} {
        # arc set
        set line [next_line $lines number $source $report "the library line"]
        if {![regexp {^Library: \S+$} $line]} {
            ::twinpin::fail $source:$number "unparsed line in the report of [describe $report]: [string trim $line]"
        }
        lappend rows [dict merge $context [dict create line $number kind library quantity library text $line]]
        set line [next_line $lines number $source $report "the cell line"]
        if {![regexp {^Cell: (\S+)$} $line - cell]} {
            ::twinpin::fail $source:$number "expected the cell of [describe $report], found: [string trim $line]"
        }
        dict set context cell $cell
        lappend rows [dict merge $context [dict create line $number kind cell quantity cell text $line]]
        set line [next_line $lines number $source $report "the arc type"]
        if {[regexp {^Arc sense: \S+$} $line]} {
            lappend rows [dict merge $context [dict create line $number kind sense quantity "arc sense" text $line]]
            set line [next_line $lines number $source $report "the arc type"]
        }
        if {![regexp {^Arc type: (\S.*)$} $line - type]} {
            ::twinpin::fail $source:$number "expected the arc type of [describe $report], found: [string trim $line]"
        }
        dict set context type $type
        lappend rows [dict merge $context [dict create line $number kind type quantity "arc type" text $line]]

        # edges of the arc set
        while 1 {
            set line [next_line $lines number $source $report "an edge"]
            if {![regexp $edge_pattern $line - from - to]} {
                ::twinpin::fail $source:$number "expected an edge of [describe $report], found: [string trim $line]"
            }
            if {$from ne [dict get $report from] || $to ne [dict get $report to]} {
                ::twinpin::fail $source:$number "edge $line is not one of [describe $report]"
            }
            dict set context edge $line
            lappend rows [dict merge $context [dict create line $number kind edge quantity edge text $line]]
            set line [next_line $lines number $source $report "the operating point"]
            if {![regexp "^P = $numeral V = $numeral T = $numeral\$" $line]} {
                ::twinpin::fail $source:$number "expected the operating point of [describe $report], found: [string trim $line]"
            }
            lappend rows [dict merge $context [dict create line $number kind conditions quantity "operating point" text $line]]

            # tables, each closed by its result, up to the dotted line
            set pending {}
            set results 0
            set what "the end of edge [dict get $context edge]"
            while 1 {
                set line [next_line $lines number $source $report $what]
                set first [string index $line 0]
                if {[string is digit $first]} {
                    set first 0
                } elseif {[string is space $first]} {
                    set first " "
                }
                if {[dict exists $shapes $first] && [regexp [dict get $shapes $first] $line]} {
                    lappend pending $number $line
                } elseif {[regexp {^\.{10,}$} $line]} {
                    break
                } elseif {[regexp $result_pattern $line - quantity]} {
                    set quantity [string tolower $quantity]
                    foreach {table_line text} $pending {
                        lappend rows [dict merge $context [dict create line $table_line kind table \
                            quantity "$quantity table" text $text]]
                    }
                    set pending {}
                    lappend rows [dict merge $context [dict create line $number kind result quantity $quantity text $line]]
                    incr results
                } elseif {[regexp $driver_pattern $line]} {
                    lappend rows [dict merge $context [dict create line $number kind result quantity "driver waveform slew" text $line]]
                } else {
                    ::twinpin::fail $source:$number "unparsed line in the report of [describe $report]: [string trim $line]"
                }
            }
            if {!$results || [llength $pending]} {
                ::twinpin::fail $source:$number "edge [dict get $context edge] of [describe $report] has a table without its result"
            }
            if {![regexp $edge_pattern [peek $lines $number]]} {
                break
            }
        }
    }
    if {![llength $rows]} {
        ::twinpin::fail $source:$number "OpenSTA reported no arc for [describe $report]"
    }
    return $rows
}

# checks against the sample

# the report headers and cells, and every sampled arc with all the results of its class at
# every point, so that an arc that both copies lose still fails
proc ::twinpin::arcs::verify {plan reports log} {
    variable points
    variable classes
    variable results
    set cells [dict create]
    foreach instance [dict get $plan instances] {
        dict set cells [dict get $instance name] [dict get $instance cell]
    }
    foreach probe [dict get $plan probes] {
        dict set cells [dict get $probe driver] [dict get [dict get $plan driver] cell]
    }
    set expected [headers $plan]
    if {[llength $reports] != [llength $expected]} {
        ::twinpin::fail $log "the log holds [llength $reports] reports, the script asks for [llength $expected]"
    }
    set found [dict create]
    foreach report $reports wanted $expected {
        if {[dict get $report header] ne $wanted} {
            ::twinpin::fail $log:[dict get $report line] "report of [describe $report] where $wanted was asked for"
        }
        set cell [dict get $cells [dict get $report instance]]
        foreach row [dict get $report rows] {
            if {[dict get $row kind] eq "cell" && [dict get $row cell] ne $cell} {
                ::twinpin::fail $log:[dict get $row line] "[describe $report] reports cell [dict get $row cell], the netlist holds $cell"
            }
        }
        dict set found $wanted $report
    }

    foreach arc [dict get $plan arcs] {
        lassign [dict get $classes [dict get $arc class]] analysis kind allowed
        set name "[dict get $arc cell] [dict get $arc from] to [dict get $arc to]"
        foreach {point slew clock place} $points {
            set report [dict get $found [list arc $point [dict get $arc instance] [dict get $arc from] \
                [dict get $arc to] $analysis]]
            set edges [dict create]
            set edge {}
            foreach row [dict get $report rows] {
                if {[dict get $row type] ni $allowed} {
                    continue
                }
                if {[dict get $row kind] eq "edge"} {
                    set edge [list [dict get $row line] [dict get $row text]]
                    dict set edges $edge {}
                } elseif {[dict get $row kind] eq "result"} {
                    dict lappend edges $edge [dict get $row quantity]
                }
            }
            if {![dict size $edges]} {
                ::twinpin::fail $log:[dict get $report line] "$name: no [dict get $arc class] arc in the\
                    report at $point, only [join [dict get $report types] {, }]"
            }
            dict for {edge quantities} $edges {
                foreach quantity [dict get $results $kind] {
                    if {$quantity ni $quantities} {
                        ::twinpin::fail $log:[lindex $edge 0] "$name: edge [lindex $edge 1] of the\
                            [dict get $arc class] arc gives no $quantity at $point"
                    }
                }
            }
        }
    }
}

# comparison

# pin loads first, then the first row that differs names its arc and quantity
proc ::twinpin::arcs::compare {original written original_log written_log} {
    variable numeral
    if {[llength $original] != [llength $written]} {
        ::twinpin::fail $written_log "the log holds [llength $written] reports, $original_log holds [llength $original]"
    }
    foreach first $original second $written {
        if {[dict get $first header] ne [dict get $second header]} {
            ::twinpin::fail $written_log:[dict get $second line] "report of [describe $second] where\
                $original_log:[dict get $first line] has [describe $first]"
        }
        if {[dict get $first kind] eq "load"} {
            foreach direction {rise fall} {
                set ours [dict get $first capacitance $direction]
                set theirs [dict get $second capacitance $direction]
                if {[dict get $ours value] != [dict get $theirs value]} {
                    ::twinpin::fail $written_log:[dict get $theirs line] "[dict get $first probe_cell] pin\
                        [dict get $first pin]: $direction capacitance is [dict get $theirs value] in the written\
                        copy and [dict get $ours value] in the original ($original_log:[dict get $ours line])"
                }
            }
        }
        set rows [dict get $first rows]
        set others [dict get $second rows]
        for {set index 0} {$index < max([llength $rows], [llength $others])} {incr index} {
            set row [lindex $rows $index]
            set other [lindex $others $index]
            if {$row eq "" || $other eq "" || [dict get $row kind] ne [dict get $other kind]} {
                set where [expr {$other eq "" ? "$written_log:[dict get [lindex $others end] line]" : "$written_log:[dict get $other line]"}]
                set theirs [expr {$row eq "" ? "ends" : "has [string trim [dict get $row text]]"}]
                set ours [expr {$other eq "" ? "ends" : "has [string trim [dict get $other text]]"}]
                ::twinpin::fail $where "[dict get $first cell] [describe $first]: the written copy $ours where the original $theirs"
            }
            if {[dict get $row text] eq [dict get $other text]} {
                continue
            }
            set tokens [regexp -all -inline {\S+} [dict get $row text]]
            set other_tokens [regexp -all -inline {\S+} [dict get $other text]]
            foreach token $tokens other_token $other_tokens {
                if {$token eq $other_token} {
                    continue
                }
                if {[regexp "^$numeral\$" $token] && [regexp "^$numeral\$" $other_token] && $token == $other_token} {
                    continue
                }
                set arc [expr {[dict get $row edge] eq "" ? "" : " [dict get $row type] [dict get $row edge],"}]
                ::twinpin::fail $written_log:[dict get $other line] "[dict get $first cell] [describe $first]:$arc\
                    [dict get $row quantity] is $other_token in the written copy and $token in the\
                    original ($original_log:[dict get $row line])"
            }
        }
    }
}

# ORIGINAL and WRITTEN are Liberty files that OpenSTA reads, and OpenSTA 3.1.0 reads a
# gzip file too; LIBRARY is the parsed library group of ORIGINAL when the caller has it
proc ::twinpin::arcs::check {original written folder {library {}}} {
    variable points
    foreach path [list $original $written] {
        if {![file readable $path]} {
            ::twinpin::fail $path "cannot read the library"
        }
    }
    if {$library eq ""} {
        set library [lindex [::twinpin::liberty::parse_file $original] 0]
    }
    if {[catch {dict get $library type} type] || $type ne "library"} {
        ::twinpin::fail $original "the parsed tree is not a library group"
    }
    set plan [sample $library]
    enough $plan

    set verilog [file normalize [file join $folder arcs.v]]
    ::twinpin::write_file $verilog [verilog $plan]
    set runs {}
    foreach {side path} [list original $original written $written] {
        lappend runs [file join $folder $side] [script $plan [file normalize $path] $verilog]
    }
    set results {}
    foreach log [::twinpin::paths::run_scripts $runs] {
        set reports [read_log [::twinpin::read_file $log] $log]
        verify $plan $reports $log
        lappend results $log $reports
    }
    lassign $results original_log original_reports written_log written_reports
    compare $original_reports $written_reports $original_log $written_log

    set parts {}
    dict for {class count} [counts $plan] {
        lappend parts "$count $class"
    }
    return "[llength [dict get $plan arcs]] arcs over [llength [dict get $plan instances]] cells and\
        [llength [dict get $plan probes]] pin loads equal at [expr {[llength $points] / 4}] points\
        ([join $parts {, }])"
}
