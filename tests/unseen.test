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

test unseen-arcs-1 {a delay table without its transition table fails} -body {
    set cell [::twinpin::liberty::child [lindex [::twinpin::liberty::parse_text $text case] 0] cell c]
    failure {::twinpin::unseen::arcs $cell}
} -match glob -result {*no rise_transition table}

test unseen-arcs-2 {constraint groups on input pins are left to check-constraints} -body {
    set library [lindex [::twinpin::liberty::parse_text {library (l) {
    cell (f) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint (c) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
        pin (Q) {
            direction : output ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : non_unate ;
                timing_type : rising_edge ;
                cell_rise (t) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02") ;
                    values ("1, 2", "3, 4") ;
                }
                rise_transition (t) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02") ;
                    values ("1, 2", "3, 4") ;
                }
            }
        }
    }
}
} case] 0]
    set arcs [::twinpin::unseen::arcs [::twinpin::liberty::child $library cell f]]
    lmap arc $arcs {list [dict get $arc pin] [dict get $arc sense] [dict get $arc timing_type] [dict get $arc types]}
} -result {{CLK non_unate rising_edge {cell_rise rise_transition}}}

# four tables on four grids, values linear in slew and load so that interpolation is exact
proc grid_arc {} {
    set grids {
        cell_rise {{0.1 0.2 0.4} {0.01 0.02 0.04}}
        cell_fall {{0.1 0.3 0.5} {0.01 0.03}}
        rise_transition {{0.05 0.2} {0.01 0.02 0.05 0.08}}
        fall_transition {{0.1 0.6} {0.005 0.05}}
    }
    set arc [dict create pin A sense negative_unate condition {} types {cell_rise cell_fall rise_transition fall_transition}]
    dict for {type grid} $grids {
        lassign $grid first second
        set values [lmap slew $first {lmap load $second {expr {0.5 * $slew + 3.0 * $load}}}]
        dict set arc $type [list $first $second $values]
    }
    return $arc
}

proc grid_index {arc {condition {}} {scale 1.0}} {
    set index [dict create]
    foreach point [::twinpin::unseen::arc_points $arc] {
        lassign $point slew load
        set value [expr {$scale * (0.5 * $slew + 3.0 * $load) * 1e-9}]
        foreach out {rise fall} {
            dict set index [::twinpin::timing::point_key A negative_unate $out $slew $load combinational $condition] [list $value $value]
        }
    }
    return $index
}

test unseen-grids-1 {each table of an arc is checked at points of its own indices} -body {
    set arc [grid_arc]
    set rows [::twinpin::unseen::arc_rows c $arc [grid_index $arc] 1e-9]
    set result {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
        lassign [dict get $arc $type] first second
        set expected [lsort [::twinpin::unseen::points $first $second]]
        set found [lsort [lmap row $rows {
            if {[dict get $row table_type] ne $type} continue
            list [dict get $row slew] [dict get $row load]
        }]]
        lappend result [expr {$found eq $expected}]
    }
    lappend result [expr {[::twinpin::unseen::judge $rows] < 1e-9}]
} -result {1 1 1 1 1} -output {*} -match glob

test unseen-grids-2 {a point missing from the simulated index fails, naming the table's point} -body {
    set arc [grid_arc]
    set index [grid_index $arc]
    lassign [dict get $arc fall_transition] first second
    lassign [lindex [::twinpin::unseen::points $first $second] 0] slew load
    dict unset index [::twinpin::timing::point_key A negative_unate fall $slew $load]
    failure {::twinpin::unseen::arc_rows c $arc $index 1e-9}
} -match glob -result {*no fall delay of A (negative_unate) at slew*}

test unseen-grids-3 {a group with a when condition is held to its own side vector, not to a slower one} -body {
    set arc [dict replace [grid_arc] condition B]
    set index [dict merge [grid_index $arc B] [grid_index $arc !B 1.5]]
    set rows [::twinpin::unseen::arc_rows c $arc $index 1e-9]
    list [expr {[::twinpin::unseen::judge $rows] < 1e-9}] \
        [failure {::twinpin::unseen::arc_rows c $arc [grid_index $arc !B] 1e-9}]
} -match glob -output {*} -result {1 {*no * delay of A (negative_unate when B) at slew*}}

cleanupTests
