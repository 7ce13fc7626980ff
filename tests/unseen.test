package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc row {table ngspice} {
    dict create cell c pin A sense negative_unate table_type cell_rise slew 0.1 load 0.01 table $table ngspice $ngspice
}

test unseen-points-1 {points sit one third into their interval, the last interval of each axis among them} -body {
    set points [::twinpin::unseen::points {0.0 0.3 0.6 0.9} {0.0 3.0 6.0}]
    list [expr {[list 0.7 4] in $points}] [expr {[llength [lsearch -all -index 0 $points 0.7]] >= 2}] \
        [expr {[llength [lsearch -all -index 1 $points 4]] >= 2}] \
        [expr {[lsort -unique [lmap point $points {expr {[lindex $point 0] in {0.1 0.4 0.7}}}]] eq 1}]
} -result {1 1 1 1}

test unseen-points-2 {the fixed seed gives the same points on every call} -body {
    expr {[::twinpin::unseen::points {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}] eq [::twinpin::unseen::points {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}]}
} -result 1

test unseen-points-3 {a one-point axis has no interval} -body {
    failure {::twinpin::unseen::points {0.1} {0.1 0.2}}
} -result {unseen: a table needs two points an axis}

test unseen-judge-1 {4.9 % passes and 5.1 % fails, at a figure where 5 % is above 2 ps} -body {
    list [catch {::twinpin::unseen::judge [list [row 104.9e-12 100e-12]]}] \
        [catch {::twinpin::unseen::judge [list [row 105.1e-12 100e-12]]}]
} -result {0 1}

test unseen-judge-2 {1.9 ps passes and 2.1 ps fails on a small figure, in either direction} -body {
    list [catch {::twinpin::unseen::judge [list [row 11.9e-12 10e-12]]}] \
        [catch {::twinpin::unseen::judge [list [row 7.9e-12 10e-12]]}] \
        [catch {::twinpin::unseen::judge [list [row 12.1e-12 10e-12]]}]
} -result {0 1 1}

test unseen-judge-3 {the worst row decides whatever its place} -body {
    set good [row 101e-12 100e-12]
    set bad [row 110e-12 100e-12]
    list [catch {::twinpin::unseen::judge [list $good $bad]}] [catch {::twinpin::unseen::judge [list $bad $good]}]
} -result {1 1}

test unseen-judge-4 {no rows is a failure, never a pass} -body {
    failure {::twinpin::unseen::judge {}}
} -result {unseen: no point was compared}

set text {library (x) {
    cell (c) {
        pin (Y) {
            direction : output ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (t) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02") ;
                    values ("1, 2", "3, 4") ;
                }
            }
        }
    }
}
}

test unseen-arcs-1 {a timing group without all four tables fails} -body {
    set cell [::twinpin::liberty::child [lindex [::twinpin::liberty::parse_text $text case] 0] cell c]
    failure {::twinpin::unseen::arcs $cell}
} -match glob -result {*no cell_fall table}

cleanupTests
