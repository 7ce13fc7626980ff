package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases pending]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test pending-1 {a list without accuracy gates passes} -body {
    ::twinpin::pending::check [file join $cases clean]
} -output "pending: 2 rows, no accuracy gate among them\n"

test pending-2 {the kit median, an arc delay and the unseen gate may never stand there} -body {
    lmap name {reference arcs unseen} {failure {::twinpin::pending::check [file join $cases $name]}}
} -match regexp -result {{.*reference:2: twinpin_hd:reference} {.*arcs:1: twinpin_hd:arcs:.*delay.*} {.*unseen:1: twinpin:unseen}}

test pending-3 {a row without a reason, a garbled key and a missing file fail} -body {
    lmap name {noreason nokey missing} {failure {::twinpin::pending::rows [file join $cases $name]}}
} -match regexp -result {{.*noreason:1: a row needs a key and a reason} {.*nokey:1: key 'just' is not NAME:CHECK.*} {.*missing: cannot read file}}

test pending-4 {the project's own list passes} -body {
    ::twinpin::pending::check [file join [file dirname [file dirname $cases]] .. signoff pending]
} -match glob -output "pending: * rows, no accuracy gate among them\n"

cleanupTests
