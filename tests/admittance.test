package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases admittance]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests admittance_[pid]]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# record lines of a case file, after its note on where they came from
proc case_records {path} {
    set records {}
    foreach line [split [::twinpin::read_file $path] \n] {
        if {[lindex $line 0] eq "record"} {
            lappend records [lindex $line 1]
        }
    }
    return $records
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

set nand2 [::twinpin::deck::context sky130_fd_sc_hd tt nand2_1]
set inv8 [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]
set einvp [::twinpin::deck::context sky130_fd_sc_hd tt einvp_1]
set dfrtp [::twinpin::deck::context sky130_fd_sc_hd tt dfrtp_1]
set dfrtp_roles [::twinpin::sequential::roles $dfrtp]

proc pick {states args} {
    lmap state $states {
        set keep 1
        foreach {key value} $args {
            if {[dict get $state $key] ne $value} {
                set keep 0
            }
        }
        if {!$keep} continue
        set state
    }
}

proc brief {states} {
    lmap state $states {
        list [dict get $state pin] [dict get $state kind] [dict get $state method] [dict get $state side] \
            [dict get $state hold] [dict get $state level] [dict get $state stored]
    }
}

# states

test admittance-states-1 {nand2_1 gives its switching and held states once each, though the plan holds every edge and slew of them} -body {
    set states [::twinpin::admittance::states $nand2]
    list [llength [::twinpin::capacitance::plan $nand2 A]] [brief $states]
} -result {28 {{A switching output {B 1} 0 {} {}} {A held side {B 0} 0 {} {}} {B switching output {A 1} 0 {} {}} {B held side {A 0} 0 {} {}}}}

test admittance-states-2 {inv_8 is held by a source, with one state an output level} -body {
    brief [::twinpin::admittance::states $inv8]
} -result {{A switching output {} 0 {} {}} {A held source {} 1 1.8 {}} {A held source {} 1 0.0 {}}}

test admittance-states-3 {einvp_1 Z is measured with its driver off and no hold, once a level of A} -body {
    brief [pick [::twinpin::admittance::states $einvp] pin Z]
} -result {{Z driver_off driver_off {A 0 TE 0} 0 {} {}} {Z driver_off driver_off {A 1 TE 0} 0 {} {}}}

test admittance-states-4 {einvp_1 A with the driver off is held at both output levels} -body {
    brief [pick [::twinpin::admittance::states $einvp] pin A kind held]
} -result {{A held disabled {TE 0} 1 1.8 {}} {A held disabled {TE 0} 1 0.0 {}}}

test admittance-states-5 {every dfrtp_1 state carries its stored bit, equal to IQ of its side, and each pin has both bits} -body {
    set states [::twinpin::admittance::states $dfrtp]
    set equal [lsort -unique [lmap state $states {expr {[dict get $state stored] eq [dict get $state side IQ]}}]]
    set bits {}
    foreach state $states {
        dict set bits [dict get $state pin] [dict get $state stored] 1
    }
    list [llength $states] $equal [dict map {pin found} $bits {lsort [dict keys $found]}]
} -result {16 1 {CLK {0 1} D {0 1} RESET_B {0 1}}}

# deck text

proc deck_lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test admittance-deck-1 {nand2_1: one instance a state, the pin source with ac 1, the side input at its level, the load on Y} -body {
    set states [::twinpin::admittance::states $nand2]
    set text [::twinpin::admittance::deck $nand2 $states {}]
    list [llength [deck_lines $text {^xs\d+ }]] [::twinpin::admittance::instance $nand2 0 [lindex $states 0]] \
        [deck_lines $text {^  alter }] [deck_lines $text {^  write }]
} -result {4 {xs0 s0_A s0_B VGND VNB VPB VPWR s0_Y sky130_fd_sc_hd__nand2_1
vpin_0 s0_A 0 dc 0 ac 1
vside_0_B s0_B 0 dc 1.8
cload_0_Y s0_Y 0 9.12787e-15} {{  alter vpin_0 dc = $&level} {  alter vpin_1 dc = $&level} {  alter vpin_2 dc = $&level} {  alter vpin_3 dc = $&level}} {{  write levels.raw v(s0_Y) v(s1_Y) v(s2_Y) v(s3_Y)} {  write admittance.raw i(vpin_0) i(vpin_1) i(vpin_2) i(vpin_3)}}}

test admittance-deck-2 {inv_8 held at 0 V: the hold through 1 ohm on Y, which keeps its load as in the capacitance run} -body {
    ::twinpin::admittance::instance $inv8 2 [lindex [::twinpin::admittance::states $inv8] 2]
} -result {xs2 s2_A VGND VNB VPB VPWR s2_Y sky130_fd_sc_hd__inv_8
vpin_2 s2_A 0 dc 0 ac 1
cload_2_Y s2_Y 0 2.27538e-14
rhold_2 s2_Y hold_2 1
vhold_2 hold_2 0 dc 0}

test admittance-deck-3 {einvp_1 Z: the source on Z itself, both inputs at their levels, no load and no hold} -body {
    ::twinpin::admittance::instance $einvp 0 [lindex [pick [::twinpin::admittance::states $einvp] pin Z] 1]
} -result {xs0 s0_A s0_TE VGND VNB VPB VPWR s0_Z sky130_fd_sc_hd__einvp_1
vpin_0 s0_Z 0 dc 0 ac 1
vside_0_A s0_A 0 dc 1.8
vside_0_TE s0_TE 0 dc 0}

test admittance-deck-4 {a made-up input with no level in the state fails naming the pin and the input} -body {
    set context $nand2
    dict lappend context inputs C
    failure {::twinpin::admittance::instance $context 0 [lindex [::twinpin::admittance::states $nand2] 0]}
} -result {sky130_fd_sc_hd__nand2_1: state of pin A gives no level for C}

test admittance-deck-5 {the bias vector runs from 0 V to the supply in 33 points, and a flip-flop deck carries its nodesets} -body {
    set states [lrange [::twinpin::admittance::states $dfrtp] 0 1]
    set levels {0 {a 0.0} 1 {a 1.8}}
    set text [::twinpin::admittance::deck $dfrtp $states [::twinpin::admittance::nodesets $states $levels]]
    set bias [lindex [deck_lines $text {^compose bias }] 0]
    list [llength $bias] [lindex $bias 3] [lindex $bias 4] [lindex $bias end] [deck_lines $text {^\.nodeset}]
} -result {36 0 0.05625 1.8 {{.nodeset v(xs0.a)=0} {.nodeset v(xs1.a)=1.8}}}

# expected ends and the operating-point check

# operating points of levels.raw at the first and last bias, one output level a state
proc level_plots {output first last} {
    set name v(s0_[string tolower $output])
    lmap value [list $first $last] {
        dict create plotname {Operating Point} variables [list $name] vectors [dict create $name [list $value]]
    }
}

set nand2_switching [lindex [::twinpin::admittance::states $nand2] 0]

test admittance-ends-1 {nand2_1 A with B high: Y high at A low and low at A high; held and own-pin states are not judged} -body {
    list [::twinpin::admittance::expected_ends $nand2 $nand2_switching {}] \
        [::twinpin::admittance::expected_ends $inv8 [lindex [::twinpin::admittance::states $inv8] 1] {}] \
        [::twinpin::admittance::expected_ends $einvp [lindex [pick [::twinpin::admittance::states $einvp] pin Z] 0] {}]
} -result {{1 0} {{} {}} {{} {}}}

test admittance-ends-2 {einvp_1 TE: the output is not judged with its driver off, and follows A with it on} -body {
    lmap state [pick [::twinpin::admittance::states $einvp] pin TE kind switching] {
        ::twinpin::admittance::expected_ends $einvp $state {}
    }
} -result {{{} 1} {{} 0}}

test admittance-ends-3 {dfrtp_1 RESET_B with 1 stored: the asserted end expects the cleared output, the released end the stored bit} -body {
    set states [pick [::twinpin::admittance::states $dfrtp] pin RESET_B stored 1]
    list [llength $states] [lsort -unique [lmap state $states {::twinpin::admittance::expected_ends $dfrtp $state $dfrtp_roles}]]
} -result {4 {{0 1}}}

test admittance-ends-4 {dfrtp_1 CLK and D keep the stored bit at both ends} -body {
    lmap state [pick [::twinpin::admittance::states $dfrtp] pin D] {
        ::twinpin::admittance::expected_ends $dfrtp $state $dfrtp_roles
    }
} -result {{0 0} {1 1} {0 0} {1 1}}

test admittance-levels-1 {outputs within a tenth of the supply of their levels pass: 0.17 V off at each end} -body {
    ::twinpin::admittance::check_levels $nand2 case [list $nand2_switching] {} [level_plots Y 1.63 0.17]
} -result {}

test admittance-levels-2 {Y 0.19 V off its level at A low fails naming the state and the levels} -body {
    failure {::twinpin::admittance::check_levels $nand2 case [list $nand2_switching] {} [level_plots Y 1.61 0.0]}
} -result {case: state 0 (switching output, B=1, pin A at 0 V): Y stands at 1.61 V, not at 1.8 V}

test admittance-levels-3 {Y at the wrong rail at A high fails naming the bias} -body {
    failure {::twinpin::admittance::check_levels $nand2 case [list $nand2_switching] {} [level_plots Y 1.8 1.8]}
} -result {case: state 0 (switching output, B=1, pin A at 1.8 V): Y stands at 1.8 V, not at 0 V}

test admittance-levels-4 {einvp_1 Z floating at mid-supply with TE low is not judged, and at the wrong level with TE high fails} -body {
    set state [lindex [pick [::twinpin::admittance::states $einvp] pin TE kind switching] 0]
    list [::twinpin::admittance::check_levels $einvp case [list $state] {} [level_plots Z 0.9 1.8]] \
        [failure {::twinpin::admittance::check_levels $einvp case [list $state] {} [level_plots Z 0.9 0.9]}]
} -result {{} {case: state 0 (switching preset, A=0, pin TE at 1.8 V): Z stands at 0.9 V, not at 1.8 V}}

test admittance-levels-5 {dfrtp_1 RESET_B with 1 stored: Q high at the asserted end fails, Q low there passes} -body {
    set state [lindex [pick [::twinpin::admittance::states $dfrtp] pin RESET_B stored 1] 0]
    list [::twinpin::admittance::check_levels $dfrtp case [list $state] $dfrtp_roles [level_plots Q 0.0 1.8]] \
        [failure {::twinpin::admittance::check_levels $dfrtp case [list $state] $dfrtp_roles [level_plots Q 1.8 1.8]}]
} -result {{} {case: state 0 (switching state, CLK=0 D=0 IQ=1, pin RESET_B at 0 V): Q stands at 1.8 V, not at 0 V}}

test admittance-levels-6 {a levels plot without the state's output vector fails naming the vector} -body {
    failure {::twinpin::admittance::check_levels $nand2 case [list $nand2_switching] {} [level_plots X 1.8 0.0]}
} -match glob -result {raw plot: plot (Operating Point) has no vector v(s0_y), only v(s0_x)}

# storage nodesets

# end levels of four instances: stored 0 and 1, clock inactive then active
proc storage_ends {nodes} {
    set ends [dict create]
    foreach {node levels} $nodes {
        foreach instance {0 1 2 3} level $levels {
            if {$level ne "-"} {
                dict set ends $instance $node $level
            }
        }
    }
    return $ends
}

test admittance-storage-1 {nodes equal in both stored bits or found in one instance only are left out, the slave from the inactive clock and the master from the active one are set to each bit's level} -body {
    set ends [storage_ends {
        input {1.8 1.8 1.8 1.8}
        slave {0.0 0.0 1.8 1.8}
        master {0.0 0.0 0.0 1.8}
        other {- 0.0 1.8 -}
    }]
    ::twinpin::admittance::storage_nodes $ends 1.8 case
} -result {0 {slave 0.0 master 0.0} 1 {slave 1.8 master 1.8}}

test admittance-storage-2 {an inverted node takes its own level for each bit} -body {
    ::twinpin::admittance::storage_nodes [storage_ends {inverse {1.8 1.8 0.0 0.0}}] 1.8 case
} -result {0 {inverse 1.8} 1 {inverse 0.0}}

test admittance-storage-3 {a difference of 0.91 V is a stored node and one of 0.89 V is not, at half the supply} -body {
    ::twinpin::admittance::storage_nodes [storage_ends {weak {0.5 0.5 1.39 1.39} strong {0.5 0.5 1.41 1.41}}] 1.8 case
} -result {0 {strong 0.5} 1 {strong 1.41}}

test admittance-storage-4 {no node that holds the bit fails} -body {
    failure {::twinpin::admittance::storage_nodes [storage_ends {input {1.8 1.8 1.8 1.8}}] 1.8 case}
} -result {case: no internal node holds the stored bit}

test admittance-storage-5 {an instance with no internal node fails naming it} -body {
    failure {::twinpin::admittance::storage_nodes [storage_ends {slave {0.0 0.0 - 1.8}}] 1.8 case}
} -result {case: no internal node of instance 2}

test admittance-nodesets-1 {each flip-flop state gets the levels of its own bit on its own instance, a state with no stored bit none} -body {
    set states [list {stored 1} {stored {}} {stored 0}]
    ::twinpin::admittance::nodesets $states {0 {slave 0.0 master 1.8} 1 {slave 1.8 master 0.0}}
} -result {{.nodeset v(xs0.slave)=1.8} {.nodeset v(xs0.master)=0} {.nodeset v(xs2.slave)=0} {.nodeset v(xs2.master)=1.8}}

# state figures

set bare [dict create vdd 1.8 info {kind combinational}]

# records of inv_8's held state at 1.8 V at every bias, C = 10 fF + 1 fF/V^2 x V^2
proc quadratic_records {{errors {}}} {
    set records {}
    set index 0
    foreach bias [::twinpin::admittance::biases 1.8] {
        set error [expr {[dict exists $errors $index] ? [dict get $errors $index] : 0.01}]
        lappend records [dict create pin A output Y kind held method source side {} hold 1 level 1.8 stored {} \
            quantity admittance value [expr {10e-15 + 1e-15 * $bias * $bias}] unit F bias $bias \
            order 1 sections {{1e-3 1e-14}} error $error tried [list 1 $error] run case index 1]
        incr index
    }
    return $records
}

proc only_figure {figures} {
    lindex [dict values $figures] 0
}

test admittance-figures-1 {Simpson charge of C = 10 fF + 1 fF/V^2 x V^2 over 1.8 V is 10 + 1.8^2 / 3 = 11.08 fF, exact for a parabola} -body {
    set figures [::twinpin::admittance::state_figures $bare [quadratic_records] case.tcl]
    list [dict keys $figures] [format %.9f [expr {[dict get [only_figure $figures] charge] * 1e15}]]
} -result {{{A held source {} 1 1.8}} 11.080000000}

test admittance-figures-2 {the worst held-out error is the largest, at a low bias or a high one, whatever the record order} -body {
    set found {}
    foreach errors {{3 0.04 30 0.03} {3 0.03 30 0.04}} {
        foreach records [list [quadratic_records $errors] [lreverse [quadratic_records $errors]]] {
            set figure [only_figure [::twinpin::admittance::state_figures $bare $records case.tcl]]
            lappend found [list [dict get $figure worst] [dict get $figure worst_bias]]
        }
    }
    set found
} -result {{0.04 0.16875} {0.04 0.16875} {0.04 1.6875} {0.04 1.6875}}

test admittance-figures-3 {a bias where no order met the bound is a miss of the state, and its order is left out of the highest} -body {
    set records [quadratic_records]
    lset records 5 [dict replace [lindex $records 5] order {} error 0.08]
    lset records 6 [dict replace [lindex $records 6] order 3]
    set figure [only_figure [::twinpin::admittance::state_figures $bare $records case.tcl]]
    list [dict get $figure missed] [dict get $figure order] [dict get $figure worst]
} -result {0.28125 3 0.08}

test admittance-figures-refused {a bias at which the fit refused every order is a miss with no error, counted as refused; a number that is not one still fails} -body {
    set records [quadratic_records]
    lset records 4 [dict replace [lindex $records 4] order {} error {}]
    set figure [only_figure [::twinpin::admittance::state_figures $bare $records case.tcl]]
    lset records 4 [dict replace [lindex $records 4] order 2 error x]
    list [dict get $figure missed] [dict get $figure refused] [failure {::twinpin::admittance::state_figures $bare $records case.tcl}]
} -result {0.225 1 {case.tcl: state A held source {} at 0.225 V has no held-out error}}

test admittance-figures-4 {a state with a bias point missing fails naming the file} -body {
    failure {::twinpin::admittance::state_figures $bare [lreplace [quadratic_records] 7 7] case.tcl}
} -result {case.tcl: state A held source {} has 32 bias points, expected 33}

test admittance-figures-5 {a state with one bias twice and another missing fails naming the bias} -body {
    set records [quadratic_records]
    lset records 7 [lindex $records 6]
    failure {::twinpin::admittance::state_figures $bare $records case.tcl}
} -result {case.tcl: state A held source {} has a bias of 0.3375 V where 0.39375 V was due}

test admittance-figures-6 {a record without an error, or with an error that is not a number, fails naming the file} -body {
    set records [quadratic_records]
    set without $records
    lset without 4 [dict remove [lindex $records 4] error]
    set garbled $records
    lset garbled 4 [dict replace [lindex $records 4] error 0.0x1]
    list [failure {::twinpin::admittance::state_figures $bare $without case.tcl}] \
        [failure {::twinpin::admittance::state_figures $bare $garbled case.tcl}]
} -result {{case.tcl: admittance record has no error} {case.tcl: state A held source {} at 0.225 V has no held-out error}}

# the state of a capacitance record

test admittance-keys-1 {every held run of every pin's plan maps to one of the states, in each kind of cell} -body {
    lmap context [list $nand2 $inv8 $einvp $dfrtp] {
        set keys [lmap state [::twinpin::admittance::states $context] {
            lmap part {pin kind method side hold level} {dict get $state $part}
        }]
        set lost 0
        set held 0
        foreach pin [::twinpin::capacitance::pins $context] {
            foreach run [::twinpin::capacitance::plan $context $pin] {
                if {[dict get $run kind] ne "held"} {
                    continue
                }
                incr held
                if {[::twinpin::admittance::key_of [dict get $context info kind] $run [dict get $context vdd]] ni $keys} {
                    incr lost
                }
            }
        }
        list $held $lost
    }
} -result {{28 0} {14 0} {42 0} {112 0}}

test admittance-keys-2 {a settled held record with no AC state fails naming the pin and side} -body {
    set record [lindex [case_records [file join $cases inv_8_held_rise.tcl]] 0]
    failure {::twinpin::admittance::held_pairs $inv8 [list $record] A rise [dict get $record slew] {}}
} -result {sky130_fd_sc_hd__inv_8: pin A: no AC state for the held rise run with side {}}

# the held record behind the Miller part

proc held_pair {method side value} {
    list [dict create kind held method $method side $side edge rise window settled value $value] \
        [dict create charge $value]
}

test admittance-held-1 {with held method side the largest held record is taken, in either order} -body {
    set pairs [list [held_pair side {B 0} 2.6e-15] [held_pair side {B 1} 2.4e-15]]
    set summary {rise_side {B 1}}
    list [dict get [lindex [::twinpin::admittance::summary_held $pairs $summary rise] 0] value] \
        [dict get [lindex [::twinpin::admittance::summary_held [lreverse $pairs] $summary rise] 0] value]
} -result {2.6e-15 2.6e-15}

test admittance-held-2 {with held method source the record of the summary's side is taken, though smaller, in either order} -body {
    set pairs [list [held_pair source {B 0} 2.6e-15] [held_pair source {B 1} 2.4e-15]]
    set summary {rise_side {B 1}}
    list [dict get [lindex [::twinpin::admittance::summary_held $pairs $summary rise] 0] value] \
        [dict get [lindex [::twinpin::admittance::summary_held [lreverse $pairs] $summary rise] 0] value] \
        [::twinpin::admittance::summary_held $pairs {rise_side {B 2}} rise]
} -result {2.4e-15 2.4e-15 {}}

# bounds of agreement and Miller part

test admittance-bound-1 {0.2 fF below 6.67 fF and 3 % above it: just inside and just past on both sides of the settled figure} -body {
    lmap pair {{6e-15 6.199e-15} {6e-15 6.201e-15} {6e-15 5.801e-15} {6e-15 5.799e-15}
            {10e-15 10.299e-15} {10e-15 10.301e-15} {10e-15 9.701e-15} {10e-15 9.699e-15}} {
        lassign $pair settled ac
        dict get [::twinpin::admittance::agreement_entry rise {} $settled $ac] pass
    }
} -result {1 0 1 0 1 0 1 0}

test admittance-bound-2 {the allowed difference is 0.2 fF at 6.6 fF and 3 % at 6.7 fF} -body {
    lmap settled {6.6e-15 6.7e-15} {
        ::twinpin::admittance::femto [dict get [::twinpin::admittance::agreement_entry rise {} $settled $settled] allowed]
    }
} -result {0.200 0.201}

test admittance-switching-1 {a switching run whose output the pin drives is paired with its AC state; a flip-flop's are not, and a run with no state fails} -body {
    set record [dict create quantity capacitance pin A edge rise kind switching method output side {B 0} \
        window settled slew 1.2e-10 out_before 1 value 2e-15]
    set states [dict create {A switching output {B 0} 0 {}} {charge 2.1e-15}]
    set paired [::twinpin::admittance::switching_pairs $bare [list $record] A rise 1.2e-10 $states]
    set flop [::twinpin::admittance::switching_pairs [dict create vdd 1.8 info {kind flip_flop}] [list $record] A rise 1.2e-10 $states]
    set missing [failure {::twinpin::admittance::switching_pairs [dict merge $bare {cell case}] [list $record] A rise 1.2e-10 {}}]
    list [llength $paired] [dict get [lindex $paired 0 1] charge] [llength $flop] $missing
} -result {1 2.1e-15 0 {case: pin A: no AC state for the switching rise run with side {B 0}}}

test admittance-bound-3 {Miller parts of opposite sign within 0.2 fF of zero pass with the sign not resolved, a pair past it fails, and 3 % holds above 6.67 fF} -body {
    lmap pair {{-0.002e-15 0.03e-15} {0.05e-15 -0.05e-15} {0.25e-15 -0.25e-15} {-2.5e-15 2.5e-15} {0.05e-15 0.2e-15} {10.299e-15 10e-15} {10.301e-15 10e-15}} {
        lassign $pair charge ac
        set entry [::twinpin::admittance::miller_entry rise {} $charge $ac]
        list [dict get $entry pass] [dict get $entry resolved]
    }
} -result {{1 0} {1 0} {0 1} {0 1} {1 0} {1 1} {0 1}}

# the gate against a list of unmet figures written here

set kit sky130_fd_sc_hd
set cell ${kit}__nand2_1
set held_state [dict create kind held method side side {B 0} hold 0 level {}]

proc pin_result {pin args} {
    dict merge [dict create cell $::cell pin $pin missed {} refused 0 worst 0.02 agreement {} miller {}] $args
}

proc gate_with {rows results} {
    file mkdir $::scratch
    set path [file join $::scratch pending]
    ::twinpin::write_file $path [join $rows \n]\n
    ::twinpin::admittance::gate $::kit $results $path
}

set fitted_miss [list missed {{A held side {B 0} 0 {}}} worst 0.081]

test admittance-gate-1 {every pin passing and no row passes with no line} -body {
    gate_with {} [list [pin_result A] [pin_result B]]
} -cleanup {
    file delete -force $scratch
} -result {{} {}}

test admittance-gate-2 {a fit miss not listed fails naming the pin} -body {
    gate_with {} [list [pin_result A {*}$fitted_miss]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: held-out error 8.10 %, past 5 % at every order in 1 states}} {}}

test admittance-gate-3 {a listed fit miss passes with a line} -body {
    gate_with [list "twinpin:admittance-fitted:$cell/A  held pin A misses 5 % at every order, at most 8.10 % in 1 state"] [list [pin_result A {*}$fitted_miss]]
} -cleanup {
    file delete -force $scratch
} -result {{} {{sky130_fd_sc_hd__nand2_1/A: listed miss in signoff/pending (twinpin:admittance-fitted): held-out error 8.10 %, past 5 % at every order in 1 states}}}

test admittance-gate-4 {a listed pin that passes fails, asking for the row to go} -body {
    gate_with [list "twinpin:admittance-signoff  other rows stay" "twinpin:admittance-fitted:$cell/B  no longer missed"] \
        [list [pin_result A] [pin_result B]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/B passes admittance-fitted but stands in signoff/pending (line 2); remove the row}} {}}

test admittance-gate-5 {a row naming a pin that was not measured fails; a row of the other kit is not this gate's} -body {
    gate_with [list "twinpin:admittance-miller:$cell/C  made up" "twinpin:admittance-miller:sky130_fd_sc_hdll__nand2_1/A  other kit"] \
        [list [pin_result A]]
} -cleanup {
    file delete -force $scratch
} -result {{{signoff/pending line 1 names sky130_fd_sc_hd__nand2_1/C, which this check did not measure}} {}}

test admittance-gate-duplicate {two rows of one pin under one check fail, naming both lines} -body {
    gate_with [list "twinpin:admittance-fitted:$cell/A  first, at most 8.1 % in 1 state" "twinpin:admittance-fitted:$cell/A  second, at most 8.1 % in 1 state"] [list [pin_result A {*}$fitted_miss]]
} -cleanup {
    file delete -force $scratch
} -result {{{signoff/pending names sky130_fd_sc_hd__nand2_1/A under twinpin:admittance-fitted on lines 1, 2; keep one row}} {{sky130_fd_sc_hd__nand2_1/A: listed miss in signoff/pending (twinpin:admittance-fitted): held-out error 8.10 %, past 5 % at every order in 1 states}}}

test admittance-gate-other-cell {a row of a cell that this run did not measure is not judged, and says so} -body {
    gate_with [list "twinpin:admittance-miller:${kit}__inv_8/A  other cell"] [list [pin_result A]]
} -cleanup {
    file delete -force $scratch
} -result {{} {{signoff/pending line 1 (sky130_fd_sc_hd__inv_8/A) is not judged, because its cell is not in this run}}}

test admittance-gate-refused {a pin whose fit refused every order at some bias says so} -body {
    gate_with {} [list [pin_result A {*}$fitted_miss refused 2]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: held-out error 8.10 %, past 5 % at every order in 1 states, every order refused at 2 biases}} {}}

test admittance-gate-6 {an agreement just past the bound fails and one just inside passes} -body {
    set inside [::twinpin::admittance::agreement_entry rise $held_state 6e-15 6.199e-15]
    set past [::twinpin::admittance::agreement_entry fall $held_state 10e-15 10.301e-15]
    gate_with {} [list [pin_result A agreement [list $inside $past]]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: fall held (B=0) 10.301 fF by AC against 10.000 fF settled, allowed 0.300 fF}} {}}

test admittance-gate-7 {a Miller part of the wrong sign and past the bound fails, and a listed one passes with a line} -body {
    set wrong [::twinpin::admittance::miller_entry rise $held_state 0.30e-15 -0.05e-15]
    gate_with [list "twinpin:admittance-miller:$cell/B  sign differs"] \
        [list [pin_result A miller [list $wrong]] [pin_result B miller [list $wrong]]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: rise Miller part 0.300 fF from charge against -0.050 fF from the switching charge less the held AC charge (bound: 0.2 fF or 3 %)}} {{sky130_fd_sc_hd__nand2_1/B: listed miss in signoff/pending (twinpin:admittance-miller): rise Miller part 0.300 fF from charge against -0.050 fF from the switching charge less the held AC charge (bound: 0.2 fF or 3 %)}}}

test admittance-gate-regressed {a listed fit miss grown past its figure fails, by error or by count of states, and one without a figure fails} -body {
    set worse [gate_with [list "twinpin:admittance-fitted:$cell/A  at most 8.09 % in 1 state"] [list [pin_result A {*}$fitted_miss]]]
    set more [gate_with [list "twinpin:admittance-fitted:$cell/A  at most 9 % in 1 state"] \
        [list [pin_result A missed {{A held side {B 0} 0 {}} {A held side {B 1} 0 {}}} worst 0.081]]]
    set unfigured [gate_with [list "twinpin:admittance-fitted:$cell/A  misses"] [list [pin_result A {*}$fitted_miss]]]
    list [lindex $worse 0] [lindex $more 0] [lindex $unfigured 0]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: held-out error 8.10 % in 1 states, worse than the 8.09 % in 1 states of its row in signoff/pending}} {{sky130_fd_sc_hd__nand2_1/A: held-out error 8.10 % in 2 states, worse than the 9 % in 1 states of its row in signoff/pending}} {{the row of sky130_fd_sc_hd__nand2_1/A in signoff/pending must give its figure as 'at most X % in N states'}}}

test admittance-gate-8 {a listed agreement row does not cover a fit miss of the same pin} -body {
    set past [::twinpin::admittance::agreement_entry fall $held_state 10e-15 10.301e-15]
    gate_with [list "twinpin:admittance-agreement:$cell/A  AC charge high"] [list [pin_result A agreement [list $past] {*}$fitted_miss]]
} -cleanup {
    file delete -force $scratch
} -result {{{sky130_fd_sc_hd__nand2_1/A: held-out error 8.10 %, past 5 % at every order in 1 states}} {{sky130_fd_sc_hd__nand2_1/A: listed miss in signoff/pending (twinpin:admittance-agreement): fall held (B=0) 10.301 fF by AC against 10.000 fF settled, allowed 0.300 fF}}}

test admittance-gate-9 {a missing list of unmet figures fails naming it} -body {
    failure {::twinpin::admittance::gate $kit [list [pin_result A]] [file join $scratch nokit pending]}
} -match glob -result {*/build/tests/admittance_*/nokit/pending*}

# raw input as the job reads it

set pins_raw [file join $cases pins.raw]

proc raw_folder {name bytes} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder admittance.raw] wb]
    puts -nonewline $channel $bytes
    close $channel
    return $folder
}

proc raw_bytes {} {
    set channel [open $::pins_raw rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

test admittance-raw-1 {the case file's pin 0 reads and fits as 2 fF in series with 20 uS and 3 fF} -body {
    set plot [lindex [::twinpin::run::plots $cases pins.raw 1] 0]
    lassign [::twinpin::admittance::impedances $plot 0 case] omegas values
    set fit [::twinpin::fit::network $omegas $values]
    lassign [lindex [dict get $fit sections] 0] conductance capacitance
    list [llength $omegas] [dict get $fit order] [near [dict get $fit capacitance] 2e-15 1e-6] \
        [near $conductance 20e-6 1e-6] [near $capacitance 3e-15 1e-6]
} -result {51 1 1 1 1}

test admittance-raw-2 {a garbled AC raw file fails with the file named} -body {
    set folder [raw_folder garbled [string map {{No. Points: 51} {No. Points: 5l}} [raw_bytes]]]
    failure {::twinpin::run::plots $folder admittance.raw 1}
} -cleanup {
    file delete -force $scratch
} -match glob -result {*/garbled/admittance.raw:7: plot 1: No. Points is not a count: "5l"}

test admittance-raw-3 {a truncated AC raw file fails with the file named} -body {
    set bytes [raw_bytes]
    set folder [raw_folder truncated [string range $bytes 0 end-100]]
    failure {::twinpin::run::plots $folder admittance.raw 1}
} -cleanup {
    file delete -force $scratch
} -match glob -result {*/truncated/admittance.raw:13: plot 1: truncated data, 51 points need 2448 bytes but only 2348 remain}

test admittance-raw-4 {a raw file with fewer plots than biases, or none at all, fails naming the folder} -body {
    set folder [raw_folder short [raw_bytes]]
    list [failure {::twinpin::run::plots $folder admittance.raw 33}] [failure {::twinpin::run::plots $folder levels.raw 33}]
} -cleanup {
    file delete -force $scratch
} -match glob -result {{*/short: admittance.raw holds 1 plots, expected 33} {*/short: no raw file levels.raw}}

test admittance-raw-5 {a plot without i(vpin_2) fails naming the vector} -body {
    set plot [lindex [::twinpin::raw::read $pins_raw] 0]
    failure {::twinpin::admittance::impedances $plot 2 case}
} -match glob -result {*/pins.raw: plot 1 (AC Analysis) has no vector i(vpin_2), only frequency, i(vpin_0), i(vpin_1)}

test admittance-raw-6 {an instance drawing no AC current fails naming the state and bias} -body {
    set plot [lindex [::twinpin::raw::read $pins_raw] 0]
    set state [dict create pin A]
    failure {::twinpin::admittance::measure $bare case [list $state $state] [list $plot]}
} -result {case (state 1 at 0.0 V): the pin draws no AC current}

# a stand-in for ngspice that sleeps, to pass a time limit of 1 s
test admittance-limit-1 {an ngspice session past its time limit fails naming the folder and the limit, and SPICE is restored} -setup {
    file mkdir $scratch
    set sleeper [file join $scratch sleeper]
    ::twinpin::write_file $sleeper "#!/bin/sh\nsleep 5\n"
    file attributes $sleeper -permissions 0755
    set had [info exists ::env(SPICE)]
    set ::env(SPICE) $sleeper
} -body {
    set folder [file join $scratch limit]
    list [failure {::twinpin::admittance::simulate $folder "* deck\n.end\n" 1}] $::env(SPICE)
} -cleanup {
    if {!$had} {
        unset ::env(SPICE)
    }
    file delete -force $scratch
} -match glob -result [list "*/limit: ngspice passed its time limit of 1 s" "*/sleeper"]

test admittance-stepping-1 {a flip-flop's run whose operating point stepped fails; a run without nodesets or without stepping passes} -setup {
    file mkdir $scratch
} -body {
    set folder [file join $scratch stepped]
    file mkdir $folder
    ::twinpin::write_file [file join $folder run.log] "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    set stepped [failure {::twinpin::admittance::refuse_stepping $folder {{.nodeset v(xs0.a)=0}}}]
    set plain [failure {::twinpin::admittance::refuse_stepping $folder {}}]
    ::twinpin::write_file [file join $folder run.log] "No. of Data Rows : 51\n"
    set clean [failure {::twinpin::admittance::refuse_stepping $folder {{.nodeset v(xs0.a)=0}}}]
    list [string match "*stepped: the operating point fell back to stepping*(run.log: Note: Starting dynamic gmin stepping)" $stepped] $plain $clean
} -cleanup {
    file delete -force $scratch
} -result {1 {no error} {no error}}

# a second simulation at one point: inv_8 held at 1.8 V, 9 biases, against the settled held rise
# figure that make lib wrote for the same state

test admittance-run-1 {hd inv_8 held at 1.8 V: every bias fits within 5 %, and the Simpson charge agrees with the settled held rise figure within 0.2 fF or 3 %} -setup {
    set saved $::twinpin::admittance::bias_points
    set ::twinpin::admittance::bias_points 9
} -body {
    set states [pick [::twinpin::admittance::states $inv8] kind held level 1.8]
    set folder [file join $scratch inv_8]
    ::twinpin::run::ngspice $folder [::twinpin::admittance::deck $inv8 $states {}]
    ::twinpin::admittance::check_levels $inv8 $folder $states {} [::twinpin::run::plots $folder levels.raw 9]
    set records [::twinpin::admittance::measure $inv8 $folder $states [::twinpin::run::plots $folder admittance.raw 9]]
    set figures [::twinpin::admittance::state_figures $inv8 $records $folder]
    set slew [expr {[lindex [dict get $inv8 info index_1] 3] * [dict get $inv8 time_unit]}]
    set pairs [::twinpin::admittance::held_pairs $inv8 [case_records [file join $cases inv_8_held_rise.tcl]] A rise $slew $figures]
    lassign [lindex $pairs 0] record figure
    set entry [::twinpin::admittance::agreement_entry rise [dict get $figure state] [dict get $record value] [dict get $figure charge]]
    list [llength $records] [dict get $figure missed] [expr {[dict get $figure worst] <= 0.05}] [llength $pairs] [dict get $entry pass]
} -cleanup {
    set ::twinpin::admittance::bias_points $saved
    file delete -force $scratch
} -result {9 {} 1 1 1}

cleanupTests
