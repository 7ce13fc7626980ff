package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases history]
set have_kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
testConstraint kit $have_kit
testConstraint ngspice [expr {$have_kit && [auto_execok ngspice] ne ""}]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# one line of a list file, alone in a file of its own
proc one_line {line} {
    set path [file join [temporaryDirectory] history_one.list]
    ::twinpin::write_file $path "$line\n"
    return $path
}

# a library of the committed hd flip-flop with its removal and recovery tables replaced by
# VALUE at every point
proc flip_flop_library {value} {
    set sample [::twinpin::samples::path sky130_fd_sc_hd tt sky130_fd_sc_hd__dfrtp_1]
    set text [::twinpin::read_file $sample]
    set rows [join [lrepeat 3 "\"[join [lrepeat 3 $value] {, }]\""] ", \\\n"]
    foreach type {recovery_rising removal_rising} {
        regsub "(timing_type : $type ;\[^\}\]*values \\()\[^)\]*\\)" $text "\\1$rows)" text
    }
    set path [file join [temporaryDirectory] history_dfrtp_1.lib]
    ::twinpin::write_file $path $text
    return $path
}

proc plan_of {row_text value} {
    set path [flip_flop_library $value]
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set row [lindex [::twinpin::history::rows [one_line $row_text]] 0]
    return [::twinpin::history::plan $context [::twinpin::liberty::read_library $path] $path $row]
}

set running {running  cell dfrtp_1  kind removal  point {0.01 0.01}  edge 0.02  preamble {RESET_B 0 0  RESET_B 1 0.3  D 1 2.2  RESET_B 0 2.4}  clock 6.0  watch 6.0}

# the list

test history-1 {rows are read with every time in seconds} -body {
    set rows [::twinpin::history::rows [file join $cases good.list]]
    lmap row $rows {
        list [dict get $row name] [dict get $row kind] [dict get $row point] [format %.3g [dict get $row edge]] \
            [format %.3g [dict get $row clock]] [lmap entry [dict get $row preamble] {lreplace $entry 2 2 [format %.3g [lindex $entry 2]]}] \
            [file tail [dict get $row where]]
    }
} -result {{running removal {0.01 0.01} 2e-11 6e-09 {{RESET_B 0 0} {RESET_B 1 3e-10} {D 1 2.2e-09} {RESET_B 0 2.4e-09}} good.list:2} {pulsed recovery {0.5 0.01} 5e-11 4e-09 {{D 1 0} {CLK 1 6e-10} {CLK 0 1.2e-09}} good.list:4}}

test history-2 {every garbled line fails with the file and line named} -body {
    set messages {}
    foreach line [split [string trim [::twinpin::read_file [file join $cases garbled.list]]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        regsub -all {[^ ]*history_one.list} [failure {::twinpin::history::rows [one_line $line]}] history_one.list message
        lappend messages $message
    }
    join $messages \n
} -result {history_one.list:1: expected a name and key value pairs
history_one.list:1: unknown key load, expected cell, kind, point, edge, preamble, clock, watch
history_one.list:1: key kind given twice
history_one.list:1: no watch
history_one.list:1: kind 'setup' is neither removal nor recovery
history_one.list:1: point '0.01' is not a constrained and a related slew
history_one.list:1: slew '-0.5' is not a positive number
history_one.list:1: clock 'six' is not a positive number
history_one.list:1: preamble holds 5 words, not pin level time triples
history_one.list:1: preamble D high 2.2: level 'high' is neither 0 nor 1
history_one.list:1: preamble RESET_B 0 -0.3: time '-0.3' is not a time in ns
history_one.list:1: preamble RESET_B 1 0.005: the edge would start before time 0
history_one.list:1: preamble RESET_B 0 0.31: not an edge's width after the pin's last entry
history_one.list:1: expected a name and key value pairs}

test history-3 {a list without a row and a missing list fail} -body {
    list [failure {::twinpin::history::rows [file join $cases empty.list]}] \
        [failure {::twinpin::history::rows [file join $cases none.list]}]
} -match glob -result {{*empty.list: holds no history} {*none.list: cannot read file}}

test history-4 {the committed list reads} -body {
    lmap row [::twinpin::history::rows [::twinpin::history::list_file]] {list [dict get $row name] [dict get $row kind]}
} -result {{running_reset removal} {clock_under_reset recovery}}

# waveforms and figures

test history-5 {a pin's corners: its level at time 0, edges centred on their times, then the event} -body {
    set row [lindex [::twinpin::history::rows [one_line $running]] 0]
    list [lmap value [::twinpin::history::corners $row RESET_B {6.2e-9 1e-11 1}] {format %.4g $value}] \
        [lmap value [::twinpin::history::corners $row CLK] {format %.4g $value}]
} -result {{0 0 2.9e-10 0 3.1e-10 1 2.39e-09 1 2.41e-09 0 6.195e-09 0 6.205e-09 1} {0 0}}

test history-6 {a waveform is read between its points, and held past its ends} -body {
    set times {0 1 3}
    set values {0.0 1.0 2.0}
    lmap time {-1 0.5 2.0 3 4} {::twinpin::history::at $times $values $time}
} -result {0.0 0.5 1.5 2.0 2.0}

set removal_plan [dict create settled 1.0 stored 0 final 0 at 2.0]
set recovery_plan [dict create settled 1.0 stored 0 final 1 at 2.0]

test history-7 {the largest departure is found wherever it lies, and only after the state check} -body {
    set first [::twinpin::history::figures {0 0.5 1.5 2.5 3} {1.8 0.0 0.3 0.1 0.0} $removal_plan 1.8]
    set second [::twinpin::history::figures {0 0.5 1.5 2.5 3} {1.8 0.0 0.1 0.3 0.0} $removal_plan 1.8]
    list [dict get $first departure] [dict get $second departure] [format %.2f [dict get $first start]]
} -result {0.3 0.3 0.15}

test history-8 {the first crossing toward the final level is timed, by a straight line} -body {
    set figures [::twinpin::history::figures {0 1 2 3 4 5} {0.0 0.0 0.0 1.8 0.0 1.8} $recovery_plan 1.8]
    set none [::twinpin::history::figures {0 1 2 3} {0.0 0.0 0.5 0.8} $recovery_plan 1.8]
    list [dict get $figures cross] [dict get $none cross]
} -result {2.5 {}}

proc removal_figures {departure end} {
    return [dict create start 0.0 end $end departure $departure cross ""]
}

test history-9 {a removal passes within 10 % of VDD of the stored level and fails just past it} -body {
    list [::twinpin::history::judge removal [removal_figures 0.179 0.0] $removal_plan 1.8 ""] \
        [::twinpin::history::judge removal [removal_figures 0.181 0.0] $removal_plan 1.8 ""] \
        [::twinpin::history::judge removal [dict create start 0.181 end 0.0 departure 0.181 cross ""] $removal_plan 1.8 ""]
} -result {{1 1} {1 0} {0 0}}

test history-10 {a recovery passes up to 110 % of its reference delay and fails past it or without a crossing} -body {
    set reference 1e-10
    lmap figures [list \
        [dict create start 0.0 end 1.8 departure 1.8 cross [expr {2.0 + 1.0999e-10}]] \
        [dict create start 0.0 end 1.8 departure 1.8 cross [expr {2.0 + 1.1001e-10}]] \
        [dict create start 0.0 end 1.6 departure 1.8 cross [expr {2.0 + 1e-10}]] \
        [dict create start 0.0 end 1.8 departure 1.8 cross ""]] {
        ::twinpin::history::judge recovery $figures [dict replace $recovery_plan at 2.0] 1.8 $reference
    }
} -result {{1 1} {1 0} {1 0} {1 0}}

# plans against a written library

test history-11 {a removal row tries the written value and the one 2 % or 1 ps short, timed from the clock edge} -constraints kit -body {
    set plan [plan_of $running 0.2]
    list [lmap trial [dict get $plan trials] {list [dict get $trial name] [format %.4g [dict get $trial value]]}] \
        [dict get $plan table] [format %.5g [dict get $plan settled]] [format %.3g [dict get $plan stop]] \
        [lmap value [lrange [dict get [lindex [dict get $plan trials] 0] clear] end-3 end] {format %.5g $value}]
} -result {{{written 2e-10} {short 1.96e-10}} rise_constraint 5.8917e-09 1.2e-08 {6.1917e-09 0 6.2083e-09 1}}

test history-12 {a recovery row runs its large margin first} -constraints kit -body {
    set plan [plan_of {pulsed cell dfrtp_1 kind recovery point {0.5 0.01} edge 0.05 preamble {D 1 0  CLK 1 0.6  CLK 0 1.2}  clock 4.0  watch 3.0} -0.1]
    lmap trial [dict get $plan trials] {list [dict get $trial name] [format %.4g [dict get $trial value]]}
} -result {{large 1.925e-09} {written -1e-10} {short -1.02e-10}}

test history-13 {a preamble that leaves nothing to check, or runs into the event, fails with its line} -constraints kit -body {
    set messages {}
    foreach row [list \
        {clock_high cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  CLK 1 1.0} clock 6.0 watch 6.0} \
        {released cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  RESET_B 1 1.0} clock 6.0 watch 6.0} \
        {data_low cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  D 0 1.0} clock 6.0 watch 6.0} \
        {pin cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  Q 1 1.0} clock 6.0 watch 6.0} \
        {late cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  CLK 1 5.0  CLK 0 5.95} clock 6.0 watch 6.0} \
        {watch cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0} clock 6.0 watch 0.2} \
        {point cell dfrtp_1 kind removal point {0.02 0.01} edge 0.02 preamble {D 1 0} clock 6.0 watch 6.0}] {
        lappend messages [failure {plan_of $row 0.2}]
    }
    join $messages \n
} -match glob -result {*:1: CLK ends the preamble high, so it cannot rise at the clock edge
*:1: RESET_B ends the preamble released, so there is nothing to release
*:1: D ends the preamble low, so a capture would not show on Q
*:1: preamble pin Q is not the clock, data or clear of sky130_fd_sc_hd__dfrtp_1
*:1: the first event edge starts at 5.9917 ns, less than 0.1000 ns after the preamble ends
*:1: the written value 0.2000 ns releases RESET_B after the watch ends
*:1: *history_dfrtp_1.lib sky130_fd_sc_hd__dfrtp_1 has no removal_rising rise_constraint of RESET_B at RESET_B 0.02, CLK 0.01}

test history-17 {the preamble may end just before the state check and the release just before the watch ends} -constraints kit -body {
    set results {}
    foreach {name end watch} {inside 5.88 6.0 outside 5.885 6.0 watch_inside 1.0 0.21 watch_outside 1.0 0.208} {
        set row "$name cell dfrtp_1 kind removal point {0.01 0.01} edge 0.02 preamble {D 1 0  CLK 1 0.5  CLK 0 $end} clock 6.0 watch $watch"
        set message [failure {plan_of $row 0.2}]
        lappend results $name [expr {$message eq "no error" ? "planned" : [regsub {^.*:1: } $message {}]}]
    }
    join $results \n
} -result {inside
planned
outside
the first event edge starts at 5.9917 ns, less than 0.1000 ns after the preamble ends
watch_inside
planned
watch_outside
the written value 0.2000 ns releases RESET_B after the watch ends}

test history-14 {the deck ramps the clock edge and alters the clear for each trial} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set row [lindex [::twinpin::history::rows [one_line $running]] 0]
    set plan [plan_of $running 0.2]
    set deck [::twinpin::history::deck $context $row $plan]
    list [regexp {vclock CLK 0 pwl\(0 0 5.99166666666667e-09 0 6.00833333333333e-09 1.8\)} $deck] \
        [regexp -all {alter @vclear\[pwl\] = h_clear} $deck] [regexp -all {\ntran 1e-12 1.2e-08 0 4.16666666666667e-12\n} $deck] \
        [regexp -all {write history.raw v\(Q\)} $deck]
} -result {1 2 2 2}

test history-15 {a row whose cell the library lacks fails} -constraints kit -body {
    set path [file join [temporaryDirectory] history_none.lib]
    ::twinpin::write_file $path "library (test) \{\n    cell (\"sky130_fd_sc_hd__inv_8\") \{\n        area : 1;\n    \}\n\}\n"
    set message [failure {::twinpin::history::check sky130_fd_sc_hd tt [::twinpin::liberty::read_library $path] $path \
        [one_line $running]}]
    file delete $path
    set message
} -match glob -result {*history_one.list:1: *history_none.lib holds no sky130_fd_sc_hd__dfrtp_1}

test history-16 {a stand-in whose output starts high fails with its run folder} -constraints ngspice -body {
    set path [flip_flop_library 0.2]
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    dict set context netlist [file join $cases high.spice]
    dict set context kit history_test
    set row [lindex [::twinpin::history::rows [one_line $running]] 0]
    set message [failure {::twinpin::history::check_row $context [::twinpin::liberty::read_library $path] $path $row}]
    file delete -force [file join $::twinpin::home build check history_test]
    set message
} -match glob -result {*build/check/history_test/tt/sky130_fd_sc_hd__dfrtp_1/history_running: sky130_fd_sc_hd__dfrtp_1 removal_rising RESET_B rise_constraint at RESET_B 0.01, CLK 0.01 from running (*:1), written value: Q was 1.800 V before the event, so the preamble did not leave the stored state}

file delete [file join [temporaryDirectory] history_one.list] [file join [temporaryDirectory] history_dfrtp_1.lib]
cleanupTests
