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

set cases [file join [file dirname [file normalize [info script]]] cases sequential]
set context [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
set roles [::twinpin::sequential::roles $context]
set fourth [expr {[lindex [dict get $context info index_1] 3] * 1e-9}]

# a flip-flop as the kit reader gives it, with the ff group and inputs changed
proc flop {storage inputs} {
    set pins [dict create Q [dict create direction output function IQ]]
    foreach pin $inputs {
        dict set pins $pin [dict create direction input]
    }
    dict create cell case_flop inputs $inputs outputs Q \
        info [dict create kind flip_flop storage [dict merge {state IQ inverted IQ_N} $storage] pins $pins]
}

# kind and rule of each state of one edge of a pin, at the fourth slew
proc kinds {pin edge} {
    set found {}
    foreach run [::twinpin::capacitance::plan $::context $pin] {
        if {[dict get $run edge] eq $edge && [::twinpin::capacitance::same_slew [dict get $run slew] $::fourth]} {
            lappend found [list [dict get $run side] [dict get $run kind] [dict get $run rule]]
        }
    }
    return $found
}

# roles and the state model

test sequential-roles-1 {dfrtp_1 has a rising clock, data D and a clear asserted low} -body {
    lmap key {clock clock_active data clear clear_active output function} {dict get $roles $key}
} -result {CLK 1 D RESET_B 0 Q IQ}

test sequential-roles-2 {a preset, a data function and an input outside the ff group are refused} -body {
    list [failure {::twinpin::sequential::roles [flop {clocked_on CLK next_state D preset !SET_B} {CLK D SET_B}]}] \
        [failure {::twinpin::sequential::roles [flop {clocked_on CLK next_state "D&E"} {CLK D E}]}] \
        [failure {::twinpin::sequential::roles [flop {clocked_on CLK next_state !D} {CLK D}]}] \
        [failure {::twinpin::sequential::roles [flop {clocked_on CLK next_state D} {CLK D SCE}]}] \
        [failure {::twinpin::sequential::roles [flop {clocked_on CLK next_state CLK} {CLK}]}]
} -result [list \
    {case_flop: the ff group has a preset, and only flip-flops with a clear or neither are characterised} \
    {case_flop: next_state "D&E" of the ff group is not one input pin, which is all that is characterised} \
    {case_flop: next_state !D inverts its pin, which is not characterised} \
    {case_flop: input SCE has no part in the ff group, which is not characterised} \
    {case_flop: one pin has two parts in the ff group}]

test sequential-step-1 {the active clock edge takes the data, the clear empties the slave} -body {
    list \
        [::twinpin::sequential::step $roles {CLK 0 D 1 RESET_B 1} 0 CLK 1] \
        [::twinpin::sequential::step $roles {CLK 1 D 1 RESET_B 1} 0 CLK 0] \
        [::twinpin::sequential::step $roles {CLK 1 D 0 RESET_B 1} 1 D 1] \
        [::twinpin::sequential::step $roles {CLK 0 D 0 RESET_B 1} 1 D 1] \
        [::twinpin::sequential::step $roles {CLK 1 D 1 RESET_B 1} 1 RESET_B 0] \
        [::twinpin::sequential::step $roles {CLK 0 D 1 RESET_B 0} 0 RESET_B 1]
} -result {{1 1} {1 0} {1 1} {1 1} {0 0} {1 0}}

test sequential-states-1 {an asserted clear never holds a one} -body {
    set found {}
    foreach state [::twinpin::sequential::states $context $roles] {
        lassign $state levels stored
        if {[dict get $levels RESET_B] == 0} {
            lappend found $stored
        }
    }
    lsort -unique $found
} -result 0

# side vectors of each pin's capacitance runs

test sequential-plan-1 {D switches with the clock low and is held with it high, in both edges} -body {
    list [kinds D rise] [kinds D fall]
} -result [lrepeat 2 {{{CLK 0 RESET_B 1 IQ 0} switching switching} {{CLK 0 RESET_B 1 IQ 1} switching switching} {{CLK 1 RESET_B 1 IQ 0} held switching} {{CLK 1 RESET_B 1 IQ 1} held switching}}]

test sequential-plan-2 {CLK switches where D differs from Q, in both edges} -body {
    list [kinds CLK rise] [kinds CLK fall]
} -result [lrepeat 2 {{{D 0 RESET_B 1 IQ 0} held switching} {{D 0 RESET_B 1 IQ 1} switching switching} {{D 1 RESET_B 1 IQ 0} switching switching} {{D 1 RESET_B 1 IQ 1} held switching}}]

test sequential-plan-3 {RESET_B falling switches with Q high; its release switches nothing and takes the largest held figure} -body {
    list [kinds RESET_B fall] [kinds RESET_B rise]
} -result [list \
    {{{CLK 0 D 0 IQ 0} held switching} {{CLK 0 D 0 IQ 1} switching switching} {{CLK 0 D 1 IQ 0} held switching} {{CLK 0 D 1 IQ 1} switching switching} {{CLK 1 D 0 IQ 0} held switching} {{CLK 1 D 0 IQ 1} switching switching} {{CLK 1 D 1 IQ 0} held switching} {{CLK 1 D 1 IQ 1} switching switching}} \
    {{{CLK 0 D 0 IQ 0} held largest_held} {{CLK 0 D 1 IQ 0} held largest_held} {{CLK 1 D 0 IQ 0} held largest_held} {{CLK 1 D 1 IQ 0} held largest_held}}]

test sequential-plan-4 {output levels before and after follow the stored state} -body {
    set found {}
    foreach run [::twinpin::capacitance::plan $context CLK] {
        if {[dict get $run edge] eq "rise" && [dict get $run kind] eq "switching"} {
            lappend found [list [dict get $run side] [dict get $run out_before] [dict get $run out_after]]
        }
    }
    lsort -unique $found
} -result {{{D 0 RESET_B 1 IQ 1} 1 0} {{D 1 RESET_B 1 IQ 0} 0 1}}

# timing jobs

test sequential-arcs-1 {CLK to Q is rising_edge in both output edges, RESET_B to Q is clear with the clock low and high} -body {
    lmap arc [::twinpin::timing::arcs $context] {
        list [dict get $arc job] [dict get $arc timing_type] [dict get $arc sense] [dict get $arc edge] \
            [dict get $arc out_edges] [dict get $arc side]
    }
} -result {{timing_CLK_0 rising_edge non_unate rise fall {D 0 RESET_B 1 IQ 1}} {timing_CLK_1 rising_edge non_unate rise rise {D 1 RESET_B 1 IQ 0}} {timing_RESET_B_0 clear positive_unate fall fall {CLK 0 D 1 IQ 1}} {timing_RESET_B_1 clear positive_unate fall fall {CLK 1 D 1 IQ 1}}}

test sequential-arcs-2 {one run a point, each with its own preamble and the arc's input edge} -body {
    set arc [::twinpin::timing::job_arc $context timing_CLK_0]
    set runs [::twinpin::timing::plan $context $arc {{0.01 0.0005} {0.5 0.1}}]
    lmap run $runs {list [dict get $run edge] [dict get $run output_edge] [dict get $run start] [dict get $run end] [dict get $run out_before]}
} -result {{rise fall 0.0 1.8 1} {rise fall 0.0 1.8 1}}

# preamble

test sequential-preamble-1 {levels of the six phases for CLK measured rising from D=0 IQ=1} -body {
    set preamble [::twinpin::sequential::preamble $context $roles {CLK 0 D 0 RESET_B 1} 1 CLK 1e-14]
    dict get $preamble phases
} -result {CLK {0 0 1 0 0 1} D {1 1 1 1 0 0} RESET_B {0 1 1 1 1 1}}

test sequential-preamble-2 {the wait after the capture grows with the load only where the capture moves the output} -body {
    set times {}
    foreach stored {0 1} {
        foreach load {1e-15 1e-13} {
            set preamble [::twinpin::sequential::preamble $context $roles {CLK 0 D 0 RESET_B 1} $stored D $load]
            lappend times [format %.4g [dict get $preamble t0]]
        }
    }
    set times
} -result {1.9e-09 1.9e-09 1.96e-09 7.9e-09}

test sequential-preamble-3 {RESET_B measured rising is asserted again before its edge, with Q cleared} -body {
    dict get [::twinpin::sequential::preamble $context $roles {CLK 1 D 1 RESET_B 0} 0 RESET_B 1e-14] phases
} -result {CLK {0 0 1 1 1 1} D {0 0 0 0 1 1} RESET_B {0 1 1 1 0 1}}

# the state check

# an output at LEVEL volts from 0 to 1 ns, the edge at 0.5 ns
proc state_plot {level} {
    list {0.0 4e-10 5e-10 6e-10 1e-9} [lrepeat 5 $level]
}
set state_run [dict create output Q edge rise pin CLK t0 5e-10 out_before 0 side {D 1 RESET_B 1 IQ 0}]

test sequential-state-1 {an output 17.9 mV off its rail passes and one 18.1 mV off fails, naming the run} -body {
    lassign [state_plot 0.0179] time output
    set passed [catch {::twinpin::sequential::check_state "case (run 2)" $state_run $time $output 1.8}]
    lassign [state_plot 0.0181] time output
    list $passed [failure {::twinpin::sequential::check_state "case (run 2)" $state_run $time $output 1.8}]
} -result {0 {case (run 2): Q is at 0.0181 V when the rise edge of CLK starts, not at 0 V as the state D=1 RESET_B=1 IQ=0 needs; the preamble did not set the state}}

test sequential-state-2 {an output at the other rail fails in both directions} -body {
    lassign [state_plot 1.8] time output
    set high [failure {::twinpin::sequential::check_state case $state_run $time $output 1.8}]
    lassign [state_plot 0.0] time output
    list $high [failure {::twinpin::sequential::check_state case [dict replace $state_run out_before 1] $time $output 1.8}]
} -match glob -result {{case: Q is at 1.8 V when the rise edge of CLK starts, not at 0 V *} {case: Q is at 0 V when the rise edge of CLK starts, not at 1.8 V *}}

# measurement from the edge at t0

# a 10 fF pin ramped over 1 ns from t0 = 2 ns, after a preamble spike of SPIKE amperes at 1 ns
proc edge_plot {spike tail} {
    set current [expr {-10e-15 * 1.8 / 1e-9}]
    dict create plotname case variables {time i(vpin) v(q)} vectors [dict create \
        time {0.0 1e-9 1.1e-9 2e-9 2.1e-9 3e-9 4e-9} \
        i(vpin) [list 0.0 $spike 0.0 0.0 $current $current [expr {$tail * $current}]] \
        v(q) {0.0 0.0 0.0 0.0 0.0 0.0 0.0}]
}
set edge_run [dict create pin CLK output Q kind held method state side {D 0 RESET_B 1 IQ 0} edge rise \
    slew 6e-10 ramp 1e-9 t0 2e-9 load 1e-14 start 0.0 end 1.8 out_before 0 out_after 0 phases {} times {} \
    delay_share 0.5 slew_share 0.8]

test sequential-measure-1 {charge is taken from t0, so a preamble spike adds nothing} -body {
    set found [::twinpin::sequential::capacitance_measure $context case 0 $edge_run [edge_plot -1e-3 1e-4]]
    format %.4g [dict get [lindex $found 0] value]
} -result 9.5e-15

test sequential-measure-2 {the settling bound is a share of the peak after t0, never of the preamble's} -body {
    list [catch {::twinpin::sequential::capacitance_measure $context case 0 $edge_run [edge_plot -1e-3 0.9e-3]}] \
        [failure {::twinpin::sequential::capacitance_measure $context case 0 $edge_run [edge_plot -1e-3 1.1e-3]}]
} -match glob -result {0 {case (run 0): pin current has not settled by the end of the run*}}

test sequential-measure-3 {a delay is taken from the crossings after t0, not from the preamble's} -body {
    set run [dict create pin CLK output Q edge rise output_edge rise t0 2e-9 out_before 0 \
        side {D 1 RESET_B 1 IQ 0} phases {} times {}]
    set plot [dict create plotname case variables {time v(clk) v(q)} vectors [dict create \
        time {0.0 1e-9 1.1e-9 1.2e-9 2e-9 2.1e-9 2.2e-9 2.3e-9 3e-9} \
        v(clk) {0.0 0.0 1.8 0.0 0.0 1.8 1.8 1.8 1.8} \
        v(q) {0.0 0.0 0.0 0.0 0.0 0.0 0.0 1.8 1.8}]]
    set found [::twinpin::sequential::timing_measure $context case 0 $run $plot]
    format %.4g [dict get [lindex $found 0] value]
} -result 2e-10

test sequential-measure-4 {a plot without the output vector fails} -body {
    set plot [edge_plot 0.0 0.0]
    dict unset plot vectors v(q)
    failure {::twinpin::sequential::capacitance_measure $context case 0 $edge_run $plot}
} -match glob -result {*has no vector v(q)*}

# the clear arc's tables over two clock states

proc clear_result {run delay transition {rule largest}} {
    set common [dict create pin RESET_B sense positive_unate output_edge fall table_slew 1.5 table_load 0.01 \
        run $run index 0 unit s transition_rule $rule]
    list [dict merge $common [dict create quantity delay value $delay]] \
        [dict merge $common [dict create quantity transition value $transition]]
}

test sequential-index-1 {the largest delay and the largest transition of the point, in either order} -body {
    set records [concat [clear_result low 683e-12 87e-12] [clear_result high 680e-12 101e-12]]
    lmap order [list $records [lreverse $records]] {
        ::twinpin::timing::lookup [::twinpin::timing::index $order] RESET_B positive_unate fall 1.5 0.01
    }
} -result {{6.83e-10 1.01e-10} {6.83e-10 1.01e-10}}

test sequential-index-2 {the other state wins both where it is the slower and the slower-edged} -body {
    set records [concat [clear_result low 683e-12 87e-12] [clear_result high 699e-12 112e-12]]
    lmap order [list $records [lreverse $records]] {
        ::twinpin::timing::lookup [::twinpin::timing::index $order] RESET_B positive_unate fall 1.5 0.01
    }
} -result {{6.99e-10 1.12e-10} {6.99e-10 1.12e-10}}

test sequential-index-3 {without the rule the slowest state's own transition stays, as on a combinational cell} -body {
    set records [concat [clear_result low 683e-12 87e-12 slowest] [clear_result high 680e-12 101e-12 slowest]]
    lmap order [list $records [lreverse $records]] {
        ::twinpin::timing::lookup [::twinpin::timing::index $order] RESET_B positive_unate fall 1.5 0.01
    }
} -result {{683e-12 87e-12} {683e-12 87e-12}}

test sequential-index-4 {every flip-flop run carries the rule} -body {
    set arc [::twinpin::timing::job_arc $context timing_RESET_B_1]
    lsort -unique [lmap run [::twinpin::timing::plan $context $arc {{0.01 0.0005} {1.5 0.17}}] {dict get $run transition_rule}]
} -result largest

# the largest held rule of RESET_B rising

# each run of these records takes its own index, and its delay and slew windows the ramp figure
set run_index 0
proc held {side value {slew 1e-10} {rule largest_held}} {
    set common [dict create quantity capacitance pin RESET_B kind held method state rule $rule side $side \
        edge rise slew $slew unit F run case index [incr ::run_index]]
    list [dict merge $common [dict create window ramp value $value]] \
        [dict merge $common [dict create window settled value [expr {$value * 1.01}]]] \
        [dict merge $common [dict create window delay value $value]] \
        [dict merge $common [dict create window slew value $value]]
}
proc switching_fall {side value} {
    set common [dict create quantity capacitance pin RESET_B kind switching method state rule switching side $side \
        edge fall slew 1e-10 unit F run case index [incr ::run_index]]
    set held [dict merge $common [dict create kind held index [incr ::run_index]]]
    set records {}
    foreach {record factor} [list $common 1.0 $held 0.9] {
        foreach window {ramp settled delay slew} {
            lappend records [dict merge $record [dict create window $window value [expr {$value * $factor}]]]
        }
    }
    return $records
}
set fall [switching_fall {CLK 0 D 0 IQ 1} 1.9e-15]

test sequential-held-1 {the written rise is the largest held figure, in either order, and names its method} -body {
    set records [concat [held {CLK 0 D 1 IQ 0} 1.93e-15] [held {CLK 1 D 1 IQ 0} 1.87e-15] $fall]
    lmap order [list $records [lreverse $records]] {
        set summary [::twinpin::capacitance::summary $order RESET_B 1e-10]
        list [dict get $summary rise] [dict get $summary rise_side] [dict get $summary rise_miller] [dict get $summary held_method]
    }
} -result [lrepeat 2 {1.93e-15 {CLK 0 D 1 IQ 0} {} {rise largest held, fall state}}]

test sequential-held-2 {the other state wins where its figure is the larger} -body {
    set records [concat [held {CLK 0 D 1 IQ 0} 1.87e-15] [held {CLK 1 D 1 IQ 0} 1.93e-15] $fall]
    lmap order [list $records [lreverse $records]] {dict get [::twinpin::capacitance::summary $order RESET_B 1e-10] rise_side}
} -result {{CLK 1 D 1 IQ 0} {CLK 1 D 1 IQ 0}}

test sequential-held-3 {an empty held set is refused, and held runs without the rule never stand in} -body {
    list [failure {::twinpin::capacitance::summary [concat [held {CLK 0 D 1 IQ 0} 1.9e-15 2e-10] $fall] RESET_B 1e-10}] \
        [failure {::twinpin::capacitance::summary [concat [held {CLK 0 D 1 IQ 0} 1.9e-15 1e-10 switching] $fall] RESET_B 1e-10}]
} -result {{RESET_B: no held rise capacitance at slew 1e-10 s, and the rise edge switches nothing, so there is no figure to write} {RESET_B: no switching rise capacitance at slew 1e-10 s}}

# the writer and the committed-sample reader

set grid {index_1 {0.01 0.5} index_2 {0.001 0.01} source case}

# capacitance records of every input and the tables of both arcs, each point its own run
proc flop_records {} {
    set records {}
    foreach pin {CLK D RESET_B} {
        foreach edge {rise fall} {
            foreach window {ramp settled delay slew} {
                foreach kind {switching held} {
                    lappend records [dict create quantity capacitance pin $pin kind $kind method state rule switching \
                        side {} edge $edge window $window slew $::fourth value 2e-15 unit F run case \
                        index [expr {$kind eq "held"}]]
                }
            }
        }
    }
    set index 0
    foreach {pin sense type out} {CLK non_unate rising_edge rise CLK non_unate rising_edge fall RESET_B positive_unate clear fall} {
        foreach slew {0.01 0.5} row {0 1} {
            foreach load {0.001 0.01} column {0 1} {
                set common [dict create pin $pin output Q sense $sense timing_type $type output_edge $out \
                    table_slew $slew table_load $load run case index $index unit s]
                lappend records [dict merge $common [dict create quantity delay value [expr {(100 + $row + 2 * $column + $index) * 1e-12}]]]
                lappend records [dict merge $common [dict create quantity transition value [expr {(20 + $index) * 1e-12}]]]
                incr index
            }
        }
    }
    return $records
}

proc flop_library {records} {
    set cell [::twinpin::write::cell $::context $records $::grid 25.02]
    ::twinpin::write::library $::context [list $cell] [list [::twinpin::write::template 2 2]]
}

test sequential-write-1 {the cell carries the ff group, a clock pin and Q's function} -body {
    set cell [lindex [::twinpin::liberty::children [flop_library [flop_records]] cell] 0]
    set ff [lindex [::twinpin::liberty::children $cell ff] 0]
    set clocks {}
    foreach pin [::twinpin::liberty::children $cell pin] {
        lappend clocks [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]] [::twinpin::liberty::attribute_or $pin clock -]
    }
    list [dict get $ff names] [lmap item [dict get $ff items] {lrange $item 1 2}] $clocks \
        [::twinpin::liberty::attribute [::twinpin::liberty::child $cell pin Q] function]
} -result {{{"IQ"} {"IQ_N"}} {{clear {"!RESET_B"}} {clocked_on {"CLK"}} {next_state {"D"}}} {CLK true D - Q - RESET_B -} {"IQ"}}

test sequential-write-2 {rising_edge has both output edges and clear only the falling one} -body {
    set cell [lindex [::twinpin::liberty::children [flop_library [flop_records]] cell] 0]
    lmap timing [::twinpin::liberty::children [::twinpin::liberty::child $cell pin Q] timing] {
        list [::twinpin::liberty::attribute $timing related_pin] [::twinpin::liberty::attribute $timing timing_type] \
            [::twinpin::liberty::attribute $timing timing_sense] [lmap table [::twinpin::liberty::children $timing] {dict get $table type}]
    }
} -result {{{"CLK"} rising_edge non_unate {cell_rise rise_transition cell_fall fall_transition}} {{"RESET_B"} clear positive_unate {cell_fall fall_transition}}}

test sequential-write-3 {both arcs read back from a written sample write the same library again} -setup {
    set folder [makeDirectory sequential_sample]
} -body {
    set first [flop_library [flop_records]]
    set path [file join $folder sample.lib]
    ::twinpin::write_file $path [::twinpin::liberty::write_text $first]
    set capacitance [::twinpin::records::select [flop_records] quantity capacitance]
    set again [flop_library [concat $capacitance [::twinpin::samples::timing_records $context $path]]]
    ::twinpin::liberty::compare $first $again
} -cleanup {
    removeDirectory sequential_sample
} -result {}

test sequential-write-4 {a sample whose clear arc lost its fall_transition fails, naming the sample} -setup {
    set folder [makeDirectory sequential_sample]
} -body {
    set text [::twinpin::liberty::write_text [flop_library [flop_records]]]
    set cut [string last "fall_transition (" $text]
    set end [string first "\}" $text [string first "values" $text $cut]]
    set path [file join $folder broken.lib]
    ::twinpin::write_file $path "[string range $text 0 [expr {$cut - 1}]][string range $text [expr {$end + 1}] end]"
    failure {::twinpin::samples::timing_records $context $path}
} -cleanup {
    removeDirectory sequential_sample
} -match glob -result {*sequential_sample/broken.lib: timing() has no fall_transition table}

test sequential-write-5 {a delay record without its timing type stops the writer} -body {
    set records {}
    foreach record [flop_records] {
        lappend records [dict remove $record timing_type]
    }
    failure {flop_library $records}
} -result {case: delay record 0 has no timing_type; the records are older than the writer, run make lib}

# the D figure against a second simulation with dc levels and no preamble

test sequential-second-1 {D at the fourth slew agrees with a plain dc deck within 1 %, edge by edge} -setup {
    set folder [makeDirectory sequential_second]
} -body {
    set runs {}
    foreach run [::twinpin::capacitance::plan $context D] {
        if {[dict get $run side] eq {CLK 0 RESET_B 1 IQ 0} && [::twinpin::capacitance::same_slew [dict get $run slew] $fourth]} {
            lappend runs $run
        }
    }
    lassign [::twinpin::capacitance::simulate $context D $runs [file join $folder plan]] records
    set ours [dict create]
    foreach record [::twinpin::records::select $records window ramp] {
        dict set ours [dict get $record edge] [dict get $record value]
    }

    set ramp [dict get [lindex $runs 0] ramp]
    set vdd [dict get $context vdd]
    set map [concat [::twinpin::deck::common_map $context] [list @VDD@ $vdd \
        @LOAD@ [dict get [lindex $runs 0] load] @RISE_START@ 2e-10 @RISE_END@ [expr {2e-10 + $ramp}] \
        @FALL_START@ 2e-9 @FALL_END@ [expr {2e-9 + $ramp}] @STOP@ 4e-9 @STEP@ [expr {$ramp / 50}]]]
    set deck [::twinpin::fill_template [file join $cases d_second.sp] $map]
    ::twinpin::run::ngspice [file join $folder second] $deck
    set log [::twinpin::read_file [file join $folder second run.log]]
    set result {}
    foreach edge {rise fall} sign {-1 1} {
        if {![regexp "charge_$edge\\s*=\\s*(\\S+)" $log - charge]} {
            error "no charge_$edge in the second run's log"
        }
        set second [expr {$sign * $charge / $vdd}]
        lappend result $edge [expr {abs([dict get $ours $edge] / $second - 1.0) < 0.01}]
    }
    lappend result differ [expr {abs([dict get $ours rise] / [dict get $ours fall] - 1.0) > 0.03}]
} -cleanup {
    removeDirectory sequential_second
} -result {rise 1 fall 1 differ 1}

cleanupTests
