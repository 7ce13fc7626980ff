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

set hd [::twinpin::kit::header [dict get [::twinpin::kit::paths sky130_fd_sc_hd tt] liberty]]
set hdll [::twinpin::kit::header [dict get [::twinpin::kit::paths sky130_fd_sc_hdll tt] liberty]]

test deck-ramp-1 {hd derate 1.0: a 10 ps table slew is a 16.67 ps ramp} -body {
    near [::twinpin::deck::ramp $hd 10e-12] [expr {10e-12 / 0.6}]
} -result 1

test deck-ramp-2 {hdll derate 0.75: a 1.5 ns table slew is a 1.875 ns ramp} -body {
    near [::twinpin::deck::ramp $hdll 1.5e-9] 1.875e-9
} -result 1

test deck-ramp-3 {hdll writes a measured 0.45 ns as a 0.6 ns transition} -body {
    near [::twinpin::deck::transition $hdll 0.45e-9] 0.6e-9
} -result 1

test deck-ramp-4 {thresholds out of order are refused} -body {
    failure {::twinpin::deck::ramp [dict merge $hd {slew_lower_threshold_pct_rise 80.0 slew_upper_threshold_pct_rise 20.0}] 1e-11}
} -result {header: slew thresholds 80.0 and 20.0 are not in order}

test deck-fill-1 {an unfilled placeholder is an error naming the template} -body {
    failure {::twinpin::deck::fill timing {@CELL@ x}}
} -match glob -result {decks/timing.sp: placeholder @*@ is not filled}

test deck-number-1 {non-finite and garbled numbers are refused} -body {
    list [failure {::twinpin::deck::number NaN}] [failure {::twinpin::deck::number Inf}] \
        [failure {::twinpin::deck::number 1.2.3}] [failure {::twinpin::deck::compose run_x {}}]
} -result {{deck: not a finite number: NaN} {deck: not a finite number: Inf} {deck: not a finite number: 1.2.3} {deck: vector run_x is empty}}

test deck-compose-1 {negative values are bracketed so that compose keeps them apart} -body {
    ::twinpin::deck::compose run_current {1e-4 -2e-4 0}
} -result {compose run_current values 0.0001 (-0.0002) 0}

test deck-capacitance-1 {inv_8 capacitance deck: 28 runs, fourth load, source-held output} -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]
    set runs [::twinpin::capacitance::plan $context A]
    set deck [::twinpin::capacitance::deck $context A $runs]
    list [llength $runs] [regexp {\ncload Y 0 2.27538e-14\n} $deck] \
        [lsort -unique [lmap run $runs {dict get $run method}]] \
        [regexp {compose run_hold values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1} $deck]
} -result {28 1 {output source} 1}

test deck-timing-1 {xnor2_1 timing job holds B at its side level} -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt xnor2_1]
    set arc [::twinpin::timing::job_arc $context timing_A_1]
    set runs [::twinpin::timing::plan $context $arc {{0.01 0.0005} {1.5 0.0695901}}]
    set deck [::twinpin::timing::deck $context $arc $runs]
    list [dict get $arc sense] [llength $runs] [regexp {\nvside_B B 0 dc 1.8\n} $deck] \
        [lmap run $runs {dict get $run output_edge}]
} -result {positive_unate 4 1 {rise fall rise fall}}

test deck-context-1 {an unknown cell is refused} -body {
    failure {::twinpin::deck::context sky130_fd_sc_hd tt nokit}
} -match glob -result {*nokit*}

cleanupTests
