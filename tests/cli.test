package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set scratch [file join $::twinpin::home build tests cli]
file mkdir $scratch

# runs bin/twinpin, returns {exit stdout stderr}
proc twinpin {args} {
    set out [file join $::scratch out]
    set err [file join $::scratch err]
    set status [catch {exec [info nameofexecutable] [file join $::twinpin::home bin twinpin] {*}$args >$out 2>$err} message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [string trim [::twinpin::read_file $out]] [string trim [::twinpin::read_file $err]]]
}

test cli-1 {help gives every command a line of description and explains the arguments once} -body {
    lassign [twinpin help] code out
    list $code [regexp -line {^  capacitance KIT CORNER CELL PIN +measure } $out] \
        [regexp -line {^  lib compare A B +print the first difference} $out] \
        [regexp {CELL is a cell of the kit by its\s+short or full name} $out] \
        [llength [regexp -all -inline -line {^  [a-z]} $out]]
} -result {0 1 1 1 29}

test cli-2 {no argument prints the help and exits 2} -body {
    lassign [twinpin] code out err
    list $code [string match "usage: twinpin COMMAND ARGUMENTS*" $err]
} -result {2 1}

test cli-3.1 {report names an unknown report and refuses a wrong count for kits} -body {
    lassign [twinpin report frobnicate] code out err
    lassign [twinpin report kits] code2 out2 err2
    list $code [lindex [split $err \n] 0] $code2 $err2
} -result {2 {twinpin: unknown command report frobnicate} 2 {usage: twinpin report kits CORNER}}

test cli-3 {an unknown command is named} -body {
    lassign [twinpin frobnicate] code out err
    list $code [lindex [split $err \n] 0]
} -result {2 {twinpin: unknown command frobnicate}}

test cli-4 {a wrong argument count prints the command's own usage} -body {
    twinpin capacitance sky130_fd_sc_hd tt inv_8
} -result {2 {} {usage: twinpin capacitance KIT CORNER CELL PIN}}

test cli-5 {an unknown lib command is named} -body {
    lassign [twinpin lib frobnicate] code out err
    list $code [lindex [split $err \n] 0]
} -result {2 {twinpin: unknown command lib frobnicate}}

test cli-6 {a missing file is one line naming it, without a traceback} -body {
    lassign [twinpin lib roundtrip /nokit/missing.lib] code out err
    list $code [llength [split $err \n]] [string match "twinpin: /nokit/missing.lib: *" $err]
} -result {1 1 1}

test cli-7 {a failure of Tcl itself is named by the command, with the traceback only under TWINPIN_DEBUG=1} -body {
    set library [file join [file dirname [file normalize [info script]]] cases paths twinpin_sky130_fd_sc_hd_tt.lib]
    lassign [twinpin lib merge /dev/null/out.lib $library] code out err
    set ::env(TWINPIN_DEBUG) 1
    lassign [twinpin lib merge /dev/null/out.lib $library] debug_code debug_out debug_err
    unset ::env(TWINPIN_DEBUG)
    list $code [llength [split $err \n]] [string match "twinpin: lib merge: *" $err] \
        $debug_code [string match "*while executing*" $debug_err]
} -result {1 1 1 1 1}

test cli-8 {short and full cell names give the same jobs} -body {
    lassign [twinpin jobs sky130_fd_sc_hd tt inv_8] short_code short
    lassign [twinpin jobs sky130_fd_sc_hd tt sky130_fd_sc_hd__inv_8] full_code full
    list $short_code $full_code [expr {[lrange [split $short \n] 1 end] eq [lrange [split $full \n] 1 end]}]
} -result {0 0 1}

test cli-9 {a made-up cell fails with the kit's no cell error} -body {
    lassign [twinpin jobs sky130_fd_sc_hd tt nokit_1] code out err
    list $code [string match "twinpin: *: no cell sky130_fd_sc_hd__nokit_1 in library *" $err]
} -result {1 1}

test cli-10 {synth takes a kit and a corner} -body {
    twinpin synth sky130_fd_sc_hd
} -result {2 {} {usage: twinpin synth KIT CORNER}}

test cli-11 {synth without a written library names the file} -body {
    lassign [twinpin synth nokit tt] code out err
    list $code [string match "twinpin: */build/lib/nokit/tt/twinpin_nokit_tt.lib: the written library is missing, run make lib" $err]
} -result {1 1}

test cli-12 {extracted and second refuse a wrong argument count with their own usage} -body {
    list [twinpin extracted sky130_fd_sc_hd tt] [twinpin second sky130_fd_sc_hd tt inv_8]  [twinpin extracted sky130_fd_sc_hd tt inv_8 A B]
} -result {{2 {} {usage: twinpin extracted KIT CORNER CELL ?PIN?}} {2 {} {usage: twinpin second KIT CORNER ?CELL PIN?}} {2 {} {usage: twinpin extracted KIT CORNER CELL ?PIN?}}}

file delete -force $scratch
cleanupTests
