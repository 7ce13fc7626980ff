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

set context [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]
set fourth [expr {[lindex [dict get $context info index_1] 3] * 1e-9}]
set grid {index_1 {0.01 0.5} index_2 {0.001 0.01} source case}

# capacitance records of pin A: switching rise 16 fF and fall 15 fF at the fourth slew
set records {}
foreach {kind method edge ramp settled slew} [list \
        switching output rise 16e-15 16.5e-15 $fourth \
        switching output fall 15e-15 16.4e-15 $fourth \
        switching output rise 14e-15 16.4e-15 1e-11 \
        held source rise 13.9e-15 13.95e-15 $fourth \
        held source fall 13.6e-15 13.6e-15 $fourth] {
    set run [llength $records]
    foreach window {ramp settled delay slew} value [list $ramp $settled $ramp $ramp] {
        lappend records [dict create quantity capacitance pin A kind $kind method $method side {} \
            edge $edge window $window slew $slew value $value unit F run case index $run]
    }
}

# timing records: delay 10 ps + 1 ps per row and column step, transition 20 ps
set index 0
foreach slew {0.01 0.5} row {0 1} {
    foreach load {0.001 0.01} column {0 1} {
        foreach out {rise fall} {
            set common [dict create pin A output Y sense negative_unate timing_type combinational side {} output_edge $out \
                table_slew $slew table_load $load run case index $index unit s]
            lappend records [dict merge $common [dict create quantity delay value [expr {(10 + $row + 2 * $column) * 1e-12}]]]
            lappend records [dict merge $common [dict create quantity transition value 20e-12]]
            incr index
        }
    }
}

set cell [::twinpin::write::cell $context $records $grid 11.2608]
set library [::twinpin::write::library $context [list $cell] [list [::twinpin::write::template 2 2]]]
set text [::twinpin::liberty::write_text $library]
set parsed [lindex [::twinpin::liberty::parse_text $text written] 0]
set pin [::twinpin::liberty::child [::twinpin::liberty::child $parsed cell sky130_fd_sc_hd__inv_8] pin A]

test write-1 {the header states the kit's units and thresholds} -body {
    list [::twinpin::liberty::attribute $parsed time_unit] \
        [::twinpin::liberty::complexes $parsed capacitive_load_unit] \
        [::twinpin::liberty::attribute $parsed slew_derate_from_library] \
        [::twinpin::liberty::attribute $parsed slew_lower_threshold_pct_rise] \
        [lindex [dict get $parsed names] 0]
} -result {{"1ns"} {{1.0000000000 {"pf"}}} 1.0000000000 20.000000000 twinpin_sky130_fd_sc_hd_tt}

test write-2 {pin capacitance is written in pF: rise 16 fF, fall 15 fF, capacitance their mean} -body {
    lmap name {rise_capacitance fall_capacitance capacitance} {::twinpin::liberty::attribute $pin $name}
} -result {0.016 0.015 0.0155}

test write-3 {ranges leave out the source-held runs and the faster 10 ps slew} -body {
    list [::twinpin::liberty::complexes $pin rise_capacitance_range] [::twinpin::liberty::complexes $pin fall_capacitance_range]
} -result {{{0.016 0.016}} {{0.015 0.015}}}

test write-4 {delay tables in ns, rows by slew, and the largest load as max_capacitance} -body {
    set output [::twinpin::liberty::child [::twinpin::liberty::child $parsed cell sky130_fd_sc_hd__inv_8] pin Y]
    set timing [lindex [::twinpin::liberty::children $output timing] 0]
    set table [lindex [::twinpin::liberty::children $timing cell_rise] 0]
    list [::twinpin::liberty::attribute $output max_capacitance] [::twinpin::liberty::attribute $timing timing_sense] \
        [::twinpin::liberty::complexes $table values]
} -result {0.01 negative_unate {{{"0.01, 0.012"} {"0.011, 0.013"}}}}

test write-5 {the written text parses back to the same tree} -body {
    ::twinpin::liberty::compare $library $parsed
} -result {}

test write-6 {a pin without a switching figure at the fourth slew is refused} -body {
    set partial [::twinpin::records::select $records window settled]
    failure {::twinpin::write::cell $context $partial $grid 11.2608}
} -match glob -result {*no switching rise capacitance*}

test write-7 {a non-finite value is refused by the number writer} -body {
    list [failure {::twinpin::write::number NaN}] [::twinpin::write::number -0.0] [::twinpin::write::number 1.23456789e-3]
} -result {{write: not a finite number: NaN} 0 0.001234568}

test write-8 {max_transition on every pin and default_max_transition are the largest slew of the grid, read back} -body {
    set cell [::twinpin::liberty::child $parsed cell sky130_fd_sc_hd__inv_8]
    list [::twinpin::liberty::attribute $parsed default_max_transition] \
        [lmap pin [::twinpin::liberty::children $cell pin] {::twinpin::liberty::attribute $pin max_transition}] \
        [::twinpin::liberty::attribute [::twinpin::liberty::child $cell pin Y] max_capacitance]
} -result {0.5 {0.5 0.5} 0.01}

test write-9 {default_max_transition is the least pin limit, in either order, and needs one} -body {
    set narrow [::twinpin::liberty::group cell {{"narrow"}} [list [list group \
        [::twinpin::liberty::group pin {{"A"}} [list [::twinpin::liberty::simple max_transition 0.3]]]]]]
    set bare [::twinpin::liberty::group cell {{"bare"}} {}]
    concat [lmap cells [list [list $cell $narrow] [list $narrow $cell]] {
        ::twinpin::liberty::attribute [::twinpin::write::library $context $cells {}] default_max_transition
    }] [list [failure {::twinpin::write::library $context [list $bare] {}}]]
} -result {0.3 0.3 {twinpin_sky130_fd_sc_hd_tt: no pin has a max_transition}}

test write-10 {a failed cell write names the cell and its record files} -setup {
    set folder [makeDirectory write_records]
    set timing [file join $folder timing.tcl]
    set capacitance [file join $folder capacitance.tcl]
    ::twinpin::records::save $timing [::twinpin::records::select $records quantity delay] {}
    ::twinpin::records::save $capacitance [::twinpin::records::select $records quantity capacitance] {}
} -body {
    string map [list $folder FOLDER] [failure {::twinpin::write::cell_file sky130_fd_sc_hd tt inv_8 [list $timing]}]
} -cleanup {
    removeDirectory write_records
} -result {sky130_fd_sc_hd__inv_8 from FOLDER/timing.tcl: A: no capacitance records}

test write-11 {the written tables are checked, so that a grid with a repeated slew is refused} -setup {
    set folder [makeDirectory write_records]
    set file [file join $folder all.tcl]
    ::twinpin::records::save $file $records {}
    rename ::twinpin::timing::grid ::twinpin::timing::grid_saved
    proc ::twinpin::timing::grid {context} {
        return {index_1 {0.01 0.01} index_2 {0.001 0.01} source case}
    }
} -body {
    string map [list $folder FOLDER $::twinpin::home HOME] [failure {::twinpin::write::cell_file sky130_fd_sc_hd tt inv_8 [list $file]}]
} -cleanup {
    rename ::twinpin::timing::grid {}
    rename ::twinpin::timing::grid_saved ::twinpin::timing::grid
    removeDirectory write_records
} -result {sky130_fd_sc_hd__inv_8 from FOLDER/all.tcl: HOME/build/lib/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__inv_8.lib: library(twinpin_sky130_fd_sc_hd_tt)/cell(sky130_fd_sc_hd__inv_8)/pin(Y)/timing()/cell_rise(twinpin_delay_2x2)/index_1: index is not strictly increasing, entry 2 is 0.01 after 0.01}

# delay records of mux2i arcs, select in both senses
set split {}
foreach {pin sense} {S positive_unate A1 negative_unate S negative_unate A0 negative_unate} {
    foreach out {fall rise} {
        lappend split [dict create quantity delay output Y pin $pin sense $sense timing_type combinational \
            output_edge $out value 1e-11 run case index 0]
        lappend split [dict create quantity delay output Z pin $pin sense $sense timing_type combinational \
            output_edge $out value 1e-11 run case index 0]
    }
}

test write-12 {one timing group a pin and sense, negative ones first, in either record order} -body {
    lmap order [list $split [lreverse $split]] {::twinpin::write::arcs_of $order Y}
} -result [lrepeat 2 {{A0 negative_unate combinational {} {rise fall}} {A1 negative_unate combinational {} {rise fall}} {S negative_unate combinational {} {rise fall}} {S positive_unate combinational {} {rise fall}}}]

test write-13 {an output with no delay record has no arc} -body {
    ::twinpin::write::arcs_of $split X
} -result {}

# a2bb2oi_1 A1_N in its three side vectors, delays 30, 10 and 20 ps, and B1 in one
proc a2bb2oi_records {order} {
    set records {}
    set index 0
    foreach {pin side base} $order {
        foreach slew {0.01 0.5} row {0 1} {
            foreach load {0.001 0.01} column {0 1} {
                foreach out {rise fall} {
                    set common [dict create pin $pin output Y sense [expr {$pin eq "B1" ? "negative_unate" : "positive_unate"}] \
                        timing_type combinational side $side output_edge $out \
                        table_slew $slew table_load $load run case index [incr index] unit s]
                    lappend records [dict merge $common [dict create quantity delay value [expr {($base + $row + 2 * $column) * 1e-12}]]]
                    lappend records [dict merge $common [dict create quantity transition value [expr {($base + 5) * 1e-12}]]]
                }
            }
        }
    }
    return $records
}
set sided {A1_N {A2_N 0 B1 1 B2 0} 20 B1 {A1_N 1 A2_N 0 B2 1} 40 A1_N {A2_N 0 B1 0 B2 0} 30 A1_N {A2_N 0 B1 0 B2 1} 10}

test write-14 {a timing group a side vector, negative sense first, then by pin, then first side input most significant, in either record order} -body {
    set reversed {}
    foreach {pin side base} $sided {
        set reversed [linsert $reversed 0 $pin $side $base]
    }
    lmap order [list $sided $reversed] {::twinpin::write::arcs_of [a2bb2oi_records $order] Y}
} -result [lrepeat 2 {{B1 negative_unate combinational A1_N&!A2_N&B2 {rise fall}} {A1_N positive_unate combinational !A2_N&!B1&!B2 {rise fall}} {A1_N positive_unate combinational !A2_N&!B1&B2 {rise fall}} {A1_N positive_unate combinational !A2_N&B1&!B2 {rise fall}}}]

test write-15 {each group carries its own vector's tables under its when and sdf_cond, never the slowest} -body {
    set a2bb2oi [::twinpin::deck::context sky130_fd_sc_hd tt a2bb2oi_1]
    set pins {}
    foreach pin {A1_N A2_N B1 B2} {
        foreach record [::twinpin::records::select $records quantity capacitance] {
            lappend pins [dict replace $record pin $pin]
        }
    }
    set group [::twinpin::write::cell $a2bb2oi [concat [a2bb2oi_records $sided] $pins] $grid 8.7584]
    set text [::twinpin::liberty::write_text [::twinpin::write::library $a2bb2oi [list $group] [list [::twinpin::write::template 2 2]]]]
    set output [::twinpin::liberty::child [::twinpin::liberty::child [lindex [::twinpin::liberty::parse_text $text written] 0] \
        cell sky130_fd_sc_hd__a2bb2oi_1] pin Y]
    lmap timing [::twinpin::liberty::children $output timing] {
        set table [lindex [::twinpin::liberty::children $timing cell_rise] 0]
        list [::twinpin::liberty::attribute $timing related_pin] [::twinpin::liberty::attribute $timing when] \
            [::twinpin::liberty::attribute $timing sdf_cond] \
            [lmap row [lindex [::twinpin::liberty::complexes $table values] 0] {::twinpin::liberty::numbers $row}]
    }
} -result {{{"B1"} {"A1_N&!A2_N&B2"} {"A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"} {{0.04 0.042} {0.041 0.043}}} {{"A1_N"} {"!A2_N&!B1&!B2"} {"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0"} {{0.03 0.032} {0.031 0.033}}} {{"A1_N"} {"!A2_N&!B1&B2"} {"A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1"} {{0.01 0.012} {0.011 0.013}}} {{"A1_N"} {"!A2_N&B1&!B2"} {"A2_N == 1'b0 && B1 == 1'b1 && B2 == 1'b0"} {{0.02 0.022} {0.021 0.023}}}}

test write-16 {an inverter's one group has no when} -body {
    set output [::twinpin::liberty::child [::twinpin::liberty::child $parsed cell sky130_fd_sc_hd__inv_8] pin Y]
    lmap timing [::twinpin::liberty::children $output timing] {::twinpin::liberty::attribute_or $timing when none}
} -result none

cleanupTests
