package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases constraints]
set have_kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
testConstraint kit $have_kit
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint ngspice [expr {$have_kit && [auto_execok ngspice] ne ""}]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a search against a sharp boundary: pass at or above it, or at or below it
proc above {boundary value} {expr {$value >= $boundary}}
proc below {boundary value} {expr {$value <= $boundary}}

proc limits {pass fail low high args} {
    return [dict merge [dict create pass $pass fail $fail low $low high $high \
        resolution 0.5e-12 steps 24 widenings 12] $args]
}

# {status value trials}, trials as a count
proc run_search {limits oracle} {
    lassign [::twinpin::constraints::search $limits $oracle] status value trials
    return [list $status $value [llength $trials]]
}

proc close_above {value boundary resolution} {
    expr {$value >= $boundary && $value - $boundary <= $resolution}
}

test constraints-1 {a bracket that needs exactly the step limit ends, and one a little wider stops at the limit} -body {
    set width [expr {0.5e-12 * 2 ** 24}]
    set inside [expr {$width * 0.999}]
    set outside [expr {$width * 1.001}]
    lassign [run_search [limits $inside 0.0 0.0 $inside] {above 3.1e-6}] done_status done_value
    lassign [run_search [limits $outside 0.0 0.0 $outside] {above 3.1e-6}] over_status
    list $done_status [close_above $done_value 3.1e-6 0.5e-12] $over_status
} -result {done 1 steps}

test constraints-2 {setup, hold and pulse width searches pass at large values and end within the resolution} -body {
    set results {}
    foreach {boundary low high} {8.06e-11 -1.5e-9 1.5e-9 -3.92e-10 -4e-9 4e-9 2.3e-10 0.0 2.5e-9} {
        lassign [run_search [limits $high $low $low $high] [list above $boundary]] status value
        lappend results $status [close_above $value $boundary 0.5e-12]
    }
    set results
} -result {done 1 done 1 done 1}

test constraints-3 {a search whose pass side is the small side ends on the pass side} -body {
    lassign [run_search [limits -1e-9 1e-9 -1e-9 1e-9] {below 1.234e-10}] status value
    list $status [expr {$value <= 1.234e-10 && 1.234e-10 - $value <= 0.5e-12}]
} -result {done 1}

test constraints-4 {the boundary just inside either end of the range is found, and just outside it is not} -body {
    set inside_high [run_search [limits 1e-9 -1e-9 -1e-9 1e-9] {above 0.9999e-9}]
    set inside_low [run_search [limits 1e-9 -1e-9 -1e-9 1e-9] {above -0.9999e-9}]
    set outside_high [run_search [limits 1e-9 -1e-9 -1e-9 1e-9] {above 1.0001e-9}]
    set outside_low [run_search [limits 1e-9 -1e-9 -1e-9 1e-9] {above -1.0001e-9}]
    list [lindex $inside_high 0] [lindex $inside_low 0] [lindex $outside_high 0 ] [lindex $outside_low 0]
} -result {done done range range}

test constraints-5 {a committed value that still holds costs two trials and comes back unchanged} -body {
    set value 8.0607e-11
    run_search [limits $value [expr {$value - 0.5e-12}] -1.5e-9 1.5e-9] [list above 8.0605e-11]
} -result {done 8.0607e-11 2}

test constraints-6 {a committed value that moved is widened on the side that failed} -body {
    set value 8.0607e-11
    set later [run_search [limits $value [expr {$value - 0.5e-12}] -1.5e-9 1.5e-9] {above 9.1e-11}]
    set earlier [run_search [limits $value [expr {$value - 0.5e-12}] -1.5e-9 1.5e-9] {above 7.3e-11}]
    list [lindex $later 0] [close_above [lindex $later 1] 9.1e-11 0.5e-12] \
        [lindex $earlier 0] [close_above [lindex $earlier 1] 7.3e-11 0.5e-12]
} -result {done 1 done 1}

test constraints-7 {a pass end that never passes stops after the counted widenings} -body {
    set never {apply {value {return 0}}}
    lassign [run_search [limits 1e-12 0.5e-12 -1e-6 1e-6] $never] status value trials
    list $status [format %.5g $value] $trials
} -result {widenings 2.0485e-09 13}

test constraints-8 {a fail end that never fails stops after the counted widenings} -body {
    set always {apply {value {return 1}}}
    lassign [run_search [limits 1e-12 0.5e-12 -1e-6 1e-6] $always] status value trials
    list $status $trials
} -result {widenings 14}

test constraints-9 {equal ends are refused} -body {
    failure {::twinpin::constraints::search [limits 1e-12 1e-12 -1e-9 1e-9] {above 0}}
} -result {search: the pass end and the fail end are both 1e-12}

# the rule of one trial
set setup_search [dict create stored 0 final 1 held 0]
set held_search [dict create stored 0 final 0 held 1]
proc trial {start end delay deviation} {
    return [dict create start $start end $end delay $delay deviation $deviation]
}

test constraints-10 {a delay at 110 % of the reference passes and one just past it fails} -body {
    list [::twinpin::constraints::judge [trial 0.0 1.8 2.2e-10 1.9] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.0 1.8 2.2001e-10 1.9] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.0 1.8 2.1999e-10 1.9] $setup_search 1.8 2e-10]
} -result {{1 1} {1 0} {1 1}}

test constraints-11 {the final level and the starting state decide, each at 10 % of VDD} -body {
    list [::twinpin::constraints::judge [trial 0.0 1.61 1e-10 0] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.0 1.63 1e-10 0] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.19 1.8 1e-10 0] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.17 1.8 1e-10 0] $setup_search 1.8 2e-10] \
        [::twinpin::constraints::judge [trial 0.0 1.8 -1e-12 0] $setup_search 1.8 2e-10]
} -result {{1 0} {1 1} {0 1} {1 1} {1 0}}

test constraints-12 {a held output passes within 10 % of VDD of its rail and fails past it} -body {
    list [::twinpin::constraints::judge [trial 0.0 0.0 0 0.17] $held_search 1.8 ""] \
        [::twinpin::constraints::judge [trial 0.0 0.0 0 0.19] $held_search 1.8 ""]
} -result {{1 1} {1 0}}

# deck results fed to the audit, as the deck writes them
proc deck_result {status value reference rows} {
    set trials {}
    foreach row $rows {
        lassign [concat $row 0] phase value_of passed start end delay deviation case
        lappend trials [dict create search 0 case $case phase $phase value $value_of passed $passed start $start \
            end $end delay $delay deviation $deviation]
    }
    return [dict create status $status value $value reference $reference trials $trials]
}
set audit_search [dict create timing_type setup_rising pin D related CLK table rise_constraint constrained_slew 0.5 \
    related_slew 0.5 output Q large 2e-9 pass 2e-9 fail -2e-9 low -2e-9 high 2e-9 \
    cases [list [dict create state {} stored 0 final 1 held 0]]]
set audit_limits [dict create resolution 2e-9 steps 24 widenings 12]

test constraints-13 {a deck that agrees with the search is accepted} -body {
    set result [deck_result 0 0.0 2e-10 {
        {0 2e-9 1 0 1.8 2e-10 1.9} {1 2e-9 1 0 1.8 2e-10 1.9} {2 -2e-9 0 0 0 5e-9 1.8} {3 0.0 1 0 1.8 2.1e-10 1.9}
    }]
    ::twinpin::constraints::audit $audit_search $result $audit_limits 1.8 run/constraint_setup
} -result {0.0 2e-10 4}

test constraints-14 {a reference whose output never settles fails with the run folder named} -body {
    set result [deck_result 1 0.0 0.0 {{0 2e-9 0 0 0.9 4.8e-9 0.9}}]
    failure {::twinpin::constraints::audit $audit_search $result $audit_limits 1.8 run/constraint_setup}
} -match glob -result {run/constraint_setup: setup_rising D rise_constraint at D 0.5, CLK 0.5: at the large margin 2.0000 ns Q did not settle at 1.800 V*}

test constraints-15 {a wrong starting state fails with the trial, the level and the run folder} -body {
    set result [deck_result 2 0.0 2e-10 {{0 2e-9 1 0 1.8 2e-10 1.9} {1 2e-9 1 1.7 1.8 2e-10 1.9}}]
    failure {::twinpin::constraints::audit $audit_search $result $audit_limits 1.8 run/constraint_setup}
} -match glob -result {run/constraint_setup: setup_rising D rise_constraint at D 0.5, CLK 0.5, trial 1 at 2.0000 ns: Q was 1.700 V before the event, expected 0.000 V*}

test constraints-16 {a deck that tries another value, judges another way or stops early fails} -body {
    set moved [deck_result 0 0.0 2e-10 {{0 2e-9 1 0 1.8 2e-10 1.9} {1 1.9e-9 1 0 1.8 2e-10 1.9}}]
    set judged [deck_result 0 0.0 2e-10 {{0 2e-9 1 0 1.8 2e-10 1.9} {1 2e-9 0 0 1.8 2e-10 1.9}}]
    set short [deck_result 0 0.0 2e-10 {{0 2e-9 1 0 1.8 2e-10 1.9} {1 2e-9 1 0 1.8 2e-10 1.9}}]
    lmap result [list $moved $judged $short] {
        failure {::twinpin::constraints::audit $audit_search $result $audit_limits 1.8 run}
    }
} -match glob -result {{*the deck tried 1.9000 ns where the search asks for 2.0000 ns} {*the deck judged 2.0000 ns a failure, the rule a pass} {*the search asks for -2.0000 ns after the deck's last trial}}

test constraints-17 {a bracket that does not hold is reported with the job and point} -body {
    set rows {{0 2e-9 1 0 1.8 2e-10 1.9} {1 2e-9 1 0 1.8 2e-10 1.9} {2 -2e-9 1 0 1.8 2e-10 1.9}}
    set result [deck_result 4 -2e-9 2e-10 $rows]
    failure {::twinpin::constraints::audit $audit_search $result $audit_limits 1.8 run/constraint_setup}
} -result {run/constraint_setup: setup_rising D rise_constraint at D 0.5, CLK 0.5: the bracket 2.0000 ns (pass) and -2.0000 ns (fail) reached the end of its range at -2.0000 ns without holding}

test constraints-32 {a trial of two cases passes only when both pass, and stops at the first that fails} -body {
    set search [dict replace $audit_search cases [list [dict create state D=1 stored 0 final 1 held 0] \
        [dict create state D=0 stored 1 final 0 held 0]]]
    set result [deck_result 0 2e-9 2e-10 {
        {0 2e-9 1 0 1.8 2e-10 1.9 0} {0 2e-9 1 1.8 0 2e-10 1.9 1}
        {1 2e-9 1 0 1.8 2e-10 1.9 0} {1 2e-9 1 1.8 0 2e-10 1.9 1}
        {2 -2e-9 0 0 0 5e-9 1.8 0}
        {3 0.0 1 0 1.8 2.1e-10 1.9 0} {3 0.0 0 1.8 0 2.3e-10 1.9 1}
    }]
    set good [::twinpin::constraints::audit $search $result $audit_limits 1.8 run/constraint_pulse]
    set missing [deck_result 0 2e-9 2e-10 {
        {0 2e-9 1 0 1.8 2e-10 1.9 0} {0 2e-9 1 1.8 0 2e-10 1.9 1}
        {1 2e-9 1 0 1.8 2e-10 1.9 0} {2 -2e-9 0 0 0 5e-9 1.8 0}
    }]
    list $good [failure {::twinpin::constraints::audit $search $missing $audit_limits 1.8 run/constraint_pulse}]
} -result {{2e-9 {2e-10 2e-10} 7} {run/constraint_pulse: setup_rising D rise_constraint at D 0.5, CLK 0.5: the deck's trial at 2.0000 ns lacks case 1 (D=0)}}

# the check
test constraints-18 {the check's step is 1 ps below 50 ps and 2 % above, on either sign} -body {
    lmap value {49e-12 51e-12 -49e-12 -51e-12 2.5e-9} {format %.4g [::twinpin::constraints::shortfall $value]}
} -result {1e-12 1.02e-12 1e-12 1.02e-12 5e-11}

test constraints-19 {the check fails a written value that fails, a short value that passes, and a short value not run} -body {
    list [::twinpin::constraints::verdict setup 1e-10 9.9e-11 1 0] \
        [::twinpin::constraints::verdict setup 1e-10 9.9e-11 0 0] \
        [::twinpin::constraints::verdict setup 1e-10 9.9e-11 1 1] \
        [::twinpin::constraints::verdict setup 1e-10 9.9e-11 1 ""]
} -result {{} {setup: the written value 0.1000 ns fails} {setup: 0.0990 ns, 0.0010 ns short of the written 0.1000 ns, passes as well} {setup: 0.0990 ns was not simulated}}

# records and tables
proc record {timing_type pin related table constrained related_slew value {output {}}} {
    return [dict create quantity constraint timing_type $timing_type pin $pin related $related table $table \
        constrained_slew $constrained related_slew $related_slew related_output_pin $output value $value unit s run x index 0]
}

# a 2 x 3 table whose entries all differ, and a pulse table
set table_records {}
foreach constrained {0.01 0.5} first {1e-11 2e-11} {
    foreach related_slew {0.01 0.5 1.5} second {1e-12 3e-12 7e-12} {
        lappend table_records [record setup_rising D CLK rise_constraint $constrained $related_slew [expr {$first + $second}]]
    }
}
foreach related_slew {0.01 0.5 1.5} value {1.5e-10 8.3e-10 2.5e-9} {
    lappend table_records [record min_pulse_width CLK CLK rise_constraint {} $related_slew $value Q]
}

test constraints-20 {written tables read back to the same values on both axes} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set cell [::twinpin::liberty::group cell [list [::twinpin::liberty::quote [dict get $context cell]]] [list \
        [list group [::twinpin::liberty::group pin {"D"} [::twinpin::constraints::pin_groups $context $table_records D]]] \
        [list group [::twinpin::liberty::group pin {"CLK"} [::twinpin::constraints::pin_groups $context $table_records CLK]]]]]
    set library [::twinpin::liberty::group library {test} [concat \
        [lmap template [::twinpin::constraints::templates $table_records] {list group $template}] [list [list group $cell]]]]
    ::twinpin::liberty::check_tables $library test
    set text [::twinpin::liberty::write_text $library]
    set back [::twinpin::constraints::sample_records $context [lindex [::twinpin::liberty::parse_text $text] 0] test.lib]
    set pairs {}
    foreach record $back {
        lappend pairs [list [dict get $record timing_type] [dict get $record constrained_slew] [dict get $record related_slew] \
            [format %.4g [dict get $record value]] [dict get $record related_output_pin]]
    }
    list [lmap template [::twinpin::constraints::templates $table_records] {lindex [dict get $template names] 0}] $pairs
} -result {{twinpin_pulse_3 twinpin_constraint_2x3} {{setup_rising 0.01 0.01 1.1e-11 {}} {setup_rising 0.01 0.5 1.3e-11 {}} {setup_rising 0.01 1.5 1.7e-11 {}} {setup_rising 0.5 0.01 2.1e-11 {}} {setup_rising 0.5 0.5 2.3e-11 {}} {setup_rising 0.5 1.5 2.7e-11 {}} {min_pulse_width {} 0.01 1.5e-10 Q} {min_pulse_width {} 0.5 8.3e-10 Q} {min_pulse_width {} 1.5 2.5e-09 Q}}}

test constraints-21 {a table with a point missing is refused} -body {
    failure {::twinpin::constraints::collect [lrange $table_records 1 end]}
} -match glob -result {constraints of D: setup_rising rise_constraint has no value at constrained slew '0.01' and related slew 0.01}

test constraints-22 {garbled, incomplete and missing record files fail with the file named} -body {
    list [failure {::twinpin::records::load [file join $cases garbled.tcl]}] \
        [failure {::twinpin::constraints::collect [lindex [::twinpin::records::load [file join $cases incomplete.tcl]] 1]}] \
        [failure {::twinpin::records::load [file join $cases missing.tcl]}]
} -match regexp -result {{.*garbled.tcl:3: not a record line} {.*key "constrained_slew" not known in dictionary} {.*missing.tcl: cannot read file}}

test constraints-23 {a written table whose rows do not fit its index fails with the file and table} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set text {library (test) {
    lu_table_template (twinpin_constraint_2x3) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (twinpin_constraint_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("1, 2, 3", "4, 5");
                }
            }
        }
    }
}
}
    failure {::twinpin::constraints::sample_records $context [lindex [::twinpin::liberty::parse_text $text] 0] bad.lib}
} -result {bad.lib: cell sky130_fd_sc_hd__dfrtp_1 pin D setup_rising rise_constraint: a row of 2 values for 3 index_2 points}

test constraints-24 {the kit's constraint grid is read by its template's variables} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    list [::twinpin::constraints::kit_grid $context setup_rising D CLK rise_constraint] \
        [::twinpin::constraints::kit_grid $context min_pulse_width RESET_B RESET_B fall_constraint] \
        [failure {::twinpin::constraints::kit_grid $context hold_rising D RESET_B rise_constraint}]
} -match glob -result {{constrained {0.01 0.5 1.5} related {0.01 0.5 1.5} output {}} {constrained {} related {0.01 0.5 1.5} output Q} {*the kit has no hold_rising rise_constraint related to RESET_B}}

test constraints-25 {a cell that is not a flip-flop has no constraints} -constraints kit -body {
    failure {::twinpin::constraints::roles [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]}
} -result {sky130_fd_sc_hd__inv_8: is not a flip-flop, so it has no constraints}

test constraints-26 {every kind plans searches within its range, the pulses from zero} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hdll tt dfrtp_1]
    lmap kind {setup hold recovery removal pulse} {
        set searches [::twinpin::constraints::searches $context $kind]
        list $kind [llength $searches] [lsort -unique [lmap search $searches {
            expr {[dict get $search low] == ($kind eq "pulse" ? 0.0 : -[dict get $search high]) && [dict get $search pass] == [dict get $search high]}
        }]]
    }
} -result {{setup 18 1} {hold 18 1} {recovery 9 1} {removal 9 1} {pulse 9 1}}

test constraints-33 {recovery and removal are tried from three histories, each starting cleared, with the clear at its fastest} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set result {}
    foreach kind {removal recovery setup} {
        set search [lindex [::twinpin::constraints::searches $context $kind] end]
        lappend result $kind [lmap case [dict get $search cases] {
            list [dict get $case state] [dict get $case levels clock] [dict get $case levels data] \
                [dict get $case levels clear] [format %.4g [dict get $case edge clock]] [format %.4g [dict get $case edge clear]] \
                [dict get $case stored]
        }]
    }
    join $result \n
} -result {removal
{{RESET_B asserted while running} {0 0 0 0 0 0} {0 0 1 1 1 1} {0 1 1 0 0 0} 5e-11 1.667e-11 0} {{CLK pulse under RESET_B} {0 0 1 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 0} 5e-11 1.667e-11 0} {{long RESET_B} {0 0 0 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 0} 5e-11 1.667e-11 0}
recovery
{{CLK pulse under RESET_B} {0 0 1 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 0} 5e-11 1.667e-11 0} {{RESET_B asserted while running} {0 0 0 0 0 0} {0 0 1 1 1 1} {0 1 1 0 0 0} 5e-11 1.667e-11 0} {{long RESET_B} {0 0 0 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 0} 5e-11 1.667e-11 0}
setup
{{} {0 0 1 0 0 0} {1 1 1 1 1 1} {0 1 1 1 1 1} 5e-11 5e-11 1}}

test constraints-35 {the least slew of an axis is found in either order, and a pulse axis has none} -body {
    list [::twinpin::constraints::least {0.5 0.01 1.5}] [::twinpin::constraints::least {1.5 0.5 0.01}] \
        [::twinpin::constraints::least {0.01 1.5 0.5}] [::twinpin::constraints::least {{}}]
} -result {0.01 0.01 0.01 {}}

test constraints-34 {each preamble edge of the deck is as wide as its case asks} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set searches [lrange [::twinpin::constraints::searches $context removal] 0 0]
    set deck [::twinpin::constraints::deck $context constraint_removal $searches]
    list [regexp {compose clear_fast values 1.66666666666667e-11 1.66666666666667e-11 1.66666666666667e-11 1.66666666666667e-11\n} $deck] \
        [regexp {compose data_fast values 5e-11 5e-11 5e-11 5e-11\n} $deck] \
        [regexp -all {let c_pwl\[\d+\] = [0-9.e-]+ [-+] clear_fast\[j\] / 2\n} $deck]
} -result {1 1 10}

test constraints-29 {the check takes the middle point of every table} -constraints kit -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set chosen {}
    foreach kind {setup hold recovery removal pulse} {
        set all [::twinpin::constraints::searches $context $kind]
        foreach search $all {
            if {[::twinpin::constraints::middle $search $all]} {
                lappend chosen [list [dict get $search pin] [dict get $search table] [dict get $search constrained_slew] [dict get $search related_slew]]
            }
        }
    }
    set chosen
} -result {{D rise_constraint 0.5 0.5} {D fall_constraint 0.5 0.5} {D rise_constraint 0.5 0.5} {D fall_constraint 0.5 0.5} {RESET_B rise_constraint 0.5 0.5} {RESET_B rise_constraint 0.5 0.5} {CLK rise_constraint {} 0.5} {CLK fall_constraint {} 0.5} {RESET_B fall_constraint {} 0.5}}

test constraints-30 {OpenSTA reads the written groups without a warning, on the written axes} -constraints {kit sta} -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    set info [dict get $context info]
    set items [list [::twinpin::liberty::simple area 1] [list group [lindex [::twinpin::liberty::children [dict get $info tree] ff] 0]]]
    foreach pin {CLK D RESET_B} {
        lappend items [list group [::twinpin::liberty::group pin [list "\"$pin\""] [concat  [list [::twinpin::liberty::simple direction input] [::twinpin::liberty::simple capacitance 0.002]]  [::twinpin::constraints::pin_groups $context $table_records $pin]]]]
    }
    lappend items [list group [::twinpin::liberty::group pin {"Q"} [list [::twinpin::liberty::simple direction output]  [::twinpin::liberty::simple function {"IQ"}]]]]
    set top [::twinpin::write::header $context]
    foreach template [::twinpin::constraints::templates $table_records] {
        lappend top [list group $template]
    }
    lappend top [list group [::twinpin::liberty::group cell {"flop"} $items]]
    set folder [file join [temporaryDirectory] constraint_sta]
    file mkdir $folder
    ::twinpin::liberty::write_path [::twinpin::liberty::group library {test} $top] [file join $folder test.lib]
    ::twinpin::write_file [file join $folder top.v] "module top (CLK, D, RESET_B, Q);\n  input CLK, D, RESET_B;\n  output Q;\n  flop u1 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));\nendmodule\n"
    ::twinpin::write_file [file join $folder sta.tcl] [join [list  "read_liberty [file join $folder test.lib]" "read_verilog [file join $folder top.v]" "link_design top"  "set_input_transition 0.5 \[get_ports D\]" "set_input_transition 0.01 \[get_ports CLK\]"  "report_dcalc -from u1/CLK -to u1/D -max -digits 6"] \n]\n
    set log [exec sta -no_init -no_splash -exit [file join $folder sta.tcl] 2>@1]
    file delete -force $folder
    list [regexp -nocase {warning|error} $log] [regexp -all -line {^Check = (\S+)} $log] [regexp -inline -all -line {^Check = (\S+)} $log]
} -result {0 1 {{Check = 0.021000} 0.021000}}

test constraints-31 {a library without a flip-flop cannot be checked, which is a failure} -constraints kit -body {
    set file [file join [temporaryDirectory] constraint_none.lib]
    ::twinpin::write_file $file "library (test) \{\n    cell (\"sky130_fd_sc_hd__inv_8\") \{\n        area : 1;\n    \}\n\}\n"
    set message [failure {::twinpin::constraints::check sky130_fd_sc_hd tt $file}]
    file delete $file
    set message
} -match glob -result {*constraint_none.lib: holds no flip-flop, so no constraint can be checked}

# decks on stand-in netlists, which must fail
test constraints-27 {a deck whose output never settles fails at its reference run} -constraints ngspice -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    dict set context netlist [file join $cases never.spice]
    set search [lindex [::twinpin::constraints::searches $context setup] 0]
    set folder [file join [temporaryDirectory] constraint_never]
    lassign [::twinpin::constraints::simulate $context constraint_setup [list $search] $folder] results
    set message [failure {::twinpin::constraints::audit $search [lindex $results 0] \
        [::twinpin::constraints::default_limits] [dict get $context vdd] $folder}]
    file delete -force $folder
    set message
} -match glob -result {*constraint_never: setup_rising D rise_constraint at D 0.01, CLK 0.01: at the large margin 1.5167 ns Q did not settle at 1.800 V (at the stop time 0.0*}

test constraints-28 {a deck whose starting state is wrong fails with its run folder} -constraints ngspice -body {
    set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
    dict set context netlist [file join $cases start.spice]
    set search [lindex [::twinpin::constraints::searches $context pulse] 6]
    set folder [file join [temporaryDirectory] constraint_start]
    lassign [::twinpin::constraints::simulate $context constraint_pulse [list $search] $folder] results
    set message [failure {::twinpin::constraints::audit $search [lindex $results 0] \
        [::twinpin::constraints::default_limits] [dict get $context vdd] $folder}]
    file delete -force $folder
    set message
} -match glob -result {*constraint_start: min_pulse_width RESET_B fall_constraint at RESET_B 0.01 (CLK=0), trial 0 at 1.5167 ns: Q was 0.0* V before the event, expected 1.800 V, so the starting state is wrong}

test constraints-report-1 {the report keeps every printed line of the check, with the command and commit} -body {
    set path [file join [::tcltest::temporaryDirectory] constraints_report.md]
    set ::twinpin::constraints::printed {}
    ::twinpin::constraints::say "first line"
    ::twinpin::constraints::say "constraints: 1 failed"
    ::twinpin::constraints::report_file sky130_fd_sc_hd tt [file join $::twinpin::home build lib x.lib] $path
    set text [::twinpin::read_file $path]
    list [regexp {^Generated by `make check-constraints` \(`bin/twinpin check constraints sky130_fd_sc_hd tt`\) at } $text] \
        [regexp {\n- first line\n- constraints: 1 failed\n$} $text] [regexp {`build/lib/x.lib`} $text]
} -cleanup {
    file delete $path
} -output "first line\nconstraints: 1 failed\n" -result {1 1 1}

cleanupTests
