package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases paths]
set library [file join $cases twinpin_sky130_fd_sc_hd_tt.lib]
set scratch [file join $::twinpin::home build tests paths]

proc paths_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc paths_near {x y tolerance} {
    expr {abs($x - $y) <= $tolerance * abs($y)}
}

proc paths_row {path error} {
    dict create path $path cells "a b c" edge rise slew 23.05e-12 sta 1e-10 spice 1e-10 error $error
}

proc paths_report_of {reports label edge {analysis max}} {
    foreach report $reports {
        if {[dict get $report label] eq $label && [dict get $report edge] eq $edge && [dict get $report analysis] eq $analysis} {
            return $report
        }
    }
    error "no $analysis $label $edge report"
}

# comparison

test paths-judge-1 {9.9 % passes} -body {
    dict get [::twinpin::paths::judge [list [paths_row path0 0.099]]] path
} -result path0

test paths-judge-2 {10.1 % fails and names the path} -body {
    paths_failure {::twinpin::paths::judge [list [paths_row path0 0.02] [paths_row path4 0.101]]}
} -match glob -result {path4 rise at slew 23.1 ps: the library timed along the path is off ngspice by +10.10 %, more than 10 %*}

test paths-judge-3 {-10.1 % fails as well} -body {
    paths_failure {::twinpin::paths::judge [list [paths_row path1 -0.101] [paths_row path2 0.05]]}
} -match glob -result {path1 rise at slew 23.1 ps: the library timed along the path is off ngspice by -10.10 %*}

test paths-worst-1 {the largest magnitude wins, rows in one order} -body {
    dict get [::twinpin::paths::worst [list [paths_row path0 0.02] [paths_row path1 -0.07] [paths_row path2 0.05]]] path
} -result path1

test paths-worst-2 {the same rows in the other order} -body {
    dict get [::twinpin::paths::worst [list [paths_row path2 0.05] [paths_row path1 -0.07] [paths_row path0 0.02]]] path
} -result path1

test paths-worst-4 {OpenSTA's worst is the largest magnitude of its own error, whatever the error along the path, in both orders} -body {
    set rows [list [dict replace [paths_row path0 -0.09] sta_error 0.02] [dict replace [paths_row path1 0.01] sta_error -0.12] \
        [dict replace [paths_row path2 0.03] sta_error 0.05]]
    list [dict get [::twinpin::paths::worst_sta $rows] path] [dict get [::twinpin::paths::worst_sta [lreverse $rows]] path] \
        [paths_failure {::twinpin::paths::worst_sta [list [dict replace [paths_row path3 0.01] sta_error nan]]}]
} -result {path1 path1 {paths: error of path3 is not a number: nan}}

test paths-worst-3 {no rows is an error} -body {
    paths_failure {::twinpin::paths::worst {}}
} -result {paths: no path was timed}

test paths-error-1 {error is relative to ngspice} -body {
    list [format %.6f [::twinpin::paths::relative_error 95e-12 100e-12]] \
        [format %.6f [::twinpin::paths::relative_error 100e-12 95e-12]]
} -result {-0.050000 0.052632}

test paths-error-2 {a zero ngspice delay cannot be compared} -body {
    paths_failure {::twinpin::paths::relative_error 1e-10 0.0}
} -result {paths: cannot compare delay 1e-10 with ngspice delay 0.0}

test paths-stage-1 {a stage 0.49 % off its table passes} -body {
    ::twinpin::paths::stage_check here u1 100.49e-12 100e-12
} -result {}

test paths-stage-2 {a stage 0.51 % off its table fails} -body {
    paths_failure {::twinpin::paths::stage_check here u1 99.49e-12 100e-12}
} -result {here: stage u1 delay 99.4900 ps is not the library table value 100.0000 ps}

# stimulus from the kit grids

proc paths_grid_context {index_1 index_2} {
    dict create info [dict create index_1 $index_1 index_2 $index_2] time_unit 1e-9 capacitance_unit 1e-12
}
set three_stages [dict create name path9 stages {{cell first} {cell middle} {cell last}}]

test paths-stimulus-1 {small and large slew, fourth load} -body {
    set contexts [dict create first [paths_grid_context {0.01 0.02 0.5 1.5} {0.1}] middle {} \
        last [paths_grid_context {0.01} {0.0005 0.001 0.002 0.004}]]
    lassign [::twinpin::paths::stimulus $three_stages $contexts] slews load
    list [lmap {label value} $slews {list $label [format %.3g $value]}] [format %.3g $load]
} -result {{{small 2e-11} {large 5e-10}} 4e-15}

test paths-stimulus-2 {three slews are one too few} -body {
    set contexts [dict create first [paths_grid_context {0.01 0.02 0.5} {0.1}] \
        last [paths_grid_context {0.01} {0.0005 0.001 0.002 0.004}]]
    paths_failure {::twinpin::paths::stimulus $three_stages $contexts}
} -result {path9: kit index_1 of first has 3 entries, four at least are needed}

test paths-stimulus-3 {three loads are one too few} -body {
    set contexts [dict create first [paths_grid_context {0.01 0.02 0.5 1.5} {0.1}] \
        last [paths_grid_context {0.01} {0.0005 0.001 0.002}]]
    paths_failure {::twinpin::paths::stimulus $three_stages $contexts}
} -result {path9: kit index_2 of last has 3 entries, four at least are needed}

# OpenSTA report

test paths-parse-1 {captured report gives eight delays in seconds, late and early} -body {
    set reports [::twinpin::paths::parse_report [::twinpin::read_file [file join $cases path0.log]] path0.log]
    set delays {}
    foreach analysis {max min} {
        foreach label {small large} {
            foreach edge {rise fall} {
                lappend delays [format %.4f [expr {[dict get [paths_report_of $reports $label $edge $analysis] delay] * 1e12}]]
            }
        }
    }
    list [llength $reports] $delays
} -result {8 {382.8886 227.4325 392.8517 363.3292 333.1628 200.4088 340.8677 334.5794}}

test paths-parse-2 {stages carry edge, slew, load and delay} -body {
    set reports [::twinpin::paths::parse_report [::twinpin::read_file [file join $cases path0.log]] path0.log]
    set stage [lindex [dict get [paths_report_of $reports small fall] stages] 1]
    list [dict get $stage instance] [dict get $stage cell] [dict get $stage pin] [dict get $stage output] \
        [dict get $stage in_edge] [dict get $stage out_edge] \
        [format %.4f [expr {[dict get $stage slew] * 1e12}]] [format %.4f [expr {[dict get $stage load] * 1e15}]] \
        [format %.4f [expr {[dict get $stage delay] * 1e12}]]
} -result {u1 sky130_fd_sc_hd__xnor2_1 A Y rise fall 11.5699 16.4432 116.7140}

test paths-parse-7 {a path from a flip-flop starts at its clock pin, which opens its stage} -body {
    set reports [::twinpin::paths::parse_report [::twinpin::read_file [file join $cases clock0.log]] clock0.log]
    set report [paths_report_of $reports small fall]
    set head [lindex [dict get $report stages] 0]
    list [llength $reports] [dict get $report start] [llength [dict get $report stages]] \
        [format %.4f [expr {[dict get $report delay] * 1e12}]] \
        [dict get $head instance] [dict get $head pin] [dict get $head output] [dict get $head in_edge] \
        [dict get $head out_edge] [format %.4f [expr {[dict get $head delay] * 1e12}]]
} -result {4 u0 4 501.9913 u0 CLK Q rise fall 262.0698}

test paths-parse-8 {a clock row before the start point's own pin fails} -body {
    set text [string map {"^ u0/CLK (sky130_fd_sc_hd__dfrtp_1)" "^ u9/CLK (sky130_fd_sc_hd__dfrtp_1)"} \
        [::twinpin::read_file [file join $cases clock0.log]]]
    paths_failure {::twinpin::paths::parse_report $text changed.log}
} -result {changed.log:9: path row before the start point u0}

test paths-parse-3 {a truncated report fails} -body {
    paths_failure {::twinpin::paths::parse_report [::twinpin::read_file [file join $cases truncated.log]] truncated.log}
} -result {truncated.log:55: the OpenSTA log ends where a path row was expected}

test paths-parse-4 {a garbled number fails with its line} -body {
    paths_failure {::twinpin::paths::parse_report [::twinpin::read_file [file join $cases garbled.log]] garbled.log}
} -result {garbled.log:36: unparsed path row: 16.4432  131.5791  116.7l40  139.4856 v u1/Y (sky130_fd_sc_hd__xnor2_1)}

test paths-parse-5 {a library warning fails} -body {
    paths_failure {::twinpin::paths::parse_report [::twinpin::read_file [file join $cases warning.log]] warning.log}
} -result {warning.log:1: OpenSTA: Warning 1245: twinpin_sky130_fd_sc_hd_tt.lib line 83, unknown timing_sense negative_unat.}

test paths-parse-6 {times that do not add up fail} -body {
    set text [string map {"22.7716   22.7716 ^" "22.7716   22.7816 ^"} [::twinpin::read_file [file join $cases path0.log]]]
    paths_failure {::twinpin::paths::parse_report $text changed.log}
} -result {changed.log:34: time 22.7816 is not 22.7716 after 0.0000}

test paths-parse-7 {a report without paths fails} -body {
    set text [::twinpin::read_file [file join $cases path0.log]]
    set cut [string first "Startpoint" $text]
    set text "[string range $text 0 [expr {$cut - 1}]]No paths found.\n\ntwinpin units\n time 1ps\n capacitance 1fF\n"
    paths_failure {::twinpin::paths::parse_report $text empty.log}
} -result {empty.log:2: expected the start point, found: No paths found.}

test paths-parse-8 {a log without units fails} -body {
    set text [::twinpin::read_file [file join $cases path0.log]]
    set text [string range $text 0 [expr {[string first "twinpin units" $text] - 1}]]
    paths_failure {::twinpin::paths::parse_report $text nounits.log}
} -result {nounits.log:174: the OpenSTA log ends without its time and capacitance units}

# hand calculation: xnor2_1 A to Y falling with B at 0, slew 11.5699 ps and load 16.4432 fF
# lie inside the first slew interval and the sixth load interval, off both grids

test paths-table-1 {OpenSTA stage delay is the library table value within 0.5 %} -body {
    set reports [::twinpin::paths::parse_report [::twinpin::read_file [file join $cases path0.log]] path0.log]
    set timed [lindex [dict get [paths_report_of $reports small fall] stages] 1]
    set stage [dict create cell sky130_fd_sc_hd__xnor2_1 pin A output Y sense negative_unate out_edge fall]
    set table [::twinpin::paths::table_delay $library $stage [dict get $timed slew] [dict get $timed load]]
    dict set stage out_edge rise
    set swapped [::twinpin::paths::table_delay $library $stage [dict get $timed slew] [dict get $timed load]]
    list [paths_near [dict get $timed delay] $table 0.005] [paths_near [dict get $timed delay] $swapped 0.05] \
        [paths_near [expr {2.0 * [dict get $timed delay]}] $table 0.05]
} -result {1 0 0}

test paths-table-2 {last interval in both axes, four corners that all differ} -body {
    set stage [dict create cell sky130_fd_sc_hd__xnor2_1 pin A output Y sense negative_unate out_edge fall]
    set x [expr {(1.2 - 1.075371) / (1.5 - 1.075371)}]
    set y [expr {(0.05 - 0.0305692) / (0.0695901 - 0.0305692)}]
    set hand [expr {(1 - $x) * (1 - $y) * 0.4523371 + $x * (1 - $y) * 0.5137008
        + $x * $y * 0.8113878 + (1 - $x) * $y * 0.7117717}]
    set value [::twinpin::paths::table_delay $library $stage 1.2e-9 0.05e-12]
    list [format %.5f $hand] [paths_near $value [expr {$hand * 1e-9}] 1e-9]
} -result {0.60513 1}

test paths-table-3 {a sense the library lacks fails} -body {
    set stage [dict create cell sky130_fd_sc_hd__inv_8 pin A output Y sense positive_unate out_edge fall]
    paths_failure {::twinpin::paths::table_delay $library $stage 1e-11 1e-15}
} -match glob -result {* sky130_fd_sc_hd__inv_8 A to Y: no positive_unate timing group}

# path selection

set cells [::twinpin::paths::cells [::twinpin::paths::tree $library]]
set plan [::twinpin::paths::plan $cells]
set plan_first [lindex $plan 0]

test paths-cells-1 {a flip-flop and a cell with no timed first input are named with their reasons} -body {
    set text {library (x) {
        cell (nand) {
            pin (A) { direction : input ; }
            pin (B) { direction : input ; }
            pin (Y) { direction : output ; function : "!(A&B)" ;
                timing () { related_pin : "A" ; timing_sense : negative_unate ; } }
        }
        cell (flop) {
            ff ("IQ", "IQ_N") { clocked_on : "CLK" ; next_state : "D" ; }
            pin (CLK) { direction : input ; clock : true ; }
            pin (D) { direction : input ; }
            pin (Q) { direction : output ; function : "IQ" ;
                timing () { related_pin : "CLK" ; timing_type : rising_edge ; } }
        }
        cell (untimed) {
            pin (A) { direction : input ; }
            pin (Y) { direction : output ; function : "!A" ; }
        }
    }}
    set found [::twinpin::paths::cells [lindex [::twinpin::liberty::parse_text $text case] 0] left]
    list [lmap cell $found {dict get $cell name}] $left
} -result {nand {{flop {it has a ff group, and no path is timed through a stored state; CLK is a clock pin}} {untimed {its first input A has no timing group to Y}}}}

# a flip-flop at the head of a path

set flop_text {library (x) {
    cell (inv) {
        pin (A) { direction : input ; }
        pin (Y) { direction : output ; function : "!A" ;
            timing () { related_pin : "A" ; timing_sense : negative_unate ; } }
    }
    cell (flop) {
        ff ("IQ", "IQ_N") { clocked_on : "CLK" ; next_state : "D" ; clear : "!RESET_B" ; }
        pin (CLK) { direction : input ; clock : true ; }
        pin (D) { direction : input ; }
        pin (RESET_B) { direction : input ; }
        pin (Q) { direction : output ; function : "IQ" ;
            timing () { related_pin : "CLK" ; timing_type : rising_edge ; } }
    }
    cell (latch_like) {
        ff ("IQ", "IQ_N") { clocked_on : "CLK" ; next_state : "D" ; }
        pin (CLK) { direction : input ; clock : true ; }
        pin (D) { direction : input ; }
        pin (Q) { direction : output ; function : "IQ" ;
            timing () { related_pin : "CLK" ; timing_type : falling_edge ; } }
    }
}}
set flop_tree [lindex [::twinpin::liberty::parse_text $flop_text case] 0]
set flop_path [lindex [::twinpin::paths::head_paths [::twinpin::paths::heads $flop_tree] \
    [::twinpin::paths::cells $flop_tree]] 0]

test paths-head-1 {a flip-flop with a rising_edge arc from its clock heads one path of three more stages} -body {
    list [lmap head [::twinpin::paths::heads $flop_tree] {dict get $head name}] [dict get $flop_path name] \
        [lmap stage [dict get $flop_path stages] {list [dict get $stage cell] [dict get $stage pin] [dict get $stage side]}]
} -result {flop clock0 {{flop CLK {D 0 RESET_B 0}} {inv A {}} {inv A {}} {inv A {}}}}

test paths-head-2 {the edge of such a path is Q's, and the stages after it turn it as usual} -body {
    list [::twinpin::paths::stage_edges $flop_path rise] [::twinpin::paths::stage_edges $flop_path fall]
} -result {{rise fall rise fall} {fall rise fall rise}}

test paths-head-3 {OpenSTA times it from the clock pin through Q's edge, with no case on the head's inputs} -body {
    set script [::twinpin::paths::sta_script $flop_path lib.lib path.v {small 2e-11} 1e-14]
    list [regexp {create_clock -name clock -period 1000000 \[get_ports path_in\]} $script] \
        [regexp {set_propagated_clock} $script] \
        [regexp -- {-path_delay min -rise_from \[get_pins u0/CLK\] -fall_through \[get_pins u0/Q\] -rise_through \[get_pins u1/Y\] -fall_through \[get_pins u2/Y\] -rise_to \[get_ports path_out\]} $script] \
        [regexp {set_case_analysis} $script] [regexp -all -line {^set_disable_timing -from (D|RESET_B) -to Q \[get_cells u0\]$} $script]
} -result {1 1 1 0 2}

test paths-head-4 {its runs raise the clock from the state in which Q takes the edge} -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    lmap run [::twinpin::paths::head_runs $context {small 2e-11} {rise fall fall rise}] {
        list [dict get $run edge] [dict get $run input_edge] [dict get $run start] [dict get $run end] \
            [dict get $run side] [dict get $run out_before] [dict get $run state_net]
    }
} -result {{rise rise 0.0 1.8 {D 1 RESET_B 1 IQ 0} 0 n1} {fall rise 0.0 1.8 {D 0 RESET_B 1 IQ 1} 1 n1}}

test paths-head-5 {a head run whose Q is not at the stored level fails before any crossing is read} -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set run [lindex [::twinpin::paths::head_runs $context {small 2e-11} {rise fall}] 0]
    set t0 [dict get $run t0]
    set plot [dict create plotname case variables {time v(path_in) v(path_out) v(n1)} vectors [dict create \
        time [list 0.0 $t0 [expr {$t0 + 1e-9}]] v(path_in) {0.0 0.0 1.8} v(path_out) {1.8 1.8 0.0} v(n1) {1.8 1.8 1.8}]]
    paths_failure {::twinpin::paths::measure $context case 0 $run $plot}
} -result {case (run 0): Q is at 1.8 V when the rise edge of CLK starts, not at 0 V as the state D=1 RESET_B=1 IQ=0 needs; the preamble did not set the state}

test paths-plan-1 {three paths of three to six stages, each mixing cells} -body {
    set shape {}
    foreach path $plan {
        set names [::twinpin::paths::cell_names $path]
        lappend shape [llength $names] [llength [lsort -unique $names]]
    }
    set shape
} -result {3 2 4 2 5 2}

test paths-plan-2 {one path at least inverts an odd number of times} -body {
    lmap path $plan {expr {[::twinpin::paths::inversions $path] % 2}}
} -result {1 1 0}

test paths-plan-3 {every stage takes its first input, with sides that let it switch} -body {
    set bad {}
    foreach path $plan {
        foreach stage [dict get $path stages] {
            foreach cell $cells {
                if {[dict get $cell name] eq [dict get $stage cell]} break
            }
            set low [::twinpin::logic::evaluate [dict get $cell function] [dict merge [dict get $stage side] {A 0}]]
            set high [::twinpin::logic::evaluate [dict get $cell function] [dict merge [dict get $stage side] {A 1}]]
            if {[dict get $stage pin] ne [lindex [dict get $cell inputs] 0] || $low == $high
                    || ($high ? "positive_unate" : "negative_unate") ne [dict get $stage sense]} {
                lappend bad [dict get $path name]/[dict get $stage instance]
            }
        }
    }
    set bad
} -result {}

test paths-plan-4 {cells in the other order give the same paths} -body {
    expr {[::twinpin::paths::plan [lreverse $cells]] eq $plan}
} -result 1

test paths-plan-5 {more cells give more paths} -body {
    set many {}
    foreach name {c1 c2 c3 c4 c5} {
        lappend many [dict create name $name first A output Y switching {{side {} sense negative_unate}}]
    }
    lmap path [::twinpin::paths::plan $many] {llength [dict get $path stages]}
} -result {3 4 5 6 3}

test paths-plan-6 {a library with no inverting cell cannot give an odd path} -body {
    set buffer [dict create name buf first A output X switching {{side {} sense positive_unate}}]
    paths_failure {::twinpin::paths::plan [list $buffer]}
} -result {paths: no path inverts an odd number of times and no stage can be turned round}

test paths-plan-7 {a library with no usable cell fails} -body {
    paths_failure {::twinpin::paths::plan {}}
} -result {paths: no cell of the library can carry a path}

test paths-verilog-1 {side inputs become ports} -body {
    ::twinpin::paths::verilog [lindex $plan 0]
} -result {module path0 (path_in, path_out, u1_B);
  input path_in;
  output path_out;
  input u1_B;
  wire n1;
  wire n2;

  sky130_fd_sc_hd__inv_8 u0 (.A(path_in), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 u1 (.A(n1), .B(u1_B), .Y(n2));
  sky130_fd_sc_hd__inv_8 u2 (.A(n2), .Y(path_out));
endmodule
}

# OpenSTA runs

set slews {small 23.0506e-12 large 650.743e-12}

test paths-sta-1 {a live OpenSTA run repeats the captured report} -body {
    set delays [::twinpin::paths::sta_delays [lindex $plan 0] $library [file join $scratch path0] $slews 22.7538e-15]
    set captured [::twinpin::paths::parse_report [::twinpin::read_file [file join $cases path0.log]] path0.log]
    set same {}
    dict for {key value} $delays {
        lassign $key analysis label edge
        lappend same [paths_near $value [dict get [paths_report_of $captured $label $edge $analysis] delay] 1e-9]
    }
    set same
} -result {1 1 1 1 1 1 1 1}

test paths-sta-2 {a library that draws a warning fails} -body {
    set broken [file join $scratch warning twinpin_sky130_fd_sc_hd_tt.lib]
    set text [::twinpin::read_file $library]
    set at [string first "timing_sense : negative_unate" $text]
    ::twinpin::write_file $broken [string replace $text $at [expr {$at + 28}] "timing_sense : negative_unat"]
    paths_failure {::twinpin::paths::sta_delays [lindex $plan 0] $broken [file join $scratch warning] $slews 22.7538e-15}
} -match glob -result {*/sta.log:1: OpenSTA: Warning 1245: * unknown timing_sense negative_unat.}

test paths-sta-3 {a missing OpenSTA fails} -setup {
    set saved [expr {[info exists ::env(STA)] ? $::env(STA) : ""}]
    set ::env(STA) nosuch_sta_binary
} -body {
    paths_failure {::twinpin::paths::sta_delays [lindex $plan 0] $library [file join $scratch path0] $slews 22.7538e-15}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(STA)
    } else {
        set ::env(STA) $saved
    }
} -result {paths: OpenSTA (nosuch_sta_binary) is not on PATH}

test paths-library-1 {a missing library fails with its path} -body {
    paths_failure {::twinpin::write::library_path nokit tt}
} -match glob -result {*/build/lib/nokit/tt/twinpin_nokit_tt.lib: the written library is missing, run make lib}

# ngspice side

test paths-deck-1 {deck holds each cell once, sides at their levels, the load at the output} -body {
    set contexts [dict create]
    foreach cell {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xnor2_1} {
        dict set contexts $cell [::twinpin::deck::context sky130_fd_sc_hd tt $cell]
    }
    set path [lindex $plan 0]
    set runs [::twinpin::paths::runs [dict get $contexts sky130_fd_sc_hd__inv_8] $slews {rise fall fall rise}]
    set text [::twinpin::paths::deck $path $contexts 22.7538e-15 $runs]
    list [regexp -all {\n\.include } $text] [regexp -all -inline -line {^vside_\S+ .*$} $text] \
        [regexp -all -inline -line {^xu\d .*$} $text] [regexp -inline -line {^cload .*$} $text]
} -result {2 {{vside_u1_B u1_B 0 dc 0}} {{xu0 path_in VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_8} {xu1 n1 u1_B VGND VNB VPB VPWR n2 sky130_fd_sc_hd__xnor2_1} {xu2 n2 VGND VNB VPB VPWR path_out sky130_fd_sc_hd__inv_8}} {{cload path_out 0 2.27538e-14}}}

test paths-deck-2 {the step is set once before the stop time is extended, never from the tail} -body {
    set contexts [dict create]
    foreach cell {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xnor2_1} {
        dict set contexts $cell [::twinpin::deck::context sky130_fd_sc_hd tt $cell]
    }
    set runs [::twinpin::paths::runs [dict get $contexts sky130_fd_sc_hd__inv_8] $slews {rise fall fall rise}]
    set text [::twinpin::paths::deck [lindex $plan 0] $contexts 22.7538e-15 $runs]
    set loop [string range $text [string first "while done = 0" $text] end]
    list [regexp -all {let tmax} $loop] [regexp -all {tail /} $text] [regexp -line {^\s+let tmax = 5e-12$} $text]
} -result {0 0 1}

# input rising 0.1 to 0.12 ns, output falling 0.3 to 0.4 ns
set context [dict create header [::twinpin::kit::header $library] vdd 1.8]
set plot [dict create plotname case variables {time v(path_in) v(path_out)} vectors [dict create \
    time {0.0 1e-10 1.2e-10 3e-10 4e-10 1e-9} \
    v(path_in) {0.0 0.0 1.8 1.8 1.8 1.8} \
    v(path_out) {1.8 1.8 1.8 1.8 0.0 0.0}]]

test paths-measure-1 {delay from input 50 % to output 50 %} -body {
    set seconds [::twinpin::paths::measure $context case 0 {edge rise out fall} $plot]
    paths_near $seconds 2.4e-10 1e-9
} -result 1

test paths-measure-2 {an output that never falls stops the check} -body {
    set stuck $plot
    dict set stuck vectors v(path_out) {1.8 1.8 1.8 1.8 1.8 1.8}
    paths_failure {::twinpin::paths::measure $context case 0 {edge rise out fall} $stuck}
} -match glob -result {case (run 0): path output did not complete its fall edge: *}

test paths-measure-3 {an output that switches together with its input has no delay} -body {
    set early $plot
    dict set early vectors v(path_out) {1.8 1.8 0.0 0.0 0.0 0.0}
    paths_failure {::twinpin::paths::measure $context case 0 {edge rise out fall} $early}
} -result {case (run 0): path delay 0.0 s is out of range}

test paths-pick-1 {the slowest side vector for max and the fastest for min, whatever their places, the first on a tie} -body {
    set vectors {{B1 0 B2 1} 1.2e-10 {B1 1 B2 0} 1.1e-10 {B1 0 B2 0} 1.15e-10}
    set turned {{B1 0 B2 0} 1.15e-10 {B1 1 B2 0} 1.1e-10 {B1 0 B2 1} 1.2e-10}
    list [::twinpin::paths::pick $vectors max] [::twinpin::paths::pick $turned max] \
        [::twinpin::paths::pick $vectors min] [::twinpin::paths::pick $turned min] \
        [::twinpin::paths::pick {{B1 0 B2 0} 1.0e-10 {B1 1 B2 0} 1.0e-10} min]
} -result {{B1 0 B2 1} {B1 0 B2 1} {B1 1 B2 0} {B1 1 B2 0} {B1 0 B2 0}}

test paths-pick-2 {no vectors, a garbled delay or another analysis fail} -body {
    list [paths_failure {::twinpin::paths::pick {} max}] [paths_failure {::twinpin::paths::pick {{B1 0} x} min}] \
        [paths_failure {::twinpin::paths::pick {{B1 0} 1e-10} typ}]
} -result {{paths: no side vectors with their delays to choose from} {paths: delay 'x' of side vector {B1 0} is not a number} {paths: analysis typ is neither max nor min}}

test paths-candidates-1 {a2bb2oi_1 A1_N has three side vectors of one sense, xnor2_1 A one of each sense} -body {
    set a2bb2oi [::twinpin::deck::context sky130_fd_sc_hd tt a2bb2oi_1]
    set xnor [::twinpin::deck::context sky130_fd_sc_hd tt xnor2_1]
    list [llength [::twinpin::paths::candidates $a2bb2oi {cell sky130_fd_sc_hd__a2bb2oi_1 pin A1_N sense positive_unate}]] \
        [llength [::twinpin::paths::candidates $xnor {cell sky130_fd_sc_hd__xnor2_1 pin A sense negative_unate}]] \
        [paths_failure {::twinpin::paths::candidates $xnor {cell sky130_fd_sc_hd__xnor2_1 pin A sense non_unate}}]
} -result {3 1 {sky130_fd_sc_hd__xnor2_1: no non_unate side vector of A}}

# a library whose arcs of ao A carry when conditions with tables 1, 2 and 1.5 times apart

set when_library [file join $cases when.lib]
set when_path [dict create name when0 stages [list \
    [dict create instance u0 cell buf pin A output X side {} sense positive_unate] \
    [dict create instance u1 cell ao pin A output Y side {B 0 C 1} sense positive_unate]]]

test paths-when-1 {a stage takes the slowest group of its sense for max and the fastest for min, off the grid in the last interval} -body {
    set stage [dict create cell ao pin A output Y sense positive_unate out_edge rise]
    set x [expr {(0.7 - 0.01) / (1.0 - 0.01)}]
    set y [expr {(0.06 - 0.001) / (0.1 - 0.001)}]
    set hand {}
    foreach base {0.1 0.2} {
        lappend hand [expr {(1 - $x) * (1 - $y) * $base + (1 - $x) * $y * ($base + 0.3)
            + $x * (1 - $y) * ($base + 0.2) + $x * $y * ($base + 0.7)}]
    }
    list [paths_near [::twinpin::paths::table_delay $when_library $stage 0.7e-9 0.06e-12 min] [expr {[lindex $hand 0] * 1e-9}] 1e-9] \
        [paths_near [::twinpin::paths::table_delay $when_library $stage 0.7e-9 0.06e-12 max] [expr {[lindex $hand 1] * 1e-9}] 1e-9] \
        [paths_failure {::twinpin::paths::table_delay $when_library $stage 0.7e-9 0.06e-12 typ}]
} -match glob -result {1 1 {* ao A to Y: analysis typ is neither max nor min}}

test paths-when-3 {the same groups in the other order give the same least and largest} -body {
    set text [::twinpin::read_file $when_library]
    set start [string first "            timing () \{\n                related_pin : \"A\" ;\n                timing_sense : positive_unate ;\n                timing_type : combinational ;\n                when" $text]
    set groups {}
    set at $start
    for {set i 0} {$i < 3} {incr i} {
        set next [string first "            timing () \{" $text [expr {$at + 1}]]
        lappend groups [string range $text $at [expr {$next - 1}]]
        set at $next
    }
    set turned [file join $scratch when_turned.lib]
    ::twinpin::write_file $turned "[string range $text 0 [expr {$start - 1}]][join [lreverse $groups] {}][string range $text $at end]"
    set stage [dict create cell ao pin A output Y sense positive_unate out_edge fall]
    lmap library [list $when_library $turned] {
        lmap analysis {min max} {format %.6f [expr {[::twinpin::paths::table_delay $library $stage 0.3e-9 0.02e-12 $analysis] * 1e9}]}
    }
} -result [lrepeat 2 {0.207405 0.287405}]

test paths-when-2 {OpenSTA, with the side inputs free, times the slowest state late and the fastest early} -body {
    set delays [::twinpin::paths::sta_delays $when_path $when_library [file join $scratch when0] {small 0.1e-9} 10e-15]
    list [format %.4f [expr {([dict get $delays {max small rise}] - [dict get $delays {min small rise}]) * 1e9}]] \
        [format %.4f [expr {([dict get $delays {max small fall}] - [dict get $delays {min small fall}]) * 1e9}]] \
        [format %.4f [expr {[dict get $delays {min small rise}] * 1e9}]]
} -result {0.1000 0.0800 0.2622}

# timing along the path, on a library of a buffer and a cell xo whose pin A has three groups of
# one sense, the least delay with the largest transition, and one group of the other sense with
# the least transition. Every table of xo.lib is b, b + 0.3 over the load axis and b + 0.2,
# b + 0.7 at the slowest slew, so at fractions U and V of the two axes it is
# b + 0.2 U + 0.3 V + 0.2 U V (ns, from a slew in ns and a load in pF)

set xo_library [file join $cases xo.lib]
set xo_path [dict create name xo0 stages [list \
    [dict create instance u0 cell buf pin A output X side {} sense positive_unate] \
    [dict create instance u1 cell xo pin A output Y side {B 0 C 0} sense positive_unate] \
    [dict create instance u2 cell buf pin A output X side {} sense positive_unate]]]

proc paths_xo {base slew load} {
    set u [expr {($slew - 0.01) / 0.99}]
    set v [expr {($load - 0.001) / 0.099}]
    expr {$base + 0.2 * $u + 0.3 * $v + 0.2 * $u * $v}
}

# OpenSTA's conditions of the three stages: xo A and buf A are 2 fF, the end 10 fF
proc paths_xo_conditions {edge} {
    lmap load {2e-15 2e-15 10e-15} {dict create load $load out_edge $edge}
}

# hand calculation at an input slew of 0.1 ns: the buffer, xo in its group of the least (early)
# or largest (late) delay, and the buffer again at that group's own transition
proc paths_xo_hand {cell_buf transition_buf cell_xo transition_xo} {
    set d0 [paths_xo $cell_buf 0.1 0.002]
    set s1 [paths_xo $transition_buf 0.1 0.002]
    set d1 [paths_xo $cell_xo $s1 0.002]
    set s2 [paths_xo $transition_xo $s1 0.002]
    expr {$d0 + $d1 + [paths_xo $cell_buf $s2 0.01]}
}

test paths-along-1 {a path timed along its own arcs takes each group's own transition, by hand, early and late, rising and falling} -body {
    set found {}
    foreach {analysis edge hand} [list \
            min rise [paths_xo_hand 0.1 0.05 0.10 0.30] max rise [paths_xo_hand 0.1 0.05 0.20 0.05] \
            min fall [paths_xo_hand 0.08 0.04 0.08 0.24] max fall [paths_xo_hand 0.08 0.04 0.16 0.04]] {
        set value [::twinpin::paths::along $xo_library $xo_path $analysis 0.1e-9 [paths_xo_conditions $edge]]
        lappend found [format %.4f $hand] [paths_near $value [expr {$hand * 1e-9}] 1e-9]
    }
    set found
} -result {0.4316 1 0.4765 1 0.3559 1 0.3918 1}

test paths-along-2 {the groups of xo in the other order give the same figures} -body {
    set text [::twinpin::read_file $xo_library]
    set start [string first "            timing () \{" $text [string first {cell ("xo")} $text]]
    set end [string last "        \}\n    \}\n\}" $text]
    set groups {}
    set at $start
    while {$at >= 0 && $at < $end} {
        set next [string first "            timing () \{" $text [expr {$at + 1}]]
        if {$next < 0 || $next > $end} {
            set next $end
        }
        lappend groups [string range $text $at [expr {$next - 1}]]
        set at $next
    }
    set turned [file join $scratch xo_turned.lib]
    ::twinpin::write_file $turned "[string range $text 0 [expr {$start - 1}]][join [lreverse $groups] {}][string range $text $end end]"
    list [llength $groups] {*}[lmap library [list $xo_library $turned] {
        lmap analysis {min max} {
            format %.6f [expr {[::twinpin::paths::along $library $xo_path $analysis 0.1e-9 [paths_xo_conditions rise]] * 1e9}]
        }
    }]
} -result {4 {0.431568 0.476472} {0.431568 0.476472}}

test paths-along-3 {OpenSTA times the stage after xo at the slew merged over both senses, so its early arrival lies below the figure along the path and its late one above} -body {
    set delays [::twinpin::paths::sta_delays $xo_path $xo_library [file join $scratch xo0] {small 0.1e-9} 10e-15]
    set s1 [paths_xo 0.05 0.1 0.002]
    set s1_fall [paths_xo 0.04 0.1 0.002]
    set least [expr {min([paths_xo 0.30 $s1 0.002], [paths_xo 0.05 $s1 0.002], [paths_xo 0.15 $s1 0.002], [paths_xo 0.02 $s1_fall 0.002])}]
    set largest [expr {max([paths_xo 0.30 $s1 0.002], [paths_xo 0.05 $s1 0.002], [paths_xo 0.15 $s1 0.002], [paths_xo 0.02 $s1_fall 0.002])}]
    set early [expr {[paths_xo 0.1 0.1 0.002] + [paths_xo 0.10 $s1 0.002] + [paths_xo 0.1 $least 0.01]}]
    set late [expr {[paths_xo 0.1 0.1 0.002] + [paths_xo 0.20 $s1 0.002] + [paths_xo 0.1 $largest 0.01]}]
    list [format %.4f $early] [paths_near [dict get $delays {min small rise}] [expr {$early * 1e-9}] 1e-3] \
        [format %.4f $late] [paths_near [dict get $delays {max small rise}] [expr {$late * 1e-9}] 1e-3]
} -result {0.3694 1 0.5316 1}

test paths-along-4 {a group without its transition table, another analysis or too few conditions fail} -body {
    set text [::twinpin::read_file $xo_library]
    set at [string first "rise_transition" $text [string first {cell ("xo")} $text]]
    set broken [file join $scratch xo_broken.lib]
    ::twinpin::write_file $broken [string replace $text $at [expr {$at + 14}] "rise_transitio"]
    list [paths_failure {::twinpin::paths::along $broken $xo_path min 0.1e-9 [paths_xo_conditions rise]}] \
        [paths_failure {::twinpin::paths::along $xo_library $xo_path typ 0.1e-9 [paths_xo_conditions rise]}] \
        [paths_failure {::twinpin::paths::along $xo_library $xo_path min 0.1e-9 [lrange [paths_xo_conditions rise] 0 1]}]
} -match glob -result {{* xo A to Y: no rise_transition table} {* buf A to X: analysis typ is neither max nor min} {xo0: 2 stage conditions for 3 stages}}

test paths-judge-4 {OpenSTA's own arrival is reported and not held: a row 5 % off along the path and -12.1 % in OpenSTA passes} -body {
    dict get [::twinpin::paths::judge [list [dict replace [paths_row path2 0.05] sta_error -0.121]]] path
} -result path2

test paths-markdown-1 {the report gives both figures, and its last line the worst along the path and OpenSTA's worst} -body {
    set rows [list [dict replace [paths_row path2 0.05] analysis min out rise along 1.05e-10 sta 0.879e-10 sta_error -0.121] \
        [dict replace [paths_row path3 -0.07] analysis max out fall along 0.93e-10 sta 0.95e-10 sta_error -0.05]]
    set text [::twinpin::paths::markdown nokit tt /x/lib.lib $rows [::twinpin::paths::worst $rows] {bin/twinpin paths nokit tt}]
    set lines [split [string trim $text] \n]
    list [lsearch -inline -glob $lines {| path2 *}] [lindex $lines end]
} -result {{| path2 | min | a b c | rise | rise | 23.1 | 105.00 | 100.00 | +5.00 | 87.90 | -12.10 |} {The largest error along the path is -7.00 % (path3 max rise at slew 23.1 ps), so the check passes. OpenSTA's largest is -12.10 % (path2 min rise at slew 23.1 ps).}}

# named paths

proc paths_named {text} {
    set file [file join $::scratch named paths.list]
    ::twinpin::write_file $file $text
    ::twinpin::paths::named $file sky130_fd_sc_hd $::cells
}

test paths-named-1 {a named path takes its slews in ns, its stages with the sense named where a pin has both, and its end load} -body {
    set path [lindex [paths_named "# comment\n\nchain slews {0.05 0.5} stages {inv_8:A xnor2_1:A:positive} end xnor2_1:B load 1.5\n"] 0]
    list [dict get $path name] [lmap {label value} [dict get $path slews] {list $label [format %.3g $value]}] \
        [format %.3g [dict get $path load]] \
        [lmap stage [dict get $path stages] {list [dict get $stage instance] [dict get $stage pin] [dict get $stage sense] [dict get $stage side]}] \
        [lmap load [dict get $path loads] {list [dict get $load instance] [dict get $load cell] [dict get $load pin] [dict get $load inputs]}]
} -result {chain {{slew0 5e-11} {slew1 5e-10}} 1.5e-15 {{u0 A negative_unate {}} {u1 A positive_unate {B 1}}} {{uend sky130_fd_sc_hd__xnor2_1 B {A B}}}}

test paths-named-2 {a garbled line fails with its file and line} -body {
    set found {}
    foreach line {
        "chain slews {0.05} stages {inv_8:A} colour red"
        "chain slews {0.05}"
        "chain slews {-0.05} stages {inv_8:A}"
        "chain slews {0.05} stages {inv_8:A} load x"
        "chain slews {0.05} stages {nand2_1:A}"
        "chain slews {0.05} stages {xnor2_1:A}"
        "chain slews {0.05} stages {xnor2_1:A:sideways}"
        "chain slews {0.05} stages {inv_8:Z}"
        "chain slews {0.05} stages {inv_8:A} end xnor2_1:Q"
        "chain slews"
    } {
        lappend found [regsub {^.*/paths.list} [paths_failure {paths_named "\n$line\n"}] paths.list]
    }
    join $found \n
} -result {paths.list:2: unknown key colour
paths.list:2: no stages
paths.list:2: slew '-0.05' is not a positive number of ns
paths.list:2: load 'x' is not a number of fF
paths.list:2: the library holds no sky130_fd_sc_hd__nand2_1 that a path can pass
paths.list:2: xnor2_1:A: sky130_fd_sc_hd__xnor2_1 A switches Y in 2 senses; name one as CELL:PIN:positive or CELL:PIN:negative
paths.list:2: xnor2_1:A:sideways: sense 'sideways' is neither positive nor negative
paths.list:2: sky130_fd_sc_hd__inv_8 has no input Z
paths.list:2: end xnor2_1:Q: sky130_fd_sc_hd__xnor2_1 has no input Q
paths.list:2: expected a name and key value pairs}

test paths-named-3 {the committed list names cells and pins that every kit's library holds} -body {
    set found {}
    foreach kit {sky130_fd_sc_hd sky130_fd_sc_hdll} {
        set kit_cells {}
        foreach short {buf_1 a2bb2oi_1 mux2i_1 nand2_1 inv_8 xnor2_1} {
            set context [::twinpin::deck::context $kit tt $short]
            lassign [::twinpin::deck::function_output $context] output function
            lappend kit_cells [dict create name [dict get $context cell] inputs [dict get $context inputs] \
                first [lindex [dict get $context inputs] 0] output $output function $function]
        }
        foreach path [::twinpin::paths::named [::twinpin::paths::named_file] $kit $kit_cells] {
            lappend found [dict get $path name] [llength [dict get $path stages]] [llength [::twinpin::paths::loads $path]]
        }
    }
    set found
} -result [lrepeat 2 buf_a2bb2oi 2 1 mux_nand_a2bb2oi 3 1 buf_inv_nand 2 1 chain11 11 10 chain9 9 8 buf_nand_fanout 2 17]

test paths-named-5 {a path through a cell left out of the library is named and not timed; any other missing cell fails} -body {
    set file [file join $::scratch named paths.list]
    ::twinpin::write_file $file "kept slews {0.05} stages {inv_8:A}\ngone slews {0.05} stages {inv_8:A nand2_1:A} end buf_1:A\n"
    set paths [::twinpin::paths::named $file sky130_fd_sc_hd $cells {nand2_1 buf_1} skipped]
    list [lmap path $paths {dict get $path name}] $skipped \
        [regsub {^.*/paths.list} [paths_failure {::twinpin::paths::named $file sky130_fd_sc_hd $cells {buf_1}}] paths.list]
} -result {kept {{gone {sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__buf_1 left out of the written library}}} {paths.list:2: the library holds no sky130_fd_sc_hd__nand2_1 that a path can pass}}

set named_path [lindex [paths_named "chain slews {0.05} stages {inv_8:A xnor2_1:A:negative} end xnor2_1:B\n"] 0]

# settled charge of nand2_1-like A: B high switches the output, B low holds it
proc paths_load_records {} {
    set records {}
    foreach {kind method side edge value slew} {
        switching output {B 1} rise 2.05e-15 1.22474e-10
        held side {B 0} rise 1.46e-15 1.22474e-10
        switching output {B 1} fall 1.70e-15 1.22474e-10
        held side {B 0} fall 1.81e-15 1.22474e-10
        held side {B 0} rise 1.20e-15 1e-11
        held source {B 1} rise 1.10e-15 1.22474e-10
    } {
        lappend records [dict create quantity capacitance pin A kind $kind method $method side $side edge $edge \
            window settled slew $slew value $value unit F run case index 0]
    }
    return $records
}

test paths-loads-1 {a load takes its least settled state early and its largest late, for the edge of its net, in either order} -body {
    set records [paths_load_records]
    set found {}
    foreach order [list $records [lreverse $records]] {
        foreach edge {rise fall} {
            foreach analysis {min max} {
                lappend found [::twinpin::paths::load_state $order $edge 1.22474e-10 $analysis case]
            }
        }
    }
    set found
} -result [lrepeat 2 {B 0} {B 1} {B 1} {B 0}]

test paths-loads-2 {a load with no settled figure of a circuit state at the slew fails} -body {
    paths_failure {::twinpin::paths::load_state [lrange [paths_load_records] 4 5] rise 1.22474e-10 min case}
} -result {case: no settled rise capacitance of a circuit state at slew 1.22474e-10 s}

test paths-named-4 {a fanout input sits on every net between stages, the end load on the last} -body {
    set path [lindex [paths_named "chain slews {0.01} stages {inv_8:A inv_8:A xnor2_1:A:negative} fanout xnor2_1:B end xnor2_1:A load 0.5\n"] 0]
    list [lmap load [dict get $path loads] {list [dict get $load instance] [dict get $load net] [dict get $load pin]}] \
        [format %.3g [dict get $path load]]
} -result {{{ufan1 1 B} {ufan2 2 B} {uend 3 A}} 5e-16}

test paths-named-6 {a fanout count places that many inputs on every net between stages} -body {
    set path [lindex [paths_named "fan slews {0.05} stages {inv_8:A xnor2_1:A:negative} fanout {xnor2_1:B 3} end xnor2_1:B\n"] 0]
    lmap load [dict get $path loads] {list [dict get $load instance] [dict get $load net]}
} -result {{ufan1 1} {ufan1_1 1} {ufan1_2 1} {uend 2}}

test paths-named-7 {a fanout count of 0, a count that is no whole number, or a third word fails naming the line} -body {
    lmap value {{xnor2_1:B 0} {xnor2_1:B 1.5} {xnor2_1:B x} {xnor2_1:B 2 3}} {
        regsub {^.*/paths.list} [paths_failure {paths_named "fan slews {0.05} stages {inv_8:A xnor2_1:A:negative} fanout {$value}\n"}] paths.list
    }
} -result {{paths.list:1: fanout xnor2_1:B 0: count '0' is not a whole number from 1} {paths.list:1: fanout xnor2_1:B 1.5: count '1.5' is not a whole number from 1} {paths.list:1: fanout xnor2_1:B x: count 'x' is not a whole number from 1} {paths.list:1: fanout xnor2_1:B 2 3: expected CELL:PIN and a count}}

test paths-verilog-2 {the end load sits on the last net, its side inputs as ports and its output on a wire of its own} -body {
    regexp -all -inline -line {^  (?:input uend_\S+|wire uend_\S+|sky130_fd_sc_hd__xnor2_1 uend .*)$} [::twinpin::paths::verilog $named_path]
} -result {{  input uend_A;} {  wire uend_Y;} {  sky130_fd_sc_hd__xnor2_1 uend (.B(path_out), .A(uend_A), .Y(uend_Y));}}

test paths-script-1 {the script leaves side inputs free with their arcs disabled, and names the edge of every stage} -body {
    set script [::twinpin::paths::sta_script $named_path lib.lib path.v {slew0 5e-11} 0]
    list [regexp -all -inline -line {^set_disable_timing .*$} $script] [regexp {set_case_analysis} $script] \
        [regexp -all -line {^report_checks } $script] \
        [regexp -inline -line {^report_checks -unconstrained -path_delay min -rise_from .*$} $script]
} -result {{{set_disable_timing -from B -to Y [get_cells u1]} {set_disable_timing -from A -to Y [get_cells uend]}} 0 4 {{report_checks -unconstrained -path_delay min -rise_from [get_ports path_in] -fall_through [get_pins u0/Y] -rise_to [get_ports path_out] -format full -fields {slew cap input_pins} -digits 4}}}

test paths-deck-3 {the end load is placed in its state, its output left open} -body {
    set contexts [dict create]
    foreach cell {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xnor2_1} {
        dict set contexts $cell [::twinpin::deck::context sky130_fd_sc_hd tt $cell]
    }
    set state [list [dict replace [lindex [dict get $named_path loads] 0] side {A 1}]]
    set runs [::twinpin::paths::runs [dict get $contexts sky130_fd_sc_hd__inv_8] {slew0 5e-11} {rise rise}]
    set text [::twinpin::paths::deck [dict replace $named_path loads $state] $contexts 0 $runs]
    list [regexp -all -inline -line {^(?:vside_uend_\S+|xuend) .*$} $text] [regexp -inline -line {^while k < .*$} $text] \
        [regexp -all {compose run_ramp values (\S+) \1\n} $text]
} -result {{{vside_uend_A uend_A 0 dc 1.8} {xuend uend_A path_out VGND VNB VPB VPWR uend_Y sky130_fd_sc_hd__xnor2_1}} {{while k < 1}} 1}

test paths-job-1 {a path job without its states fails naming the job file} -body {
    set folder [file join $scratch job]
    ::twinpin::write_file [file join $folder job.tcl] [dict create path $named_path slews {slew0 5e-11} load 0]\n
    paths_failure {::twinpin::paths::job sky130_fd_sc_hd tt $folder}
} -match glob -result {*/job/job.tcl: no variants}

test paths-deck-4 {runs of several states set every side level of their own run} -body {
    set contexts [dict create]
    foreach cell {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xnor2_1} {
        dict set contexts $cell [::twinpin::deck::context sky130_fd_sc_hd tt $cell]
    }
    set end [lindex [dict get $named_path loads] 0]
    set states [list [list [dict replace $end side {A 0}]] [list [dict replace $end side {A 1}]]]
    set runs {}
    foreach state $states {
        foreach run [::twinpin::paths::runs [dict get $contexts sky130_fd_sc_hd__inv_8] {slew0 5e-11} {rise rise}] {
            lappend runs [dict replace $run levels [::twinpin::paths::levels [dict replace $named_path loads $state]]]
        }
    }
    set text [::twinpin::paths::deck [dict replace $named_path loads [lindex $states 0]] $contexts 0 $runs]
    list [::twinpin::paths::levels [dict replace $named_path loads [lindex $states 1]]] \
        [regexp -all -inline -line {^compose run_level_\S+ .*$} $text] [regexp -all -inline -line {^\s+alter vside_.*$} $text]
} -result {{u1_B 0 uend_A 1} {{compose run_level_u1_B values 0 0} {compose run_level_uend_A values 0 1.8}} {{  alter vside_u1_B dc = run_level_u1_B[k]} {  alter vside_uend_A dc = run_level_uend_A[k]}}}

file delete -force $scratch
cleanupTests
