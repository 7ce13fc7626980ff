package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases liberty]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {x y} {
    expr {abs($x - $y) <= 1e-6 * max(1.0, abs($y))}
}

set hd [::twinpin::kit::paths sky130_fd_sc_hd tt]
set hdll [::twinpin::kit::paths sky130_fd_sc_hdll tt]

# paths

test kit-paths-1 {both kits resolve below PDK_ROOT} -body {
    list [dict get $hd liberty] [dict get $hd lef] [dict get $hdll liberty] [dict get $hdll lef]
} -result [list \
    [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
    [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] \
    [file join $env(PDK_ROOT) sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__tt_025C_1v80.lib.gz] \
    [file join $env(PDK_ROOT) sky130_fd_sc_hdll lef sky130_fd_sc_hdll_merged.lef]]

test kit-paths-2 {an unknown kit or corner is refused} -body {
    list [failure {::twinpin::kit::paths nokit tt}] [failure {::twinpin::kit::paths sky130_fd_sc_hd ss}]
} -result {{kit nokit: unknown kit, expected sky130_fd_sc_hd or sky130_fd_sc_hdll} {kit sky130_fd_sc_hd: corner ss is not available, only tt}}

# header

test kit-header-1 {hd header} -body {
    set header [::twinpin::kit::header [dict get $hd liberty]]
    list [dict get $header library] [dict get $header slew_derate_from_library] \
        [expr {[dict get $header time_unit] == 1e-9}] [expr {[dict get $header capacitance_unit] == 1e-12}] \
        [dict get $header voltage_unit] [dict get $header leakage_power_unit] [dict get $header current_unit] \
        [dict get $header voltage_map VPWR] [dict get $header voltage_map VGND] \
        [dict get $header operating_conditions] \
        [dict get $header nom_voltage] [dict get $header nom_temperature] [dict get $header nom_process] \
        [llength [::twinpin::liberty::children [dict get $header tree] cell]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1.0 1 1 1V 1nW 1mA 1.8 0.0 {name tt_025C_1v80 process 1.0 voltage 1.8 temperature 25.0} 1.8 25.0 1.0 0}

test kit-header-2 {hdll header read from the gzip file} -body {
    set header [::twinpin::kit::header [dict get $hdll liberty]]
    list [dict get $header library] [dict get $header slew_derate_from_library] \
        [expr {[dict get $header time_unit] == 1e-9}] [expr {[dict get $header capacitance_unit] == 1e-12}]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.75 1 1}

test kit-header-3 {thresholds of both kits} -body {
    lmap paths [list $hd $hdll] {
        set header [::twinpin::kit::header [dict get $paths liberty]]
        lmap name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
            dict get $header $name
        }
    }
} -result {{50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0} {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0}}

test kit-header-4 {a header without a slew threshold fails naming it} -body {
    failure {::twinpin::kit::header [file join $cases no_slew_threshold.lib]}
} -result "[file join $cases no_slew_threshold.lib]: library(twinpin_no_slew) has no slew_lower_threshold_pct_rise attribute"

test kit-header-5 {units other than ns and pf, and a unit just past what is known} -setup {
    set folder [makeDirectory kit_units]
    set text [::twinpin::read_file [file join $cases small.lib]]
    foreach {name map} {
        ps {{"1ns"} {"1ps"} {1.0000000000, "pf"} {1.0, "ff"}}
        ks {{"1ns"} {"1ks"}}
        af {{1.0000000000, "pf"} {1.0, "af"}}
        operating {{default_operating_conditions : "tt_025C_1v80"} {default_operating_conditions : "ss_100C_1v60"}}
    } {
        ::twinpin::write_file [file join $folder $name.lib] [string map $map $text]
    }
} -body {
    set header [::twinpin::kit::header [file join $folder ps.lib]]
    list [expr {[dict get $header time_unit] == 1e-12}] [expr {[dict get $header capacitance_unit] == 1e-15}] \
        [failure {::twinpin::kit::header [file join $folder ks.lib]}] \
        [failure {::twinpin::kit::header [file join $folder af.lib]}] \
        [failure {::twinpin::kit::header [file join $folder operating.lib]}]
} -cleanup {
    removeDirectory kit_units
} -match glob -result {1 1 {*/ks.lib: time_unit 1ks is not understood} {*/af.lib: capacitive_load_unit (1.0, af) is not understood} {*/operating.lib: default_operating_conditions ss_100C_1v60 has no operating_conditions group}}

test kit-header-6 {a missing kit file fails} -body {
    failure {::twinpin::kit::header [file join $cases nokit.lib]}
} -result "[file join $cases nokit.lib]: cannot read file"

# cells

test kit-cell-1 {hd inv_8 by its short name} -body {
    set cell [::twinpin::kit::cell [dict get $hd liberty] inv_8]
    set pins [dict get $cell pins]
    list [dict get $cell name] [dict keys $pins] [dict get $pins A direction] \
        [dict get $pins Y direction] [dict get $pins Y function] [dict exists $pins A function] \
        [dict get $pins Y related_power_pin] [dict get $pins Y related_ground_pin] \
        [llength [dict get $cell index_1]] [lindex [dict get $cell index_1] 0] [lindex [dict get $cell index_1] end] \
        [llength [dict get $cell index_2]] [lindex [dict get $cell index_2] 0] \
        [dict get $cell pg_pins VPWR] [dict get $cell kit_capacitance A] [dict exists $cell kit_capacitance Y] \
        [dict get $cell tree type]
} -result {sky130_fd_sc_hd__inv_8 {A Y} input output (!A) 0 VPWR VGND 7 0.01 1.5 7 0.0005 {pg_type primary_power voltage_name VPWR} {capacitance 0.017653 rise_capacitance 0.018467 fall_capacitance 0.01684} 0 cell}

test kit-cell-2 {the full name gives the same cell} -body {
    expr {[::twinpin::kit::cell [dict get $hd liberty] sky130_fd_sc_hd__inv_8] eq [::twinpin::kit::cell [dict get $hd liberty] inv_8]}
} -result 1

test kit-cell-3 {hdll inv_8} -body {
    set cell [::twinpin::kit::cell [dict get $hdll liberty] inv_8]
    list [dict get $cell name] [dict get $cell pins Y function] [llength [dict get $cell index_1]] [lindex [dict get $cell index_1] 0]
} -result {sky130_fd_sc_hdll__inv_8 (!A) 7 0.01}

test kit-cell-4 {an unknown cell fails naming file and cell} -body {
    failure {::twinpin::kit::cell [dict get $hd liberty] nokit}
} -result "[dict get $hd liberty]: no cell sky130_fd_sc_hd__nokit in library sky130_fd_sc_hd__tt_025C_1v80"

test kit-cell-5 {a garbled cell fails with its line in the kit file} -body {
    failure {::twinpin::kit::cell [file join $cases kit_broken_cells.lib] sky130_fd_sc_hd__buf_1}
} -result "[file join $cases kit_broken_cells.lib]:102: garbled number '0.00x2' in values"

test kit-cell-6 {an unquoted cell name that never closes fails at its first line} -body {
    failure {::twinpin::kit::cell [file join $cases kit_broken_cells.lib] sky130_fd_sc_hd__conb_1}
} -result "[file join $cases kit_broken_cells.lib]:108: file ends inside the group that starts here"

test kit-cell-7 {a sound cell next to broken ones reads normally} -body {
    set cell [::twinpin::kit::cell [file join $cases kit_broken_cells.lib] sky130_fd_sc_hd__inv_1]
    list [dict get $cell index_1] [dict get $cell index_2] [dict keys [dict get $cell pins]]
} -result {{0.01 0.122474 1.5} {0.0005 0.0227538 0.29003} {A Y}}

test kit-cell-8 {a pin without its supply pins fails} -body {
    failure {::twinpin::kit::cell [file join $cases small.lib] sky130_fd_sc_hd__buf_1}
} -result "[file join $cases small.lib]:96: pin A of sky130_fd_sc_hd__buf_1 has no related_power_pin"

# subset

test kit-subset-1 {a subset keeps the kit's header and the named cells in their order, by short or full name, as the kit writes them} -body {
    set text [::twinpin::kit::subset [dict get $hdll liberty] {nand2_1 sky130_fd_sc_hdll__buf_1}]
    set tree [lindex [::twinpin::liberty::parse_text $text subset] 0]
    set full [::twinpin::kit::text [dict get $hdll liberty]]
    lassign [::twinpin::kit::locate [dict get $hdll liberty] sky130_fd_sc_hdll__buf_1] start end
    list [::twinpin::liberty::unquote [lindex [dict get $tree names] 0]] \
        [::twinpin::liberty::attribute $tree slew_derate_from_library] \
        [lmap cell [::twinpin::liberty::children $tree cell] {::twinpin::liberty::unquote [lindex [dict get $cell names] 0]}] \
        [expr {[string first [string range $full $start $end] $text] > 0}]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.7500000000 {sky130_fd_sc_hdll__nand2_1 sky130_fd_sc_hdll__buf_1} 1}

test kit-subset-2 {an unknown cell, a broken cell and a file without cells fail naming the file} -body {
    set empty [file join $::twinpin::home build tests kit no_cells.lib]
    ::twinpin::write_file $empty "library (\"nokit\") \{\n    time_unit : \"1ns\" ;\n\}\n"
    list [failure {::twinpin::kit::subset [dict get $hd liberty] {buf_1 nokit}}] \
        [failure {::twinpin::kit::subset [file join $cases kit_broken_cells.lib] {sky130_fd_sc_hd__conb_1}}] \
        [failure {::twinpin::kit::subset $empty {buf_1}}]
} -result [list "[dict get $hd liberty]: no cell sky130_fd_sc_hd__nokit in library sky130_fd_sc_hd__tt_025C_1v80" \
    "[file join $cases kit_broken_cells.lib]:108: file ends inside the group that starts here" \
    "[file join $::twinpin::home build tests kit no_cells.lib]: the library has no cell group"]

# area

test kit-area-1 {hd inv_8 area from the LEF} -body {
    set area [::twinpin::kit::area [dict get $hd lef] sky130_fd_sc_hd__inv_8]
    list [near $area 11.2608] [near [::twinpin::kit::area [dict get $hdll lef] sky130_fd_sc_hdll__inv_8] 12.512]
} -result {1 1}

test kit-area-2 {an unknown macro fails} -body {
    failure {::twinpin::kit::area [dict get $hd lef] sky130_fd_sc_hd__nokit}
} -result "[dict get $hd lef]: no MACRO sky130_fd_sc_hd__nokit"

test kit-area-3 {a macro without SIZE fails} -setup {
    set folder [makeDirectory kit_lef]
    ::twinpin::write_file [file join $folder cells.lef] "VERSION 5.7 ;\nMACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\nMACRO sky130_fd_sc_hd__inv_2\n  SIZE 1.380 BY x ;\nEND sky130_fd_sc_hd__inv_2\n"
} -body {
    list [failure {::twinpin::kit::area [file join $folder cells.lef] sky130_fd_sc_hd__inv_1}] \
        [failure {::twinpin::kit::area [file join $folder cells.lef] sky130_fd_sc_hd__inv_2}]
} -cleanup {
    removeDirectory kit_lef
} -match glob -result {{*/cells.lef:2: MACRO sky130_fd_sc_hd__inv_1 has no SIZE} {*/cells.lef:5: MACRO sky130_fd_sc_hd__inv_2 has a bad SIZE 1.380 BY x}}

# cell kinds

test kit-kind-1 {combinational, three-state and flip-flop cells of both kits, with the ff group read} -body {
    lmap paths [list $hd $hdll] {
        lmap cell {inv_8 einvp_1 dfrtp_1} {
            set info [::twinpin::kit::cell [dict get $paths liberty] $cell]
            list $cell [dict get $info kind] [dict get $info storage]
        }
    }
} -result [lrepeat 2 {{inv_8 combinational {}} {einvp_1 three_state {}} {dfrtp_1 flip_flop {state IQ inverted IQ_N clocked_on CLK next_state D clear !RESET_B}}}]

test kit-kind-2 {a latch, a scan cell and a flip-flop with clear and preset are refused at their group} -body {
    lmap cell {dlxtp_1 sdfxtp_1 dfbbp_1} {
        string range [failure {::twinpin::kit::cell [dict get $hd liberty] $cell}] [string length [dict get $hd liberty]] end
    }
} -match regexp -result {{:[0-9]+: sky130_fd_sc_hd__dlxtp_1 has a latch group \(latch\(IQ,IQ_N\)\), a kind of cell that is not characterised} {:[0-9]+: sky130_fd_sc_hd__sdfxtp_1 is a scan cell \(it has a test_cell group\), which is not characterised} {:[0-9]+: sky130_fd_sc_hd__dfbbp_1 has both clear and preset, which is not characterised}}

test kit-kind-3 {a preset flip-flop is read} -body {
    dict get [::twinpin::kit::cell [dict get $hd liberty] dfstp_1] storage
} -result {state IQ inverted IQ_N clocked_on CLK next_state D preset !SET_B}

test kit-kind-4 {retention, two ff groups, a missing next_state, one state variable and a state table are refused at their line} -body {
    set path [file join $cases kinds.lib]
    lmap cell {twinpin_retention twinpin_two_ff twinpin_no_next_state twinpin_one_state twinpin_statetable} {
        string range [failure {::twinpin::kit::cell $path $cell}] [string length $path] end
    }
} -result {{:48: twinpin_retention is a retention cell, which is not characterised} {:62: twinpin_two_ff has a second ff group, and only cells with one are characterised} {:74: ff group of twinpin_no_next_state has no next_state} {:85: ff group of twinpin_one_state names 1 state variables, expected two} {:97: twinpin_statetable has a statetable group (statetable(A B,Q)), a kind of cell that is not characterised}}

cleanupTests
