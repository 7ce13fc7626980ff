package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases raw]

# relative match for computed values, exact zero only against zero
proc close_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]} {
            return 0
        }
        if {abs($have - $want) > 1e-12 * max(abs($want), 1e-300)} {
            return 0
        }
    }
    return 1
}
customMatch close close_match

# piecewise-linear signal on a non-uniform grid
set times  {0 1 3 4 7}
set values {0 2 2 -1 5}

test integrate-1.1 {whole record, exact trapezoids} -match close -body {
    ::twinpin::num::integrate $times $values 0 7
} -result 11.5

test integrate-1.2 {window ending between points at both ends} -match close -body {
    ::twinpin::num::integrate $times $values 0.5 3.5
} -result 5.375

test integrate-1.3 {window inside one interval} -match close -body {
    ::twinpin::num::integrate $times $values 4.5 6
} -result 2.25

test integrate-1.4 {window in the last interval up to the last point} -match close -body {
    ::twinpin::num::integrate $times $values 5.5 7
} -result 5.25

test integrate-1.5 {window of zero width} -body {
    ::twinpin::num::integrate $times $values 3.5 3.5
} -result 0.0

test integrate-1.6 {window starting on a grid point} -match close -body {
    ::twinpin::num::integrate $times $values 1 4
} -result 4.5

test integrate-1.7 {nanosecond grid} -match close -body {
    ::twinpin::num::integrate {0 1e-9 3e-9 4e-9 7e-9} $values 0.5e-9 3.5e-9
} -result 5.375e-9

test integrate-2.1 {window just past the last point} -body {
    ::twinpin::num::integrate $times $values 0 7.000001
} -returnCodes error -result {integrate: TO 7.000001 is outside the data (0.0 to 7.0)}

test integrate-2.2 {window starting just before the first point} -body {
    ::twinpin::num::integrate $times $values -1e-9 2
} -returnCodes error -result {integrate: FROM -1e-9 is outside the data (0.0 to 7.0)}

test integrate-2.3 {window reversed} -body {
    ::twinpin::num::integrate $times $values 3 2
} -returnCodes error -result {integrate: TO 2.0 is before FROM 3.0}

test integrate-2.4 {unequal lengths} -body {
    ::twinpin::num::integrate $times {0 2 2 -1} 0 3
} -returnCodes error -result {integrate: TIMES and VALUES differ in length (5 and 4)}

test integrate-2.5 {a single point} -body {
    ::twinpin::num::integrate {0} {1} 0 0
} -returnCodes error -result {integrate: need at least two points, got 1}

test integrate-2.6 {repeated time} -body {
    ::twinpin::num::integrate {0 1 1 2} {0 1 2 3} 0 2
} -returnCodes error -result {integrate: TIMES do not increase at element 2 (1.0 after 1.0)}

test integrate-2.7 {decreasing time} -body {
    ::twinpin::num::integrate {0 2 1} {0 1 2} 0 1
} -returnCodes error -result {integrate: TIMES do not increase at element 2 (1.0 after 2.0)}

test integrate-2.8 {NaN value} -body {
    ::twinpin::num::integrate $times {0 2 NaN -1 5} 0 7
} -returnCodes error -result {integrate: VALUES element 2 is not a finite number: "NaN"}

test integrate-2.9 {infinite value} -body {
    ::twinpin::num::integrate $times {0 2 2 -Inf 5} 0 7
} -returnCodes error -result {integrate: VALUES element 3 is not a finite number: "-Inf"}

test integrate-2.10 {text in place of a time} -body {
    ::twinpin::num::integrate {0 1 3 four 7} $values 0 7
} -returnCodes error -result {integrate: TIMES element 3 is not a finite number: "four"}

test integrate-2.11 {window bound not a number} -body {
    ::twinpin::num::integrate $times $values 0 end
} -returnCodes error -result {integrate: TO is not a finite number: "end"}

test integrate-2.12 {missing argument} -body {
    ::twinpin::num::integrate $times $values 0
} -returnCodes error -result {integrate: usage: integrate TIMES VALUES FROM TO}

# crossings of 0.9 at 0.75 (rise), 2.6 (fall), 4.6 (rise) and 5.4 (fall)
set times  {0 1 2 3 4 5 6}
set values {0 1.2 1.8 0.3 0 1.5 0}

test crossing-1.1 {first rise} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 rise
} -result 0.75

test crossing-1.2 {first fall} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 fall
} -result 2.6

test crossing-1.3 {either picks the earlier rise} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 either
} -result 0.75

test crossing-1.4 {either picks the earlier fall} -match close -body {
    ::twinpin::num::crossing $times [lmap value $values {expr {1.8 - $value}}] 0.9 either
} -result 0.75

test crossing-1.5 {inverted signal falls first} -match close -body {
    set inverted [lmap value $values {expr {1.8 - $value}}]
    list [::twinpin::num::crossing $times $inverted 0.9 fall] \
        [::twinpin::num::crossing $times $inverted 0.9 rise]
} -result {0.75 2.6}

test crossing-1.6 {after the first rise picks the second} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 rise 0.75
} -result 4.6

test crossing-1.7 {after the first fall picks the second} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 fall 2.6
} -result 5.4

test crossing-1.8 {either after a crossing picks the next one} -match close -body {
    list [::twinpin::num::crossing $times $values 0.9 either 0.75] \
        [::twinpin::num::crossing $times $values 0.9 either 2.6]
} -result {2.6 4.6}

test crossing-1.9 {after just short of a crossing still finds it} -match close -body {
    ::twinpin::num::crossing $times $values 0.9 rise 4.599
} -result 4.6

test crossing-1.10 {signal that reaches the level and stays crosses once} -match close -body {
    set flat {0 0.9 0.9 1.8}
    list [::twinpin::num::crossing {0 1 2 3} $flat 0.9 rise] \
        [catch {::twinpin::num::crossing {0 1 2 3} $flat 0.9 rise 1}]
} -result {1.0 1}

test crossing-2.1 {no rise after the last one} -body {
    ::twinpin::num::crossing $times $values 0.9 rise 4.6
} -returnCodes error -result {crossing: no rise crossing of 0.9 after 4.6}

test crossing-2.2 {level never reached} -body {
    ::twinpin::num::crossing $times $values 1.9 either
} -returnCodes error -result {crossing: no crossing of 1.9 after 0.0}

test crossing-2.3 {level just above the peak} -body {
    ::twinpin::num::crossing $times $values 1.8000001 rise
} -returnCodes error -result {crossing: no rise crossing of 1.8000001 after 0.0}

test crossing-2.4 {level at the peak} -match close -body {
    ::twinpin::num::crossing $times $values 1.8 rise
} -result 2.0

test crossing-2.5 {unknown direction} -body {
    ::twinpin::num::crossing $times $values 0.9 up
} -returnCodes error -result {crossing: DIRECTION must be rise, fall or either, not "up"}

test crossing-2.6 {unequal lengths} -body {
    ::twinpin::num::crossing $times [lrange $values 1 end] 0.9 rise
} -returnCodes error -result {crossing: TIMES and VALUES differ in length (7 and 6)}

test crossing-2.7 {NaN level} -body {
    ::twinpin::num::crossing $times $values NaN rise
} -returnCodes error -result {crossing: LEVEL is not a finite number: "NaN"}

# alternating decay, |v| falls below 0.1 for good at 3 + 2/15
set times  {0 1 2 3 4 5}
set values {1 -0.5 0.25 -0.125 0.0625 -0.03125}

test settle-1.1 {decaying signal} -match close -body {
    ::twinpin::num::settle $times $values 0.1 0
} -result [expr {3 + 2.0 / 15}]

test settle-1.2 {start after the signal has settled} -match close -body {
    ::twinpin::num::settle $times $values 0.1 3.5
} -result 3.5

test settle-1.3 {start just before the settling time} -match close -body {
    ::twinpin::num::settle $times $values 0.1 3.1
} -result [expr {3 + 2.0 / 15}]

test settle-1.4 {tolerance equal to a sample stays settled through it} -match close -body {
    ::twinpin::num::settle $times $values 0.125 0
} -result [expr {2 + 1.0 / 3}]

test settle-1.5 {tolerance equal to the last value} -match close -body {
    ::twinpin::num::settle $times $values 0.03125 0
} -result [expr {4 + 1.0 / 3}]

test settle-1.6 {signal inside the tolerance throughout} -body {
    ::twinpin::num::settle $times $values 2 0.5
} -result 0.5

test settle-1.7 {monotonic decay from below} -match close -body {
    ::twinpin::num::settle {0 1e-9 2e-9 4e-9} {-0.8 -0.4 -0.2 -0.05} 0.1 0
} -result [expr {10e-9 / 3}]

test settle-2.1 {never settles} -body {
    ::twinpin::num::settle $times $values 0.01 0
} -returnCodes error -result {settle: never settles: the last value -0.03125 at 5.0 is outside the tolerance 0.01}

test settle-2.2 {tolerance just below the last value} -body {
    ::twinpin::num::settle $times $values 0.0312 0
} -returnCodes error -result {settle: never settles: the last value -0.03125 at 5.0 is outside the tolerance 0.0312}

test settle-2.3 {start outside the record} -body {
    ::twinpin::num::settle $times $values 0.1 5.5
} -returnCodes error -result {settle: FROM 5.5 is outside the data (0.0 to 5.0)}

test settle-2.4 {negative tolerance} -body {
    ::twinpin::num::settle $times $values -0.1 0
} -returnCodes error -result {settle: TOLERANCE -0.1 is negative}

# 3 x 3 table whose corners 1, 5, 4 and 16 all differ
set index1 {0.1 0.5 1.5}
set index2 {1 2 4}
set table  {{1 2 5} {3 5 9} {4 8 16}}

test interpolate-1.1 {grid points} -body {
    list [::twinpin::num::interpolate $index1 $index2 $table 0.1 1] \
        [::twinpin::num::interpolate $index1 $index2 $table 0.5 2] \
        [::twinpin::num::interpolate $index1 $index2 $table 1.5 4] \
        [::twinpin::num::interpolate $index1 $index2 $table 0.1 4] \
        [::twinpin::num::interpolate $index1 $index2 $table 1.5 1]
} -result {1.0 5.0 16.0 5.0 4.0}

test interpolate-1.2 {off the grid in both axes} -match close -body {
    ::twinpin::num::interpolate $index1 $index2 $table 0.3 1.5
} -result 2.75

test interpolate-1.3 {last interval of both axes, unequal fractions} -match close -body {
    ::twinpin::num::interpolate $index1 $index2 $table 1.3 2.5
} -result 9.2

test interpolate-1.4 {last interval of one axis only} -match close -body {
    list [::twinpin::num::interpolate $index1 $index2 $table 0.3 3] \
        [::twinpin::num::interpolate $index1 $index2 $table 1.0 1.5]
} -result {5.25 5.0}

test interpolate-1.5 {beyond the last point of both axes} -match close -body {
    ::twinpin::num::interpolate $index1 $index2 $table 2.0 5
} -result 24.5

test interpolate-1.6 {beyond the last point of one axis} -match close -body {
    ::twinpin::num::interpolate $index1 $index2 $table 2.0 2
} -result 9.5

test interpolate-1.7 {below the first point} -match close -body {
    ::twinpin::num::interpolate $index1 $index2 $table 0.0 1
} -result 0.5

test interpolate-1.8 {single-entry axis is constant along it} -match close -body {
    list [::twinpin::num::interpolate {0.2} $index2 {{1 2 5}} 7 3] \
        [::twinpin::num::interpolate $index1 {3} {{1} {3} {4}} 1.0 -2]
} -result {3.5 3.5}

test interpolate-2.1 {table with a row too few} -body {
    ::twinpin::num::interpolate $index1 $index2 [lrange $table 0 1] 0.3 1.5
} -returnCodes error -result {interpolate: TABLE has 2 rows but INDEX1 has 3 entries}

test interpolate-2.2 {row with a value too many} -body {
    ::twinpin::num::interpolate $index1 $index2 {{1 2 5} {3 5 9 11} {4 8 16}} 0.3 1.5
} -returnCodes error -result {interpolate: TABLE row 1 has 4 values but INDEX2 has 3 entries}

test interpolate-2.3 {decreasing index} -body {
    ::twinpin::num::interpolate {0.1 1.5 0.5} $index2 $table 0.3 1.5
} -returnCodes error -result {interpolate: INDEX1 do not increase at element 2 (0.5 after 1.5)}

test interpolate-2.4 {repeated index} -body {
    ::twinpin::num::interpolate $index1 {1 2 2} $table 0.3 1.5
} -returnCodes error -result {interpolate: INDEX2 do not increase at element 2 (2.0 after 2.0)}

test interpolate-2.5 {NaN in the table} -body {
    ::twinpin::num::interpolate $index1 $index2 {{1 2 5} {3 NaN 9} {4 8 16}} 0.3 1.5
} -returnCodes error -result {interpolate: TABLE row 1 element 1 is not a finite number: "NaN"}

test interpolate-2.6 {NaN lookup point} -body {
    ::twinpin::num::interpolate $index1 $index2 $table NaN 1.5
} -returnCodes error -result {interpolate: X is not a finite number: "NaN"}

test interpolate-2.7 {empty index} -body {
    ::twinpin::num::interpolate {} $index2 {} 0.3 1.5
} -returnCodes error -result {interpolate: INDEX1 is empty}

test interpolate1-1.1 {grid, inside, last interval and both ends} -match close -body {
    set index {1 2 4}
    set row {10 30 20}
    lmap x {2 4 1.5 3 5 0} {::twinpin::num::interpolate1 $index $row $x}
} -result {30 20 20 25 15 -10}

test interpolate1-2.1 {unequal lengths} -body {
    ::twinpin::num::interpolate1 {1 2 4} {10 30} 1.5
} -returnCodes error -result {interpolate1: TABLE has 2 values but INDEX has 3 entries}

test interpolate1-2.2 {decreasing index} -body {
    ::twinpin::num::interpolate1 {4 2 1} {10 30 20} 1.5
} -returnCodes error -result {interpolate1: INDEX do not increase at element 1 (2.0 after 4.0)}

test interpolate1-2.3 {NaN in the table} -body {
    ::twinpin::num::interpolate1 {1 2 4} {10 NaN 20} 1.5
} -returnCodes error -result {interpolate1: TABLE element 1 is not a finite number: "NaN"}

# ideal capacitor charged by a ramp in ngspice, C = Q / V
test charge-1.1 {10 fF from the source current of cap_ramp.sp} -body {
    set plot [lindex [::twinpin::raw::read [file join $cases cap_ramp.raw]] 0]
    set time [::twinpin::raw::vector $plot time]
    set current [::twinpin::raw::vector $plot i(v1)]
    set charge [::twinpin::num::integrate $time $current [lindex $time 0] [lindex $time end]]
    set capacitance [expr {-$charge / 1.8}]
    expr {abs($capacitance - 10e-15) / 10e-15 < 1e-3 ? "ok" : "C = $capacitance"}
} -result ok

# loading without a built library
test load-1.1 {missing shared library names make} -setup {
    set child [interp create]
    set home [file join $cases no-such-home]
} -body {
    $child eval [list namespace eval ::twinpin [list variable home $home]]
    $child eval [list source [file join $::twinpin::libdir numeric.tcl]]
} -cleanup {
    interp delete $child
} -returnCodes error -result "[file join $cases no-such-home]/build/twinpin_numeric.so is not built: run make"

cleanupTests
