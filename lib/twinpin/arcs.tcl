namespace eval ::twinpin::arcs {
    # timing_type to arc class, other types are not sampled
    variable types {
        combinational combinational combinational_rise combinational combinational_fall combinational
        three_state_enable three_state_enable three_state_enable_rise three_state_enable
        three_state_enable_fall three_state_enable
        three_state_disable three_state_disable three_state_disable_rise three_state_disable
        three_state_disable_fall three_state_disable
        rising_edge rising_edge falling_edge falling_edge clear clear preset preset
        setup_rising setup setup_falling setup hold_rising hold hold_falling hold
        recovery_rising recovery recovery_falling recovery removal_rising removal removal_falling removal
        min_pulse_width min_pulse_width
    }

    # report_dcalc shows hold checks only with -min and setup checks only with -max, every
    # other arc with both; a latch turns its arcs into the Latch types of OpenSTA
    variable classes {
        combinational {max {combinational {Latch D to Q}}}
        three_state_enable {max {{tristate enable}}}
        three_state_disable {max {{tristate disable}}}
        rising_edge {max {{Reg Clk to Q} {Latch En to Q}}}
        falling_edge {max {{Reg Clk to Q} {Latch En to Q}}}
        clear {max {{Reg Set/Clr}}}
        preset {max {{Reg Set/Clr}}}
        setup {max setup}
        hold {min hold}
        recovery {max recovery}
        removal {max removal}
        min_pulse_width {max width}
    }

    variable per_class 4
    variable stride 25
    variable least_arcs 60
    variable least_cells 20

    # input slew (ps) and output load (fF) of each point, off the kit grid points so that
    # every value is interpolated
    variable points {low 37.3 2.71 high 413.0 41.3}

    # ten decimals show every bit of the single precision tables of OpenSTA
    variable digits 10

    variable numeral {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

proc ::twinpin::arcs::identifier {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

# sample

# cells in name order that a netlist can hold, each with its pins and arcs {from to class}
proc ::twinpin::arcs::cells {library} {
    variable types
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
                        continue
                    }
                    set related [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]]
                    foreach from [regexp -all -inline {\S+} $related] {
                        set arc [list $from $to [dict get $types $type]]
                        if {$arc ni $arcs} {
                            lappend arcs $arc
                        }
                    }
                }
            }
        }
        foreach arc $arcs {
            if {![dict exists $pins [lindex $arc 0]]} {
                set usable 0
            }
        }
        if {$usable && [llength $arcs]} {
            dict set found $name [dict create name $name pins $pins arcs $arcs]
        }
    }
    set cells {}
    foreach name [lsort -dictionary [dict keys $found]] {
        lappend cells [dict get $found $name]
    }
    return $cells
}

# Cells are taken in dictionary order of name. For every class, the cells that have it are
# cut into four runs of equal length and the first cell of each run gives all its arcs of
# that class. Every 25th cell (the 1st, the 26th and so on) gives all its arcs. Cells with
# bus or bundle pins or with names that are no plain Verilog identifier are left out.
proc ::twinpin::arcs::sample {library} {
    variable classes
    variable per_class
    variable stride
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
    for {set index 0} {$index < [llength $cells]} {incr index $stride} {
        set cell [lindex $cells $index]
        foreach arc [dict get $cell arcs] {
            dict set chosen [list [dict get $cell name] {*}$arc] 1
        }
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
            lappend instances [dict create name $instance cell [dict get $cell name] pins [dict get $cell pins]]
        }
    }
    return [dict create library [::twinpin::liberty::label $library] instances $instances arcs $arcs]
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

# the OpenSTA runs

# every pin of an instance on its own port, named after the instance and the pin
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

proc ::twinpin::arcs::script {plan library verilog} {
    variable points
    variable digits
    set map [list @LIBRARY@ $library @VERILOG@ $verilog @TOP@ arcs @POINTS@ $points \
        @REPORTS@ [join [reports $plan]] @DIGITS@ $digits]
    set template [file join $::twinpin::home sta arcs.tcl]
    set text [string map $map [::twinpin::read_file $template]]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text placeholder]} {
        ::twinpin::fail $template "placeholder $placeholder is not filled"
    }
    return $text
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
        ::twinpin::paths::check_line $source $number $line
        if {$ended} {
            ::twinpin::fail $source:$number "line after the end of the run: [string trim $line]"
        }
        if {[regexp {^twinpin arc (\S+) (\S+) (\S+) (\S+) (min|max)$} $line - point instance from to analysis]} {
            set report [dict create point $point instance $instance from $from to $to analysis $analysis line $number]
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
            lappend reports $report
        } elseif {$line eq "twinpin end"} {
            set ended 1
        } else {
            ::twinpin::fail $source:$number "unexpected line in the OpenSTA log: [string trim $line]"
        }
    }
    if {!$ended} {
        ::twinpin::fail $source:$count "the OpenSTA log ends before the end of the run"
    }
    return $reports
}

proc ::twinpin::arcs::describe {report} {
    set text "[dict get $report instance] [dict get $report from] to [dict get $report to]"
    return "$text ([dict get $report point] point, -[dict get $report analysis])"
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
        ::twinpin::paths::check_line $source $number $line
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
    set edge_pattern {^(\S+) ([v^]|[01XZ]{2}) -> (\S+) ([v^]|[01XZ]{2})$}
    set table_pattern [string map [list NUMBER $numeral] [join {
        {-+ \w+ = NUMBER} {\|\s+\w+ = NUMBER} {\|(?:\s+NUMBER)+} {v\s+-+}
        {NUMBER \|(?:\s+NUMBER)+} {Table is indexed by} {\s+\w+ = NUMBER}
        {\s+NUMBER(?:\s+NUMBER)*} {\s+-+} {Table value(?: constant)? = NUMBER}
        {PVT scale factor = NUMBER}
    } |]]
    set table_pattern "^(?:$table_pattern)\$"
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
            while 1 {
                set line [next_line $lines number $source $report "the end of edge [dict get $context edge]"]
                if {[regexp {^\.{10,}$} $line]} {
                    break
                }
                if {[regexp "^(Delay|Slew|Check) = $numeral\$" $line - quantity]} {
                    set quantity [string tolower $quantity]
                    foreach row $pending {
                        lappend rows [dict replace $row quantity "$quantity table"]
                    }
                    set pending {}
                    lappend rows [dict merge $context [dict create line $number kind result quantity $quantity text $line]]
                    incr results
                } elseif {[regexp "^Driver waveform slew = $numeral\$" $line]} {
                    lappend rows [dict merge $context [dict create line $number kind result quantity "driver waveform slew" text $line]]
                } else {
                    if {![regexp $table_pattern $line]} {
                        ::twinpin::fail $source:$number "unparsed line in the report of [describe $report]: [string trim $line]"
                    }
                    lappend pending [dict merge $context [dict create line $number kind table quantity table text $line]]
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

# comparison

# the report headers, cells and arc types against the sample
proc ::twinpin::arcs::verify {plan reports log} {
    variable points
    variable classes
    set cells [dict create]
    foreach instance [dict get $plan instances] {
        dict set cells [dict get $instance name] [dict get $instance cell]
    }
    set expected {}
    foreach {point slew load} $points {
        foreach report [reports $plan] {
            lappend expected [list $point {*}$report]
        }
    }
    if {[llength $reports] != [llength $expected]} {
        ::twinpin::fail $log "the log holds [llength $reports] reports, the script asks for [llength $expected]"
    }
    set found [dict create]
    foreach report $reports wanted $expected {
        set header [list [dict get $report point] [dict get $report instance] [dict get $report from] \
            [dict get $report to] [dict get $report analysis]]
        if {$header ne $wanted} {
            ::twinpin::fail $log:[dict get $report line] "report of [describe $report] where $wanted was asked for"
        }
        set cell [dict get $cells [dict get $report instance]]
        foreach row [dict get $report rows] {
            if {[dict get $row kind] eq "cell" && [dict get $row cell] ne $cell} {
                ::twinpin::fail $log:[dict get $row line] "[describe $report] reports cell [dict get $row cell], the netlist holds $cell"
            }
        }
        dict set found $header $report
    }
    foreach arc [dict get $plan arcs] {
        set allowed [lindex [dict get $classes [dict get $arc class]] 1]
        foreach {point slew load} $points {
            set report [dict get $found [list $point [dict get $arc instance] [dict get $arc from] \
                [dict get $arc to] [dict get $arc analysis]]]
            set shown 0
            foreach type [dict get $report types] {
                if {$type in $allowed} {
                    set shown 1
                }
            }
            if {!$shown} {
                ::twinpin::fail $log:[dict get $report line] "[dict get $arc cell] [dict get $arc from] to\
                    [dict get $arc to]: no [dict get $arc class] arc in the report, only [join [dict get $report types] {, }]"
            }
        }
    }
}

# the first row that differs names its arc and quantity
proc ::twinpin::arcs::compare {original written original_log written_log} {
    variable numeral
    if {[llength $original] != [llength $written]} {
        ::twinpin::fail $written_log "the log holds [llength $written] reports, $original_log holds [llength $original]"
    }
    foreach first $original second $written {
        foreach key {point instance from to analysis} {
            if {[dict get $first $key] ne [dict get $second $key]} {
                ::twinpin::fail $written_log:[dict get $second line] "report of [describe $second] where\
                    $original_log:[dict get $first line] has [describe $first]"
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
    set results {}
    foreach {side path} [list original $original written $written] {
        set log [::twinpin::paths::run_sta [file join $folder $side] [script $plan [file normalize $path] $verilog]]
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
    return "[llength [dict get $plan arcs]] arcs over [llength [dict get $plan instances]] cells equal\
        at [expr {[llength $points] / 3}] points ([join $parts {, }])"
}
