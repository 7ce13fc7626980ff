package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases report]
set standard_edges {0 5 10 15 20 25 30 40 50 75 100 1e9}

proc same_value {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

# rows as pin_rows returns them, in pF
proc gate_row {cell pin rise fall kit_rise kit_fall} {
    set row [dict create cell $cell pin $pin unit 1e-12 rise $rise fall $fall \
        capacitance [expr {($rise + $fall) / 2.0}] \
        kit_rise $kit_rise kit_fall $kit_fall kit_capacitance [expr {($kit_rise + $kit_fall) / 2.0}]]
    foreach key {rise fall capacitance} {
        dict set row ${key}_error [::twinpin::report::percent [dict get $row $key] [dict get $row kit_$key] test]
    }
    return $row
}

proc three_pins {middle_rise middle_fall {reverse 0}} {
    set rows [list \
        [gate_row c1 A 1.1 1.1 1.0 1.0] \
        [gate_row c2 A $middle_rise $middle_fall 1.0 1.0] \
        [gate_row c3 A 1.4 1.4 1.0 1.0]]
    return [expr {$reverse ? [lreverse $rows] : $rows}]
}

proc cc_record {edge value} {
    return [dict create quantity capacitance method constant_current edge $edge value $value unit F current 2e-6 run test]
}

# the capacitance run's ramp read at the slew thresholds over the derate, against a 40 ps table slew
proc ramp_record {edge ratio} {
    return [dict create quantity slew method ramp_thresholds edge $edge value [expr {40e-12 * $ratio}] \
        table_slew 40e-12 derate 0.75 unit s run test index 0]
}

# written rise 16 fF and fall 15 fF, second figures given as ratios to them
proc second_case {rise_ratio fall_ratio {rise_ramp 1.0} {fall_ramp 1.0}} {
    set rows [list [gate_row sky130_fd_sc_hd__inv_8 A 0.016 0.015 0.016 0.015]]
    set records [list [cc_record rise [expr {16e-15 / $rise_ratio}]] [cc_record fall [expr {15e-15 / $fall_ratio}]] \
        [ramp_record rise $rise_ramp] [ramp_record fall $fall_ramp]]
    set seconds [list [dict create cell sky130_fd_sc_hd__inv_8 pin A path second_A.tcl records $records]]
    return [list $rows $seconds]
}

proc scratch_home {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set home [file join $base twinpin_report_[pid]]
    file delete -force $home
    file mkdir $home
    file copy [file join $::cases tree] [file join $home build]
    set ::saved_home $::twinpin::home
    set ::twinpin::home $home
    return $home
}

proc restore_home {} {
    file delete -force $::twinpin::home
    set ::twinpin::home $::saved_home
}

set written_library [file join build lib sky130_fd_sc_hd tt twinpin_sky130_fd_sc_hd_tt.lib]

# median

test median-1 {odd count, unequal values in both orders} {
    list [::twinpin::report::median {1 9 4}] [::twinpin::report::median {9 4 1}] [::twinpin::report::median {7}]
} {4.0 4.0 7.0}

test median-2 {even count averages the two middle values, both orders} {
    list [::twinpin::report::median {2 10 4 8}] [::twinpin::report::median {8 4 10 2}]
} {6.0 6.0}

test median-3 {empty list fails} -body {
    ::twinpin::report::median {}
} -returnCodes error -result {median: no values}

test median-4 {non-number fails naming it} -body {
    ::twinpin::report::median {1 x2 3}
} -returnCodes error -result {median: 'x2' is not a number}

test median-5 {NaN fails} -body {
    ::twinpin::report::median {1 NaN}
} -returnCodes error -result {median: 'NaN' is not a number}

# histogram

test histogram-1 {values on bin edges go up, the open last bin takes large values} {
    ::twinpin::report::histogram {0 4.999 5 10 25 99.999 100 5000 999999999} $standard_edges
} {2 1 1 0 0 1 0 0 0 1 3}

test histogram-2 {no values, all bins empty} {
    ::twinpin::report::histogram {} {0 5 10}
} {0 0}

test histogram-3 {a value at the last edge fails} -body {
    ::twinpin::report::histogram {3 1e9} $standard_edges
} -returnCodes error -result {histogram: value 1e9 is outside the bins [0, 1e9)}

test histogram-4 {a negative value fails naming it} -body {
    ::twinpin::report::histogram {3 -0.001} $standard_edges
} -returnCodes error -result {histogram: value -0.001 is outside the bins [0, 1e9)}

test histogram-5 {a garbled value fails} -body {
    ::twinpin::report::histogram {3 1,5} $standard_edges
} -returnCodes error -result {histogram: '1,5' is not a number}

test histogram-6 {edges that do not increase fail} -body {
    ::twinpin::report::histogram {3} {0 5 5 10}
} -returnCodes error -result {histogram: bin edges must increase, 5 follows 5}

test histogram-7 {a single edge fails} -body {
    ::twinpin::report::histogram {3} {0}
} -returnCodes error -result {histogram: at least two bin edges are needed, got '0'}

# svg

test svg-1 {one rect per bin, escaped title, balanced text elements} {
    set counts {3 0 1 0 0 0 0 0 0 0 2}
    set svg [::twinpin::report::svg_histogram $standard_edges $counts {pins <A & B>}]
    list [regexp {^<\?xml[^>]*\?>\n<svg [^>]*>} $svg] \
        [regexp {</svg>\n$} $svg] \
        [regexp -all {<rect } $svg] \
        [expr {[regexp -all {<text } $svg] == [regexp -all {</text>} $svg]}] \
        [regexp {>pins &lt;A &amp; B&gt;</text>} $svg] \
        [regexp {>100\+</text>} $svg] \
        [regexp {>absolute error against the kit \(%\)</text>} $svg]
} {1 1 11 1 1 1 1}

test svg-2 {the tallest bar belongs to the largest count} {
    set svg [::twinpin::report::svg_histogram {0 5 10 15} {1 4 2} title]
    set heights [lmap {- h} [regexp -all -inline {<rect [^>]*height="([0-9]+)"} $svg] {set h}]
    list $heights [lsearch $heights [lindex [lsort -integer $heights] end]]
} {{50 200 100} 1}

test svg-3 {counts that do not match the bins fail} -body {
    ::twinpin::report::svg_histogram {0 5 10} {1 2 3} title
} -returnCodes error -result {svg_histogram: 3 counts for 2 bins}

test svg-4 {a negative count fails} -body {
    ::twinpin::report::svg_histogram {0 5 10} {1 -2} title
} -returnCodes error -result {svg_histogram: count '-2' is not a whole number}

# gate, median of the three attributes

test gate-1 {median 24.9 % passes, rows in both orders} -body {
    ::twinpin::report::gate [three_pins 1.249 1.249] {}
    ::twinpin::report::gate [three_pins 1.249 1.249 1] {}
} -match glob -output "rise_capacitance median absolute error: 24.90 % (limit 25 %) pass
*check-capacitance: pass
*check-capacitance: pass
"

test gate-2 {median exactly 25 % passes} -body {
    ::twinpin::report::gate [list [gate_row c1 A 4.4 4.4 4.0 4.0] [gate_row c2 A 5.0 5.0 4.0 4.0] [gate_row c3 A 5.6 5.6 4.0 4.0]] {}
} -match glob -output "*capacitance median absolute error: 25.00 % (limit 25 %) pass\n*check-capacitance: pass\n"

test gate-3 {median 25.1 % fails, rows in both orders} -body {
    set messages {}
    foreach reverse {0 1} {
        catch {::twinpin::report::gate [three_pins 1.251 1.251 $reverse] {}} message
        lappend messages $message
    }
    set messages
} -match glob -output "*fail*" -result {{check-capacitance: rise_capacitance median absolute error is 25.10 % against a limit of 25 %; fall_capacitance median absolute error is 25.10 % against a limit of 25 %; capacitance median absolute error is 25.10 % against a limit of 25 %} {check-capacitance: rise_capacitance*}}

test gate-4 {an error of -25.1 % counts by its size} -body {
    ::twinpin::report::gate [three_pins 0.749 0.749] {}
} -match glob -output "*fail*" -returnCodes error -result {check-capacitance: rise_capacitance median absolute error is 25.10 % against*}

test gate-5 {fall alone over the limit fails on fall} -body {
    ::twinpin::report::gate [three_pins 1.2 1.26] {}
} -match glob -output "*" -returnCodes error -result {check-capacitance: fall_capacitance median absolute error is 26.00 % against a limit of 25 %}

test gate-6 {rise alone over the limit fails on rise} -body {
    ::twinpin::report::gate [three_pins 1.26 1.2] {}
} -match glob -output "*" -returnCodes error -result {check-capacitance: rise_capacitance median absolute error is 26.00 % against a limit of 25 %}

test gate-7 {no rows cannot be checked} -body {
    ::twinpin::report::gate {} {}
} -returnCodes error -result {check-capacitance: no pin rows to check}

test gate-8 {a row without its error cannot be checked} -body {
    ::twinpin::report::gate [list [dict remove [gate_row c1 A 1.1 1.1 1.0 1.0] fall_error]] {}
} -returnCodes error -result {check-capacitance: row of c1 A has no fall_error}

# gate, second simulation

test second-1 {4.9 % apart on both edges passes, either sign} -body {
    ::twinpin::report::gate {*}[second_case 1.049 0.951]
    ::twinpin::report::gate {*}[second_case 0.951 1.049]
} -match glob -output "*inv_8 A rise_capacitance against the constant-current figure: * +4.90 % (limit 5 %) pass
*inv_8 A fall_capacitance against the constant-current figure: * -4.90 % (limit 5 %) pass
*inv_8 A rise ramp of the capacitance run at the slew thresholds over the derate: 40.0000 ps read, table slew 40.0000 ps, derate 0.75, +0.00 % (limit 5 %) pass
*inv_8 A fall ramp of the capacitance run at the slew thresholds over the derate: 40.0000 ps read, table slew 40.0000 ps, derate 0.75, +0.00 % (limit 5 %) pass
pins past 25 %: none
check-capacitance: pass
*check-capacitance: pass
"

test second-2 {5.1 % on rise fails} -body {
    ::twinpin::report::gate {*}[second_case 1.051 1.0]
} -match glob -output "*" -returnCodes error -result {check-capacitance: sky130_fd_sc_hd__inv_8 A rise_capacitance against the constant-current figure is +5.10 % against a limit of 5 %}

test second-3 {-5.1 % on fall fails} -body {
    ::twinpin::report::gate {*}[second_case 1.0 0.949]
} -match glob -output "*" -returnCodes error -result {check-capacitance: sky130_fd_sc_hd__inv_8 A fall_capacitance against the constant-current figure is -5.10 % against a limit of 5 %}

test second-4 {5.1 % on fall fails while rise passes} -body {
    ::twinpin::report::gate {*}[second_case 0.951 1.051]
} -match glob -output "*" -returnCodes error -result {check-capacitance: sky130_fd_sc_hd__inv_8 A fall_capacitance against the constant-current figure is +5.10 % against a limit of 5 %}

test second-5 {swapped rise and fall 8.7 % apart fail on both edges} -body {
    set rows [list [gate_row sky130_fd_sc_hd__inv_8 A 0.01 0.01087 0.01 0.01087]]
    set records [list [cc_record rise 1.087e-14] [cc_record fall 1.0e-14] [ramp_record rise 1.0] [ramp_record fall 1.0]]
    ::twinpin::report::gate $rows [list [dict create cell sky130_fd_sc_hd__inv_8 pin A path second_A.tcl records $records]]
} -match glob -output "*" -returnCodes error -result {check-capacitance: * rise_capacitance * is -8.00 % *; * fall_capacitance * is +8.70 % against a limit of 5 %}

test second-6 {a missing edge fails naming the file} -body {
    lassign [second_case 1.0 1.0] rows seconds
    lset seconds 0 [dict replace [lindex $seconds 0] records [lrange [dict get [lindex $seconds 0] records] 0 0]]
    ::twinpin::report::gate $rows $seconds
} -returnCodes error -result {second_A.tcl: no constant-current fall figure}

test second-7 {a second simulation of a pin the library lacks fails} -body {
    lassign [second_case 1.0 1.0] rows seconds
    lset seconds 0 [dict replace [lindex $seconds 0] pin B]
    ::twinpin::report::gate $rows $seconds
} -returnCodes error -result {second_A.tcl: sky130_fd_sc_hd__inv_8 pin B is not an input pin of the written library}

test second-8 {a figure of zero fails} -body {
    set rows [list [gate_row sky130_fd_sc_hd__inv_8 A 0.016 0.015 0.016 0.015]]
    set records [list [cc_record rise 1.6e-14] [cc_record fall 0.0] [ramp_record rise 1.0] [ramp_record fall 1.0]]
    ::twinpin::report::gate $rows [list [dict create cell sky130_fd_sc_hd__inv_8 pin A path second_A.tcl records $records]]
} -returnCodes error -result {second_A.tcl: constant-current fall figure 0.0 F is not positive}

test second-ramp-1 {ramps read 4.9 % long and short pass, in both orders of the edges} -body {
    ::twinpin::report::gate {*}[second_case 1.0 1.0 1.049 0.951]
    ::twinpin::report::gate {*}[second_case 1.0 1.0 0.951 1.049]
} -match glob -output "*rise ramp * +4.90 % (limit 5 %) pass
*fall ramp * -4.90 % (limit 5 %) pass
*check-capacitance: pass
*rise ramp * -4.90 % (limit 5 %) pass
*fall ramp * +4.90 % (limit 5 %) pass
*check-capacitance: pass
"

test second-ramp-2 {a rise ramp read 5.1 % long fails, and so does a fall ramp 5.1 % short} -body {
    list [catch {::twinpin::report::gate {*}[second_case 1.0 1.0 1.051 1.0]} one] $one \
        [catch {::twinpin::report::gate {*}[second_case 1.0 1.0 1.0 0.949]} two] $two
} -match glob -output "*" -result {1 {check-capacitance: sky130_fd_sc_hd__inv_8 A rise ramp of the capacitance run at the slew thresholds over the derate is +5.10 % against a limit of 5 %} 1 {check-capacitance: sky130_fd_sc_hd__inv_8 A fall ramp of the capacitance run at the slew thresholds over the derate is -5.10 % against a limit of 5 %}}

test second-ramp-3 {an hdll ramp made without the 0.75 derate (s / 0.6 rail to rail) reads 33 % long and fails on both edges} -body {
    ::twinpin::report::gate {*}[second_case 1.0 1.0 [expr {1.0 / 0.75}] [expr {1.0 / 0.75}]]
} -match glob -output "*" -returnCodes error -result {*rise ramp * is +33.33 % *; *fall ramp * is +33.33 % against a limit of 5 %}

test second-ramp-4 {a second simulation without the ramp of the capacitance run fails naming the file} -body {
    lassign [second_case 1.0 1.0] rows seconds
    lset seconds 0 [dict replace [lindex $seconds 0] records [lrange [dict get [lindex $seconds 0] records] 0 2]]
    ::twinpin::report::gate $rows $seconds
} -returnCodes error -result {second_A.tcl: no fall ramp slew of the capacitance run (bin/twinpin second writes it)}

test second-ramp-5 {a garbled read slew fails} -body {
    lassign [second_case 1.0 1.0] rows seconds
    set records [dict get [lindex $seconds 0] records]
    lset records 2 [dict replace [lindex $records 2] value nan]
    lset seconds 0 [dict replace [lindex $seconds 0] records $records]
    ::twinpin::report::gate $rows $seconds
} -returnCodes error -result {second_A.tcl: rise ramp slew nan s at table slew 40e-12 s is not usable}

test second-9 {the inv_8 A simulation is required for sky130_fd_sc_hd} -body {
    ::twinpin::report::require_seconds sky130_fd_sc_hd tt [list [gate_row sky130_fd_sc_hd__inv_8 A 1 1 1 1]] {}
} -returnCodes error -result {*/build/check/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__inv_8/second_A.tcl: is missing and the check cannot run without it*} -match glob

# pins past 25 %

proc outlier_rows {{reverse 0}} {
    set rows [list \
        [gate_row c1 A 1.2501 1.2499 1.0 1.0] \
        [gate_row c2 B 0.7499 0.7501 1.0 1.0] \
        [gate_row c3 C 1.1 1.1 1.0 1.0] \
        [gate_row c4 D 1.05 1.05 1.0 1.0]]
    return [expr {$reverse ? [lreverse $rows] : $rows}]
}

proc outlier_text {rows} {
    lmap entry [::twinpin::report::outliers $rows] {
        list [dict get $entry cell] [dict get $entry pin] [dict get $entry attribute] [format %+.2f [dict get $entry error]]
    }
}

test outliers-1 {25.01 % is listed on either sign and 24.99 % is not, rows in both orders} -body {
    list [outlier_text [outlier_rows]] [outlier_text [outlier_rows 1]]
} -result {{{c1 A rise_capacitance +25.01} {c2 B rise_capacitance -25.01}} {{c2 B rise_capacitance -25.01} {c1 A rise_capacitance +25.01}}}

test outliers-2 {a row without its error cannot be listed} -body {
    ::twinpin::report::outliers [list [dict remove [gate_row c1 A 1.1 1.1 1.0 1.0] capacitance_error]]
} -returnCodes error -result {check-capacitance: row of c1 A has no capacitance_error}

test outliers-3 {the gate prints every pin past 25 % and still passes on the median} -body {
    ::twinpin::report::gate [outlier_rows] {}
} -match glob -output "*capacitance median absolute error: * pass
pin past 25 %: c1 A rise_capacitance +25.01 %
pin past 25 %: c2 B rise_capacitance -25.01 %
check-capacitance: pass
"

test outliers-4 {with no pin past 25 % the gate says so} -body {
    ::twinpin::report::gate [list [gate_row c1 A 1.2 1.2 1.0 1.0] [gate_row c2 A 0.76 0.76 1.0 1.0]] {}
} -match glob -output "*pins past 25 %: none\ncheck-capacitance: pass\n"

# second simulation the gate needs

test second-pins-1 {inv_8 A where the library holds inv_8} -body {
    ::twinpin::report::second_pins sky130_fd_sc_hd [list [gate_row sky130_fd_sc_hd__xnor2_1 A 1 1 1 1] \
        [gate_row sky130_fd_sc_hd__inv_8 A 1 1 1 1]]
} -result {{sky130_fd_sc_hd__inv_8 A}}

test second-pins-2 {otherwise the first input pin of the first cell, in library order} -body {
    set rows [list [gate_row sky130_fd_sc_hd__xnor2_1 A 1 1 1 1] [gate_row sky130_fd_sc_hd__xnor2_1 B 1 1 1 1]]
    list [::twinpin::report::second_pins sky130_fd_sc_hd $rows] [::twinpin::report::second_pins sky130_fd_sc_hd [lreverse $rows]]
} -result {{{sky130_fd_sc_hd__xnor2_1 A}} {{sky130_fd_sc_hd__xnor2_1 B}}}

test second-pins-3 {a library without inv_8 needs the second simulation of its first pin} -body {
    ::twinpin::report::require_seconds sky130_fd_sc_hd tt [list [gate_row sky130_fd_sc_hd__inv_1 A 1 1 1 1]] {}
} -returnCodes error -match glob -result {*/build/check/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__inv_1/second_A.tcl: is missing and the check cannot run without it*}

test percent-1 {a kit value of zero fails} -body {
    ::twinpin::report::percent 0.01 0 {kit.lib: cell c pin A capacitance}
} -returnCodes error -result {kit.lib: cell c pin A capacitance: kit value '0' cannot serve as a reference}

# written library against the kit, with tests/cases/report/tree copied to build/ of a scratch home

test rows-1 {pin rows in library order with kit figures and errors} -setup {
    scratch_home
} -body {
    set rows [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
    set first [lindex $rows 0]
    list [llength $rows] \
        [lmap row $rows {list [dict get $row cell] [dict get $row pin]}] \
        [dict get $first rise] [dict get $first fall] [dict get $first capacitance] \
        [dict get $first rise_range] [dict get $first fall_range] \
        [same_value [dict get $first rise_miller] 0.0025] [same_value [dict get $first fall_miller] 0.0022] \
        [dict get $first held_method] \
        [same_value [dict get $first kit_rise] 0.018467] [same_value [dict get $first kit_fall] 0.01684] \
        [same_value [dict get $first kit_capacitance] 0.017653] \
        [same_value [dict get $first rise_error] [expr {(0.016 - 0.018467) / 0.018467 * 100}]] \
        [same_value [dict get $first fall_error] [expr {(0.015 - 0.01684) / 0.01684 * 100}]] \
        [same_value [dict get $first capacitance_error] [expr {(0.0155 - 0.017653) / 0.017653 * 100}]] \
        [same_value [dict get [lindex $rows 1] rise_error] [expr {(0.0022 - 0.00239) / 0.00239 * 100}]]
} -cleanup {
    restore_home
} -result {2 {{sky130_fd_sc_hd__inv_8 A} {sky130_fd_sc_hd__inv_1 A}} 0.016 0.015 0.0155 {0.0139 0.016} {0.0134 0.015} 1 1 source 1 1 1 1 1 1 1}

test rows-2 {missing library fails naming it} -setup {
    scratch_home
} -body {
    file delete [file join $::twinpin::home $written_library]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/twinpin_sky130_fd_sc_hd_tt.lib: the written library is missing, run make lib}

test rows-3 {garbled number fails naming file and line} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases garbled_number.lib] [file join $::twinpin::home $written_library]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/twinpin_sky130_fd_sc_hd_tt.lib:8: rise_capacitance '0.0l6' is not a number}

test rows-4 {truncated library fails naming file and line} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases truncated.lib] [file join $::twinpin::home $written_library]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/twinpin_sky130_fd_sc_hd_tt.lib:12: file ends inside cell*}

test rows-5 {missing rise_capacitance fails naming file and line} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases no_rise.lib] [file join $::twinpin::home $written_library]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/twinpin_sky130_fd_sc_hd_tt.lib:19: cell sky130_fd_sc_hd__inv_1 pin A has no rise_capacitance}

test rows-6 {a pin the kit lacks fails naming it} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases unknown_pin.lib] [file join $::twinpin::home $written_library]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib: cell sky130_fd_sc_hd__inv_8 pin B has no capacitance in the kit}

test rows-7 {a missing record file fails naming it} -setup {
    scratch_home
} -body {
    file delete [file join $::twinpin::home build records sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_1 capacitance_A.tcl]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__inv_1/capacitance_A.tcl: no capacitance records for sky130_fd_sc_hd__inv_1 pin A}

test rows-8 {a garbled record file fails naming file and line} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases garbled_records.tcl] \
        [file join $::twinpin::home build records sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 capacitance_A.tcl]
    ::twinpin::report::pin_rows sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__inv_8/capacitance_A.tcl:4: not a record line}

test rows-9 {wrong kit fails} -setup {
    scratch_home
} -body {
    file mkdir [file join $::twinpin::home build lib nokit tt]
    file copy [file join $::twinpin::home $written_library] [file join $::twinpin::home build lib nokit tt twinpin_nokit_tt.lib]
    ::twinpin::report::pin_rows nokit tt
} -cleanup {
    restore_home
} -returnCodes error -result {kit nokit: unknown kit, expected sky130_fd_sc_hd or sky130_fd_sc_hdll}

# check and report on the scratch tree

test check-1 {the gate passes on the hand-made tree} -setup {
    scratch_home
} -body {
    ::twinpin::report::check_capacitance sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -match glob -output {rise_capacitance median absolute error: 10.65 % (limit 25 %) pass
fall_capacitance median absolute error: 10.30 % (limit 25 %) pass
capacitance median absolute error: 10.49 % (limit 25 %) pass
sky130_fd_sc_hd__inv_8 A rise_capacitance against the constant-current figure: 16.2000 fF constant-current, 16.0000 fF written, -1.23 % (limit 5 %) pass
sky130_fd_sc_hd__inv_8 A fall_capacitance against the constant-current figure: 15.3000 fF constant-current, 15.0000 fF written, -1.96 % (limit 5 %) pass
sky130_fd_sc_hd__inv_8 A rise ramp of the capacitance run at the slew thresholds over the derate: 122.0000 ps read, table slew 122.4740 ps, derate 1.0, -0.39 % (limit 5 %) pass
sky130_fd_sc_hd__inv_8 A fall ramp of the capacitance run at the slew thresholds over the derate: 123.0000 ps read, table slew 122.4740 ps, derate 1.0, +0.43 % (limit 5 %) pass
pins past 25 %: none
check-capacitance: pass
}

test check-2 {without the inv_8 A second simulation the check cannot run} -setup {
    scratch_home
} -body {
    file delete [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 second_A.tcl]
    ::twinpin::report::check_capacitance sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__inv_8/second_A.tcl: is missing and the check cannot run without it*}

test check-3 {a second simulation without its fall figure fails} -setup {
    scratch_home
} -body {
    file copy -force [file join $cases second_rise_only.tcl] \
        [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 second_A.tcl]
    ::twinpin::report::check_capacitance sky130_fd_sc_hd tt
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/second_A.tcl: no constant-current fall figure}

test check-4 {check files of a cell outside the library are not read} -setup {
    scratch_home
} -body {
    set folder [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__nand2_1]
    file mkdir $folder
    ::twinpin::write_file [file join $folder second_A.tcl] "garbled\n"
    ::twinpin::write_file [file join $folder extracted_A.tcl] "garbled\n"
    list [llength [::twinpin::report::seconds sky130_fd_sc_hd tt {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_1}]] \
        [llength [::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]]]
} -cleanup {
    restore_home
} -result {1 0}

# extracted netlists

proc place_extracted {case {pin A} {cell sky130_fd_sc_hd__inv_8}} {
    file copy -force [file join $::cases $case] \
        [file join $::twinpin::home build check sky130_fd_sc_hd tt $cell extracted_$pin.tcl]
}

test extracted-1 {plain, extracted and kit figures with the share of the gap closed} -setup {
    scratch_home
} -body {
    place_extracted extracted_A.tcl
    set results [::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]]
    set rise [dict get [lindex $results 0] rise]
    set fall [dict get [lindex $results 0] fall]
    list [llength $results] [dict get [lindex $results 0] cell] [dict get [lindex $results 0] pin] \
        [lmap key {plain extracted kit closed wiring hand} {format %.4g [dict get $rise $key]}] \
        [lmap key {plain extracted kit closed} {format %.4g [dict get $fall $key]}]
} -cleanup {
    restore_home
} -result {1 sky130_fd_sc_hd__inv_8 A {1.6e-14 1.9e-14 1.847e-14 121.6 1.4e-15 2.2e-15} {1.5e-14 1.75e-14 1.684e-14 135.9}}

test extracted-2 {a plain figure that is not the written one fails, so no stale figure is shown} -setup {
    scratch_home
} -body {
    set path [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 extracted_A.tcl]
    ::twinpin::write_file $path [string map {"plain 1.5e-14" "plain 1.5002e-14"} [::twinpin::read_file [file join $cases extracted_A.tcl]]]
    ::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/extracted_A.tcl: plain fall figure 1.5002e-14 F is not the written 1.5e-14 F, so the written library or this record is stale (bin/twinpin extracted sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 A measures the pin again)}

test extracted-3 {a file without its fall figure fails} -setup {
    scratch_home
} -body {
    set path [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 extracted_A.tcl]
    ::twinpin::write_file $path [join [lrange [split [::twinpin::read_file [file join $cases extracted_A.tcl]] \n] 0 1] \n]\n
    ::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/extracted_A.tcl: 0 extracted fall figures, expected one}

test extracted-4 {a pin the library lacks fails} -setup {
    scratch_home
} -body {
    place_extracted extracted_A.tcl B
    ::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/extracted_B.tcl: sky130_fd_sc_hd__inv_8 pin B is not an input pin of the written library}

test extracted-5 {a garbled file fails naming file and line} -setup {
    scratch_home
} -body {
    place_extracted garbled_records.tcl
    ::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/extracted_A.tcl:4: not a record line}

test extracted-6 {a record without its hand figure fails} -setup {
    scratch_home
} -body {
    set path [file join $::twinpin::home build check sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8 extracted_A.tcl]
    ::twinpin::write_file $path [string map {" hand 2.2e-15" ""} [::twinpin::read_file [file join $cases extracted_A.tcl]]]
    ::twinpin::report::extracted_results sky130_fd_sc_hd tt [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
} -cleanup {
    restore_home
} -returnCodes error -match glob -result {*/extracted_A.tcl: rise record has no hand}

test extracted-7 {report lines: both tables, internal nets named, pins not measured listed} -setup {
    scratch_home
} -body {
    place_extracted extracted_internal.tcl
    set rows [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
    set text [join [::twinpin::report::extracted_lines sky130_fd_sc_hd tt $rows \
        [::twinpin::report::extracted_results sky130_fd_sc_hd tt $rows]] \n]
    list [regexp {\n\| sky130_fd_sc_hd__inv_8 \| A \| rise B=1, fall B=0 \| 16\.000 \| 15\.000 \| 19\.000 \| 17\.500 \| 18\.467 \| 16\.840 \| 122 \| 136 \|\n} $text] \
        [regexp {\n\| sky130_fd_sc_hd__inv_8 \| A \| rise \| 0\.370 \| 0\.250 \| 0\.200 \| not given, 0\.070 fF to a_285_47, a_47_47 \| 3\.000 \|  \|\n} $text] \
        [regexp {\nNot measured on the extracted netlist: sky130_fd_sc_hd__inv_1 A\.\n} $text]
} -cleanup {
    restore_home
} -result {1 1 1}

test extracted-8 {hand figure against the measured difference, and a kit equal to plain} -body {
    set figures {plain 1e-14 extracted 1.2e-14 kit 1e-14 closed {} side {} output_change -1.8 plain_output_change -1.7 wiring 1e-15 hand 2.1e-15 unknown {} internal 0.0}
    set result [dict create cell c1 pin A rise $figures fall $figures]
    set text [join [::twinpin::report::extracted_lines sky130_fd_sc_hd tt [list [gate_row c1 A 1 1 1 1]] [list $result]] \n]
    list [regexp {\| c1 \| A \| none \| 10\.000 \| 10\.000 \| 12\.000 \| 12\.000 \| 10\.000 \| 10\.000 \| kit equals plain \| kit equals plain \|} $text] \
        [regexp {\| c1 \| A \| fall \| 1\.000 \| -1\.700 \| -1\.800 \| 2\.100 \| 2\.000 \| \+5\.0 \|} $text] \
        [regexp {Every input pin of the library was measured} $text]
} -result {1 1 1}

test extracted-9 {with no file the section says so and lists every pin} -setup {
    scratch_home
} -body {
    set rows [::twinpin::report::pin_rows sky130_fd_sc_hd tt]
    set text [join [::twinpin::report::extracted_lines sky130_fd_sc_hd tt $rows {}] \n]
    list [regexp {No pin was measured on an extracted netlist\.} $text] \
        [regexp {Not measured on the extracted netlist: sky130_fd_sc_hd__inv_8 A, sky130_fd_sc_hd__inv_1 A\.} $text]
} -cleanup {
    restore_home
} -result {1 1}

test report-2 {pins past 25 % are listed in the report} -setup {
    scratch_home
} -body {
    set path [file join $::twinpin::home $written_library]
    ::twinpin::write_file $path [string map {"rise_capacitance : 0.0022" "rise_capacitance : 0.0030"} [::twinpin::read_file $path]]
    set text [::twinpin::read_file [::twinpin::report::capacitance_file sky130_fd_sc_hd tt]]
    list [regexp {\n## Pins past 25 %\n} $text] \
        [regexp {\n\| sky130_fd_sc_hd__inv_1 \| A \| rise_capacitance \| \+25\.52 \|\n} $text] \
        [regexp -all {\n\| sky130_fd_sc_hd__inv_[18] \| A \| [a-z_]+ \| [-+][0-9.]+ \|\n} $text]
} -cleanup {
    restore_home
} -result {1 1 1}

test report-1 {markdown and svg are written} -setup {
    scratch_home
} -body {
    set path [::twinpin::report::capacitance_file sky130_fd_sc_hd tt]
    set text [::twinpin::read_file $path]
    set svg [::twinpin::read_file [file join $::twinpin::home reports capacitance_sky130_fd_sc_hd_tt.svg]]
    list [file tail $path] \
        [regexp {^Generated by `make check-capacitance` \(`bin/twinpin report capacitance sky130_fd_sc_hd tt`\) at } $text] \
        [regexp {\n\| sky130_fd_sc_hd__inv_8 \| A \| 16\.000 \| 15\.000 \| 15\.500 \| 13\.900 to 16\.000 \| 13\.400 to 15\.000 \| 2\.500 \| 2\.200 \| source \| 18\.467 \| 16\.840 \| 17\.653 \| -13\.4 \| -10\.9 \| -12\.2 \|\n} $text] \
        [regexp {\n\| rise_capacitance \| 10\.65 \| 25 \| pass \|\n} $text] \
        [regexp {\n\| 5-10 \| 3 \|\n\| 10-15 \| 3 \|\n} $text] \
        [regexp {\(capacitance_sky130_fd_sc_hd_tt\.svg\)} $text] \
        [regexp {\n\| sky130_fd_sc_hd__inv_8 \| A \| rise \| 2\.000 \| 16\.200 \| not recorded \| 16\.000 \| -1\.23 \| 5 \| pass \|\n} $text] \
        [regexp -all {<rect } $svg] \
        [regexp {\nNo attribute of any pin is more than 25 % from the kit\.\n} $text] \
        [regexp {\n## Extracted netlists\n} $text]
} -cleanup {
    restore_home
} -result {capacitance_sky130_fd_sc_hd_tt.md 1 1 1 1 1 1 11 1 1}

# commit line

test revision-1 {a changed report leaves the commit clean, a changed input does not} -setup {
    set repo [file join [::tcltest::temporaryDirectory] revision_repo]
    file delete -force $repo
    file mkdir [file join $repo reports]
    ::twinpin::write_file [file join $repo input.tcl] "set a 1\n"
    ::twinpin::write_file [file join $repo reports r.md] "one\n"
    exec git -C $repo init -q
    exec git -C $repo -c user.name=twinpin -c user.email=twinpin@localhost add -A
    exec git -C $repo -c user.name=twinpin -c user.email=twinpin@localhost commit -qm first
    set commit [exec git -C $repo rev-parse --short HEAD]
    set saved $::twinpin::home
    set ::twinpin::home $repo
} -body {
    set clean [::twinpin::report::revision]
    ::twinpin::write_file [file join $repo reports r.md] "two\n"
    set report [::twinpin::report::revision]
    ::twinpin::write_file [file join $repo input.tcl] "set a 2\n"
    set input [::twinpin::report::revision]
    list [expr {$clean eq "at commit $commit"}] [expr {$report eq "at commit $commit"}] \
        [expr {$input eq "at commit $commit with uncommitted changes"}]
} -cleanup {
    set ::twinpin::home $saved
    file delete -force $repo
} -result {1 1 1}

cleanupTests
