package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases synth]
set tiny [file join $cases tiny.lib]
set design [file join $::twinpin::home synth adder_mux.v]
set scratch [file join $::twinpin::home build tests synth]
set tiny_cells {tiny_inv tiny_buf tiny_nand2}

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

file delete -force $scratch
cleanupTests
