package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases grid]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test grid-load-1 {a committed grid reads back} -body {
    set grid [::twinpin::grid::load [file join $cases good.tcl]]
    list [dict get $grid index_1] [dict get $grid index_2] [dict get $grid worst_percent]
} -result {{0.01 0.05 0.2} {0.001 0.01} 61.0}

test grid-load-2 {a decreasing index and a garbled line fail with file and line} -body {
    list [failure {::twinpin::grid::load [file join $cases decreasing.tcl]}] \
        [failure {::twinpin::grid::load [file join $cases garbled.tcl]}] \
        [failure {::twinpin::grid::load [file join $cases missing.tcl]}]
} -match glob -result {{*decreasing.tcl: index_1 must be increasing numbers*} {*garbled.tcl:2: expected*} {*missing.tcl: cannot read file}}

test grid-checks-1 {a 7 x 7 grid has 84 interval midpoints and 36 cell centres} -body {
    set grid [dict create index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}]
    set counts [dict create]
    foreach check [::twinpin::grid::checks $grid] {
        dict incr counts [lindex $check 2]
    }
    list [dict get $counts slew] [dict get $counts load] [dict get $counts centre]
} -result {42 42 36}

test grid-split-1 {split intervals gain their midpoint as liberty prints it} -body {
    ::twinpin::grid::split_axis {0.01 0.0230506 0.0531329} {0 1}
} -result {0.01 0.0165253 0.0230506 0.03809175 0.0531329}

test grid-worst-1 {the interval with the larger miss is split, whatever the order} -body {
    list [::twinpin::grid::worst_interval {{2 0.9} {4 1.3}} 1] [::twinpin::grid::worst_interval {{4 1.3} {2 0.9}} 1] \
        [::twinpin::grid::worst_interval {{4 1.3}} 0] [::twinpin::grid::worst_interval {} 1]
} -result {4 4 {} {}}

test grid-bound-1 {the bound is 5 % or 2 ps, whichever is larger} -body {
    lmap value {100e-12 20e-12 -100e-12} {format %.3g [::twinpin::grid::bound $value]}
} -result {5e-12 2e-12 5e-12}

# a delay surface d = 10 ps + 100 s * slew * load + 30 ps * load^2 / 1e-4 (curved in load only)
proc surface {slew load} {
    expr {10e-12 + 1e-10 * $slew * $load / 1e-3 + 30e-12 * ($load * $load) / 1e-4}
}
proc fake_index {slews loads} {
    set index [dict create]
    foreach slew $slews {
        foreach load $loads {
            foreach out {rise fall} {
                dict set index [::twinpin::timing::point_key A negative_unate $out $slew $load] \
                    [list [surface $slew $load] 5e-12]
            }
        }
    }
    return $index
}

test grid-errors-1 {a surface bilinear in slew misses only along the load axis} -body {
    set index [fake_index {0.1 0.15 0.2} {0.001 0.0055 0.01}]
    set grid [dict create index_1 {0.1 0.2} index_2 {0.001 0.01}]
    set along_slew [::twinpin::grid::largest [::twinpin::grid::errors $index {{A negative_unate combinational {} {rise fall}}} $grid 0.15 0.001]]
    set along_load [::twinpin::grid::largest [::twinpin::grid::errors $index {{A negative_unate combinational {} {rise fall}}} $grid 0.1 0.0055]]
    list [expr {$along_slew < 1e-9}] [expr {$along_load > 1.0}] \
        [::twinpin::grid::centre_axis $index {{A negative_unate combinational {} {rise fall}}} $grid 0 0 0.15 0.0055]
} -result {1 1 load}

test grid-errors-2 {a missing simulated point is an error} -body {
    set index [fake_index {0.1 0.2} {0.001 0.01}]
    failure {::twinpin::grid::errors $index {{A negative_unate combinational {} {rise fall}}} {index_1 {0.1 0.2} index_2 {0.001 0.01}} 0.15 0.001}
} -match glob -result {timing: no rise delay of A (negative_unate) at slew 0.15*}

test grid-arcs-1 {every side vector of a2bb2oi_1 is an arc of its own, with both output edges} -body {
    set arcs [::twinpin::grid::arc_edges [::twinpin::timing::arcs [::twinpin::deck::context sky130_fd_sc_hd tt a2bb2oi_1]]]
    list [llength $arcs] [lindex $arcs 0] [lindex $arcs end]
} -result {12 {A1_N positive_unate combinational !A2_N&!B1&!B2 {rise fall}} {B2 negative_unate combinational A1_N&A2_N&B1 {rise fall}}}

test grid-arcs-2 {a three-state enable or disable arc gathers the one output edge of each of its jobs, and has no condition} -body {
    set arcs [::twinpin::grid::arc_edges [::twinpin::timing::arcs [::twinpin::deck::context sky130_fd_sc_hd tt einvp_1]]]
    lmap arc $arcs {lreplace $arc 0 0}
} -result {{negative_unate combinational TE {rise fall}} {positive_unate three_state_enable {} {rise fall}} {negative_unate three_state_disable {} {rise fall}}}

test grid-due-1 {a miss of 79 % of the bound is left alone and one of 81 % asks for a point} -body {
    list [::twinpin::grid::due 0.79] [::twinpin::grid::due 0.81]
} -result {0 1}

test grid-accept-1 {a final miss of 99 % of the bound is kept and 101 % fails} -body {
    list [catch {::twinpin::grid::accept case 0.99 here}] [failure {::twinpin::grid::accept case 1.01 here}]
} -result {0 {case: the grid misses the bound, 101 % of it at here}}

cleanupTests
