package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -singleproc 1 -tmpdir $scratch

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

# a skipped test and a file left behind count as failures
if {$totals(skipped) > 0} {
    puts "skipped tests, counted as failed: $totals(skipped)"
    incr totals(failed) $totals(skipped)
}
set left [glob -nocomplain -directory $scratch *]
if {[llength $left]} {
    puts "left behind in build/tests, counted as failed: [lmap path $left {file tail $path}]"
    incr totals(failed) [llength $left]
}
file delete -force $scratch
puts "$totals(passed) passed, $totals(failed) failed"
exit [expr {$totals(failed) > 0}]
