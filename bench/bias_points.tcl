# the AC charge of one state at several bias grids, against its settled charge figure
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require twinpin

lassign $argv kit corner cell pin side level
if {$level eq ""} {
    puts stderr "usage: tclsh bench/bias_points.tcl KIT CORNER CELL PIN SIDE OUTPUT_LEVEL (for example sky130_fd_sc_hd tt xnor2_1 B "A 1" 1.8)"
    exit 2
}
set context [::twinpin::deck::context $kit $corner $cell]
set name [dict get $context cell]
set chosen {}
foreach state [::twinpin::admittance::states $context] {
    if {[dict get $state pin] eq $pin && [dict get $state side] eq $side && [dict get $state hold]
            && abs([dict get $state level] - $level) < 1e-9} {
        set chosen $state
    }
}
if {$chosen eq ""} {
    puts stderr "bench: $name has no state of pin $pin with side {$side} held at $level V"
    exit 1
}

# the settled held figure of the same state at the cell's fourth slew
set slew [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
lassign [::twinpin::records::load [::twinpin::records::path $kit $corner $name capacitance_$pin]] - records
set settled {}
foreach record [::twinpin::records::select $records pin $pin kind held window settled] {
    if {[::twinpin::capacitance::same_slew [dict get $record slew] $slew] && [dict get $record side] eq $side
            && abs([dict get $record out_before] * [dict get $context vdd] - $level) < 1e-9} {
        set settled [dict get $record value]
    }
}
if {$settled eq ""} {
    puts stderr "bench: no settled held record of that state; run make lib KIT=$kit first"
    exit 1
}

puts [format "%s %s, %s: settled held figure %.3f fF" $name $pin [::twinpin::admittance::state_label $chosen] [expr {$settled * 1e15}]]
foreach points {9 17 33 65} {
    set ::twinpin::admittance::bias_points $points
    set folder [file join $home build bench bias_points $name $points]
    ::twinpin::admittance::simulate $folder [::twinpin::admittance::deck $context [list $chosen] {}]
    set biases [::twinpin::admittance::biases [dict get $context vdd]]
    set values {}
    set peak 0.0
    foreach plot [::twinpin::run::plots $folder admittance.raw $points] bias $biases {
        lassign [::twinpin::admittance::impedances $plot 0 $folder] omegas impedances
        set capacitance [::twinpin::fit::asymptote [lindex [::twinpin::fit::halves $omegas] 0] [lindex [::twinpin::fit::halves $impedances] 0]]
        lappend values $capacitance
        if {$capacitance > $peak} {
            set peak $capacitance
            set at $bias
        }
    }
    set charge [expr {[::twinpin::num::simpson $biases $values] / [dict get $context vdd]}]
    puts [format "  %2d points: charge %.3f fF (%+.3f fF), largest C %.2f fF at %.3f V" $points \
        [expr {$charge * 1e15}] [expr {($charge - $settled) * 1e15}] [expr {$peak * 1e15}] $at]
}
