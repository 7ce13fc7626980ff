package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases synth]
set tiny [file join $cases tiny.lib]
set design [file join $::twinpin::home synth adder_mux.v]
set scratch [file join $::twinpin::home build tests synth]
set tiny_cells {tiny_inv tiny_buf tiny_nand2}
set tiny_counter [file join $cases tiny_counter.lib]
set counter_cells {tiny_inv tiny_buf tiny_nand2 tiny_einvp tiny_dfrtp}
set counter [file join $::twinpin::home synth counter.v]
set tristate [file join $::twinpin::home synth tristate.v]

proc synth_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc synth_case {name} {
    ::twinpin::read_file [file join $::cases $name]
}

proc synth_result {cells {problems 0} {found 9} {proven 9} {unproven 0} {success 1}} {
    set total 0
    foreach count [dict values $cells] {
        incr total $count
    }
    dict create problems $problems module adder_mux total $total cells $cells outputs 9 \
        equivalence [dict create found $found proven $proven unproven $unproven success $success]
}

proc counter_result {cells {proofs {}}} {
    set total 0
    foreach count [dict values $cells] {
        incr total $count
    }
    if {$proofs eq ""} {
        set proofs {0 {steps 40 verdict proven} 1 {steps 40 verdict proven}}
    }
    dict create problems 0 module counter total $total cells $cells proofs $proofs
}

# a library of the cells of the counter that differ only in what a test changes
proc counter_library {name edits} {
    set library [file join $::scratch libraries $name.lib]
    ::twinpin::write_file $library [string map $edits [::twinpin::read_file $::tiny_counter]]
    return $library
}

# the written set of one kit with einvp_1 and dfrtp_1, taken from the kit's Liberty in place;
# the file stays in the scratch folder
proc kit_library {kit {leave {}}} {
    set source [dict get [::twinpin::kit::paths $kit tt] liberty]
    set keep {}
    foreach short {inv_8 xnor2_1 a2bb2oi_1 mux2i_1 nand2_1 buf_1 einvp_1 dfrtp_1} {
        if {$short ni $leave} {
            lappend keep ${kit}__$short
        }
    }
    set tree [::twinpin::liberty::read_library $source]
    set items {}
    foreach item [dict get $tree items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "cell"
                && [::twinpin::synth::cell_name [lindex $item 1]] ni $keep} {
            continue
        }
        lappend items $item
    }
    dict set tree items $items
    set library [file join $::scratch kits $kit.lib]
    ::twinpin::liberty::write_path $tree $library
    return $library
}

# a proof section of the clean counter log turned into a failed one with the rows given
proc failed_counter_log {level rows} {
    set lines [split [synth_case counter_clean.log] \n]
    set marker [lsearch -exact $lines "twinpin floating-$level"]
    set verdict [lsearch -exact -start $marker $lines "SAT proof finished - no model found: SUCCESS!"]
    set table [list "SAT proof finished - model found: FAIL!" "" \
        "  Time Signal Name                 Dec       Hex           Bin" \
        "  ---- ------------------- ----------- --------- -------------"]
    foreach row $rows {
        lassign $row step signal value
        lappend table [format "  %4s %-20s %11d %9x %13s" $step \\$signal [scan $value %b] [scan $value %b] $value]
    }
    lappend table "  ---- ------------------- ----------- --------- -------------" ""
    join [lreplace $lines $verdict $verdict {*}$table] \n
}

set mismatch {
    {1 gate_count 0000} {1 gold_count 0000} {1 in_clock 0} {1 in_enable 0} {1 in_reset_n 0} {1 trigger 0}
    {2 gate_count 1111} {2 gold_count 0000} {2 in_clock 0} {2 in_enable 1} {2 in_reset_n 1} {2 trigger 1}
    {3 gate_count 1110} {3 gold_count 0001} {3 in_clock 1} {3 in_enable 1} {3 in_reset_n 1} {3 trigger 1}
}

# log reader on captured runs

test synth-parse-1 {a clean log gives the cells, the output bits and the proof} -body {
    set result [::twinpin::synth::parse_log [synth_case clean.log] clean.log]
    list [dict get $result problems] [dict get $result module] [dict get $result total] \
        [dict get $result cells] [dict get $result outputs] [dict get $result equivalence]
} -result {0 adder_mux 64 {tiny_inv 24 tiny_nand2 40} 9 {found 9 proven 9 unproven 0 success 1}}

test synth-parse-2 {the clean log passes the verdict} -body {
    ::twinpin::synth::judge [::twinpin::synth::parse_log [synth_case clean.log] clean.log] $tiny_cells clean.log
} -result {}

test synth-parse-3 {an internal flip-flop left unmapped fails with its name} -body {
    synth_failure {
        ::twinpin::synth::judge [::twinpin::synth::parse_log [synth_case unmapped.log] unmapped.log] $tiny_cells unmapped.log
    }
} -result {unmapped.log: cells that are not in the written library: $_DFF_P_ (1)}

test synth-parse-4 {an unproven equivalence fails at the error line} -body {
    synth_failure {::twinpin::synth::parse_log [synth_case unproven.log] unproven.log}
} -result {unproven.log:855: Yosys: ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.}

test synth-parse-5 {a mapping without cells fails} -body {
    synth_failure {
        ::twinpin::synth::judge [::twinpin::synth::parse_log [synth_case empty.log] empty.log] $tiny_cells empty.log
    }
} -result {empty.log: the mapped netlist holds no cell}

test synth-parse-6 {a garbled cell count fails with its line} -body {
    synth_failure {::twinpin::synth::parse_log [synth_case garbled.log] garbled.log}
} -result {garbled.log:573: unexpected line in the cell counts: 4O       80   tiny_nand2}

test synth-parse-7 {a missing log fails with its path} -body {
    synth_failure {synth_case missing.log}
} -match glob -result {*/tests/cases/synth/missing.log: cannot read file}

test synth-parse-8 {a log cut before the end of its script fails} -body {
    set lines [split [synth_case clean.log] \n]
    synth_failure {::twinpin::synth::parse_log [join [lrange $lines 0 700] \n] cut.log}
} -result {cut.log:701: the Yosys log ends before the end of its script}

test synth-parse-9 {a Yosys warning fails} -body {
    set lines [split [synth_case clean.log] \n]
    set text [join [linsert $lines 100 "Warning: Replacing memory \\x with list of registers."] \n]
    synth_failure {::twinpin::synth::parse_log $text warning.log}
} -result {warning.log:101: Yosys: Warning: Replacing memory \x with list of registers.}

test synth-parse-10 {an ABC warning other than the combinational note fails} -body {
    set lines [split [synth_case clean.log] \n]
    set text [join [linsert $lines 520 "ABC: Warning: Templates are not defined."] \n]
    synth_failure {::twinpin::synth::parse_log $text abc.log}
} -result {abc.log:521: Yosys: ABC: Warning: Templates are not defined.}

test synth-parse-11 {a missing section fails} -body {
    set text [regsub -line {^twinpin outputs$} [synth_case clean.log] {}]
    synth_failure {::twinpin::synth::parse_log $text sections.log}
} -result {sections.log: expected the sections mapped, outputs and equivalence once each, found mapped, equivalence}

test synth-parse-12 {a section twice fails} -body {
    set text [regsub -line {^twinpin outputs$} [synth_case clean.log] "twinpin mapped"]
    synth_failure {::twinpin::synth::parse_log $text sections.log}
} -result {sections.log: expected the sections mapped, outputs and equivalence once each, found mapped, mapped, equivalence}

test synth-parse-13 {cell counts that miss the total fail} -body {
    set text [string map {"       24       24   tiny_inv" "       23       23   tiny_inv"} [synth_case clean.log]]
    synth_failure {::twinpin::synth::parse_log $text total.log}
} -result {total.log:552: the cell counts add up to 63, not to the 64 cells of the statistics}

test synth-parse-14 {an equivalence report without its counts fails} -body {
    set text [regsub -line {^  Of those cells .*$} [synth_case clean.log] {}]
    synth_failure {::twinpin::synth::parse_log $text equiv.log}
} -result {equiv.log:845: the equivalence section has no equiv_status report}

test synth-parse-15 {an empty log fails} -body {
    synth_failure {::twinpin::synth::parse_log "" empty.log}
} -result {empty.log: the Yosys log is empty}

test synth-parse-16 {an unknown row in the statistics header fails} -body {
    set text [string map {"       64        - wires" "       64        - wirez"} [synth_case clean.log]]
    synth_failure {::twinpin::synth::parse_log $text header.log}
} -result {header.log:565: unexpected line in the statistics: 64        - wirez}

# verdict

test synth-judge-1 {every unknown cell is named, sorted, whatever the order} -body {
    set first [synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4 $_XOR_ 1 $_AND_ 2}] $tiny_cells here}]
    set second [synth_failure {::twinpin::synth::judge [synth_result {$_AND_ 2 tiny_nand2 4 $_XOR_ 1}] $tiny_cells here}]
    list [expr {$first eq $second}] $first
} -result {1 {here: cells that are not in the written library: $_AND_ (2), $_XOR_ (1)}}

test synth-judge-2 {a kit cell outside the written library fails} -body {
    synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4 sky130_fd_sc_hd__nand2_1 1}] $tiny_cells here}
} -result {here: cells that are not in the written library: sky130_fd_sc_hd__nand2_1 (1)}

test synth-judge-3 {no check problem passes, one fails} -body {
    list [::twinpin::synth::judge [synth_result {tiny_nand2 4} 0] $tiny_cells here] \
        [synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4} 1] $tiny_cells here}]
} -result {{} {here: check -assert found 1 problems in the mapped netlist}}

test synth-judge-4 {one unproven bit fails even without the assert} -body {
    synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4} 0 9 8 1 0] $tiny_cells here}
} -result {here: equivalence not proven: 1 of 9 output bits unproven}

test synth-judge-5 {fewer or more equiv cells than output bits fail} -body {
    list [synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4} 0 8 8] $tiny_cells here}] \
        [synth_failure {::twinpin::synth::judge [synth_result {tiny_nand2 4} 0 10 10] $tiny_cells here}]
} -result {{here: 8 $equiv cells for 9 output bits of the design} {here: 10 $equiv cells for 9 output bits of the design}}

test synth-judge-6 {a design without output bits fails} -body {
    set result [synth_result {tiny_nand2 4} 0 0 0]
    dict set result outputs 0
    synth_failure {::twinpin::synth::judge $result $tiny_cells here}
} -result {here: the design has no output bit to compare}

# script and library

test synth-script-1 {every placeholder is filled} -body {
    set script [::twinpin::synth::script /lib/a.lib /rtl/b.v top_name /out/c.v]
    list [regexp {@[A-Z]+@} $script] [regexp -line {^abc -liberty /lib/a\.lib$} $script] \
        [regexp -line {^read_liberty /lib/a\.lib$} $script] [regexp -line {^equiv_status -assert$} $script]
} -result {0 1 1 1}

test synth-script-2 {a path with a blank fails} -body {
    synth_failure {::twinpin::synth::script {/lib/a b.lib} /rtl/b.v top_name /out/c.v}
} -result {/lib/a b.lib: a path with a blank cannot be passed to Yosys}

test synth-library-1 {a missing written library fails with its path} -body {
    synth_failure {::twinpin::write::library_path nokit tt}
} -match glob -result {*/build/lib/nokit/tt/twinpin_nokit_tt.lib: the written library is missing, run make lib}

test synth-library-2 {the cells of a library come in file order} -body {
    ::twinpin::synth::library_cells $tiny
} -result {tiny_inv tiny_buf tiny_nand2}

test synth-library-3 {a library without cells fails} -body {
    set library [file join $scratch empty.lib]
    ::twinpin::write_file $library "library (empty) {\n    time_unit : \"1ns\" ;\n}\n"
    synth_failure {::twinpin::synth::library_cells $library}
} -match glob -result {*/synth/empty.lib: the library holds no cell}

# Yosys runs

test synth-run-1 {the design maps onto the tiny library and is proven equal} -body {
    set text [::twinpin::synth::map $tiny $design adder_mux [file join $scratch clean]]
    lrange [split $text \n] 0 3
} -result {{adder_mux mapped onto tiny.lib: 64 cells} {  tiny_inv                            24} {  tiny_nand2                          40} {equivalence with the RTL: 9 of 9 output bits proven}}

test synth-run-2 {a flip-flop the library cannot take fails} -body {
    synth_failure {::twinpin::synth::map $tiny [file join $cases flop.v] flop [file join $scratch flop]}
} -match glob -result {*/synth/flop/yosys.log: cells that are not in the written library: $_DFF_P_ (1)}

test synth-run-3 {a library without a two-input gate stops ABC} -body {
    set text [::twinpin::read_file $tiny]
    set start [string first "    cell (tiny_nand2)" $text]
    set library [file join $scratch inverters tiny.lib]
    ::twinpin::write_file $library "[string range $text 0 [expr {$start - 1}]]\}\n"
    synth_failure {::twinpin::synth::map $library $design adder_mux [file join $scratch inverters]}
} -match glob -result {*/synth/inverters/yosys.log:*: Yosys failed: ABC: Error: * (Library with only 2 cell classes cannot be used.)}

test synth-run-4 {a missing Yosys fails} -setup {
    set saved [expr {[info exists ::env(YOSYS)] ? $::env(YOSYS) : ""}]
    set ::env(YOSYS) nosuch_yosys_binary
} -body {
    synth_failure {::twinpin::synth::map $tiny $design adder_mux [file join $scratch missing]}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(YOSYS)
    } else {
        set ::env(YOSYS) $saved
    }
} -result {synth: Yosys (nosuch_yosys_binary) is not on PATH}

test synth-run-5 {a Yosys that exits with an error and prints nothing fails} -setup {
    set saved [expr {[info exists ::env(YOSYS)] ? $::env(YOSYS) : ""}]
    set ::env(YOSYS) false
} -body {
    synth_failure {::twinpin::synth::map $tiny $design adder_mux [file join $scratch silent]}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(YOSYS)
    } else {
        set ::env(YOSYS) $saved
    }
} -match glob -result {*/synth/silent/yosys.log: Yosys failed without an error line in its log: no output}

test synth-run-6 {the run leaves no temporary folder and restores TMPDIR} -body {
    set before [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "unset"}]
    ::twinpin::synth::map $tiny $design adder_mux [file join $scratch clean]
    list [file exists [file join $scratch clean tmp]] \
        [expr {([info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "unset") eq $before}]
} -result {0 1}

# counter log reader

test synth-counter-parse-1 {a clean counter log gives the cells and both proofs} -body {
    set result [::twinpin::synth::parse_counter_log [synth_case counter_clean.log] counter_clean.log]
    list [dict get $result problems] [dict get $result module] [dict get $result total] \
        [dict get $result cells] [dict get $result proofs]
} -result {0 counter 29 {tiny_dfrtp 4 tiny_einvp 4 tiny_inv 12 tiny_nand2 9} {0 {steps 40 verdict proven} 1 {steps 40 verdict proven}}}

test synth-counter-parse-2 {the clean counter log passes the verdict} -body {
    ::twinpin::synth::judge_counter [::twinpin::synth::parse_counter_log [synth_case counter_clean.log] counter_clean.log] \
        $counter_cells {tiny_einvp tiny_dfrtp} counter_clean.log
} -result {}

test synth-counter-parse-3 {a failed proof names the first step with the trigger set, its inputs and outputs} -body {
    set result [::twinpin::synth::parse_counter_log [failed_counter_log 1 $mismatch] failed.log]
    synth_failure {::twinpin::synth::judge_counter $result $counter_cells {tiny_einvp tiny_dfrtp} failed.log}
} -result {failed.log: the netlist differs from the RTL with high impedance read as 1, at step 2 with clock 0, enable 1, reset_n 1: count 0000 in the RTL and 1111 in the netlist}

test synth-counter-parse-4 {the proof with high impedance read as 0 is judged as well} -body {
    set result [::twinpin::synth::parse_counter_log [failed_counter_log 0 $mismatch] failed.log]
    list [dict get $result proofs 1] \
        [synth_failure {::twinpin::synth::judge_counter $result $counter_cells {tiny_einvp tiny_dfrtp} failed.log}]
} -result {{steps 40 verdict proven} {failed.log: the netlist differs from the RTL with high impedance read as 0, at step 2 with clock 0, enable 1, reset_n 1: count 0000 in the RTL and 1111 in the netlist}}

test synth-counter-parse-5 {a garbled row of the counterexample fails with its line} -body {
    set text [string map {"   1111\n" "   11l1\n"} [failed_counter_log 1 $mismatch]]
    synth_failure {::twinpin::synth::parse_counter_log $text garbled.log}
} -match glob -result {garbled.log:*: unexpected line in the counterexample: 2 ?gate_count * f *11l1}

test synth-counter-parse-6 {a failed proof without a step that sets the trigger fails} -body {
    set rows [lmap row $mismatch {lreplace $row 2 2 [string map {1 0} [lindex $row 2]]}]
    synth_failure {::twinpin::synth::parse_counter_log [failed_counter_log 0 $rows] quiet.log}
} -result {quiet.log:854: the failed proof has no counterexample step with the trigger set}

test synth-counter-parse-7 {a proof section without the verdict of sat fails} -body {
    set lines [split [synth_case counter_clean.log] \n]
    set at [lsearch -exact [lrange $lines 1195 end] "SAT proof finished - no model found: SUCCESS!"]
    set text [join [lreplace $lines [expr {1195 + $at}] [expr {1195 + $at}] "SAT proof finished"] \n]
    synth_failure {::twinpin::synth::parse_counter_log $text verdict.log}
} -result {verdict.log:1195: the proof section has no verdict of sat}

test synth-counter-parse-8 {a proof one step short or one step long fails, the full depth passes} -body {
    set result [::twinpin::synth::parse_counter_log [synth_case counter_clean.log] counter_clean.log]
    set outcomes {}
    foreach steps {39 41 40} {
        dict set result proofs 1 steps $steps
        lappend outcomes [synth_failure {::twinpin::synth::judge_counter $result $counter_cells {tiny_einvp tiny_dfrtp} here}]
    }
    set outcomes
} -result {{here: the proof with high impedance read as 1 ran 39 of 40 steps} {here: the proof with high impedance read as 1 ran 41 of 40 steps} {no error}}

test synth-counter-parse-9 {a missing proof section fails} -body {
    set text [regsub -line {^twinpin floating-1$} [synth_case counter_clean.log] {}]
    synth_failure {::twinpin::synth::parse_counter_log $text sections.log}
} -result {sections.log: expected the sections mapped, floating-0 and floating-1 once each, found mapped, floating-0}

test synth-counter-parse-10 {a located Yosys warning other than the tri-state note fails} -body {
    set lines [split [synth_case counter_clean.log] \n]
    set text [join [linsert $lines 20 "counter.v:9: Warning: Identifier `\\value' is implicitly declared."] \n]
    synth_failure {::twinpin::synth::parse_counter_log $text warning.log}
} -result {warning.log:21: Yosys: counter.v:9: Warning: Identifier `\value' is implicitly declared.}

test synth-counter-parse-11 {a garbled cell count of the counter fails with its line} -body {
    set text [string map {"        4       12   tiny_einvp" "        4       12   tiny einvp"} [synth_case counter_clean.log]]
    synth_failure {::twinpin::synth::parse_counter_log $text garbled.log}
} -result {garbled.log:659: unexpected line in the cell counts: 4       12   tiny einvp}

test synth-counter-parse-12 {a second verdict in one proof section fails} -body {
    set lines [split [synth_case counter_clean.log] \n]
    set text [join [linsert $lines 1200 "SAT proof finished - model found: FAIL!"] \n]
    synth_failure {::twinpin::synth::parse_counter_log $text twice.log}
} -result {twice.log:1477: a second verdict of sat in one proof section}

# counter verdict

test synth-counter-judge-1 {a three-state driver or flip-flop that is not placed fails} -body {
    list [synth_failure {::twinpin::synth::judge_counter [counter_result {tiny_dfrtp 4 tiny_inv 8}] $counter_cells {tiny_einvp tiny_dfrtp} here}] \
        [synth_failure {::twinpin::synth::judge_counter [counter_result {tiny_einvp 4 tiny_inv 8}] $counter_cells {tiny_einvp tiny_dfrtp} here}]
} -result {{here: the mapped netlist holds no tiny_einvp} {here: the mapped netlist holds no tiny_dfrtp}}

test synth-counter-judge-2 {an unmapped flip-flop or buffer fails with its name before the placed cells are asked for} -body {
    synth_failure {
        ::twinpin::synth::judge_counter [counter_result {$_TBUF_ 4 tiny_inv 8 $_DFF_PN0_ 4}] $counter_cells {tiny_einvp tiny_dfrtp} here
    }
} -result {here: cells that are not in the written library: $_DFF_PN0_ (4), $_TBUF_ (4)}

# cells of the counter in the library

test synth-counter-library-1 {a library without the three-state driver fails naming it} -body {
    set cells [::twinpin::synth::library_cells $tiny]
    list [synth_failure {::twinpin::synth::require_cells tiny.lib [concat $cells tiny_dfrtp] {tiny_einvp tiny_dfrtp}}] \
        [synth_failure {::twinpin::synth::require_cells tiny.lib $cells {tiny_einvp tiny_dfrtp}}] \
        [::twinpin::synth::require_cells tiny.lib $counter_cells {tiny_einvp tiny_dfrtp}]
} -result {{tiny.lib: the library holds no tiny_einvp, which the counter design needs} {tiny.lib: the library holds no tiny_einvp and no tiny_dfrtp, which the counter design needs} {}}

test synth-counter-library-2 {a kit library without einvp_1 fails naming it before Yosys runs} -body {
    set library [kit_library sky130_fd_sc_hd einvp_1]
    synth_failure {
        ::twinpin::synth::map_counter $library $counter counter $tristate [file join $scratch kit_no_einvp] \
            sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__dfrtp_1
    }
} -match glob -result {*/kits/sky130_fd_sc_hd.lib: the library holds no sky130_fd_sc_hd__einvp_1, which the counter design needs}

test synth-counter-library-3 {the least inverter is taken whichever comes first, and ties go by name} -body {
    set text [::twinpin::read_file $tiny_counter]
    set second [string map {tiny_inv tiny_inv_2} [string range $text [string first "    cell (tiny_inv)" $text] [expr {[string first "    cell (tiny_buf)" $text] - 1}]]]
    set choices {}
    foreach {first other} {1 3 3 1 2 2} {
        set cell [string map [list "area : 1 ;" "area : $other ;"] $second]
        set edited [string map [list "area : 1 ;" "area : $first ;"] $text]
        set edited [string map [list "    cell (tiny_buf)" "$cell    cell (tiny_buf)"] $edited]
        set tree [::twinpin::liberty::parse_text $edited]
        lappend choices [lrange [::twinpin::synth::inverter [lindex $tree 0] edited.lib] 0 1]
    }
    set choices
} -result {{1 tiny_inv} {1 tiny_inv_2} {2 tiny_inv}}

test synth-counter-library-4 {a library without an inverter fails, and the three-state driver is not taken for one} -body {
    set text [::twinpin::read_file $tiny_counter]
    set text [string map {"function : \"!A\" ;" "function : \"A\" ;"} $text]
    set text [string map {"pin (TE)" "pg_pin (TE)"} $text]
    synth_failure {::twinpin::synth::inverter [lindex [::twinpin::liberty::parse_text $text] 0] edited.lib}
} -result {edited.lib: the library holds no inverter, which the three-state map needs}

test synth-counter-library-5 {an unreadable function fails naming its cell} -body {
    set text [string map {"function : \"!A\" ;" "function : \"!A)\" ;"} [::twinpin::read_file $tiny_counter]]
    synth_failure {::twinpin::synth::inverter [lindex [::twinpin::liberty::parse_text $text] 0] edited.lib}
} -result {edited.lib: function "!A)" of tiny_inv cannot be read: function: unexpected ')' in !A)}

test synth-counter-library-6 {a driver without TE or without three_state fails} -body {
    set text [::twinpin::read_file $tiny_counter]
    set enable [string map {"pin (TE)" "pin (EN)"} $text]
    set always [string map {"three_state : \"(TE')\" ;" ""} $text]
    list [synth_failure {::twinpin::synth::check_driver [lindex [::twinpin::liberty::parse_text $enable] 0] edited.lib tiny_einvp}] \
        [synth_failure {::twinpin::synth::check_driver [lindex [::twinpin::liberty::parse_text $always] 0] edited.lib tiny_einvp}]
} -result {{edited.lib: tiny_einvp has no input pin TE} {edited.lib: pin Z of tiny_einvp has no three_state}}

test synth-counter-script-1 {every placeholder of the counter script is filled} -body {
    set script [::twinpin::synth::counter_script /lib/a.lib /rtl/b.v counter /out/c.v /out/map.v]
    list [regexp {@[A-Z_]+@} $script] [regexp -line {^techmap -map /out/map\.v$} $script] \
        [regexp -line {^dfflibmap -liberty /lib/a\.lib$} $script] \
        [llength [regexp -all -line -inline {^sat -seq 40 -set-at 1 in_reset_n 0 -prove trigger 0 } $script]]
} -result {0 1 1 2}

test synth-counter-script-2 {a techmap path with a blank fails} -body {
    synth_failure {::twinpin::synth::counter_script /lib/a.lib /rtl/b.v counter /out/c.v {/out/m ap.v}}
} -result {/out/m ap.v: a path with a blank cannot be passed to Yosys}

# counter runs

test synth-counter-run-1 {the counter maps onto the tiny library and is proven equal} -body {
    set text [::twinpin::synth::map_counter $tiny_counter $counter counter $tristate [file join $scratch counter] tiny_einvp tiny_dfrtp]
    lrange [split $text \n] 0 5
} -result {{counter mapped onto tiny_counter.lib: 29 cells} {  tiny_dfrtp                           4} {  tiny_einvp                           4} {  tiny_inv                            12} {  tiny_nand2                           9} {equivalence with the RTL: every input sequence of 40 steps from reset, high impedance read as 0 and as 1, proven}}

test synth-counter-run-2 {a one-to-one map onto the three-state inverter fails the proof with the enable high} -body {
    synth_failure {
        ::twinpin::synth::map_counter $tiny_counter $counter counter [file join $cases one_to_one.v] \
            [file join $scratch one_to_one] tiny_einvp tiny_dfrtp
    }
} -match glob -result {*/one_to_one/yosys.log: the netlist differs from the RTL with high impedance read as 0, at step * with clock ?, enable 1, reset_n ?: count * in the RTL and * in the netlist}

test synth-counter-run-3 {a map that leaves the three-state buffers fails naming them when the netlist is read back} -body {
    synth_failure {
        ::twinpin::synth::map_counter $tiny_counter $counter counter [file join $cases no_tristate.v] \
            [file join $scratch no_tristate] tiny_einvp tiny_dfrtp
    }
} -match glob -result {*/no_tristate/yosys.log:*: Yosys failed: ERROR: Module `\\$_TBUF_' referenced in module `\\counter' *}

test synth-counter-run-4 {a flip-flop without the clear cannot take the counter} -body {
    set library [counter_library noclear [list "clear : \"!RESET_B\" ;" ""]]
    synth_failure {
        ::twinpin::synth::map_counter $library $counter counter $tristate [file join $scratch noclear] tiny_einvp tiny_dfrtp
    }
} -match glob -result {*/noclear/yosys.log:*: Yosys failed: ERROR: FF * (type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported}

test synth-counter-run-5 {a driver enabled on the wrong level fails the proof with the enable low} -body {
    set library [counter_library enable_low [list "three_state : \"(TE')\" ;" "three_state : \"(TE)\" ;"]]
    synth_failure {
        ::twinpin::synth::map_counter $library $counter counter $tristate [file join $scratch enable_low] tiny_einvp tiny_dfrtp
    }
} -match glob -result {*/enable_low/yosys.log: the netlist differs from the RTL with high impedance read as 0, at step * with clock ?, enable 0, reset_n ?: count 0000 in the RTL and * in the netlist}

foreach kit {sky130_fd_sc_hd sky130_fd_sc_hdll} {
    test synth-counter-kit-$kit "the counter maps onto the $kit cells of the written set and its two new cells" -body {
        set library [kit_library $kit]
        set text [::twinpin::synth::map_counter $library $counter counter $tristate [file join $scratch $kit] \
            ${kit}__einvp_1 ${kit}__dfrtp_1]
        set counts {}
        foreach line [lrange [split $text \n] 1 end] {
            if {[regexp "^  ${kit}__(\\S+)\\s+(\\d+)$" $line - name count]} {
                lappend counts $name $count
            }
        }
        list [dict get $counts einvp_1] [dict get $counts dfrtp_1] [lindex [split $text \n] end-1]
    } -result {4 4 {equivalence with the RTL: every input sequence of 40 steps from reset, high impedance read as 0 and as 1, proven}}
}

file delete -force $scratch
# a counter cell left out of the written library

proc pending_file {name rows} {
    set path [file join [::tcltest::temporaryDirectory] synth_pending_$name]
    ::twinpin::write_file $path "[join $rows \n]\n"
    return $path
}

test synth-left-out-1 {the counter is a listed skip where its missing cell stands as left out, and not otherwise} -body {
    set listed [pending_file listed {"twinpin_hd:liberty:tiny_einvp/tt/present  left out for the test"}]
    set other [pending_file other {"twinpin_hd:liberty:tiny_einvp/ss/present  another corner"}]
    list [::twinpin::synth::left_out $tiny_counter {tiny_einvp tiny_dfrtp} tt $listed] \
        [::twinpin::synth::left_out $tiny_counter {nokit_einvp tiny_dfrtp} tt $listed] \
        [::twinpin::synth::left_out $tiny_counter {tiny_einvp nokit_dfrtp} tt $listed] \
        [::twinpin::synth::left_out $tiny_counter {nokit_einvp tiny_dfrtp} tt $other]
} -cleanup {
    file delete $listed $other
} -result {{} {} {} {}}

test synth-left-out-2 {every missing cell must be listed, in either order} -body {
    set one [pending_file one {"twinpin_hd:liberty:nokit_einvp/tt/present  left out" "twinpin_hd:liberty:nokit_dfrtp/tt/present  left out"}]
    set two [pending_file two {"twinpin_hd:liberty:nokit_dfrtp/tt/present  left out"}]
    list [::twinpin::synth::left_out $tiny_counter {nokit_einvp nokit_dfrtp} tt $one] \
        [::twinpin::synth::left_out $tiny_counter {nokit_einvp nokit_dfrtp} tt $two] \
        [::twinpin::synth::left_out $tiny_counter {nokit_dfrtp nokit_einvp} tt $two]
} -cleanup {
    file delete $one $two
} -match glob -result {{counter not mapped: nokit_einvp, nokit_dfrtp are left out of the written library and listed in *} {} {}}

test synth-left-out-3 {a missing pending list fails} -body {
    synth_failure {::twinpin::synth::left_out $tiny_counter {nokit_einvp} tt [file join $cases nokit_pending]}
} -match glob -result {*nokit_pending: cannot read file}

cleanupTests
