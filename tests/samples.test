package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set scratch [file join $::twinpin::home build tests samples]
set home $::twinpin::home

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a copy of the stamped inputs, so that each can be changed in turn
proc copy_home {} {
    set copy [file join $::scratch home]
    file delete -force $copy
    foreach part [list decks grids src lib] {
        file mkdir $copy
        file copy [file join $::home $part] $copy
    }
    return $copy
}

set context [::twinpin::deck::context sky130_fd_sc_hd tt inv_8]

test samples-stamp-1 {a stamp line reads back as written} -body {
    set stamp [::twinpin::samples::stamp $context]
    set path [file join $scratch stamp.lib]
    ::twinpin::write_file $path "/* generated */\n[::twinpin::samples::stamp_line $stamp]\nlibrary (x) {\n}\n"
    expr {[::twinpin::samples::read_stamp $path] eq $stamp}
} -result 1

test samples-stamp-2 {each input changed in turn makes the sample stale, naming that input} -body {
    set saved $::twinpin::home
    set ::twinpin::home [copy_home]
    try {
        set path [file join $scratch stale.lib]
        ::twinpin::write_file $path "[::twinpin::samples::stamp_line [::twinpin::samples::stamp $context]]\n"
        set results [list [failure {::twinpin::samples::check_stamp $context $path}]]

        # each change is made and taken back before the next
        foreach {part file} {decks decks/timing.sp code lib/twinpin/capacitance.tcl code src/twinpin_numeric.cpp
                grid grids/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__inv_8.tcl} {
            set target [file join $::twinpin::home $file]
            set original [::twinpin::read_file $target]
            ::twinpin::write_file $target "$original\n"
            lappend results [regexp "its $part changed since it was made; run make samples" \
                [failure {::twinpin::samples::check_stamp $context $path}]]
            ::twinpin::write_file $target $original
        }
        set netlist [file join $scratch netlist.spice]
        ::twinpin::write_file $netlist "[::twinpin::read_file [dict get $context netlist]]* changed\n"
        lappend results [regexp {its netlist changed} \
            [failure {::twinpin::samples::check_stamp [dict replace $context netlist $netlist] $path}]]
        set header [dict replace [dict get $context header] time_unit 1e-12]
        lappend results [regexp {its header changed} \
            [failure {::twinpin::samples::check_stamp [dict replace $context header $header] $path}]]
    } finally {
        set ::twinpin::home $saved
    }
    set results
} -result {{no error} 1 1 1 1 1 1}

test samples-stamp-3 {a missing sample, a missing stamp, a garbled field and a missing part fail} -body {
    set good [::twinpin::samples::stamp_line [::twinpin::samples::stamp $context]]
    set none [file join $scratch none.lib]
    ::twinpin::write_file $none "library (x) {\n}\n"
    set garbled [file join $scratch garbled.lib]
    ::twinpin::write_file $garbled "[string map {netlist=0 netlist=x} [regsub {netlist=.} $good netlist=0]]\n"
    set short [file join $scratch short.lib]
    ::twinpin::write_file $short "[regsub { grid=[0-9a-f]+} $good {}]\n"
    list [failure {::twinpin::samples::read_stamp [file join $scratch missing.lib]}] \
        [failure {::twinpin::samples::read_stamp $none}] \
        [regexp {garbled.lib:1: garbled stamp field 'netlist=x} [failure {::twinpin::samples::read_stamp $garbled}]] \
        [failure {::twinpin::samples::read_stamp $short}]
} -result [list "[file join $scratch missing.lib]: no committed sample; run make samples" \
    "[file join $scratch none.lib]: no stamp line in the first 5 lines; run make samples" 1 \
    "[file join $scratch short.lib]:1: stamp has no grid"]

# a cell written from records, read back as a sample and written again
set fourth [expr {[lindex [dict get $context info index_1] 3] * 1e-9}]
set grid {index_1 {0.01 0.5 1.5} index_2 {0.001 0.01} source case}
set records {}
foreach {kind method edge ramp settled} {switching output rise 16e-15 16.5e-15 switching output fall 15e-15 16.4e-15
        held source rise 13.9e-15 13.95e-15 held source fall 13.6e-15 13.6e-15} {
    set run [llength $records]
    foreach window {ramp settled delay slew} value [list $ramp $settled $ramp $ramp] {
        lappend records [dict create quantity capacitance pin A kind $kind method $method side {} \
            edge $edge window $window slew $fourth value $value unit F run case index $run]
    }
}
set timing {}
set index 0
foreach slew {0.01 0.5 1.5} row {0 1 2} {
    foreach load {0.001 0.01} column {0 1} {
        foreach out {rise fall} shift {0 5} {
            set common [dict create pin A output Y sense negative_unate timing_type combinational side {} output_edge $out \
                table_slew $slew table_load $load run case index $index unit s]
            lappend timing [dict merge $common [dict create quantity delay value [expr {(10 + $row + 2 * $column + $shift) * 1e-12}]]]
            lappend timing [dict merge $common [dict create quantity transition value [expr {(20 + 3 * $row + $column + $shift) * 1e-12}]]]
            incr index
        }
    }
}
proc written {context records grid} {
    set cell [::twinpin::write::cell $context $records $grid 11.2608]
    return [::twinpin::write::library $context [list $cell] [list [::twinpin::write::template 3 2]]]
}

test samples-records-1 {tables read from a sample write again to the same library} -body {
    set first [written $context [concat $records $timing] $grid]
    set path [file join $scratch sample.lib]
    ::twinpin::write_file $path [::twinpin::liberty::write_text $first]
    set again [written $context [concat $records [::twinpin::samples::timing_records $context $path]] $grid]
    ::twinpin::liberty::compare $first $again
} -result {}

test samples-records-2 {a sample without the cell or without tables fails, naming the sample} -body {
    set path [file join $scratch other.lib]
    ::twinpin::write_file $path "library (x) {\n  cell (\"other\") {\n  }\n}\n"
    set empty [file join $scratch empty.lib]
    ::twinpin::write_file $empty "library (x) {\n  cell (\"sky130_fd_sc_hd__inv_8\") {\n    area : 1 ;\n  }\n}\n"
    list [failure {::twinpin::samples::timing_records $context $path}] \
        [failure {::twinpin::samples::timing_records $context $empty}]
} -result {{build/tests/samples/other.lib: no cell sky130_fd_sc_hd__inv_8} {build/tests/samples/empty.lib: no timing tables}}

test samples-count-1 {a count at the budget passes and one past it fails} -body {
    set one [file join $scratch one.tcl]
    set two [file join $scratch two.tcl]
    ::twinpin::records::save $one {{quantity delay value 1e-12 unit s run x}} {sessions 1 transients 60 seconds 1.0}
    ::twinpin::records::save $two {{quantity delay value 1e-12 unit s run x}} {sessions 1 transients 40 seconds 1.0}
    list [::twinpin::samples::count 100 [list $one $two]] [failure {::twinpin::samples::count 99 [list $two $one]}]
} -result {100 {count: 100 transients in 2 record files against a budget of 99; the CI sample has outgrown its budget}} -output {*} -match glob

test samples-count-2 {a garbled budget, no files and a record without a count fail} -body {
    set bare [file join $scratch bare.tcl]
    ::twinpin::records::save $bare {{quantity delay value 1e-12 unit s run x}} {sessions 1}
    list [failure {::twinpin::samples::count 1e3 [list $bare]}] [failure {::twinpin::samples::count 100 {}}] \
        [failure {::twinpin::samples::count 100 [list $bare]}]
} -result [list {count: budget '1e3' is not a count} {count: no record files} "[file join $scratch bare.tcl]: no transient count"]

test samples-jobs-1 {a cell out of the rebuilt set takes its timing from its sample and measures its capacitance} -body {
    set text [::twinpin::jobs::makefile sky130_fd_sc_hd tt {inv_8 xnor2_1} inv_8]
    list [regexp -all -line {^build/records/\S+/sky130_fd_sc_hd__xnor2_1/timing_} $text] \
        [regexp -all -line {^build/records/\S+/sky130_fd_sc_hd__xnor2_1/capacitance_} $text] \
        [regexp -line {^build/lib/\S+/sky130_fd_sc_hd__xnor2_1.lib: .* liberty/sky130_fd_sc_hd/tt/sky130_fd_sc_hd__xnor2_1.lib \$\(WRITER\)$} $text] \
        [expr {[regexp -all -line {^build/records/\S+/sky130_fd_sc_hd__inv_8/timing_} $text] > 0}]
} -result {0 2 1 1}

test samples-jobs-2 {records depend on their stage and the cell's netlist file, never on the writer or the netlist code} -body {
    set text [::twinpin::jobs::makefile sky130_fd_sc_hd tt {inv_8}]
    regexp -line {^STAGE_CAPACITANCE = (.*)$} $text -> capacitance
    regexp -line {^STAGE_TIMING = (.*)$} $text -> timing
    regexp -line {^build/records/\S+/capacitance_A.tcl: (.*)$} $text -> record
    list [expr {"lib/twinpin/write.tcl" in [concat $capacitance $timing]}] \
        [expr {"lib/twinpin/netlist.tcl" in [concat $capacitance $timing]}] \
        [expr {"decks/timing.sp" in $capacitance}] [expr {"decks/capacitance.sp" in $timing}] \
        [string match {$(STAGE_CAPACITANCE) build/netlist/sky130_fd_sc_hd/sky130_fd_sc_hd__inv_8.spice | *} $record]
} -result {0 0 0 0 1}

test samples-netlist-1 {the netlist file is rewritten only when its text changes} -body {
    set out [file join $scratch netlist]
    set path [::twinpin::netlist::build sky130_fd_sc_hd sky130_fd_sc_hd__inv_8 $out]
    file mtime $path 1000000000
    ::twinpin::netlist::build sky130_fd_sc_hd sky130_fd_sc_hd__inv_8 $out
    set kept [file mtime $path]
    ::twinpin::write_file $path "* other text\n"
    file mtime $path 1000000000
    ::twinpin::netlist::build sky130_fd_sc_hd sky130_fd_sc_hd__inv_8 $out
    list $kept [expr {[file mtime $path] > 1000000000}]
} -result {1000000000 1}

file delete -force $scratch
cleanupTests
