package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set faults [file join $::twinpin::home tests faults]

# the planted faults must still apply to the product, else signoff's fault check errors
test faults-1 {every planted fault applies cleanly to the tree and says it is a deliberate test bug} -body {
    set problems {}
    foreach path [lsort [glob -directory $faults *.patch]] {
        set first [lindex [split [::twinpin::read_file $path] \n] 0]
        if {![string match -nocase "*deliberate test bug*" $first]} {
            lappend problems "[file tail $path]: first line does not say it is a deliberate test bug"
        }
        if {[catch {exec patch -p1 --dry-run --force -s -d $::twinpin::home -i $path} message]} {
            lappend problems "[file tail $path]: [lindex [split $message \n] 0]"
        }
    }
    set problems
} -result {}

cleanupTests
