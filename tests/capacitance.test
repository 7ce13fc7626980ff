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

# one record in farads, fourth slew 1e-10 unless given
proc record {kind side edge window value {slew 1e-10} {method output}} {
    dict create quantity capacitance pin A kind $kind method $method side $side edge $edge \
        window $window slew $slew value $value unit F run case index 0
}

# the four windows of one run: the delay and slew windows take the ramp figure unless given
set run_index 0
proc pair {kind side edge ramp settled {slew 1e-10} {method output} {delay {}} {last {}}} {
    incr ::run_index
    set windows [list ramp $ramp settled $settled delay [expr {$delay eq "" ? $ramp : $delay}] \
        slew [expr {$last eq "" ? $ramp : $last}]]
    lmap {window value} $windows {
        dict replace [record $kind $side $edge $window $value $slew $method] index $::run_index
    }
}

set records [concat \
    [pair switching {B 0} rise 3.0e-15 3.4e-15] \
    [pair switching {B 1} rise 3.2e-15 3.5e-15] \
    [pair switching {B 0} fall 2.9e-15 3.3e-15] \
    [pair switching {B 1} fall 2.7e-15 3.1e-15] \
    [pair switching {B 0} rise 1.0e-15 3.3e-15 1e-11] \
    [pair switching {B 0} rise 3.9e-15 3.4e-15 1e-9] \
    [pair held {B 0} rise 2.5e-15 2.6e-15 1e-10 source] \
    [pair held {B 1} rise 2.4e-15 2.45e-15 1e-10 source] \
    [pair held {B 0} fall 2.2e-15 2.3e-15 1e-10 source] \
    [pair held {B 1} fall 2.1e-15 2.2e-15 1e-10 source]]

test capacitance-summary-1 {largest switching figure at the fourth slew, and its side vector} -body {
    set summary [::twinpin::capacitance::summary $records A 1e-10]
    list [dict get $summary rise] [dict get $summary rise_side] [dict get $summary fall] [dict get $summary fall_side]
} -result {3.2e-15 {B 1} 2.9e-15 {B 0}}

test capacitance-summary-2 {the same choice with the records in the other order} -body {
    set summary [::twinpin::capacitance::summary [lreverse $records] A 1e-10]
    list [dict get $summary rise] [dict get $summary rise_side] [dict get $summary fall] [dict get $summary fall_side]
} -result {3.2e-15 {B 1} 2.9e-15 {B 0}}

test capacitance-summary-3 {a range leaves out an output an ideal source holds, a faster slew and the slowest one} -body {
    set summary [::twinpin::capacitance::summary $records A 1e-10]
    list [dict get $summary rise_range] [dict get $summary fall_range]
} -result {{3e-15 3.2e-15} {2.7e-15 2.9e-15}}

# a2bb2oi_1 A1_N-like: three switching vectors, one side-held vector below them all
set spread [concat \
    [pair switching {B1 0} rise 2.01e-15 2.3e-15] \
    [pair switching {B1 1} rise 1.80e-15 2.2e-15] \
    [pair switching {B2 1} rise 1.95e-15 2.25e-15] \
    [pair held {A2_N 1} rise 1.74e-15 1.75e-15 1e-10 side] \
    [pair switching {B1 1} rise 1.70e-15 2.2e-15 1e-11] \
    [pair switching {B1 0} fall 2.0e-15 2.3e-15] \
    [pair held {A2_N 1} fall 1.8e-15 1.8e-15 1e-10 side]]

test capacitance-summary-9 {a range spans the switching vectors and the side-held one, in either record order} -body {
    lmap order [list $spread [lreverse $spread]] {
        set summary [::twinpin::capacitance::summary $order A 1e-10]
        list [dict get $summary rise_range] [dict get $summary fall_range] [dict get $summary rise] [dict get $summary fall]
    }
} -result [lrepeat 2 {{1.74e-15 2.01e-15} {1.8e-15 2e-15} 2.01e-15 2.0e-15}]

# nand2_1 A-like over five slews: a state's figure is the larger of its delay and slew windows
set run_index 0
set slewed [concat \
    [pair switching {B 1} rise 1.77e-15 2.06e-15 1e-10 output 1.90e-15 1.81e-15] \
    [pair held {B 0} rise 1.45e-15 1.42e-15 1e-10 side 1.78e-15 1.58e-15] \
    [pair switching {B 1} rise 2.05e-15 2.06e-15 6e-10 output 1.97e-15 2.13e-15] \
    [pair switching {B 1} rise 2.06e-15 2.06e-15 1.5e-9 output 2.01e-15 2.18e-15] \
    [pair held {B 0} rise 1.48e-15 1.43e-15 9.99e-11 side 1.74e-15 1.59e-15] \
    [pair held {B 0} rise 1.48e-15 1.43e-15 1e-11 side 1.70e-15 1.40e-15] \
    [pair held {B 1} rise 1.30e-15 1.30e-15 6e-10 source 1.30e-15 1.30e-15] \
    [pair switching {B 1} fall 1.76e-15 2.06e-15 1e-10 output 1.63e-15 1.73e-15] \
    [pair held {B 0} fall 1.45e-15 1.46e-15 1e-10 side 1.13e-15 1.35e-15] \
    [pair switching {B 1} fall 2.04e-15 2.06e-15 6e-10 output 1.65e-15 1.84e-15] \
    [pair held {B 0} fall 1.46e-15 1.46e-15 1.5e-9 side 1.14e-15 1.30e-15]]

test capacitance-summary-12 {a range takes the larger window of each state from the written slew to the second-to-last, in either order} -body {
    lmap order [list $slewed [lreverse $slewed]] {
        set summary [::twinpin::capacitance::summary $order A 1e-10]
        list [dict get $summary rise_range] [dict get $summary fall_range]
    }
} -result [lrepeat 2 {{1.78e-15 2.13e-15} {1.35e-15 1.84e-15}}]

test capacitance-summary-13 {a range of a pin measured at the written slew alone runs over that slew} -body {
    set summary [::twinpin::capacitance::summary [lmap record $slewed {
        expr {[dict get $record slew] == 1e-10 ? $record : [continue]}
    }] A 1e-10]
    list [dict get $summary rise_range] [dict get $summary fall_range]
} -result {{1.78e-15 1.9e-15} {1.35e-15 1.73e-15}}

test capacitance-summary-14 {a run without its slew window fails, naming the run} -body {
    set broken [lsearch -all -inline -not -exact $slewed [lindex $slewed 3]]
    failure {::twinpin::capacitance::summary $broken A 1e-10}
} -result {A: run case (run 1) has no slew window for its rise edge}

test capacitance-summary-15 {records without delay and slew windows fail and say how to remake them} -body {
    set old [lmap record $slewed {expr {[dict get $record window] in {ramp settled} ? $record : [continue]}}]
    failure {::twinpin::capacitance::summary $old A 1e-10}
} -result {A: no rise delay or slew window at slew 1e-10 s or slower in a state the pin takes in a circuit; records made before these windows are remade by make lib}

test capacitance-summary-11 {an edge that switches nothing spans its held states} -body {
    set ruled [lmap record [lrange $spread 12 15] {dict replace $record rule largest_held}]
    set below [lmap record $ruled {dict replace $record value 1.6e-15 side {A2_N 0} index 99}]
    set summary [::twinpin::capacitance::summary [concat $ruled $below [lrange $spread 20 27]] A 1e-10]
    list [dict get $summary rise_range] [dict get $summary rise] [dict get $summary rise_method]
} -result {{1.6e-15 1.74e-15} 1.74e-15 largest_held}

test capacitance-summary-10 {an edge written from a source-held run alone has no range and fails} -body {
    failure {::twinpin::capacitance::summary [list [dict replace [record held {} rise ramp 1e-15 1e-10 source] rule largest_held]] A 1e-10}
} -result {A: no rise delay or slew window at slew 1e-10 s or slower in a state the pin takes in a circuit; records made before these windows are remade by make lib}

test capacitance-summary-4 {miller part is settled switching less settled held of the same side vector} -body {
    set summary [::twinpin::capacitance::summary $records A 1e-10]
    list [near [dict get $summary rise_miller] [expr {3.5e-15 - 2.45e-15}]] \
        [near [dict get $summary fall_miller] [expr {3.3e-15 - 2.3e-15}]] [dict get $summary held_method]
} -result {1 1 source}

test capacitance-summary-5 {a negative miller part is kept with its sign} -body {
    set flipped [concat [pair switching {} rise 1e-15 1.0e-15] [pair held {} rise 1e-15 1.2e-15 1e-10 source] \
        [pair switching {} fall 1e-15 1.0e-15] [pair held {} fall 1e-15 1.1e-15 1e-10 source]]
    set summary [::twinpin::capacitance::summary $flipped A 1e-10]
    list [expr {[dict get $summary rise_miller] < 0}] [near [dict get $summary fall_miller] -1e-16]
} -result {1 1}

test capacitance-summary-6 {no switching run at the fourth slew is an error, never a default} -body {
    failure {::twinpin::capacitance::summary $records A 2e-10}
} -match glob -result {A: no switching rise capacitance at slew 2e-10 s}

test capacitance-summary-7 {a missing held run is an error} -body {
    failure {::twinpin::capacitance::summary [concat [pair switching {} rise 1e-15 1e-15] [pair switching {} fall 1e-15 1e-15]] A 1e-10}
} -match glob -result {*no settled held rise record*}

# a 10 fF pin charged over a 1 ns ramp, current as ngspice reports it (negative into the pin)
proc plot {capacitance {last 0.0}} {
    set current [expr {-$capacitance * 1.8 / 1e-9}]
    dict create plotname case variables {time i(vpin) v(y)} vectors [dict create \
        time {0.0 1e-10 1.1e-9 2e-9 3e-9} \
        i(vpin) [list 0.0 $current $current 0.0 0.0] \
        v(y) [list 1.8 1.8 0.9 $last $last]]
}

set run [dict create pin A output Y kind switching method output side {} edge rise slew 6e-10 \
    ramp 1e-9 load 2e-14 start 0.0 end 1.8 out_before 1 out_after 0 delay_share 0.5 slew_share 0.8]

# the ramp window holds 10 fF; the settled window adds the tail, 0.5 x 0.9 ns x 18 uA / 1.8 V = 4.5 fF
test capacitance-measure-1 {charge over swing of a known current, every window} -body {
    set found [::twinpin::capacitance::measure case 0 $run [plot 10e-15]]
    lmap record $found {list [dict get $record window] [format %.4g [dict get $record value]]}
} -result {{ramp 1e-14} {settled 1.45e-14} {delay 1e-14} {slew 1e-14}}

# 20 uA into the pin over the first half of a 1 ns ramp and 10 uA over the second: the delay
# window ends at 0.5 ns, 20 uA x 0.5 ns / 0.9 V = 11.11 fF; the slew window at 0.8 ns,
# (20 uA x 0.5 ns + 10 uA x 0.3 ns) / 1.44 V = 9.028 fF; the ramp window 15 nC / 1.8 V = 8.333 fF
test capacitance-measure-10 {the delay and slew windows end at their shares of the ramp} -body {
    set halves [plot 10e-15]
    dict set halves vectors time {0.0 1e-10 6e-10 6.00001e-10 1.1e-9 1.100001e-9 3e-9}
    dict set halves vectors i(vpin) {0.0 -2e-5 -2e-5 -1e-5 -1e-5 0.0 0.0}
    dict set halves vectors v(y) {1.8 1.8 1.2 1.2 0.9 0.0 0.0}
    lmap record [::twinpin::capacitance::measure case 0 $run $halves] {format %.4g [dict get $record value]}
} -result {8.333e-15 8.333e-15 1.111e-14 9.028e-15}

test capacitance-measure-9 {each record keeps the output change over the ramp window} -body {
    set found [::twinpin::capacitance::measure case 0 $run [plot 10e-15]]
    lmap record $found {format %.4g [dict get $record ramp_output_change]}
} -result {-0.9 -0.9 -0.9 -0.9}

test capacitance-shares-1 {the delay share is the input threshold and the slew share the last slew threshold of the edge} -body {
    set header {input_threshold_pct_rise 40.0 input_threshold_pct_fall 45.0 slew_upper_threshold_pct_rise 90.0
        slew_lower_threshold_pct_fall 15.0}
    list [::twinpin::capacitance::shares $header rise] [::twinpin::capacitance::shares $header fall]
} -result {{delay_share 0.4 slew_share 0.9} {delay_share 0.55 slew_share 0.85}}

test capacitance-shares-2 {a threshold missing, at 0 or 100 %, or garbled fails naming it} -body {
    set header {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 slew_upper_threshold_pct_rise 80.0
        slew_lower_threshold_pct_fall 20.0}
    list [failure {::twinpin::capacitance::shares [dict remove $header input_threshold_pct_fall] fall}] \
        [failure {::twinpin::capacitance::shares [dict replace $header slew_upper_threshold_pct_rise 100.0] rise}] \
        [failure {::twinpin::capacitance::shares [dict replace $header slew_lower_threshold_pct_fall 0.0] fall}] \
        [failure {::twinpin::capacitance::shares [dict replace $header input_threshold_pct_rise 5O] rise}] \
        [failure {::twinpin::capacitance::shares $header up}]
} -result {{header: no input_threshold_pct_fall} {header: slew_upper_threshold_pct_rise 100.0 is not between 0 and 100} {header: slew_lower_threshold_pct_fall 0.0 is not between 0 and 100} {header: input_threshold_pct_rise 5O is not between 0 and 100} {capacitance: edge up is neither rise nor fall}}

test capacitance-measure-2 {a figure above 1 pF is outside the physical range} -body {
    failure {::twinpin::capacitance::measure case 0 $run [plot 2e-12]}
} -match glob -result {case (run 0): ramp capacitance * F is outside 0 to 1 pF}

test capacitance-measure-6 {a settled figure of 0.986 pF is kept and one of 1.015 pF is out of range} -body {
    list [catch {::twinpin::capacitance::measure case 0 $run [plot 0.68e-12]}] \
        [catch {::twinpin::capacitance::measure case 0 $run [plot 0.70e-12]}]
} -result {0 1}

# the tail current is held at a share of the peak to the end of the record
proc tail_plot {share} {
    set plot [plot 10e-15]
    set peak -1.8e-5
    dict set plot vectors i(vpin) [list 0.0 $peak $peak [expr {$share * $peak}] [expr {$share * $peak}]]
    return $plot
}

test capacitance-measure-7 {a tail at 0.9e-3 of the peak has settled and one at 1.1e-3 has not} -body {
    list [catch {::twinpin::capacitance::measure case 0 $run [tail_plot 0.9e-3]}] \
        [catch {::twinpin::capacitance::measure case 0 $run [tail_plot 1.1e-3]}]
} -result {0 1}

test capacitance-measure-8 {each record keeps the last pin current, positive into the pin} -body {
    set found [::twinpin::capacitance::measure case 0 $run [tail_plot 0.9e-3]]
    lmap record $found {format %.4g [dict get $record last_current]}
} -result {1.62e-08 1.62e-08 1.62e-08 1.62e-08}

test capacitance-measure-3 {an output that did not switch stops the job} -body {
    failure {::twinpin::capacitance::measure case 0 $run [plot 10e-15 1.8]}
} -match glob -result {case (run 0): output Y ends at 1.8 V, expected 0* V}

test capacitance-measure-4 {a run whose pin current never settles stops the job} -body {
    set unsettled [plot 10e-15]
    dict set unsettled vectors i(vpin) {0.0 -1.8e-5 -1.8e-5 -1.8e-5 -1.8e-5}
    failure {::twinpin::capacitance::measure case 0 $run $unsettled}
} -match glob -result {case (run 0): pin current has not settled*}

test capacitance-measure-5 {a missing vector names the plot} -body {
    set broken [plot 10e-15]
    dict unset broken vectors i(vpin)
    failure {::twinpin::capacitance::measure case 0 $run $broken}
} -match glob -result {*no vector i(vpin)*}

# a cell as plan sees it: four kit slews and loads, 1 ns and 1 pF units
proc plan_context {cell inputs output function {slews {0.01 0.02 0.05 0.1}}} {
    set pins [dict create $output [dict create direction output function $function]]
    foreach pin $inputs {
        dict set pins $pin [dict create direction input]
    }
    dict create cell $cell inputs $inputs outputs [list $output] vdd 1.8 time_unit 1e-9 capacitance_unit 1e-12 \
        info [dict create kind combinational pins $pins index_1 $slews index_2 {0.0005 0.001 0.002 0.005}] \
        header {slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 1.0
            input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 slew_lower_threshold_pct_fall 20.0
            slew_upper_threshold_pct_fall 80.0}
}

# kind, method, side and logic levels of the output before and after, a state and edge
proc plan_states {runs} {
    lsort -unique [lmap run $runs {
        list [dict get $run kind] [dict get $run method] [dict get $run side] [dict get $run edge] \
            [dict get $run out_before] [dict get $run out_after]
    }]
}

test capacitance-plan-1 {a buffer has no side input, so a source holds its output} -body {
    set runs [::twinpin::capacitance::plan [plan_context buf {A} X "(A)"] A]
    list [llength $runs] [plan_states $runs] [lsort -unique [lmap run $runs {dict get $run load}]]
} -result {16 {{held source {} fall 1 0} {held source {} rise 0 1} {switching output {} fall 1 0} {switching output {} rise 0 1}} 5e-15}

test capacitance-plan-2 {a nand side input low holds the output, and no source is used} -body {
    plan_states [::twinpin::capacitance::plan [plan_context nand {A B} Y "(!A) | (!B)"] A]
} -result {{held side {B 0} fall 1 1} {held side {B 0} rise 1 1} {switching output {B 1} fall 0 1} {switching output {B 1} rise 1 0}}

test capacitance-plan-3 {mux2i select: both senses switch, and the two agreeing data vectors hold} -body {
    plan_states [::twinpin::capacitance::plan [plan_context mux {A0 A1 S} Y "(!A0&!S) | (!A1&S)"] S]
} -result {{held side {A0 0 A1 0} fall 1 1} {held side {A0 0 A1 0} rise 1 1} {held side {A0 1 A1 1} fall 0 0} {held side {A0 1 A1 1} rise 0 0} {switching output {A0 0 A1 1} fall 0 1} {switching output {A0 0 A1 1} rise 1 0} {switching output {A0 1 A1 0} fall 1 0} {switching output {A0 1 A1 0} rise 0 1}}

test capacitance-plan-4 {four kit slews are enough and three are refused} -body {
    list [llength [::twinpin::capacitance::plan [plan_context buf {A} X "(A)"] A]] \
        [failure {::twinpin::capacitance::plan [plan_context buf {A} X "(A)" {0.01 0.02 0.05}] A}]
} -result {16 {buf: the kit grid has fewer than four points an axis}}

# held by side vectors: the miller part takes the largest settled held figure of the edge
set side_held [concat \
    [pair switching {B 1} rise 3.0e-15 3.4e-15] \
    [pair switching {B 1} fall 2.9e-15 3.3e-15] \
    [pair held {B 0 C 0} rise 2.5e-15 2.6e-15 1e-10 side] \
    [pair held {B 0 C 1} rise 2.4e-15 2.8e-15 1e-10 side] \
    [pair held {B 0 C 0} fall 2.2e-15 2.1e-15 1e-10 side] \
    [pair held {B 0 C 1} fall 2.1e-15 2.0e-15 1e-10 side]]

test capacitance-summary-8 {side-held miller part against the largest held figure, in either order} -body {
    lmap order [list $side_held [lreverse $side_held]] {
        set summary [::twinpin::capacitance::summary $order A 1e-10]
        list [near [dict get $summary rise_miller] [expr {3.4e-15 - 2.8e-15}]] \
            [near [dict get $summary fall_miller] [expr {3.3e-15 - 2.1e-15}]] [dict get $summary held_method]
    }
} -result {{1 1 side} {1 1 side}}

cleanupTests
