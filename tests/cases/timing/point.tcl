# sweep one point of inv_8 A with the tail settings given, for timing.test
lassign $argv tail tail_per_farad extensions slew load folder
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require twinpin

set ::twinpin::timing::tail $tail
set ::twinpin::timing::tail_per_farad $tail_per_farad
set ::twinpin::timing::extensions $extensions
set context [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]
set arc [::twinpin::timing::job_arc $context timing_A_0]
lassign [::twinpin::timing::sweep $context $arc [list [list $slew $load]] [file join $folder run]] records seconds transients
::twinpin::records::save [file join $folder records.tcl] $records [list sessions 1 transients $transients seconds $seconds]
