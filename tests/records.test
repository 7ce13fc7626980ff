package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases records]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test records-1 {a record file reads back} -body {
    lassign [::twinpin::records::load [file join $cases good.tcl]] meta records
    list [dict get $meta transients] [dict get [lindex $records 0] value]
} -result {1 1e-15}

test records-2 {garbled, non-finite, incomplete and empty record files fail with file and line} -body {
    lmap name {garbled nan novalue empty missing} {
        failure {::twinpin::records::load [file join $cases $name.tcl]}
    }
} -match regexp -result {{.*garbled.tcl:2: not a record line} {.*nan.tcl:2: record value 'NaN' is not a finite number} {.*novalue.tcl:2: record lacks value} {.*empty.tcl: no records} {.*missing.tcl: cannot read file}}

test records-3 {select keeps records whose keys all match} -body {
    set records {{pin A edge rise} {pin B edge rise} {pin A edge fall} {edge rise}}
    ::twinpin::records::select $records pin A edge rise
} -result {{pin A edge rise}}

test records-4 {a record that cannot be saved leaves no file} -body {
    set path [file join [temporaryDirectory] records_[pid].tcl]
    list [failure {::twinpin::records::save $path {{quantity delay value Inf unit s run x}} {}}] [file exists $path]
} -match glob -result {{*: record value 'Inf' is not a finite number} 0}

cleanupTests
