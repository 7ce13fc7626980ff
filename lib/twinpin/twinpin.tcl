package require Tcl 8.6

namespace eval ::twinpin {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file dirname [file normalize [info script]]]
}

foreach part {util records numeric fit raw liberty kit logic netlist deck run capacitance timing tristate sequential grid second extracted write report kits jobs progress samples unseen paths pending roundtrip arcs synth constraints history selfcheck admittance} {
    set path [file join $::twinpin::libdir $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}

package provide twinpin 0.1
