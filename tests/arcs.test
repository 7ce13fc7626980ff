package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases arcs]
set library_path [file join $cases arcs_case.lib]
set library_text [::twinpin::read_file $library_path]
set library [lindex [::twinpin::liberty::parse_text $library_text $library_path] 0]
set plan [::twinpin::arcs::sample $library]
set good [::twinpin::read_file [file join $cases good.log]]
set reports [::twinpin::arcs::read_log $good good.log]
set scratch [file join $::twinpin::home build tests arcs]

proc arcs_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc arcs_listing {plan} {
    lmap arc [dict get $plan arcs] {
        list [dict get $arc cell] [dict get $arc from] [dict get $arc to] [dict get $arc class] [dict get $arc analysis]
    }
}

proc arcs_cells {plan} {
    lmap instance [dict get $plan instances] {dict get $instance cell}
}

# copies of a cell under the given names
proc arcs_widened {library names {cell arcs_inv}} {
    set group [::twinpin::liberty::child $library cell $cell]
    foreach name $names {
        dict set group names [list "\"$name\""]
        set library [::twinpin::liberty::append_item $library [list group $group]]
    }
    return $library
}

proc arcs_report {reports header} {
    foreach report $reports {
        if {[dict get $report header] eq $header} {
            return $report
        }
    }
    error "no report $header"
}

# the timing_type of every timing group of one pin, changed from one value to another
proc arcs_retyped {library cell pin from to} {
    set cell_group [::twinpin::liberty::child $library cell $cell]
    set items {}
    foreach item [dict get $cell_group items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
                && [::twinpin::liberty::unquote [lindex [dict get [lindex $item 1] names] 0]] eq $pin} {
            set pin_group [lindex $item 1]
            set pin_items {}
            foreach pin_item [dict get $pin_group items] {
                if {[lindex $pin_item 0] eq "group" && [dict get [lindex $pin_item 1] type] eq "timing"} {
                    set timing [lindex $pin_item 1]
                    if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type {}]] eq $from} {
                        set timing [::twinpin::liberty::set_attribute $timing timing_type "\"$to\""]
                    }
                    set pin_item [list group $timing]
                }
                lappend pin_items $pin_item
            }
            dict set pin_group items $pin_items
            set item [list group $pin_group]
        }
        lappend items $item
    }
    dict set cell_group items $items
    set changed [::twinpin::liberty::remove_children $library cell $cell]
    return [::twinpin::liberty::append_item $changed [list group $cell_group]]
}

# a copy of the small library in the scratch folder, with a string map applied
proc arcs_copy {name map} {
    set path [file join $::scratch $name]
    set text [string map $map $::library_text]
    if {$text eq $::library_text} {
        error "the map changes nothing in $name"
    }
    ::twinpin::write_file $path $text
    return $path
}

# rows of an axis that a lookup at each value reads, as OpenSTA picks them
proc arcs_rows {axis values} {
    set rows {}
    foreach value $values {
        set row 0
        while {$row < [llength $axis] - 2 && $value >= [lindex $axis $row+1]} {
            incr row
        }
        lappend rows $row [expr {$row + 1}]
    }
    return [lsort -unique -integer $rows]
}

# the small library in tests/cases/arcs holds 19 arcs over 5 cells
proc arcs_small_limits {} {
    set ::saved_limits [list $::twinpin::arcs::least_arcs $::twinpin::arcs::least_cells]
    set ::twinpin::arcs::least_arcs 19
    set ::twinpin::arcs::least_cells 5
}

proc arcs_restore_limits {} {
    lassign $::saved_limits ::twinpin::arcs::least_arcs ::twinpin::arcs::least_cells
}

# sample

test arcs-sample-1 {a small library gives every arc, hold checks with -min} -body {
    join [arcs_listing $plan] \n
} -result {arcs_dfbbp SET_B RESET_B non_seq_setup max
arcs_dfbbp SET_B RESET_B non_seq_hold max
arcs_dfbbp CLK Q rising_edge max
arcs_dfrtp CLK CLK min_pulse_width max
arcs_dfrtp CLK D setup max
arcs_dfrtp CLK D hold min
arcs_dfrtp RESET_B RESET_B min_pulse_width max
arcs_dfrtp CLK RESET_B recovery max
arcs_dfrtp CLK RESET_B removal max
arcs_dfrtp CLK Q rising_edge max
arcs_dfrtp RESET_B Q clear max
arcs_dfsbn CLK_N D setup max
arcs_dfsbn CLK_N D hold min
arcs_dfsbn CLK_N Q falling_edge max
arcs_dfsbn SET_B Q preset max
arcs_ebufn A Z combinational max
arcs_ebufn TE_B Z three_state_enable max
arcs_ebufn TE_B Z three_state_disable max
arcs_inv A Y combinational max}

test arcs-sample-2 {cells in the other order give the same sample} -body {
    set reversed [dict replace $library items [lreverse [dict get $library items]]]
    expr {[::twinpin::arcs::sample $reversed] eq $plan}
} -result 1

# 67 cells: the 64 combinational ones give runs starting at 0, 16, 32 and 48, every 25th
# cell adds those at 0, 25 and 50, and the own cell of the kit comes in at 60
test arcs-sample-3 {runs per class, every 25th cell and the own cells of the kit} -body {
    set names [lmap index [lsearch -all [lrepeat 60 x] x] {format a%02d $index}]
    lappend names arcs_case__inv_8 nokit__inv_8
    arcs_cells [::twinpin::arcs::sample [arcs_widened $library $names]]
} -result {a00 a16 a25 a32 a48 a50 arcs_case__inv_8 arcs_dfbbp arcs_dfrtp arcs_dfsbn arcs_ebufn}

test arcs-sample-4 {an own cell gives all its arcs} -body {
    set extended [arcs_widened $library {arcs_case__einvp_1} arcs_ebufn]
    set names [lmap index [lsearch -all [lrepeat 30 x] x] {format a%02d $index}]
    set extended [arcs_widened $extended $names]
    lsearch -all -inline -index 0 [arcs_listing [::twinpin::arcs::sample $extended]] arcs_case__einvp_1
} -result {{arcs_case__einvp_1 A Z combinational max} {arcs_case__einvp_1 TE_B Z three_state_enable max} {arcs_case__einvp_1 TE_B Z three_state_disable max}}

test arcs-sample-5 {the counts per class} -body {
    ::twinpin::arcs::counts $plan
} -result {combinational 2 three_state_enable 1 three_state_disable 1 rising_edge 2 falling_edge 1 clear 1 preset 1 setup 2 hold 2 recovery 1 removal 1 non_seq_setup 1 non_seq_hold 1 min_pulse_width 2}

test arcs-sample-6 {a library without a falling edge flop fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_dfsbn]}
} -result {library(arcs_case): no cell has a falling_edge arc}

test arcs-sample-7 {a library without a three-state cell fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_ebufn]}
} -result {library(arcs_case): no cell has a three_state_enable arc}

test arcs-sample-8 {a library without a non-sequential check fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_dfbbp]}
} -result {library(arcs_case): no cell has a non_seq_setup arc}

test arcs-sample-9 {a cell with a bus is left out} -body {
    set changed [arcs_widened $library {arcs_inv_copy}]
    set inverter [::twinpin::liberty::child $changed cell arcs_inv]
    set inverter [::twinpin::liberty::append_item $inverter [list group [::twinpin::liberty::group bus {"D"} {}]]]
    set changed [::twinpin::liberty::remove_children $changed cell arcs_inv]
    set changed [::twinpin::liberty::append_item $changed [list group $inverter]]
    arcs_cells [::twinpin::arcs::sample $changed]
} -result {arcs_dfbbp arcs_dfrtp arcs_dfsbn arcs_ebufn arcs_inv_copy}

test arcs-sample-10 {the rise and fall forms of a timing type give its class} -body {
    set changed [arcs_retyped $library arcs_ebufn Z three_state_enable three_state_enable_rise]
    set changed [arcs_retyped $changed arcs_ebufn Z three_state_disable three_state_disable_fall]
    set changed [arcs_retyped $changed arcs_inv Y combinational combinational_fall]
    set changed [arcs_retyped $changed arcs_dfbbp RESET_B non_seq_setup_rising non_seq_setup_falling]
    expr {[lsort [arcs_listing [::twinpin::arcs::sample $changed]]] eq [lsort [arcs_listing $plan]]}
} -result 1

test arcs-sample-11 {a timing type that no kit uses is not sampled} -body {
    set changed [arcs_retyped $library arcs_dfrtp RESET_B min_pulse_width minimum_period]
    set listing [arcs_listing [::twinpin::arcs::sample $changed]]
    list [llength $listing] [lsearch -inline $listing {arcs_dfrtp RESET_B RESET_B *}]
} -result {18 {}}

test arcs-sample-12 {a timing type outside the list fails} -body {
    arcs_failure {::twinpin::arcs::sample [arcs_retyped $library arcs_inv Y combinational combinatonal]}
} -result {library(arcs_case): cell arcs_inv pin Y has timing_type combinatonal, which has no arc class}

test arcs-sample-13 {clock pins and load axes of a cell} -body {
    set cell [lsearch -inline -index 1 [::twinpin::arcs::cells $library] arcs_dfbbp]
    list [dict get $cell clocks] [dict get $cell axes]
} -result {CLK {Q {1.0 50.0}}}

test arcs-sample-14 {every input pin of a sampled cell has a driver} -body {
    set probes [dict get $plan probes]
    list [dict get $plan driver] [llength $probes] [lindex $probes 0] [lindex $probes end]
} -result {{cell arcs_inv from A to Y} 13 {probe c0 cell arcs_dfbbp pin CLK driver d0} {probe c4 cell arcs_inv pin A driver d12}}

test arcs-sample-15 {a library without a one-input cell to drive the loads fails} -body {
    arcs_failure {::twinpin::arcs::sample [::twinpin::liberty::remove_children $library cell arcs_inv]}
} -result {library(arcs_case): no cell with one input and one output can drive the pin loads}

proc arcs_sized {arcs cells} {
    dict create library library(nokit) arcs [lrepeat $arcs {}] instances [lrepeat $cells {}]
}

test arcs-enough-1 {60 arcs over 20 cells are enough} -body {
    ::twinpin::arcs::enough [arcs_sized 60 20]
} -result {}

test arcs-enough-2 {59 arcs are too few} -body {
    arcs_failure {::twinpin::arcs::enough [arcs_sized 59 20]}
} -result {library(nokit): the sample holds 59 arcs, 60 at least are needed}

test arcs-enough-3 {19 cells are too few} -body {
    arcs_failure {::twinpin::arcs::enough [arcs_sized 60 19]}
} -result {library(nokit): the sample holds 19 cells, 20 at least are needed}

# units and points

proc arcs_unit {values} {
    set changed $::library
    dict set changed items [lsearch -all -inline -not -index 1 [dict get $changed items] capacitive_load_unit]
    if {[llength $values]} {
        set changed [::twinpin::liberty::append_item $changed [::twinpin::liberty::complex capacitive_load_unit $values]]
    }
    return $changed
}

test arcs-unit-1 {a library in pF and one in fF} -body {
    lmap {unit expected} [list {} 1000.0 {1 ff} 1.0 {10 {"fF"}} 10.0] {
        set scale [::twinpin::arcs::load_unit [expr {$unit eq "" ? $library : [arcs_unit $unit]}]]
        expr {abs($scale - $expected) < 1e-12 * $expected}
    }
} -result {1 1 1}

test arcs-unit-2 {a library without a capacitance unit fails} -body {
    arcs_failure {::twinpin::arcs::load_unit [arcs_unit {}]}
} -result {library(arcs_case): the library needs exactly one capacitive_load_unit (factor, unit)}

test arcs-unit-3 {a capacitance unit in aF fails} -body {
    arcs_failure {::twinpin::arcs::load_unit [arcs_unit {1 af}]}
} -result {library(arcs_case): capacitive_load_unit (1, af) is not understood}

set axis {0.5 1.3 3.4 9.0 23.5 61.5 161.0}

test arcs-place-1 {below, above and in an interval of the load axis} -body {
    lmap place {below 1 2 4 6 above} {format %.4f [::twinpin::arcs::place $axis $place]}
} -result {0.3000 0.7400 1.9300 13.3500 91.3500 225.4000}

test arcs-place-2 {an interval past the last one is the last one} -body {
    lmap value [list [::twinpin::arcs::place $axis 7] [::twinpin::arcs::place {1.0 50.0} 2]] {format %.4f $value}
} -result {91.3500 15.7000}

test arcs-place-3 {an axis of one value} -body {
    lmap place {below 1 4 above} {::twinpin::arcs::place {2.0} $place}
} -result {1.2 2.0 2.0 2.8}

test arcs-points-1 {the slews read every row of the slew and constraint axes} -body {
    set slew_axis [lmap step {0 1 2 3 4 5 6} {expr {0.01 * 150 ** ($step / 6.0)}}]
    set data {}
    set clock {}
    foreach {point slew clock_slew place} $::twinpin::arcs::points {
        lappend data [expr {$slew / 1000.0}]
        lappend clock [expr {$clock_slew / 1000.0}]
    }
    list [arcs_rows $slew_axis $data] [arcs_rows $slew_axis $clock] \
        [arcs_rows {0.01 0.5 1.5} $data] [arcs_rows {0.01 0.5 1.5} $clock] [arcs_rows {0.01 0.75 1.5} $clock]
} -result {{0 1 2 3 4 5 6} {0 1 2 3 4 5 6} {0 1 2} {0 1 2} {0 1 2}}

test arcs-points-2 {the loads read every column of a load axis} -body {
    set loads [lmap {point slew clock place} $::twinpin::arcs::points {::twinpin::arcs::place $axis $place}]
    arcs_rows $axis $loads
} -result {0 1 2 3 4 5 6}

test arcs-points-3 {the clock slew differs from the data slew at every point} -body {
    lmap {point slew clock place} $::twinpin::arcs::points {expr {$slew != $clock}}
} -result {1 1 1 1 1}

test arcs-stimulus-1 {slews and loads of each point} -body {
    lmap point [::twinpin::arcs::stimulus $plan] {list {*}[lrange $point 0 2] [lrange [lindex $point 3] 0 1]}
} -result {{p1 6.1 81.0 {u0_Q 15.7000}} {p2 37.3 413.0 {u0_Q 70.0000}} {p3 171.0 2230.0 {u0_Q 0.6000}} {p4 903.0 6.8 {u0_Q 15.7000}} {p5 2090.0 15.7 {u0_Q 15.7000}}}

test arcs-stimulus-2 {the clock ports} -body {
    ::twinpin::arcs::clock_ports $plan
} -result {u0_CLK u1_CLK u2_CLK_N}

# netlist and script

test arcs-verilog-1 {pins on their own ports, copies on their drivers} -body {
    set text [::twinpin::arcs::verilog $plan]
    list [regexp -inline -line {^module .*$} $text] [regexp -all -line {^  input } $text] \
        [regexp -all -line {^  wire } $text] [regexp -inline -line {^  arcs_dfrtp u1 .*$} $text] \
        [regexp -inline -line {^  arcs_ebufn c3 .*$} $text] [regexp -inline -line {^  arcs_inv d12 .*$} $text]
} -result {{{module arcs (u0_CLK, u0_D, u0_RESET_B, u0_SET_B, u0_Q, u1_CLK, u1_D, u1_RESET_B, u1_Q, u2_CLK_N, u2_D, u2_SET_B, u2_Q, u3_A, u3_TE_B, u3_Z, u4_A, u4_Y, d0_A, d1_A, d2_A, d3_A, d4_A, d5_A, d6_A, d7_A, d8_A, d9_A, d10_A, d11_A, d12_A);}} 26 13 {{  arcs_dfrtp u1 (.CLK(u1_CLK), .D(u1_D), .RESET_B(u1_RESET_B), .Q(u1_Q));}} {{  arcs_ebufn c3 (.A(n10), .TE_B(n11), .Z());}} {{  arcs_inv d12 (.A(d12_A), .Y(n12));}}}

test arcs-script-1 {reports at five points, then the loads} -body {
    set text [::twinpin::arcs::script $plan /nokit/arcs_case.lib /nokit/arcs.v]
    regexp {foreach \{instance from to analysis\} \{([^\}]*)\}} $text - pairs
    regexp {foreach \{probe cell pin driver from to\} \{([^\}]*)\}} $text - loads
    list [llength [regexp -all -inline -line {^    p[0-9] } $text]] [lrange $pairs 0 11] [expr {[llength $pairs] / 4}] \
        [lrange $loads 0 5] [expr {[llength $loads] / 6}] [regexp -inline -line {^set clocks .*$} $text] \
        [regexp -inline -line {^read_liberty .*$} $text]
} -result {5 {u0 SET_B RESET_B max u0 CLK Q max u1 CLK CLK max} 16 {c0 arcs_dfbbp CLK d0 A Y} 13 {{set clocks {u0_CLK u1_CLK u2_CLK_N}}} {{read_liberty {/nokit/arcs_case.lib}}}}

# log reader

test arcs-log-1 {a good log gives 16 reports at each point and 13 loads} -body {
    set last [arcs_report $reports {arc p5 u4 A Y max}]
    list [llength $reports] [dict get $last header] [dict get $last types] \
        [lmap row [dict get $last rows] {
            if {[dict get $row kind] ne "result"} continue
            list [dict get $row quantity] [lindex [dict get $row text] end]
        }]
} -result {93 {arc p5 u4 A Y max} combinational {{delay 0.3058816195} {slew 0.1767101735} {{driver waveform slew} 176.7101745605} {delay 0.3657224476} {slew 0.2131122351} {{driver waveform slew} 213.1122283936}}}

test arcs-log-2 {a warning fails} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases warning.log]] warning.log}
} -result {warning.log:1: OpenSTA: Warning 1245: arcs_case.lib line 301, unknown timing_sense negative_unat.}

test arcs-log-3 {a garbled number fails with its line} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases garbled.log]] garbled.log}
} -result {garbled.log:646: unparsed line in the report of u4 A to Y (p1 point, -max): 0.0099999998 | 0.02O9999997     0.1570000052}

test arcs-log-4 {a log cut inside a report fails} -body {
    arcs_failure {::twinpin::arcs::read_log [::twinpin::read_file [file join $cases truncated.log]] truncated.log}
} -result {truncated.log:575: the report of u3 TE_B to Z (p1 point, -max) ends where the end of edge TE_B ^ -> Z 1Z was expected}

test arcs-log-5 {an empty report fails} -body {
    set start [string first "Library:" $good [string first "twinpin arc p1 u1 CLK D max" $good]]
    set end [string first "twinpin arc p1 u1 CLK D min" $good]
    arcs_failure {::twinpin::arcs::read_log [string replace $good $start [expr {$end - 1}] ""] empty.log}
} -result {empty.log:121: OpenSTA reported no arc for u1 CLK to D (p1 point, -max)}

test arcs-log-6 {a log without its end line fails} -body {
    arcs_failure {::twinpin::arcs::read_log [string map {"twinpin end" ""} $good] noend.log}
} -result {noend.log:4159: the OpenSTA log ends before the end of the run}

test arcs-log-7 {an edge of another pin fails} -body {
    arcs_failure {::twinpin::arcs::read_log [string map {"A ^ -> Y v" "B ^ -> Y v"} $good] edge.log}
} -result {edge.log:640: edge B ^ -> Y v is not one of u4 A to Y (p1 point, -max)}

test arcs-log-8 {an error line fails} -body {
    arcs_failure {::twinpin::arcs::read_log "Error: arcs.v, line 3 syntax error\n$good" error.log}
} -result {error.log:1: OpenSTA: Error: arcs.v, line 3 syntax error}

test arcs-log-9 {a load report gives the rise and fall capacitance of its pin} -body {
    set load [lindex $reports end]
    list [dict get $load header] [dict get $load capacitance]
} -result {{load c4 arcs_inv A d12 A Y} {rise {value 0.0024000001 line 4139} fall {value 0.0022000000 line 4114}}}

test arcs-log-10 {a load report without its fall capacitance fails} -body {
    set start [string first "twinpin load c4" $good]
    set text [string replace $good $start end [string map {"capacitance = 0.0022000000" "load = 0.0022000000"} \
        [string range $good $start end]]]
    arcs_failure {::twinpin::arcs::read_log $text noload.log}
} -result {noload.log:4106: d12 A to Y (load of c4/A) shows no fall load}

test arcs-log-11 {a load report with two fall capacitances fails} -body {
    set start [string first "twinpin load c4" $good]
    set end [string first "Delay =" $good $start]
    set text [string replace $good $start $end [string map {"capacitance = 0.0022000000" "capacitance = 0.0022000001"} \
        [string range $good $start $end]]]
    arcs_failure {::twinpin::arcs::read_log $text twoloads.log}
} -result {twoloads.log:4124: d12 A to Y (load of c4/A) shows fall loads 0.0022000001 and 0.0022000000}

test arcs-log-12 {a setup check sees the clock slew apart from the data slew} -body {
    set report [arcs_report $reports {arc p3 u1 CLK D max}]
    lrange [lmap row [dict get $report rows] {
        if {![regexp {(\w+_pin_transition) = (\S+)} [dict get $row text] - name value]} continue
        list $name $value
    }] 0 1
} -result {{related_pin_transition 2.2300000191} {constrained_pin_transition 0.1710000038}}

# checks against the sample

test arcs-verify-1 {the good log holds every sampled arc and load} -body {
    ::twinpin::arcs::verify $plan $reports good.log
} -result {}

test arcs-verify-2 {a hold check shown as a setup check fails} -body {
    set text [string map {"Arc type: hold" "Arc type: setup"} $good]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text hold.log] hold.log}
} -result {hold.log:153: arcs_dfrtp CLK to D: no hold arc in the report at p1, only setup}

test arcs-verify-3 {a missing report fails} -body {
    set cut [string first "twinpin arc p5" $good]
    set text "[string range $good 0 [expr {$cut - 1}]]twinpin end\n"
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text short.log] short.log}
} -result {short.log: the log holds 64 reports, the script asks for 93}

test arcs-verify-4 {a report of another cell fails} -body {
    set text [string map {"Cell: arcs_inv" "Cell: arcs_buf"} $good]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text cell.log] cell.log}
} -result {cell.log:637: u4 A to Y (p1 point, -max) reports cell arcs_buf, the netlist holds arcs_inv}

test arcs-verify-5 {a delay arc without its slew fails} -body {
    set start [string first "twinpin arc p1 u4 A Y max" $good]
    set delay [string first "Delay =" $good $start]
    set from [string first "-------" $good $delay]
    set to [string first "......" $good $from]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log [string replace $good $from [expr {$to - 1}] ""] noslew.log] noslew.log}
} -result {noslew.log:640: arcs_inv A to Y: edge A ^ -> Y v of the combinational arc gives no slew at p1}

test arcs-verify-6 {a load report of another pin fails} -body {
    set text [string map {"twinpin load c4 arcs_inv A" "twinpin load c4 arcs_inv B"} $good]
    arcs_failure {::twinpin::arcs::verify $plan [::twinpin::arcs::read_log $text pin.log] pin.log}
} -result {pin.log:4106: report of d12 A to Y (load of c4/B) where load c4 arcs_inv A d12 A Y was asked for}

# comparison

set larger [::twinpin::arcs::read_log [string map {"Delay = 0.0613423511" "Delay = 0.0613423512"} $good] larger.log]

test arcs-compare-1 {equal logs pass} -body {
    ::twinpin::arcs::compare $reports $reports original.log written.log
} -result {}

test arcs-compare-2 {a larger written delay fails and names the arc} -body {
    arcs_failure {::twinpin::arcs::compare $reports $larger good.log larger.log}
} -result {larger.log:650: arcs_inv u4 A to Y (p1 point, -max): combinational A ^ -> Y v, delay is 0.0613423512 in the written copy and 0.0613423511 in the original (good.log:650)}

test arcs-compare-3 {a larger original delay fails and names the arc} -body {
    arcs_failure {::twinpin::arcs::compare $larger $reports larger.log good.log}
} -result {good.log:650: arcs_inv u4 A to Y (p1 point, -max): combinational A ^ -> Y v, delay is 0.0613423511 in the written copy and 0.0613423512 in the original (larger.log:650)}

test arcs-compare-4 {a check one step smaller fails} -body {
    set smaller [::twinpin::arcs::read_log [string map {"Check = -0.0223637633" "Check = -0.0223637634"} $good] smaller.log]
    arcs_failure {::twinpin::arcs::compare $reports $smaller good.log smaller.log}
} -result {smaller.log:167: arcs_dfrtp u1 CLK to D (p1 point, -min): hold CLK ^ -> D ^, check is -0.0223637634 in the written copy and -0.0223637633 in the original (good.log:167)}

test arcs-compare-5 {an arc set the written copy lacks fails} -body {
    set start [string first "Library:" $good [string first "twinpin arc p1 u1 CLK RESET_B max" $good]]
    set start [string first "Library:" $good [expr {$start + 1}]]
    set end [string first "twinpin arc p1 u1 CLK Q max" $good]
    set fewer [::twinpin::arcs::read_log [string replace $good $start [expr {$end - 1}] ""] fewer.log]
    arcs_failure {::twinpin::arcs::compare $reports $fewer good.log fewer.log}
} -result {fewer.log:216: arcs_dfrtp u1 CLK to RESET_B (p1 point, -max): the written copy ends where the original has Library: arcs_case}

test arcs-compare-6 {numbers are compared by value} -body {
    set signed [::twinpin::arcs::read_log [string map {"Table value = 0.0000000000" "Table value = -0.0000000000"} $good] signed.log]
    ::twinpin::arcs::compare $reports $signed good.log signed.log
} -result {}

set start [string first "twinpin load c4" $good]
set heavier [::twinpin::arcs::read_log [string replace $good $start end [string map \
    {"capacitance = 0.0024000001" "capacitance = 0.0024000002"} [string range $good $start end]]] heavier.log]

test arcs-compare-7 {a larger written pin capacitance fails and names the pin} -body {
    arcs_failure {::twinpin::arcs::compare $reports $heavier good.log heavier.log}
} -result {heavier.log:4139: arcs_inv pin A: rise capacitance is 0.0024000002 in the written copy and 0.0024000001 in the original (good.log:4139)}

test arcs-compare-8 {a larger original pin capacitance fails and names the pin} -body {
    arcs_failure {::twinpin::arcs::compare $heavier $reports heavier.log good.log}
} -result {good.log:4139: arcs_inv pin A: rise capacitance is 0.0024000001 in the written copy and 0.0024000002 in the original (heavier.log:4139)}

# OpenSTA runs

test arcs-sta-1 {an identical copy passes, the original parsed by the check} -setup {
    arcs_small_limits
    file mkdir $scratch
} -body {
    set copy [file join $scratch copy.lib]
    file copy -force $library_path $copy
    ::twinpin::arcs::check $library_path $copy [file join $scratch same]
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -result {19 arcs over 5 cells and 13 pin loads equal at 5 points (2 combinational, 1 three_state_enable, 1 three_state_disable, 2 rising_edge, 1 falling_edge, 1 clear, 1 preset, 2 setup, 2 hold, 1 recovery, 1 removal, 1 non_seq_setup, 1 non_seq_hold, 2 min_pulse_width)}

test arcs-sta-2 {one table value changed fails, naming the arc} -setup {
    arcs_small_limits
} -body {
    set changed [arcs_copy changed.lib {{"0.021, 0.157"} {"0.022, 0.157"}}]
    arcs_failure {::twinpin::arcs::check $library_path $changed [file join $scratch changed] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:646: arcs_inv u4 A to Y (p1 point, -max): combinational A ^ -> Y v, delay table is 0.0219999999 in the written copy and 0.0209999997 in the original (*/original/sta.log:646)}

test arcs-sta-3 {a written copy that draws a warning fails} -setup {
    arcs_small_limits
} -body {
    set broken [arcs_copy broken.lib {{timing_sense : "negative_unate";} {timing_sense : "negative_unat";}}]
    arcs_failure {::twinpin::arcs::check $library_path $broken [file join $scratch broken] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:1: OpenSTA: Warning 1245: *broken.lib line 301, unknown timing_sense negative_unat.}

test arcs-sta-4 {a missing OpenSTA fails} -setup {
    arcs_small_limits
    set saved [expr {[info exists ::env(STA)] ? $::env(STA) : ""}]
    set ::env(STA) nokit
} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch missing] $library}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(STA)
    } else {
        set ::env(STA) $saved
    }
    arcs_restore_limits
    file delete -force $scratch
} -result {paths: OpenSTA (nokit) is not on PATH}

test arcs-sta-5 {a missing written copy fails} -body {
    arcs_failure {::twinpin::arcs::check $library_path /nokit/arcs_case.lib [file join $scratch none] $library}
} -result {/nokit/arcs_case.lib: cannot read the library}

test arcs-sta-6 {a tree that is no library group fails} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch tree] [list $library]}
} -match glob -result {*/arcs_case.lib: the parsed tree is not a library group}

test arcs-sta-7 {the kit sample limits apply to the check} -body {
    arcs_failure {::twinpin::arcs::check $library_path $library_path [file join $scratch limits] $library}
} -result {library(arcs_case): the sample holds 19 arcs, 60 at least are needed}

test arcs-sta-8 {a written copy that OpenSTA cannot read fails} -setup {
    arcs_small_limits
    file mkdir $scratch
} -body {
    set cut [file join $scratch cut.lib]
    ::twinpin::write_file $cut [string range $library_text 0 [string first {cell ("arcs_dfrtp")} $library_text]]
    arcs_failure {::twinpin::arcs::check $library_path $cut [file join $scratch cut] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log: OpenSTA failed: Error: *cut.lib line 112, syntax error}

test arcs-sta-9 {a hold arc reported without -min fails although both logs agree} -setup {
    arcs_small_limits
    set saved_classes $::twinpin::arcs::classes
    dict set ::twinpin::arcs::classes hold {max check hold}
    file mkdir $scratch
} -body {
    set copy [file join $scratch copy.lib]
    file copy -force $library_path $copy
    arcs_failure {::twinpin::arcs::check $library_path $copy [file join $scratch nomin] $library}
} -cleanup {
    set ::twinpin::arcs::classes $saved_classes
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/original/sta.log:*: arcs_dfrtp CLK to D: no hold arc in the report at p1, only setup}

test arcs-sta-10 {an arc that both copies lose fails} -setup {
    arcs_small_limits
} -body {
    set start [string first {timing_type : "three_state_disable";} $library_text]
    set start [string last {timing ()} $library_text $start]
    set end [string first "        \}\n    \}\n    cell" $library_text $start]
    set lost [file join $scratch lost.lib]
    ::twinpin::write_file $lost [string replace $library_text $start [expr {$end - 1}] ""]
    arcs_failure {::twinpin::arcs::check $lost $lost [file join $scratch lost] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/original/sta.log:*: arcs_ebufn TE_B to Z: no three_state_disable arc in the report at p1, only tristate enable}

test arcs-sta-11 {a rise capacitance alone changed fails, naming the cell and pin} -setup {
    arcs_small_limits
} -body {
    set heavier [arcs_copy heavier.lib {{rise_capacitance : 0.0024;} {rise_capacitance : 0.0025;}}]
    arcs_failure {::twinpin::arcs::check $library_path $heavier [file join $scratch heavier] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:4139: arcs_inv pin A: rise capacitance is 0.0024999999 in the written copy and 0.0024000001 in the original (*/original/sta.log:4139)}

test arcs-sta-12 {a capacitance moved into the pin group before fails, naming the cell and pin} -setup {
    arcs_small_limits
} -body {
    set moved [arcs_copy moved.lib [list "        \}\n        pin (\"TE_B\") \{\n            capacitance : 0.0024;\n" \
        "            capacitance : 0.0024;\n        \}\n        pin (\"TE_B\") \{\n"]]
    arcs_failure {::twinpin::arcs::check $library_path $moved [file join $scratch moved] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:*: arcs_ebufn pin A: rise capacitance is 0.0024000001 in the written copy and 0.0015000000 in the original (*/original/sta.log:*)}

test arcs-sta-13 {a values table with its rows reversed fails, naming the arc} -setup {
    arcs_small_limits
} -body {
    set first {"0.029, 0.243"}
    set second {"0.083, 0.331"}
    set gap ", \\\n                        "
    set reversed [arcs_copy reversed.lib [list "values ($first$gap$second);" "values ($second$gap$first);"]]
    arcs_failure {::twinpin::arcs::check $library_path $reversed [file join $scratch reversed] $library}
} -cleanup {
    arcs_restore_limits
    file delete -force $scratch
} -match glob -result {*/written/sta.log:*: arcs_inv u4 A to Y (p1 point, -max): combinational A v -> Y ^, delay table is 0.0829999968 in the written copy and 0.0289999992 in the original (*/original/sta.log:*)}

cleanupTests
