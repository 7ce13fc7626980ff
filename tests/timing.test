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

proc worst {records out slew load} {
    ::twinpin::timing::lookup [::twinpin::timing::index $records] A negative_unate $out $slew $load
}

test timing-worst-1 {slowest side vector wins, with its own transition} -body {
    list [worst $records rise 0.1 0.01] [worst $records fall 0.1 0.01]
} -result {{40e-12 20e-12} {25e-12 10e-12}}

test timing-worst-2 {the same with the records in the other order} -body {
    set reversed [lreverse $records]
    list [worst $reversed rise 0.1 0.01] [worst $reversed fall 0.1 0.01]
} -result {{40e-12 20e-12} {25e-12 10e-12}}

test timing-worst-3 {a point with no run is an error, never a default} -body {
    failure {worst $records rise 0.2 0.01}
} -result {timing: no rise delay of A (negative_unate) at slew 0.2 and load 0.01}

test timing-worst-4 {a delay without its transition is an error} -body {
    failure {worst [lrange $records 0 0] rise 0.1 0.01}
} -result {one: run 0 has no transition}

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

cleanupTests
