package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set scratch [file join $::twinpin::home build tests progress]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test progress-1 {finished jobs are numbered in the order their lines land} -body {
    set path [file join $scratch count.progress]
    ::twinpin::progress::start $path 3
    list [::twinpin::progress::done $path "capacitance c A" 14.24] [::twinpin::progress::done $path "timing c A to Y" 3.0]
} -result {{[1/3] capacitance c A  14.2 s} {[2/3] timing c A to Y  3.0 s}}

test progress-2 {without a progress file the line has no number} -body {
    ::twinpin::progress::done "" "capacitance c A" 1.25
} -result {capacitance c A  1.2 s}

test progress-3 {a count that is not a count is refused} -body {
    failure {::twinpin::progress::start [file join $scratch bad.progress] x}
} -match glob -result {*bad.progress: job count 'x' is not a count}

test progress-4 {a garbled progress file fails, naming it} -body {
    set path [file join $scratch garbled.progress]
    ::twinpin::write_file $path "total three started now\n"
    failure {::twinpin::progress::done $path "capacitance c A" 1.0}
} -match glob -result {*garbled.progress: line 1 is not a progress header: total three started now}

test progress-5 {a missing progress file fails} -body {
    failure {::twinpin::progress::done [file join $scratch missing.progress] "capacitance c A" 1.0}
} -match glob -result {*missing.progress*}

test progress-6 {a job is announced only when its estimate passes one minute} -body {
    set none [file join $scratch none.tcl]
    list [::twinpin::progress::notice "timing c A to Y" 150 $none] [::twinpin::progress::notice "timing c A to Y" 151 $none]
} -result {{} {timing c A to Y started, about 60 s from 151 transients}}

test progress-7 {the last run's time comes before the estimate, either way} -body {
    set record [file join $scratch record.tcl]
    ::twinpin::records::save $record {{quantity delay value 1e-12 unit s run x}} {sessions 1 transients 10 seconds 75.0}
    set long [::twinpin::progress::notice "timing c A to Y" 10 $record]
    ::twinpin::records::save $record {{quantity delay value 1e-12 unit s run x}} {sessions 1 transients 400 seconds 20.0}
    list $long [::twinpin::progress::notice "timing c A to Y" 400 $record]
} -result {{timing c A to Y started, about 75 s from the last run} {}}

test progress-8 {the closing line names the library, its cells, the job count and removes the file} -body {
    set path [file join $scratch end.progress]
    ::twinpin::progress::start $path 1
    set library [file join [file dirname [file normalize [info script]]] cases paths twinpin_sky130_fd_sc_hd_tt.lib]
    set line [::twinpin::progress::end $path $library sky130_fd_sc_hd tt]
    list [regexp {^wrote \S+twinpin_sky130_fd_sc_hd_tt.lib: \d+ cells of sky130_fd_sc_hd at tt \(inv_8 [a-z0-9_ ]+\), 1 ngspice job, \d+\.\d s$} $line] [file exists $path]
} -result {1 0}

file delete -force $scratch
cleanupTests
