package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -tmpdir [file join [file dirname $here] build tests]
file mkdir [file join [file dirname $here] build tests]

# count results across files, since runAllTests reports them only as text
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) [expr {$::totals(passed) + $numTests(Passed)}]
    set ::totals(failed) [expr {$::totals(failed) + $numTests(Failed)}]
    set ::totals(skipped) [expr {$::totals(skipped) + $numTests(Skipped)}]
}
array set totals {passed 0 failed 0 skipped 0}

set failed_files {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        lappend failed_files [file tail $file]
    }
}

if {[llength $failed_files]} {
    puts "files that did not finish: $failed_files"
    incr totals(failed) [llength $failed_files]
}
puts "$totals(passed) passed, $totals(failed) failed, $totals(skipped) skipped"
exit [expr {$totals(failed) > 0}]
