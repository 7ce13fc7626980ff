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

test run-9 {a try folder starts empty, whatever an earlier try left} -body {
    set folder [file join $scratch tried]
    file mkdir $folder.try
    ::twinpin::write_file [file join $folder.try run.raw] "stale\n"
    set try [::twinpin::run::attempt $folder]
    list [expr {$try eq "$folder.try"}] [glob -nocomplain -directory $try *]
} -result {1 {}}

test run-10 {a kept try replaces the run folder and its records name the run folder} -body {
    set folder [file join $scratch kept]
    ::twinpin::write_file [file join $folder old.txt] "old\n"
    set try [::twinpin::run::attempt $folder]
    ::twinpin::write_file [file join $try new.txt] "new\n"
    set records [::twinpin::run::keep $try $folder [list [dict create run $try index 0] [dict create run elsewhere index 1]]]
    list [file exists $try] [lmap path [glob -directory $folder *] {file tail $path}] [lmap record $records {dict get $record run}]
} -result [list 0 new.txt [list [file join $scratch kept] elsewhere]]

test run-11 {a failed try leaves the last good run folder as it was} -body {
    set folder [file join $scratch good]
    ::twinpin::run::ngspice $folder [::twinpin::read_file [file join $cases rc_ok.sp]]
    set try [::twinpin::run::attempt $folder]
    set message [failure {::twinpin::run::ngspice $try [::twinpin::read_file [file join $cases rc_error.sp]]}]
    list [string match "$try: ngspice: *" $message] [file exists [file join $folder out.raw]] [file exists [file join $try run.log]]
} -result {1 1 1}

test run-12 {a nonzero exit with no error line gives the status and the last lines, not the banner} -body {
    failure {run_case rc_quit}
} -match regexp -result {^\S*rc_quit: ngspice exited with status 3; run.log ends: [^*]*last words of the deck}

# a child tclsh runs a long deck; stopping the child must stop its ngspice
test run-13 {ngspice ends when the job that started it is stopped} -body {
    set folder [file join $scratch stopped]
    set script [list lappend auto_path [file join $::twinpin::home lib]]
    append script "\npackage require twinpin\n"
    append script [list ::twinpin::run::ngspice $folder [::twinpin::read_file [file join $cases rc_long.sp]]]
    set job [exec [info nameofexecutable] << $script >/dev/null 2>@1 &]
    set child ""
    for {set wait 0} {$wait < 100 && $child eq ""} {incr wait} {
        after 100
        catch {set child [exec pgrep -P $job]}
    }
    exec kill $job
    set alive 1
    for {set wait 0} {$wait < 50 && $alive} {incr wait} {
        after 100
        set alive [expr {![catch {exec kill -0 $child}]}]
    }
    if {$alive} {
        catch {exec kill -9 $child}
    }
    list [expr {$child ne ""}] $alive
} -result {1 0}

file delete -force $scratch
cleanupTests
