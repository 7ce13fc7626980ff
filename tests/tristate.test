package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases tristate]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests tristate_[pid]]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a three-state cell as arcs sees it
proc tristate_context {function enable {inputs {A TE}}} {
    set pins [dict create Z [dict create direction output function $function three_state $enable]]
    foreach pin $inputs {
        dict set pins $pin [dict create direction input]
    }
    dict create cell case inputs $inputs outputs Z vdd 1.8 time_unit 1e-9 capacitance_unit 1e-12 \
        info [dict create kind three_state pins $pins index_1 {0.01 0.02 0.05 0.1} index_2 {0.0005 0.001 0.002 0.005}] \
        header {slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 1.0
            input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 slew_lower_threshold_pct_fall 20.0
            slew_upper_threshold_pct_fall 80.0}
}

proc arc_list {context} {
    lmap arc [::twinpin::timing::arcs $context] {
        list [dict get $arc job] [dict get $arc side] [dict get $arc sense] [dict get $arc timing_type] \
            [expr {[dict exists $arc output_edge] ? [dict get $arc output_edge] : "-"}]
    }
}

# side vectors

test tristate-arcs-1 {einvp: A is timed with TE high only, TE enables and disables at both levels of A} -body {
    arc_list [tristate_context "(!A)" "(TE')"]
} -result {{timing_A_0 {TE 1} negative_unate combinational -} {timing_TE_enable_0 {A 0} positive_unate three_state_enable rise} {timing_TE_disable_0 {A 0} negative_unate three_state_disable fall} {timing_TE_enable_1 {A 1} positive_unate three_state_enable fall} {timing_TE_disable_1 {A 1} negative_unate three_state_disable rise}}

test tristate-arcs-2 {no data arc of any three-state cell has a side vector that turns the driver off} -body {
    set found {}
    foreach {function enable} {"(!A)" "(TE')" "(!A)" "(TE_B)" "(A)" "(TE_B)"} {
        set inputs [list A [lindex [::twinpin::logic::pins $enable] 0]]
        foreach arc [::twinpin::timing::arcs [tristate_context $function $enable $inputs]] {
            if {[dict get $arc timing_type] eq "combinational" && [::twinpin::logic::evaluate $enable [dict get $arc side]]} {
                lappend found $arc
            }
        }
    }
    set found
} -result {}

test tristate-arcs-3 {an active-low enable is negative_unate when it enables and positive_unate when it disables} -body {
    lmap entry [arc_list [tristate_context "(A)" "(TE_B)" {A TE_B}]] {lrange $entry 0 3}
} -result {{timing_A_0 {TE_B 0} positive_unate combinational} {timing_TE_B_enable_0 {A 0} negative_unate three_state_enable} {timing_TE_B_disable_0 {A 0} positive_unate three_state_disable} {timing_TE_B_enable_1 {A 1} negative_unate three_state_enable} {timing_TE_B_disable_1 {A 1} positive_unate three_state_disable}}

test tristate-arcs-4 {the data input's side vectors split into driven and disabled} -body {
    ::twinpin::tristate::driven_sides "(!A)" "(TE')" {A TE} A
} -result {switching {{side {TE 1} sense negative_unate}} held {} disabled {{side {TE 0}}}}

test tristate-arcs-7 {a side vector that holds a driven output is held, one that turns the driver off is disabled} -body {
    set sides [::twinpin::tristate::driven_sides "(!(A&B))" "(TE')" {A B TE} A]
    lmap class {switching held disabled} {lmap entry [dict get $sides $class] {dict get $entry side}}
} -result {{{B 1 TE 1}} {{B 0 TE 1}} {{B 0 TE 0} {B 1 TE 0}}}

test tristate-arcs-5 {an output without a three_state function is refused} -body {
    set context [tristate_context "(!A)" "(TE')"]
    dict unset context info pins Z three_state
    failure {::twinpin::tristate::arcs $context}
} -result {case: output Z has no three_state function}

test tristate-arcs-6 {a garbled enable function is refused} -body {
    failure {::twinpin::tristate::arcs [tristate_context "(!A)" "(TE'&)"]}
} -match glob -result {function: *}

# capacitance runs

proc states {runs} {
    lsort -unique [lmap run $runs {
        list [dict get $run kind] [dict get $run method] [dict get $run side] [dict get $run edge] \
            [dict get $run out_before] [dict get $run out_after] [dict get $run hold_before] [dict get $run hold_after]
    }]
}

test tristate-plan-1 {A switches with TE high and is held by a source at its starting level with TE low} -body {
    states [::twinpin::capacitance::plan [tristate_context "(!A)" "(TE')"] A]
} -result {{held disabled {TE 0} fall 0 0 1 1} {held disabled {TE 0} rise 1 1 1 1} {switching output {TE 1} fall 0 1 0 0} {switching output {TE 1} rise 1 0 0 0}}

test tristate-plan-2 {TE rising switches Z from the other rail or holds it, and TE falling is held only} -body {
    states [::twinpin::capacitance::plan [tristate_context "(!A)" "(TE')"] TE]
} -result {{held largest_held {A 0} fall 1 1 0 0} {held largest_held {A 1} fall 0 0 0 0} {held preset {A 0} rise 1 1 1 0} {held preset {A 1} rise 0 0 1 0} {switching preset {A 0} rise 0 1 1 0} {switching preset {A 1} rise 1 0 1 0}}

test tristate-plan-3 {Z is ramped with TE low at both levels of A, four runs a slew} -body {
    set runs [::twinpin::capacitance::plan [tristate_context "(!A)" "(TE')"] Z]
    list [llength $runs] [states $runs]
} -result {16 {{driver_off driver_off {A 0 TE 0} fall 1 0 0 0} {driver_off driver_off {A 0 TE 0} rise 0 1 0 0} {driver_off driver_off {A 1 TE 0} fall 1 0 0 0} {driver_off driver_off {A 1 TE 0} rise 0 1 0 0}}}

test tristate-plan-4 {a pin that neither drives nor enables the output is refused} -body {
    failure {::twinpin::capacitance::plan [tristate_context "(!A)" "(TE')" {A TE B}] B}
} -result {case: pin B neither drives nor enables output Z}

test tristate-plan-5 {the capacitance pins are the inputs and the three-state output} -body {
    ::twinpin::capacitance::pins [tristate_context "(!A)" "(TE')"]
} -result {A TE Z}

# written figures

proc record {kind method side edge window value {slew 1e-10} {pin TE} {index 0}} {
    dict create quantity capacitance pin $pin kind $kind method $method side $side edge $edge \
        window $window slew $slew value $value unit F run case index $index
}

# the ramp, settled, delay and slew windows of one run, the last two at the ramp figure
proc windows {kind method side edge ramp settled slew pin index} {
    lmap {window value} [list ramp $ramp settled $settled delay $ramp slew $ramp] {
        record $kind $method $side $edge $window $value $slew $pin $index
    }
}

proc te_records {first second} {
    set records {}
    foreach {kind method side edge ramp settled} [list \
            switching preset {A 0} rise 1.9e-15 2.0e-15 \
            switching preset {A 1} rise 2.0e-15 2.1e-15 \
            held preset {A 0} rise 1.8e-15 1.85e-15 \
            held preset {A 1} rise 1.7e-15 1.75e-15 \
            held largest_held {A 0} fall $first 1.0e-15 \
            held largest_held {A 1} fall $second 1.0e-15] {
        lappend records {*}[windows $kind $method $side $edge $ramp $settled 1e-10 TE [llength $records]]
    }
    return $records
}

test tristate-written-1 {the falling TE figure is the largest held one, with unequal figures in both orders} -body {
    set summaries [list [::twinpin::capacitance::summary [te_records 1.6e-15 1.8e-15] TE 1e-10] \
        [::twinpin::capacitance::summary [te_records 1.8e-15 1.6e-15] TE 1e-10]]
    lmap summary $summaries {
        list [dict get $summary fall] [dict get $summary fall_side] [dict get $summary fall_method] \
            [dict get $summary fall_miller] [dict get $summary rise] [dict get $summary rise_method]
    }
} -result {{1.8e-15 {A 1} largest_held {} 2.0e-15 switching} {1.8e-15 {A 0} largest_held {} 2.0e-15 switching}}

test tristate-written-2 {the rising Miller part takes the preset held run of the same A level} -body {
    set summary [::twinpin::capacitance::summary [te_records 1.6e-15 1.8e-15] TE 1e-10]
    list [format %.3g [dict get $summary rise_miller]] [dict get $summary held_method]
} -result {3.5e-16 {rise preset, fall largest held}}

test tristate-written-3 {no held figure at the slew is refused, never written as a default} -body {
    set records [::twinpin::records::select [te_records 1.6e-15 1.8e-15] edge rise]
    list [failure {::twinpin::capacitance::summary $records TE 1e-10}] \
        [failure {::twinpin::capacitance::largest_held {} TE fall 1e-10}] \
        [failure {::twinpin::capacitance::summary [te_records 1.6e-15 1.8e-15] TE 2e-10}]
} -result {{TE: no switching fall capacitance at slew 1e-10 s} {TE: no switching fall capacitance at slew 1e-10 s} {TE: no switching rise capacitance at slew 2e-10 s}}

proc z_records {order} {
    set records {}
    foreach {side rise fall} {{A 0 TE 0} 1.5e-15 1.4e-15 {A 1 TE 0} 1.2e-15 1.45e-15} {
        lappend records [record driver_off driver_off $side rise ramp $rise 1e-10 Z] \
            [record driver_off driver_off $side fall ramp $fall 1e-10 Z] \
            [record driver_off driver_off $side rise ramp 3e-15 1e-11 Z]
    }
    expr {$order eq "reversed" ? [lreverse $records] : $records}
}

test tristate-written-4 {Z takes the largest figure of each edge at the slew, and the largest of both, in both orders} -body {
    lmap order {forward reversed} {
        set summary [::twinpin::tristate::output_summary [z_records $order] Z 1e-10]
        list [dict get $summary rise] [dict get $summary rise_side] [dict get $summary fall] \
            [dict get $summary fall_side] [dict get $summary capacitance]
    }
} -result {{1.5e-15 {A 0 TE 0} 1.45e-15 {A 1 TE 0} 1.5e-15} {1.5e-15 {A 0 TE 0} 1.45e-15 {A 1 TE 0} 1.5e-15}}

test tristate-written-5 {the larger figure is the capacitance when fall is the larger edge} -body {
    set records [lmap record [z_records forward] {
        if {[dict get $record edge] eq "fall"} {dict set record value 2e-15}
        set record
    }]
    dict get [::twinpin::tristate::output_summary $records Z 1e-10] capacitance
} -result 2e-15

test tristate-written-6 {Z with no driver-off figure at the slew, or none at all, is refused} -body {
    list [failure {::twinpin::tristate::output_summary [z_records forward] Z 2e-10}] \
        [failure {::twinpin::tristate::output_summary [::twinpin::records::select [z_records forward] edge rise] Z 1e-10}] \
        [failure {::twinpin::tristate::output_summary {} Z 1e-10}]
} -result {{Z: no driver-off rise capacitance at slew 2e-10 s} {Z: no driver-off fall capacitance at slew 1e-10 s} {Z: no driver-off rise capacitance at slew 1e-10 s}}

# disable measurement on a hand-made waveform: TE falls from 100 to 200 ps, so its 50 % point
# is at 150 ps; Z is driven at 0.6 V and falls to 0 through the pull

set hd [::twinpin::kit::header [dict get [::twinpin::kit::paths sky130_fd_sc_hd tt] liberty]]
set disable_context [dict create header $hd vdd 1.8]
set disable_run [dict create pin TE output Z edge fall output_edge fall driven 1 timing_type three_state_disable]

# the sample at 160 ps has moved the given share of the swing, the one at 150 ps 9.8 %; Z
# crosses the excursion's slew thresholds, 0.48 and 0.12 V, at 130 and 400 ps
proc disable_plot {share {end 0.0}} {
    set moved [expr {0.6 - $share * 1.8}]
    dict create plotname case variables {time v(te) v(z)} vectors [dict create \
        time {0.0 1e-10 1.2e-10 1.4e-10 1.5e-10 1.6e-10 2e-10 3e-10 3.9e-10 4.1e-10 5e-10} \
        v(te) {1.8 1.8 1.44 1.08 0.9 0.72 0.0 0.0 0.0 0.0 0.0} \
        v(z) [list 0.6 0.6 0.5 0.46 [expr {0.6 - 0.098 * 1.8}] $moved 0.35 0.3 0.13 0.11 $end]]
}

proc disable_figures {plot} {
    lmap record [::twinpin::tristate::measure_disable $::disable_context case 0 $::disable_run $plot] {
        format %.4g [dict get $record value]
    }
}

test tristate-disable-1 {Z moving 10.2 % by 160 ps and 9.8 % by 150 ps crosses 10 % at 155 ps, 5 ps after TE's 50 % point} -body {
    disable_figures [disable_plot 0.102]
} -result {5e-12 2.7e-10}

test tristate-disable-2 {the transition runs between 20 % and 80 % of the excursion to the rail, over the derate} -body {
    set context [dict replace $disable_context header [dict replace $hd slew_derate_from_library 0.5]]
    lmap record [::twinpin::tristate::measure_disable $context case 0 $::disable_run [disable_plot 0.102]] {
        format %.4g [dict get $record value]
    }
} -result {5e-12 5.4e-10}

test tristate-disable-3 {Z that stops 9.9 % of the swing from its driven level fails, naming the run} -body {
    set plot [disable_plot 0.099 0.0]
    dict set plot vectors v(z) [concat {0.6 0.6 0.5 0.46} [lrepeat 7 [expr {0.6 - 0.099 * 1.8}]]]
    failure {::twinpin::tristate::measure_disable $::disable_context case 0 $::disable_run $plot}
} -match glob -result {case (run 0): output Z did not leave its driven level of 0.6 V far enough: *}

test tristate-disable-4 {a run that moves the wrong way for its driven level is refused} -body {
    failure {::twinpin::tristate::measure_disable $::disable_context case 0 [dict replace $::disable_run output_edge rise] [disable_plot 0.102]}
} -result {case (run 0): a disable run driven at 1 moves rise, expected fall}

test tristate-disable-5 {a raw file without the output vector is refused} -body {
    set plot [disable_plot 0.102]
    dict unset plot vectors v(z)
    failure {::twinpin::tristate::measure_disable $::disable_context case 0 $::disable_run $plot}
} -match glob -result {*v(z)*}

test tristate-disable-6 {levels: 10 % of the swing from the driven level, and the thresholds of the excursion} -body {
    lmap driven {1 0} origin {0.6 0.5} {
        dict map {key value} [::twinpin::tristate::disable_levels $hd 1.8 $driven $origin] {
            expr {$key eq "edge" ? $value : [format %.4g $value]}
        }
    }
} -result {{delay 0.42 first 0.48 last 0.12 edge fall} {delay 0.68 first 0.76 last 1.54 edge rise}}

# timing deck

set einvp [::twinpin::deck::context sky130_fd_sc_hd tt einvp_1]

test tristate-deck-1 {the enable deck presets Z at the other rail, the disable deck pulls it there through 10 kOhm} -body {
    set enable [::twinpin::timing::job_arc $einvp timing_TE_enable_1]
    set disable [::twinpin::timing::job_arc $einvp timing_TE_disable_0]
    set one [::twinpin::tristate::deck $einvp $enable [::twinpin::tristate::plan $einvp $enable {{0.01 0.0024256}}]]
    set two [::twinpin::tristate::deck $einvp $disable [::twinpin::tristate::plan $einvp $disable {{0.01 0.0024256} {1.5 0.0788399}}]]
    list [regexp {\nvpreset preset 0 dc 1.8\n} $one] [regexp {rpull} $one] \
        [regexp {\nrpull Z pull 10000\n} $two] [regexp {\nvpull pull 0 dc 0\n} $two] [regexp {preset} $two] \
        [regexp {\nvside_A A 0 dc 1.8\n} $one] [regexp {\nvside_A A 0 dc 0\n} $two]
} -result {1 0 1 1 0 1 1}

test tristate-deck-2 {a single run is given twice to compose and counted once} -body {
    set arc [::twinpin::timing::job_arc $einvp timing_TE_enable_0]
    set deck [::twinpin::tristate::deck $einvp $arc [::twinpin::tristate::plan $einvp $arc {{0.01 0.0024256}}]]
    list [regexp {compose run_ramp values (\S+) \1\n} $deck] [regexp {while k < 1\n} $deck]
} -result {1 1}

test tristate-deck-3 {a job of another timing type is refused} -body {
    set arc [dict replace [::twinpin::timing::job_arc $einvp timing_TE_enable_0] timing_type combinational]
    failure {::twinpin::tristate::deck $einvp $arc [::twinpin::tristate::plan $einvp $arc {{0.01 0.0024256}}]}
} -result {sky130_fd_sc_hd__einvp_1: timing type combinational is not a three-state type}

# committed samples

set sample_context $einvp

test tristate-sample-1 {a sample's three timing groups come back as records of their own type} -body {
    set records [::twinpin::samples::timing_records $sample_context [file join $cases sample.lib]]
    set index [::twinpin::timing::index $records]
    list [llength $records] {*}[lmap found [list \
        [::twinpin::timing::lookup $index A negative_unate rise 0.5 0.01 combinational TE] \
        [::twinpin::timing::lookup $index TE negative_unate rise 0.01 0.001 three_state_disable] \
        [::twinpin::timing::lookup $index TE positive_unate fall 0.5 0.001 three_state_enable]] {
            lmap value $found {format %.4g $value}
        }]
} -result {48 {1.4e-11 2.4e-11} {5.1e-11 6.1e-11} {1.13e-10 1.23e-10}}

test tristate-sample-2 {an enable or disable arc is never looked up as a combinational one} -body {
    set index [::twinpin::timing::index [::twinpin::samples::timing_records $sample_context [file join $cases sample.lib]]]
    failure {::twinpin::timing::lookup $index TE positive_unate rise 0.01 0.001}
} -result {timing: no rise delay of TE (positive_unate) at slew 0.01 and load 0.001}

test tristate-sample-3 {a timing type the writer never writes, and a missing transition table, are refused} -body {
    list [failure {::twinpin::samples::timing_records $sample_context [file join $cases split_type.lib]}] \
        [failure {::twinpin::samples::timing_records $sample_context [file join $cases no_transition.lib]}]
} -match glob -result {{*split_type.lib: Z from TE has timing_type three_state_enable_rise, which the writer never writes} {*no_transition.lib: * has no rise_transition table}}

test tristate-sample-4 {a combinational group without the when condition of its side vector is refused} -body {
    set scratch_sample [file join $::twinpin::home build tests tristate no_when.lib]
    set text [::twinpin::read_file [file join $cases sample.lib]]
    ::twinpin::write_file $scratch_sample [string map [list "when : \"TE\" ;" "" "sdf_cond : \"TE == 1'b1\" ;" ""] $text]
    failure {::twinpin::samples::timing_records $sample_context $scratch_sample}
} -match glob -result {*no_when.lib: Z from A (negative_unate) has when '', where the cell's arcs give: TE}

# writer

set grid {index_1 {0.01 0.5} index_2 {0.001 0.01} source case}
set fourth [expr {[lindex [dict get $einvp info index_1] 3] * 1e-9}]

proc einvp_records {} {
    set records {}
    foreach pin {A TE} {
        foreach {kind method side edge} {switching output {} rise switching output {} fall held disabled {} rise held disabled {} fall} {
            lappend records {*}[windows $kind $method $side $edge 2e-15 2e-15 $::fourth $pin [llength $records]]
        }
    }
    foreach edge {rise fall} value {1.5e-15 1.4e-15} {
        lappend records [record driver_off driver_off {A 0 TE 0} $edge ramp $value $::fourth Z]
    }
    set index 0
    foreach {pin sense type} {A negative_unate combinational TE positive_unate three_state_enable TE negative_unate three_state_disable} {
        foreach slew {0.01 0.5} {
            foreach load {0.001 0.01} {
                foreach out {rise fall} {
                    set common [dict create pin $pin output Z sense $sense timing_type $type output_edge $out \
                        table_slew $slew table_load $load run case index [incr index] unit s]
                    lappend records [dict merge $common [dict create quantity delay value [expr {$index * 1e-12}]]] \
                        [dict merge $common [dict create quantity transition value 20e-12]]
                }
            }
        }
    }
    return $records
}

test tristate-write-1 {Z carries three_state, its driver-off capacitance and one timing group of each type} -body {
    set cell [::twinpin::write::cell $einvp [einvp_records] $grid 6.256]
    set pin [::twinpin::liberty::child $cell pin Z]
    list [lmap name {three_state capacitance rise_capacitance fall_capacitance max_capacitance} {
            ::twinpin::liberty::attribute $pin $name
        }] [lmap timing [::twinpin::liberty::children $pin timing] {
            list [::twinpin::liberty::attribute $timing related_pin] [::twinpin::liberty::attribute $timing timing_sense] \
                [::twinpin::liberty::attribute $timing timing_type] [lmap table [::twinpin::liberty::children $timing] {dict get $table type}]
        }]
} -result {{{"(TE')"} 0.0015 0.0015 0.0014 0.01} {{{"A"} negative_unate combinational {cell_rise rise_transition cell_fall fall_transition}} {{"TE"} negative_unate three_state_disable {cell_rise rise_transition cell_fall fall_transition}} {{"TE"} positive_unate three_state_enable {cell_rise rise_transition cell_fall fall_transition}}}}

test tristate-write-2 {a cell without the driver-off records of Z is refused} -body {
    set records [lmap record [einvp_records] {
        if {[dict get $record pin] eq "Z"} continue
        set record
    }]
    failure {::twinpin::write::cell $einvp $records $grid 6.256}
} -match glob -result {Z: no driver-off rise capacitance at slew 1.22474*e-10 s}

# hd against hdll: a falling enable edge has no Miller part in either kit

test tristate-kits-1 {a pin without a Miller part pairs up and shows none, without a percentage} -body {
    set hd [list [dict create cell sky130_fd_sc_hd__einvp_1 pin TE unit 1e-12 rise 0.0020 fall 0.0018 rise_miller 0.0001 fall_miller ""]]
    set hdll [list [dict create cell sky130_fd_sc_hdll__einvp_1 pin TE unit 1e-12 rise 0.0020 fall 0.0018 rise_miller 0.0001 fall_miller ""]]
    lassign [::twinpin::kits::pairs sky130_fd_sc_hd $hd sky130_fd_sc_hdll $hdll] pairs alone
    set text [::twinpin::kits::text tt $pairs $alone [dict create einvp_1 [dict create \
        sky130_fd_sc_hd {{nfet_01v8 0.65/0.15} 1} sky130_fd_sc_hdll {{nfet_01v8 0.65/0.15} 1}]]]
    list [dict get [lindex $pairs 0] first_fall_miller] \
        [regexp {\n\| einvp_1 \| TE \| 2\.000 \| 2\.000 \| \+0\.0 \| 1\.800 \| 1\.800 \| \+0\.0 \| 0\.100 \| 0\.100 \| \+0\.0 \| none \| none \| - \|\n} $text]
} -result {{} 1}

# capacitance report: a written library and the records of Z in a scratch home

proc report_home {{records report_z.tcl}} {
    set home [file join $::scratch home]
    file delete -force $home
    set lib [file join $home build lib sky130_fd_sc_hd tt]
    set folder [file join $home build records sky130_fd_sc_hd tt sky130_fd_sc_hd__einvp_1]
    file mkdir $lib $folder
    file copy [file join $::cases report.lib] [file join $lib twinpin_sky130_fd_sc_hd_tt.lib]
    if {$records ne ""} {
        file copy [file join $::cases $records] [file join $folder capacitance_Z.tcl]
    }
    set ::saved_home $::twinpin::home
    set ::twinpin::home $home
}

proc restore_home {} {
    set ::twinpin::home $::saved_home
    file delete -force $::scratch
}

test tristate-report-1 {Z is reported with each level of A at the fourth slew, its written figures, the kit's and the method} -setup {
    report_home
} -body {
    lrange [::twinpin::tristate::report_lines sky130_fd_sc_hd tt] 4 end
} -cleanup {
    restore_home
} -result {{| Cell | Pin | Side | Rise (fF) | Fall (fF) |} {| --- | --- | --- | --- | --- |} {| sky130_fd_sc_hd__einvp_1 | Z | A=0 TE=0 | 1.500 | 1.300 |} {| sky130_fd_sc_hd__einvp_1 | Z | A=1 TE=0 | 1.200 | 1.400 |} {} {| Cell | Pin | Rise | Fall | Capacitance | Kit capacitance | Capacitance error (%) | Method |} {| --- | --- | --- | --- | --- | --- | --- | --- |} {| sky130_fd_sc_hd__einvp_1 | Z | 1.500 | 1.400 | 1.500 | 1.926 | -22.1 | driver off, largest |} {}}

test tristate-report-2 {Z without its records fails naming the file} -setup {
    report_home {}
} -body {
    failure {::twinpin::tristate::report_lines sky130_fd_sc_hd tt}
} -cleanup {
    restore_home
} -match glob -result {*/capacitance_Z.tcl: no capacitance records for sky130_fd_sc_hd__einvp_1 pin Z}

test tristate-report-3 {records without a figure at the fourth slew fail} -setup {
    report_home
    set path [file join $::twinpin::home build records sky130_fd_sc_hd tt sky130_fd_sc_hd__einvp_1 capacitance_Z.tcl]
    ::twinpin::write_file $path [lindex [split [::twinpin::read_file $path] \n] 0]\n[lindex [split [::twinpin::read_file $path] \n] end-1]\n
} -body {
    failure {::twinpin::tristate::report_lines sky130_fd_sc_hd tt}
} -cleanup {
    restore_home
} -match glob -result {*/capacitance_Z.tcl: no driver-off figure at slew 1.22474e-10 s}

# path selection

test tristate-paths-1 {check-paths names every cell it leaves out, and times a bare three-state cell with its driver on} -body {
    set tree [lindex [::twinpin::liberty::parse_file [file join $cases paths.lib]] 0]
    set found [::twinpin::paths::cells $tree left]
    list [lmap cell $found {list [dict get $cell name] [dict get $cell switching]}] $left
} -result {{{inv {{side {} sense negative_unate}}} {einvp_bare {{side {TE 1} sense negative_unate}}}} {{einvp_loaded {OpenSTA adds the capacitance written on Z to the load of Z's own arcs, which the tables already hold inside the simulated cell}} {flop {it has a ff group, and no path is timed through a stored state; CLK is a clock pin}} {untimed {its first input A has no timing group to Y}}}}

# the output's charge figure against a hand value and a second simulation

test tristate-charge-1 {a 1.5 fF output capacitor reads 1.5 fF on both edges and both levels of A} -setup {
    file mkdir $scratch
} -body {
    set context [dict replace $einvp netlist [file join $cases linear.spice]]
    set runs [lmap run [::twinpin::capacitance::plan $context Z] {
        if {![::twinpin::capacitance::same_slew [dict get $run slew] $fourth]} continue
        set run
    }]
    lassign [::twinpin::capacitance::simulate $context Z $runs [file join $scratch linear]] records
    list [llength $records] [lsort -unique [lmap record $records {expr {abs([dict get $record value] - 1.5e-15) <= 2e-18}}]]
} -cleanup {
    file delete -force $scratch
} -result {4 1}

# a constant current I = C x VDD / T_ramp charges Z from 0 with TE low and A low, and the time
# it takes to reach VDD gives C = I t / VDD, the quantity the ramp figure measures
test tristate-charge-2 {the driver-off rise figure of einvp_1 Z agrees with a constant-current charge within 5 %} -setup {
    file mkdir $scratch
} -body {
    set runs [lmap run [::twinpin::capacitance::plan $einvp Z] {
        if {![::twinpin::capacitance::same_slew [dict get $run slew] $fourth]
            || [dict get $run edge] ne "rise" || [dict get $run side A] != 0} continue
        set run
    }]
    lassign [::twinpin::capacitance::simulate $einvp Z $runs [file join $scratch charge]] records
    set charge [dict get [lindex $records 0] value]
    set ramp [dict get [lindex $runs 0] ramp]
    set current [expr {$charge * 1.8 / $ramp}]
    set map [concat [::twinpin::deck::common_map $einvp] [list @A@ 0 @TE@ 0 @START@ 0 \
        @T0@ 1e-10 @T0_END@ 1.01e-10 @CURRENT@ [::twinpin::deck::number $current] \
        @STOP@ [::twinpin::deck::number [expr {1e-10 + 2.0 * $ramp}]] @STEP@ 1e-12 @FAR@ 1.8 @EDGE@ rise]]
    set folder [file join $scratch constant]
    ::twinpin::run::ngspice $folder [::twinpin::fill_template [file join $cases constant_current.sp] $map]
    set far [lindex [::twinpin::read_file [file join $folder far.txt]] 1]
    set constant [expr {$current * ($far - 1e-10 - 0.5e-12) / 1.8}]
    list [expr {$charge > 0.5e-15 && $charge < 5e-15}] [expr {abs($constant - $charge) <= 0.05 * $charge}]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

cleanupTests
