# every state and bias of a kit's admittance runs fitted again with plain rows, rows weighted by
# 1/|Z|, and 1/|Z| rows reweighted by 1/|D|, counting the fits with no order within the bound
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require twinpin

lassign $argv kit corner
if {$kit eq "" || $corner eq ""} {
    puts stderr "usage: tclsh bench/weights.tcl KIT CORNER"
    exit 2
}
set raws [lsort [glob -nocomplain [file join $home build run $kit $corner * admittance admittance.raw]]]
if {[llength $raws] == 0} {
    puts stderr "bench: no admittance runs of $kit $corner; run make check-admittance KIT=$kit first"
    exit 1
}

set variants [list {plain 0 0} {1/|Z| 1 0} {{1/|Z|, 3 reweightings} 1 3}]
foreach variant $variants {
    set misses([lindex $variant 0]) 0
}
set fits 0
foreach raw $raws {
    foreach plot [::twinpin::raw::read $raw] {
        set states [llength [lsearch -all -glob [dict get $plot variables] i(vpin_*)]]
        for {set number 0} {$number < $states} {incr number} {
            lassign [::twinpin::admittance::impedances $plot $number $raw] omegas impedances
            lassign [::twinpin::fit::halves $omegas] seen_omegas held_omegas
            lassign [::twinpin::fit::halves $impedances] seen held
            set capacitance [::twinpin::fit::asymptote $seen_omegas $seen]
            set remainder {}
            set weights {}
            foreach omega $seen_omegas impedance $seen {
                lappend remainder [list [lindex $impedance 0] [expr {[lindex $impedance 1] + 1.0 / ($omega * $capacitance)}]]
                lappend weights [expr {1.0 / [::twinpin::fit::magnitude $impedance]}]
            }
            set measure [list apply {{capacitance omegas impedances poles} {
                ::twinpin::fit::admittance_error $capacitance $poles $omegas $impedances
            }} $capacitance $held_omegas $held]
            incr fits
            foreach variant $variants {
                lassign $variant label weighted reweightings
                set result [::twinpin::fit::search $seen_omegas $remainder $measure {} \
                    [expr {$weighted ? $weights : ""}] $reweightings]
                if {[dict get $result order] eq ""} {
                    incr misses($label)
                }
            }
        }
    }
}
puts "fits of $kit $corner with no order within 5 %, of $fits, over [llength $raws] admittance runs:"
foreach variant $variants {
    puts [format "  %-26s %5d" [lindex $variant 0] $misses([lindex $variant 0])]
}
