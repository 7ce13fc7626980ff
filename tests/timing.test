package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {x y} {
    expr {abs($x - $y) <= 1e-9 * abs($y)}
}

# delay and transition of one run at one point
proc result {run side out slew load delay transition} {
    set common [dict create pin A sense negative_unate side $side output_edge $out \
        table_slew $slew table_load $load run $run index 0 unit s]
    list [dict merge $common [dict create quantity delay value $delay]] \
        [dict merge $common [dict create quantity transition value $transition]]
}

set records [concat \
    [result one {B 0} rise 0.1 0.01 30e-12 50e-12] \
    [result two {B 1} rise 0.1 0.01 40e-12 20e-12] \
    [result three {B 0} fall 0.1 0.01 25e-12 10e-12] \
    [result four {B 1} fall 0.1 0.01 22e-12 60e-12]]

proc worst {records out slew load {type combinational} {condition {}}} {
    ::twinpin::timing::lookup [::twinpin::timing::index $records] A negative_unate $out $slew $load $type $condition
}

test timing-side-1 {each side vector of a combinational arc keeps its own delay and transition} -body {
    list [worst $records rise 0.1 0.01 combinational !B] [worst $records rise 0.1 0.01 combinational B] \
        [worst $records fall 0.1 0.01 combinational !B] [worst $records fall 0.1 0.01 combinational B]
} -result {{30e-12 50e-12} {40e-12 20e-12} {25e-12 10e-12} {22e-12 60e-12}}

test timing-side-2 {the same with the records in the other order} -body {
    set reversed [lreverse $records]
    list [worst $reversed rise 0.1 0.01 combinational !B] [worst $reversed fall 0.1 0.01 combinational B]
} -result {{30e-12 50e-12} {22e-12 60e-12}}

test timing-side-3 {a side vector that was never simulated is an error, never the slowest} -body {
    failure {worst $records rise 0.1 0.01}
} -result {timing: no rise delay of A (negative_unate) at slew 0.1 and load 0.01}

# the two clock levels of a clear arc have no when condition, so the slowest level is kept
set cleared [lmap record $records {dict replace $record timing_type clear side [string map {B CLK} [dict get $record side]]}]

test timing-worst-1 {slowest state wins where the arc has no condition, with its own transition} -body {
    list [worst $cleared rise 0.1 0.01 clear] [worst $cleared fall 0.1 0.01 clear]
} -result {{40e-12 20e-12} {25e-12 10e-12}}

test timing-worst-2 {the same with the records in the other order} -body {
    set reversed [lreverse $cleared]
    list [worst $reversed rise 0.1 0.01 clear] [worst $reversed fall 0.1 0.01 clear]
} -result {{40e-12 20e-12} {25e-12 10e-12}}

test timing-worst-3 {a point with no run is an error, never a default} -body {
    failure {worst $records rise 0.2 0.01 combinational B}
} -result {timing: no rise delay of A (negative_unate when B) at slew 0.2 and load 0.01}

test timing-worst-4 {a delay without its transition is an error} -body {
    failure {worst [lrange $records 0 0] rise 0.1 0.01 combinational !B}
} -result {one: run 0 has no transition}

test timing-condition-1 {a combinational side vector reads as the kit writes it, other types have none} -body {
    list [::twinpin::timing::condition {timing_type combinational side {A2_N 0 B1 1 B2 0}}] \
        [::twinpin::timing::condition {side {S 1}}] \
        [::twinpin::timing::condition {timing_type clear side {CLK 0 D 1}}] \
        [::twinpin::timing::condition {timing_type combinational side {}}] \
        [::twinpin::timing::condition {timing_type combinational}]
} -result {!A2_N&B1&!B2 S {} {} {}}

test timing-condition-2 {a condition reads back to its side vector, and its sdf_cond names the levels} -body {
    list [::twinpin::timing::side_of !A2_N&B1&!B2 here] [::twinpin::timing::side_of {} here] \
        [::twinpin::timing::sdf_condition !B1&B2]
} -result {{A2_N 0 B1 1 B2 0} {} {B1 == 1'b0 && B2 == 1'b1}}

test timing-condition-3 {a garbled or repeated condition fails} -body {
    list [failure {::twinpin::timing::side_of A&&B here}] [failure {::twinpin::timing::side_of A&!A here}] \
        [failure {::twinpin::timing::side_of (A|B) here}]
} -result {{here: when condition 'A&&B' is not a conjunction of distinct pins} {here: when condition 'A&!A' is not a conjunction of distinct pins} {here: when condition '(A|B)' is not a conjunction of distinct pins}}

test timing-tables-1 {tables follow the grid, rows by slew} -body {
    set grid {index_1 {0.1 0.2} index_2 {0.01 0.02}}
    set all {}
    foreach slew {0.1 0.2} base {0 100} {
        foreach load {0.01 0.02} step {0 10} {
            foreach out {rise fall} {
                lappend all {*}[result r$slew$load$out {} $out $slew $load [expr {($base + $step + 1) * 1e-12}] 1e-12]
            }
        }
    }
    lmap row [dict get [::twinpin::timing::tables $all A negative_unate $grid] cell_rise] {
        lmap value $row {format %.3g $value}
    }
} -result {{1e-12 1.1e-11} {1.01e-10 1.11e-10}}

# an inverter output falling linearly from 1.8 V to 0 between 1.0 and 1.6 ns
set header [::twinpin::kit::header [dict get [::twinpin::kit::paths sky130_fd_sc_hdll tt] liberty]]
set context [dict create header $header vdd 1.8]
set plot [dict create plotname case variables {time v(a) v(y)} vectors [dict create \
    time {0.0 1e-10 1.1e-9 1.0e-9 1.6e-9 3e-9} \
    v(a) {0.0 0.0 1.8 1.8 1.8 1.8} \
    v(y) {1.8 1.8 1.8 1.8 0.0 0.0}]]
dict set plot vectors time {0.0 1e-10 1.1e-9 1.2e-9 1.8e-9 3e-9}
set run [dict create pin A output Y edge rise output_edge fall]

test timing-measure-1 {delay at 50 % and transition over the derate (hdll 0.75)} -body {
    set found [::twinpin::timing::measure $context case 0 $run $plot]
    list [near [dict get [lindex $found 0] value] [expr {1.5e-9 - 0.6e-9}]] \
        [near [dict get [lindex $found 1] value] [expr {0.36e-9 / 0.75}]]
} -result {1 1}

# the same edge stretched so that the transition lands just inside and just outside 100 ns
proc stretched {seconds} {
    set plot $::plot
    set start 1.5e-9
    dict set plot vectors time [list 0.0 1e-10 1.1e-9 $start [expr {$start + $seconds}] [expr {$start + 2 * $seconds}]]
    return $plot
}

test timing-measure-3 {a transition of 99 ns is kept and one of 101 ns is out of range} -body {
    list [catch {::twinpin::timing::measure $context case 0 $run [stretched [expr {99e-9 * 0.75 / 0.6}]]}] \
        [catch {::twinpin::timing::measure $context case 0 $run [stretched [expr {101e-9 * 0.75 / 0.6}]]}]
} -result {0 1}

test timing-measure-2 {an output that never falls stops the job} -body {
    set stuck $plot
    dict set stuck vectors v(y) {1.8 1.8 1.8 1.8 1.8 1.8}
    failure {::twinpin::timing::measure $context case 0 $run $stuck}
} -match glob -result {case (run 0): output Y did not complete its fall edge*}

test timing-levels-1 {hdll slew thresholds of 20 and 80 % at 1.8 V} -body {
    lmap level [::twinpin::timing::slew_levels $header 1.8 fall] {format %.4g $level}
} -result {0.36 1.44}

test timing-levels-2 {thresholds just inside the rails are kept, the rails themselves are not} -body {
    set inside [dict merge $header {slew_lower_threshold_pct_rise 0.001 slew_upper_threshold_pct_rise 99.999}]
    list [llength [::twinpin::timing::slew_levels $inside 1.8 rise]] \
        [failure {::twinpin::timing::slew_levels [dict merge $header {slew_lower_threshold_pct_rise 0.0}] 1.8 rise}] \
        [failure {::twinpin::timing::slew_levels [dict merge $header {slew_upper_threshold_pct_rise 100.0}] 1.8 rise}]
} -result {2 {header: slew_lower_threshold_pct_rise 0.0 is not between 0 and 100} {header: slew_upper_threshold_pct_rise 100.0 is not between 0 and 100}}

test timing-levels-3 {unequal thresholds pass in order and fail reversed, equal ones fail} -body {
    list [lmap level [::twinpin::timing::slew_levels [dict merge $header {slew_lower_threshold_pct_fall 30.0 slew_upper_threshold_pct_fall 70.0}] 1.0 fall] {format %.3g $level}] \
        [failure {::twinpin::timing::slew_levels [dict merge $header {slew_lower_threshold_pct_fall 70.0 slew_upper_threshold_pct_fall 30.0}] 1.0 fall}] \
        [failure {::twinpin::timing::slew_levels [dict merge $header {slew_lower_threshold_pct_fall 50.0 slew_upper_threshold_pct_fall 50.0}] 1.0 fall}]
} -result {{0.3 0.7} {header: slew thresholds of the fall edge are not in order} {header: slew thresholds of the fall edge are not in order}}

test timing-levels-4 {a missing or garbled threshold and an unknown edge are refused} -body {
    list [failure {::twinpin::timing::slew_levels [dict remove $header slew_upper_threshold_pct_rise] 1.8 rise}] \
        [failure {::twinpin::timing::slew_levels [dict merge $header {slew_lower_threshold_pct_rise 2O}] 1.8 rise}] \
        [failure {::twinpin::timing::slew_levels $header 1.8 either}]
} -result {{header: no slew_upper_threshold_pct_rise} {header: slew_lower_threshold_pct_rise 2O is not between 0 and 100} {timing: edge either is neither rise nor fall}}

# the deck of one inv_8 point with step counts set for the test and put back after
proc inv_deck {name value} {
    set saved [set ::twinpin::timing::$name]
    set ::twinpin::timing::$name $value
    try {
        set context [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]
        set arc [::twinpin::timing::job_arc $context timing_A_0]
        return [::twinpin::timing::deck $context $arc [::twinpin::timing::plan $context $arc {{0.1 0.01}}]]
    } finally {
        set ::twinpin::timing::$name $saved
    }
}

test timing-deck-1 {the deck measures the edge at the slew thresholds and reruns at its share} -body {
    set deck [inv_deck edge_steps 40]
    list [regexp {meas tran edge_start when v\(Y\)=0.36 rise=1} $deck] \
        [regexp {meas tran edge_end when v\(Y\)=0.36 fall=1} $deck] \
        [regexp {let fine = \(edge_end - edge_start\) / 40\n} $deck] \
        [regexp {let tmax = run_ramp\[k\] / 40\n} $deck] \
        [regexp {tail} [lsearch -inline -all -regexp [split $deck \n] {let (tmax|fine) =}]]
} -result {1 1 1 1 0}

test timing-deck-2 {one step an edge is the least count, none or a garbled count is refused} -body {
    list [regexp {/ 1\n} [inv_deck edge_steps 1]] \
        [failure {inv_deck edge_steps 0}] [failure {inv_deck ramp_steps 4x}] [failure {inv_deck edge_steps {}}]
} -result {1 {timing: edge_steps is 0, not a whole number of steps} {timing: ramp_steps is 4x, not a whole number of steps} {timing: edge_steps is , not a whole number of steps}}

# one inv_8 point swept with first tails of 0.2 and 0.3 ns, and a 1 pF point with a tail so
# short that the output cannot finish; the three sessions run at once to keep the test short
set point_script [file join [file dirname [file normalize [info script]]] cases timing point.tcl]
set point_base [file join [file dirname [file dirname [file normalize [info script]]]] build tests timing_point_[pid]]
proc point_command {name tail tail_per_farad extensions slew load} {
    list [info nameofexecutable] $::point_script $tail $tail_per_farad $extensions $slew $load [file join $::point_base $name]
}
set point_error [failure {::twinpin::run::parallel [list \
    [point_command short 1e-12 0 0 0.01 1.03547] \
    [point_command first 2e-10 5e3 6 0.08780345 0.0005] \
    [point_command second 3e-10 5e3 6 0.08780345 0.0005]] 3}]

proc point_records {name} {
    lindex [::twinpin::records::load [file join $::point_base $name records.tcl]] 1
}

test timing-tail-1 {a longer first tail moves no figure of the point by more than 0.1 %} -body {
    set first [point_records first]
    set second [point_records second]
    set moved {}
    foreach a $first b $second {
        foreach key {edge quantity} {
            if {[dict get $a $key] ne [dict get $b $key]} {
                error "records out of step: [dict get $a $key] and [dict get $b $key]"
            }
        }
        if {abs([dict get $b value] - [dict get $a value]) > 1e-3 * abs([dict get $a value])} {
            lappend moved "[dict get $a edge] [dict get $a quantity] [dict get $a value] [dict get $b value]"
        }
    }
    list [llength $first] [llength $second] $moved
} -result {4 4 {}}

# the step comes from the first run's transition, which is within a few per cent of the
# written run's, so the bound allows 5 % over the share
test timing-tail-2 {every step of a written run is at most a 40th of its output transition} -body {
    set hd [::twinpin::kit::header [dict get [::twinpin::kit::paths sky130_fd_sc_hd tt] liberty]]
    set plots [::twinpin::run::plots [file join $point_base first run] timing.raw 2]
    set records [point_records first]
    set over {}
    set transitions [lmap record $records {
        if {[dict get $record quantity] ne "transition"} continue
        set record
    }]
    foreach plot $plots record $transitions {
        set time [::twinpin::raw::vector $plot time]
        set longest 0.0
        foreach earlier [lrange $time 0 end-1] later [lrange $time 1 end] {
            set longest [expr {max($longest, $later - $earlier)}]
        }
        set share [expr {[dict get $record value] * [dict get $hd slew_derate_from_library] / $::twinpin::timing::edge_steps}]
        if {$longest > 1.05 * $share} {
            lappend over "[dict get $record edge] $longest $share"
        }
    }
    list [llength $plots] $over
} -result {2 {}}

test timing-tail-3 {an output that never finishes its edge stops the session at the measure} -body {
    set point_error
} -match glob -result {*1 of 3 jobs failed*timing_point_*short*run.try: ngspice: Error: measure*edge_start*out of interval*}

file delete -force $point_base

# job, sense and side vector of every arc of a cell as arcs sees it
proc arc_list {inputs output function} {
    set pins [dict create $output [dict create direction output function $function]]
    set context [dict create cell case inputs $inputs outputs [list $output] info [dict create kind combinational pins $pins]]
    lmap arc [::twinpin::timing::arcs $context] {list [dict get $arc job] [dict get $arc sense] [dict get $arc side]}
}

test timing-arcs-1 {mux2i select has one job a sense, data inputs one a side vector} -body {
    arc_list {A0 A1 S} Y "(!A0&!S) | (!A1&S)"
} -result {{timing_A0_0 negative_unate {A1 0 S 0}} {timing_A0_1 negative_unate {A1 1 S 0}} {timing_A1_0 negative_unate {A0 0 S 1}} {timing_A1_1 negative_unate {A0 1 S 1}} {timing_S_0 negative_unate {A0 0 A1 1}} {timing_S_1 positive_unate {A0 1 A1 0}}}

test timing-arcs-2 {a buffer has one job with no side input} -body {
    arc_list {A} X "(A)"
} -result {{timing_A_0 positive_unate {}}}

test timing-arcs-3 {an output without a function is refused} -body {
    failure {arc_list {A} X ""}
} -result {function: empty function}

cleanupTests
