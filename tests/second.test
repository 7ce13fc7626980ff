package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases second]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a header with the kit's thresholds and the given derate, and the records of the two runs in
# tests/cases/second/ramp/capacitance.raw: ramps of 1.875 ns rail to rail, rise then fall
proc ramp_context {derate} {
    set header [dict create slew_derate_from_library $derate \
        slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
        slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0]
    return [dict create header $header vdd 1.8 cell twinpin_inv]
}

proc ramp_records {run {slew 1.5e-9}} {
    set records {}
    foreach edge {rise fall} index {0 1} {
        lappend records [dict create quantity capacitance kind switching window ramp pin A edge $edge \
            slew $slew side {} run $run index $index value 1e-15]
    }
    return $records
}

set summary [dict create rise_side {} fall_side {}]

test second-ramp-1 {a 1.875 ns ramp at the hdll derate reads back as the 1.5 ns table slew (0.6 x 1.875 / 0.75)} -body {
    set results [::twinpin::second::ramp_slews [ramp_context 0.75] A [ramp_records [file join $cases ramp]] $summary 1.5e-9]
    lmap result $results {
        list [dict get $result edge] [format %.6g [dict get $result value]] [dict get $result table_slew]
    }
} -result {{rise 1.5e-09 1.5e-9} {fall 1.5e-09 1.5e-9}}

test second-ramp-2 {the same ramp read with the hd derate of 1.0 gives 1.125 ns, 25 % short} -body {
    set results [::twinpin::second::ramp_slews [ramp_context 1.0] A [ramp_records [file join $cases ramp]] $summary 1.5e-9]
    lmap result $results {format %.6g [dict get $result value]}
} -result {1.125e-09 1.125e-09}

test second-ramp-3 {no record at the table slew fails naming the pin} -body {
    failure {::twinpin::second::ramp_slews [ramp_context 0.75] A [ramp_records [file join $cases ramp] 1e-9] $summary 1.5e-9}
} -result {A: no switching rise capacitance record at slew 1.5e-9 s}

test second-ramp-4 {a missing raw file fails naming it} -body {
    failure {::twinpin::second::ramp_slews [ramp_context 0.75] A [ramp_records [file join $cases nokit]] $summary 1.5e-9}
} -match glob -result {*/cases/second/nokit/capacitance.raw: *}

test second-ramp-5 {a run index past the raw file's plots fails naming the run} -body {
    set records [ramp_records [file join $cases ramp]]
    lset records 0 [dict replace [lindex $records 0] index 2]
    failure {::twinpin::second::ramp_slews [ramp_context 0.75] A $records $summary 1.5e-9}
} -match glob -result {*/cases/second/ramp (run 2): capacitance.raw holds 2 plots}

test second-ramp-6 {a ramp that never reaches the upper threshold fails} -body {
    set context [ramp_context 0.75]
    dict set context vdd 3.0
    failure {::twinpin::second::ramp_slews $context A [ramp_records [file join $cases ramp]] $summary 1.5e-9}
} -match glob -result {*/cases/second/ramp (run 0): the pin ramp does not cross the slew thresholds: *}

cleanupTests
