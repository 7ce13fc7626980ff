package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases run]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests run_[pid]]

proc run_case {name} {
    set folder [file join $::scratch $name]
    ::twinpin::run::ngspice $folder [::twinpin::read_file [file join $::cases $name.sp]]
    return $folder
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test run-1 {a clean deck runs and its raw file reads back} -body {
    set folder [run_case rc_ok]
    set plot [lindex [::twinpin::run::plots $folder out.raw 1] 0]
    list [file exists [file join $folder .spiceinit]] [expr {[lindex [::twinpin::raw::vector $plot v(in)] end] == 1.0}]
} -result {1 1}

test run-2 {an ngspice error names the run folder and the log line} -body {
    failure {run_case rc_error}
} -match regexp -result {rc_error: ngspice: Error: unknown subckt.*run.log line}

test run-3 {a failed measure stops the job} -body {
    failure {run_case rc_measure}
} -match regexp -result {rc_measure: ngspice: .*(out of interval|failed)}

test run-4 {a missing vector stops the job} -body {
    failure {run_case rc_vector}
} -match regexp -result {rc_vector: ngspice: .*not available}

test run-5 {a raw file with the wrong plot count is refused} -body {
    set folder [run_case rc_ok]
    failure {::twinpin::run::plots $folder out.raw 2}
} -match glob -result {*holds 1 plots, expected 2}

test run-6 {a missing raw file is refused} -body {
    failure {::twinpin::run::plots $scratch nothing.raw 1}
} -match glob -result {*no raw file nothing.raw}

test run-7 {the parallel runner reports every failed command} -body {
    failure {::twinpin::run::parallel [list [list [info nameofexecutable] << {exit 0}] [list [info nameofexecutable] << {exit 3}]] 2}
} -match glob -result {*1 of 2 jobs failed*}

test run-8 {the parallel runner passes when every command does} -body {
    ::twinpin::run::parallel [list [list [info nameofexecutable] << {exit 0}] [list [info nameofexecutable] << {exit 0}]] 1
} -result {}

file delete -force $scratch
cleanupTests
