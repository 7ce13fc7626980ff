package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases extracted]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

proc scratch_home {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set home [file join $base twinpin_extracted_[pid]]
    file delete -force $home
    file mkdir [file join $home build extracted]
    set ::saved_home $::twinpin::home
    set ::twinpin::home $home
    return $home
}

proc restore_home {} {
    file delete -force $::twinpin::home
    set ::twinpin::home $::saved_home
}

# values

test extracted-value-1 {plain and scaled values} -body {
    rounded [list [::twinpin::extracted::value 1.313e-16 x] [::twinpin::extracted::value 0.13f x] \
        [::twinpin::extracted::value 2P x] [::twinpin::extracted::value 50a x]]
} -result {1.313e-16 1.3e-16 2e-12 5e-17}

test extracted-value-2 {a garbled value fails naming the place} -body {
    list [failure {::twinpin::extracted::value 3,1e-16 net.spice:5}] [failure {::twinpin::extracted::value 1.0x net.spice:5}] \
        [failure {::twinpin::extracted::value NaN net.spice:5}]
} -result {{net.spice:5: capacitance '3,1e-16' is not a number} {net.spice:5: capacitance '1.0x' is not a number} {net.spice:5: capacitance 'NaN' is not a number}}

# wiring of a net

test extracted-wiring-1 {capacitors on the pin net, either node order, summed by the other net} -body {
    set wiring [::twinpin::extracted::wiring [file join $cases inv.spice] A]
    list [lsort [dict keys $wiring]] [rounded [lmap net {VGND VNB Y} {dict get $wiring $net}]]
} -result {{VGND VNB Y} {1e-16 2e-16 4e-16}}

test extracted-wiring-2 {a net with no capacitor fails} -body {
    failure {::twinpin::extracted::wiring [file join $cases bare.spice] A}
} -match glob -result {*/bare.spice: no capacitor on net A}

test extracted-wiring-3 {a garbled capacitor fails naming file and line} -body {
    failure {::twinpin::extracted::wiring [file join $cases garbled.spice] A}
} -match glob -result {*/garbled.spice:5: capacitance '3,1e-16' is not a number}

test extracted-wiring-4 {a capacitor line without a value fails naming file and line} -body {
    failure {::twinpin::extracted::wiring [file join $cases short.spice] A}
} -match glob -result {*/short.spice:4: cannot read element line 'Cw0 A VGND'}

test extracted-wiring-5 {a resistor on the pin net fails, because the net is no longer one node} -body {
    failure {::twinpin::extracted::wiring [file join $cases resistor.spice] A}
} -match glob -result {*/resistor.spice:4: element R0 on net A is not a capacitor, so the net is not one node}

test extracted-wiring-6 {a missing netlist fails naming it} -body {
    failure {::twinpin::extracted::wiring [file join $cases nokit.spice] A}
} -match glob -result {*/nokit.spice: cannot read file}

# hand figure

test extracted-estimate-1 {a still net counts once, an output moving against the pin counts its swing again} -body {
    set wiring {VGND 1e-16 Y 4e-16}
    rounded [list \
        [lindex [::twinpin::extracted::estimate $wiring 1.8 {VGND 0.0 Y -1.8}] 0] \
        [lindex [::twinpin::extracted::estimate $wiring -1.8 {VGND 0.0 Y 0.9}] 0] \
        [lindex [::twinpin::extracted::estimate $wiring 1.8 {VGND 0.0 Y 1.8}] 0]]
} -result {9e-16 7e-16 1e-16}

test extracted-estimate-2 {nets of unknown change are returned apart and left out of the sum} -body {
    set result [::twinpin::extracted::estimate {a_47_47 3e-17 B 2e-16 VGND 1e-16} 1.8 {B 0.0 VGND 0.0}]
    list [rounded [lindex $result 0]] [lindex $result 1]
} -result {3e-16 a_47_47}

test extracted-estimate-3 {a pin that does not move fails} -body {
    failure {::twinpin::extracted::estimate {VGND 1e-16} 0.0 {VGND 0.0}}
} -result {estimate: the pin does not move}

# runs of the written figure

proc plan_run {edge side slew {kind switching}} {
    dict create kind $kind edge $edge side $side slew $slew
}

set plan [list \
    [plan_run rise {B 0} 1.2e-10] [plan_run rise {B 1} 1.2e-10] [plan_run rise {B 1} 5e-11] \
    [plan_run fall {B 0} 1.2e-10] [plan_run fall {B 1} 1.2e-10] [plan_run fall {B 0} 1.2e-10 held]]

test extracted-choose-1 {each edge takes its own side vector at the slew, plan in both orders} -body {
    set summary {rise_side {B 1} fall_side {B 0}}
    list [lmap run [::twinpin::extracted::choose $plan $summary 1.2e-10 case] {list [dict get $run edge] [dict get $run side]}] \
        [lmap run [::twinpin::extracted::choose [lreverse $plan] $summary 1.2e-10 case] {list [dict get $run edge] [dict get $run side]}]
} -result {{{rise {B 1}} {fall {B 0}}} {{fall {B 0}} {rise {B 1}}}}

test extracted-choose-2 {a slew with no switching run fails} -body {
    failure {::twinpin::extracted::choose $plan {rise_side {B 1} fall_side {B 0}} 3e-10 case}
} -result {case: no single run of each edge that gave the written figure at slew 3e-10 s and the written side vector}

test extracted-choose-4 {an edge written from its largest held figure takes that held run, and a plain held run never} -body {
    set ruled [list [dict merge [plan_run rise {B 1} 1.2e-10 held] {rule largest_held}] \
        [plan_run rise {B 0} 1.2e-10 held] [plan_run fall {B 0} 1.2e-10]]
    list [lmap run [::twinpin::extracted::choose $ruled {rise_side {B 1} fall_side {B 0}} 1.2e-10 case] {list [dict get $run edge] [dict get $run kind]}] \
        [failure {::twinpin::extracted::choose $ruled {rise_side {B 0} fall_side {B 0}} 1.2e-10 case}]
} -result {{{rise held} {fall switching}} {case: no single run of each edge that gave the written figure at slew 1.2e-10 s and the written side vector}}

test extracted-choose-3 {a side vector the plan lacks fails} -body {
    failure {::twinpin::extracted::choose $plan {rise_side {B 1} fall_side {B 2}} 1.2e-10 case}
} -match glob -result {case: no single run of each edge*}

# output change of the plain run behind the written figure

proc plain_record {edge side value change} {
    dict create kind switching window ramp edge $edge side $side slew 1.2e-10 value $value ramp_output_change $change
}

set plain [list [plain_record rise {B 0} 3.0e-15 0.4] [plain_record rise {B 1} 3.2e-15 0.3] \
    [plain_record fall {B 0} 2.9e-15 -0.2] [plain_record fall {B 1} 2.7e-15 -0.1]]

test extracted-plain-1 {the change is taken from the run of the written figure, records in both orders} -body {
    set summary {rise 3.2e-15 rise_side {B 1} fall 2.9e-15 fall_side {B 0}}
    list [::twinpin::extracted::plain_output_change $plain $summary rise 1.2e-10 case] \
        [::twinpin::extracted::plain_output_change [lreverse $plain] $summary fall 1.2e-10 case]
} -result {0.3 -0.2}

test extracted-plain-2 {records without the change fail, naming the cure} -body {
    set old [lmap record $plain {dict remove $record ramp_output_change}]
    failure {::twinpin::extracted::plain_output_change $old {rise 3.2e-15 rise_side {B 1}} rise 1.2e-10 records.tcl}
} -result {records.tcl: the rise record has no ramp_output_change; the records are older than the stage, run make lib}

test extracted-plain-3 {no record of the written figure fails} -body {
    failure {::twinpin::extracted::plain_output_change $plain {rise 3.3e-15 rise_side {B 1}} rise 1.2e-10 records.tcl}
} -result {records.tcl: no plain rise record gives the written figure}

# netlist and job inputs

test extracted-take-1 {the cell is copied with a line naming its source} -setup {
    scratch_home
} -body {
    set path [::twinpin::netlist::take [file join $cases inv.spice] sky130_fd_sc_hd__inv_1 \
        [file join $::twinpin::home build netlist extracted inv.spice]]
    set text [::twinpin::read_file $path]
    list [string match "* sky130_fd_sc_hd__inv_1 from */inv.spice\n.subckt sky130_fd_sc_hd__inv_1 A *" $text] \
        [regexp -all -line {^Cw} $text]
} -cleanup {
    restore_home
} -result {1 6}

test extracted-take-2 {a netlist without the cell fails naming it} -body {
    failure {::twinpin::netlist::take [file join $cases inv.spice] sky130_fd_sc_hd__nand2_1 /nokit/out.spice}
} -match glob -result {*/inv.spice: no subcircuit sky130_fd_sc_hd__nand2_1}

test extracted-take-3 {a cell without devices fails} -setup {
    scratch_home
} -body {
    set path [file join $::twinpin::home empty.spice]
    ::twinpin::write_file $path ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nCw0 A Y 1e-16\n.ends\n"
    failure {::twinpin::netlist::take $path sky130_fd_sc_hd__inv_1 [file join $::twinpin::home out.spice]}
} -cleanup {
    restore_home
} -match glob -result {*/empty.spice: subcircuit sky130_fd_sc_hd__inv_1 has no devices}

test extracted-job-1 {without the netlist from signoff extract the job fails naming the file} -setup {
    scratch_home
} -body {
    failure {::twinpin::extracted::job sky130_fd_sc_hd tt inv_1 A}
} -cleanup {
    restore_home
} -match glob -result {*/build/extracted/sky130_fd_sc_hd__inv_1.spice: no extracted netlist of sky130_fd_sc_hd__inv_1; signoff extract writes it}

test extracted-job-2 {without the plain records the job fails naming them} -setup {
    scratch_home
} -body {
    file copy [file join $cases inv.spice] [file join $::twinpin::home build extracted sky130_fd_sc_hd__inv_1.spice]
    failure {::twinpin::extracted::job sky130_fd_sc_hd tt inv_1}
} -cleanup {
    restore_home
} -match glob -result {*/build/records/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__inv_1/capacitance_A.tcl: no capacitance records of sky130_fd_sc_hd__inv_1 pin A on the kit's netlist}

test extracted-job-3 {a pin the cell lacks fails} -setup {
    scratch_home
} -body {
    file copy [file join $cases inv.spice] [file join $::twinpin::home build extracted sky130_fd_sc_hd__inv_1.spice]
    failure {::twinpin::extracted::job sky130_fd_sc_hd tt inv_1 B}
} -cleanup {
    restore_home
} -result {sky130_fd_sc_hd__inv_1: no input pin B}

test extracted-context-1 {an unknown netlist kind fails} -body {
    failure {::twinpin::deck::context sky130_fd_sc_hd tt inv_1 nokit}
} -result {sky130_fd_sc_hd__inv_1: unknown netlist 'nokit', expected plain or extracted}

cleanupTests
