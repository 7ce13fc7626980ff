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

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# angular frequencies from 1 MHz to 100 GHz, 10 points a decade
proc sweep {} {
    set omegas {}
    for {set step 0} {$step <= 50} {incr step} {
        lappend omegas [expr {2.0 * acos(-1.0) * 1e6 * 10.0 ** ($step / 10.0)}]
    }
    return $omegas
}

# exact impedance of C in series with G-C sections
proc impedance {capacitance sections omega} {
    set re 0.0
    set im [expr {-1.0 / ($omega * $capacitance)}]
    foreach section $sections {
        lassign $section conductance section_capacitance
        set size [expr {$conductance ** 2 + ($omega * $section_capacitance) ** 2}]
        set re [expr {$re + $conductance / $size}]
        set im [expr {$im - $omega * $section_capacitance / $size}]
    }
    return [list $re $im]
}

proc samples {capacitance sections {omegas {}}} {
    if {$omegas eq ""} {
        set omegas [sweep]
    }
    lmap omega $omegas {impedance $capacitance $sections $omega}
}

# a section of capacitance 3 fF with its pole at the given frequency in Hz
proc section_at {frequency} {
    list [expr {2.0 * acos(-1.0) * $frequency * 3e-15}] 3e-15
}

# the fitted C and sections against the given ones, each within the tolerance
proc recovered {result capacitance sections tolerance} {
    if {[llength [dict get $result sections]] != [llength $sections]} {
        return "sections: [dict get $result sections]"
    }
    set good [near [dict get $result capacitance] $capacitance $tolerance]
    foreach fitted [dict get $result sections] given $sections {
        foreach value $fitted reference $given {
            set good [expr {$good && [near $value $reference $tolerance]}]
        }
    }
    return $good
}

# hand calculation

test fit-hand-1 {G = 20 uS, C_1 = 3 fF in series with C = 2 fF: order 1 recovers all three within 1e-6} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 {{20e-6 3e-15}}]]
    list [dict get $result order] [recovered $result 2e-15 {{20e-6 3e-15}} 1e-6]
} -result {1 1}

test fit-hand-2 {at 1e9 rad/s, Y = jwC (G + jwC_1) / (G + jw(C + C_1)) = (-6e-12 + j4e-11) / (2e-5 + j5e-6) = (3.2 + j33.2) / 17 uS, from the exact and the fitted network} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 {{20e-6 3e-15}}]]
    set hand [list [expr {3.2e-6 / 17}] [expr {33.2e-6 / 17}]]
    set exact [::twinpin::fit::divide {1.0 0.0} [::twinpin::fit::network_at 2e-15 {{-6.666666666666667e9 3.333333333333333e14}} 1e9]]
    set fitted [::twinpin::fit::divide {1.0 0.0} [::twinpin::fit::network_at [dict get $result capacitance] [dict get $result poles] 1e9]]
    list [near [lindex $exact 0] [lindex $hand 0] 1e-12] [near [lindex $exact 1] [lindex $hand 1] 1e-12] \
        [near [lindex $fitted 0] [lindex $hand 0] 1e-6] [near [lindex $fitted 1] [lindex $hand 1] 1e-6]
} -result {1 1 1 1}

test fit-hand-3 {sections turns pole -G/C_1 and residue 1/C_1 back into G and C_1} -body {
    lmap value [lindex [::twinpin::fit::sections {{-6.666666666666667e9 3.333333333333333e14}}] 0] {format %.6g $value}
} -result {2e-05 3e-15}

test fit-hand-4 {halves keeps the even points for the fit and holds out the odd ones} -body {
    ::twinpin::fit::halves {a b c d e}
} -result {{a c e} {b d}}

# poles at the sweep's ends

test fit-edge-1 {a pole at 1.2 MHz, just inside the sweep, is recovered} -body {
    set sections [list [section_at 1.2e6]]
    set result [::twinpin::fit::network [sweep] [samples 2e-15 $sections]]
    list [dict get $result order] [recovered $result 2e-15 $sections 1e-6]
} -result {1 1}

test fit-edge-2 {a pole at 0.8 MHz, just below the sweep, merges into C as 2 fF in series with 3 fF (1.2 fF); the leftover is a pole at zero with residue -1/C_1, refused at order 2, and no order meets the bound} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 [list [section_at 0.8e6]]]]
    set refusal [dict get [dict get $result tried] 2]
    if {![regexp {^cauchy: order 2: the residue of pole 1 at (\S+) rad/s is not positive \((\S+)\)$} $refusal -> pole residue]} {
        return $refusal
    }
    list [near [dict get $result capacitance] 1.2e-15 1e-9] [dict get $result order] [expr {abs($pole) < 1.0}] \
        [near $residue [expr {-1.0 / 3e-15}] 1e-6]
} -result {1 {} 1 1}

test fit-edge-3 {a pole at 100 kHz merges into C, and order 0 meets the bound (3.2 %)} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 [list [section_at 100e3]]]]
    list [dict get $result order] [near [dict get $result capacitance] 1.2e-15 1e-9] [format %.3f [dict get $result error]]
} -result {0 1 0.032}

test fit-edge-4 {a pole at 1.05 MHz is read through to 2 fF and one at 0.95 MHz is merged into 1.2 fF} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    list [near [::twinpin::fit::asymptote $omegas [samples 2e-15 [list [section_at 1.05e6]] $omegas]] 2e-15 1e-9] \
        [near [::twinpin::fit::asymptote $omegas [samples 2e-15 [list [section_at 0.95e6]] $omegas]] 1.2e-15 1e-9]
} -result {1 1}

test fit-edge-5 {a pole at 1 mHz, far below the sweep, merges into C} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 [list [section_at 1e-3]]]]
    list [dict get $result order] [near [dict get $result capacitance] 1.2e-15 1e-9]
} -result {0 1}

test fit-edge-6 {a pole at 150 GHz, just above the sweep, is recovered} -body {
    set sections [list [section_at 150e9]]
    set result [::twinpin::fit::network [sweep] [samples 2e-15 $sections]]
    list [dict get $result order] [recovered $result 2e-15 $sections 1e-6]
} -result {1 1}

test fit-edge-7 {a pole at 100 THz is a 0.53 Ohm resistance across the sweep: order 0 keeps C and leaves the resistance out, with a held-out error under 0.1 %} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 [list [section_at 100e12]]]]
    list [dict get $result order] [near [dict get $result capacitance] 2e-15 1e-6] [expr {[dict get $result error] < 1e-3}]
} -result {0 1 1}

# refusals

# parallel tank of 1 kOhm, 1 nH and 1 pF: poles at -1/(2RC) +- j sqrt(1/LC - 1/(2RC)^2)
proc tank {omegas} {
    lmap omega $omegas {
        set re 1e-3
        set im [expr {$omega * 1e-12 - 1.0 / ($omega * 1e-9)}]
        set size [expr {$re * $re + $im * $im}]
        list [expr {$re / $size}] [expr {-$im / $size}]
    }
}

test fit-refuse-1 {a tank's complex pole pair is refused at order 2, naming the order and the pole} -body {
    set values [tank [sweep]]
    set message [failure {::twinpin::num::cauchy [sweep] [lmap value $values {lindex $value 0}] [lmap value $values {lindex $value 1}] 2}]
    if {![regexp {^cauchy: order 2: pole 1 at (\S+) [+-] (\S+)j rad/s is one of a complex pair$} $message -> re im]} {
        return $message
    }
    list [near $re -5e8 1e-6] [near $im [expr {sqrt(1e21 - 2.5e17)}] 1e-6]
} -result {1 1}

test fit-refuse-2 {the search records the tank's refusal at order 2 and goes on to order 3} -body {
    set omegas [sweep]
    set values [lmap value [tank $omegas] omega $omegas {
        list [lindex $value 0] [expr {[lindex $value 1] - 1.0 / ($omega * 2e-15)}]
    }]
    set tried [dict get [::twinpin::fit::network $omegas $values] tried]
    list [string match {cauchy: order 2: pole 1 at -*j rad/s is one of a complex pair} [dict get $tried 2]] [dict exists $tried 3]
} -result {1 1}

test fit-refuse-3 {a negative residue (-1e14 at -1e9 rad/s) is refused at order 1, naming the pole and the residue} -body {
    set omegas [sweep]
    set values [lmap omega $omegas {::twinpin::fit::poles_at {{-1e9 -1e14}} $omega}]
    set message [failure {::twinpin::num::cauchy $omegas [lmap value $values {lindex $value 0}] [lmap value $values {lindex $value 1}] 1}]
    if {![regexp {^cauchy: order 1: the residue of pole 1 at (\S+) rad/s is not positive \((\S+)\)$} $message -> pole residue]} {
        return $message
    }
    list [near $pole -1e9 1e-9] [near $residue -1e14 1e-9]
} -result {1 1}

test fit-refuse-4 {a pole in the right half-plane (+1e9 rad/s) is refused at order 1, naming the pole} -body {
    set omegas [sweep]
    set values [lmap omega $omegas {::twinpin::fit::poles_at {{1e9 1e14}} $omega}]
    set message [failure {::twinpin::num::cauchy $omegas [lmap value $values {lindex $value 0}] [lmap value $values {lindex $value 1}] 1}]
    if {![regexp {^cauchy: order 1: pole 1 at (\S+) rad/s is not negative$} $message -> pole]} {
        return $message
    }
    near $pole 1e9 1e-9
} -result 1

# noise

test fit-noise-1 {noise of relative 1e-12 on every sample still recovers two sections within 1e-5} -body {
    expr {srand(20)}
    set sections {{1e-6 5e-15} {20e-6 3e-15}}
    set values [lmap value [samples 2e-15 $sections] {
        lmap part $value {expr {$part * (1.0 + 1e-12 * (2.0 * rand() - 1.0))}}
    }]
    set result [::twinpin::fit::network [sweep] $values]
    list [dict get $result order] [recovered $result 2e-15 $sections 1e-5]
} -result {2 1}

# order search

test fit-search-1 {two sections pick order 2, after order 1 misses the bound} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 {{1e-6 5e-15} {20e-6 3e-15}}]]
    list [dict get $result order] [expr {[dict get $result tried] ne "" && [dict get [dict get $result tried] 1] > 0.05}]
} -result {2 1}

test fit-search-2 {one section picks order 1, and orders 2 and 3 are not tried} -body {
    set result [::twinpin::fit::network [sweep] [samples 2e-15 {{20e-6 3e-15}}]]
    list [dict get $result order] [dict keys [dict get $result tried]]
} -result {1 {0 1}}

test fit-search-3 {a small second section (1 mS, 30 fF): order 1 meets the bound and is kept, though order 2 reproduces the held-out points better} -body {
    set omegas [sweep]
    set values [samples 2e-15 {{20e-6 3e-15} {1e-3 30e-15}}]
    set result [::twinpin::fit::network $omegas $values]

    lassign [::twinpin::fit::halves $omegas] seen_omegas held_omegas
    lassign [::twinpin::fit::halves $values] seen held
    set capacitance [dict get $result capacitance]
    set remainder [lmap omega $seen_omegas value $seen {
        list [lindex $value 0] [expr {[lindex $value 1] + 1.0 / ($omega * $capacitance)}]
    }]
    set poles [::twinpin::num::cauchy $seen_omegas [lmap value $remainder {lindex $value 0}] \
        [lmap value $remainder {lindex $value 1}] 2]
    set second [::twinpin::fit::admittance_error $capacitance $poles $held_omegas $held]
    list [dict get $result order] [expr {[dict get $result error] <= 0.05}] [expr {$second < [dict get $result error]}]
} -result {1 1 1}

# order search with a stand-in measure: the held-out error of each order from a table
proc table_measure {table poles} {
    dict get $table [llength $poles]
}

proc three_sections {} {
    lmap omega [sweep] {::twinpin::fit::poles_at {{-2e7 2e14} {-6.7e9 3.3e14} {-1e12 1e15}} $omega}
}

test fit-search-4 {an error equal to the bound passes, one just above it fails} -body {
    set omegas [sweep]
    list [dict get [::twinpin::fit::search $omegas [three_sections] [list table_measure {0 0.9 1 0.05}]] order] \
        [dict get [::twinpin::fit::search $omegas [three_sections] [list table_measure {0 0.9 1 0.0500001 2 0.05}]] order]
} -result {1 2}

test fit-search-5 {when no order meets the bound the least error is reported, whether it comes first or last} -body {
    set omegas [sweep]
    list [dict get [::twinpin::fit::search $omegas [three_sections] [list table_measure {0 0.1 1 0.3 2 0.2 3 0.4}]] error] \
        [dict get [::twinpin::fit::search $omegas [three_sections] [list table_measure {0 0.4 1 0.3 2 0.2 3 0.1}]] error] \
        [dict get [::twinpin::fit::search $omegas [three_sections] [list table_measure {0 0.4 1 0.3 2 0.2 3 0.1}]] order]
} -result {0.1 0.1 {}}

# held-out bound

proc moved {factor} {
    set values [samples 2e-15 {{20e-6 3e-15}}]
    lset values 1 [lmap part [lindex $values 1] {expr {$part * $factor}}]
    return $values
}

test fit-bound-1 {a held-out point moved by 4.9 % in admittance passes at order 1} -body {
    set result [::twinpin::fit::network [sweep] [moved 1.049]]
    list [dict get $result order] [format %.4f [dict get $result error]]
} -result {1 0.0490}

test fit-bound-2 {the same point moved by 5.1 % fails at order 1, and no higher order meets the bound} -body {
    set result [::twinpin::fit::network [sweep] [moved 1.051]]
    list [dict get $result order] [format %.4f [dict get [dict get $result tried] 1]]
} -result {{} 0.0510}

test fit-bound-3 {admittance_error takes the largest error over points, the large one first or last} -body {
    set poles {{-6.666666666666667e9 3.333333333333333e14}}
    set omegas {1e8 1e9}
    set exact [lmap omega $omegas {impedance 2e-15 {{20e-6 3e-15}} $omega}]
    set large [lmap part [lindex $exact 0] {expr {$part * 1.03}}]
    set small [lmap part [lindex $exact 1] {expr {$part * 1.01}}]
    set first [::twinpin::fit::admittance_error 2e-15 $poles $omegas [list $large $small]]
    set large [lmap part [lindex $exact 1] {expr {$part * 1.03}}]
    set small [lmap part [lindex $exact 0] {expr {$part * 1.01}}]
    set last [::twinpin::fit::admittance_error 2e-15 $poles $omegas [list $small $large]]
    list [format %.6f $first] [format %.6f $last]
} -result {0.030000 0.030000}

test fit-bound-4 {sum_error takes the largest error over points, the large one first or last} -body {
    set poles {{-1e9 1e14}}
    set omegas {1e8 1e9}
    set exact [lmap omega $omegas {::twinpin::fit::poles_at $poles $omega}]
    set first [::twinpin::fit::sum_error $poles $omegas [list [lmap part [lindex $exact 0] {expr {$part / 1.03}}] \
        [lmap part [lindex $exact 1] {expr {$part / 1.01}}]]]
    set last [::twinpin::fit::sum_error $poles $omegas [list [lmap part [lindex $exact 0] {expr {$part / 1.01}}] \
        [lmap part [lindex $exact 1] {expr {$part / 1.03}}]]]
    list [format %.6f $first] [format %.6f $last]
} -result {0.030000 0.030000}

# agreement with a charge figure

test fit-agree-1 {at 5 fF the 0.2 fF floor rules, not 3 % (0.15 fF): 0.19 fF passes and 0.21 fF fails, either side} -body {
    list [::twinpin::fit::allowed 5e-15] \
        [::twinpin::fit::agree 5.19e-15 5e-15] [::twinpin::fit::agree 5.21e-15 5e-15] \
        [::twinpin::fit::agree 4.81e-15 5e-15] [::twinpin::fit::agree 4.79e-15 5e-15]
} -result {2e-16 1 0 1 0}

test fit-agree-2 {at 10 fF the 3 % share rules, not the 0.2 fF floor: 0.29 fF passes and 0.31 fF fails, either side} -body {
    list [format %.6g [::twinpin::fit::allowed 10e-15]] \
        [::twinpin::fit::agree 10.29e-15 10e-15] [::twinpin::fit::agree 10.31e-15 10e-15] \
        [::twinpin::fit::agree 9.71e-15 10e-15] [::twinpin::fit::agree 9.69e-15 10e-15]
} -result {3e-16 1 0 1 0}

test fit-agree-3 {the share is taken of the reference: 10.305 fF against 10 fF fails, 10 fF against 10.305 fF passes} -body {
    list [::twinpin::fit::agree 10.305e-15 10e-15] [::twinpin::fit::agree 10e-15 10.305e-15]
} -result {0 1}

test fit-agree-4 {the floor and the share meet at 6.67 fF} -body {
    list [format %.6g [::twinpin::fit::allowed 6.5e-15]] [format %.6g [::twinpin::fit::allowed 6.8e-15]]
} -result {2e-16 2.04e-16}

# garbled input to the numeric commands

proc cauchy_with {args} {
    set omegas {1e6 2e6 3e6 4e6}
    set re {1 2 3 4}
    set im {-1 -2 -3 -4}
    set order 1
    dict with args {}
    failure {::twinpin::num::cauchy $omegas $re $im $order}
}

test fit-garbled-1 {cauchy refuses a word among the numbers, naming the element} -body {
    cauchy_with re {1 2 x 4}
} -result {cauchy: REAL element 2 is not a finite number: "x"}

test fit-garbled-2 {cauchy refuses an infinite number} -body {
    cauchy_with im {-1 -2 -3 Inf}
} -result {cauchy: IMAGINARY element 3 is not a finite number: "Inf"}

test fit-garbled-3 {cauchy refuses lists of unequal length} -body {
    cauchy_with im {-1 -2 -3}
} -result {cauchy: OMEGA, REAL and IMAGINARY differ in length (4, 4 and 3)}

test fit-garbled-4 {cauchy refuses a frequency that does not increase} -body {
    cauchy_with omegas {1e6 2e6 2e6 4e6}
} -result {cauchy: OMEGA does not increase at element 2}

test fit-garbled-5 {cauchy refuses a frequency that is not positive} -body {
    cauchy_with omegas {0 2e6 3e6 4e6}
} -result {cauchy: OMEGA element 0 is not positive: 0.0}

test fit-garbled-6 {cauchy needs ORDER + 1 frequencies: 3 fail at order 3, 4 pass the count} -body {
    list [cauchy_with omegas {1e6 2e6 3e6} re {1 2 3} im {-1 -2 -3} order 3] \
        [string match {*needs at least*} [cauchy_with order 3]]
} -result {{cauchy: order 3 needs at least 4 frequencies, got 3} 0}

test fit-garbled-7 {cauchy refuses order 4, a negative order and a word} -body {
    list [cauchy_with order 4] [cauchy_with order -1] [cauchy_with order two]
} -result {{cauchy: ORDER must be 0, 1, 2 or 3, not "4"} {cauchy: ORDER must be 0, 1, 2 or 3, not "-1"} {cauchy: ORDER must be 0, 1, 2 or 3, not "two"}}

test fit-garbled-8 {cauchy refuses a zero sample, a list that does not parse and a missing argument} -body {
    list [cauchy_with re {1 0 3 4} im {-1 0 -3 -4}] [cauchy_with omegas "1e6 \{2e6"] \
        [failure {::twinpin::num::cauchy {1e6 2e6} {1 2} {-1 -2}}]
} -result {{cauchy: sample 1 is zero} {cauchy: OMEGA is not a list} {cauchy: usage: cauchy OMEGA REAL IMAGINARY ORDER ?WEIGHTS? ?ITERATIONS?}}

test fit-garbled-10 {cauchy refuses weights of the wrong count, a weight that is not positive and an iteration count out of range} -body {
    list [failure {::twinpin::num::cauchy {1e6 2e6 3e6 4e6} {1 2 3 4} {-1 -2 -3 -4} 1 {1 1 1}}] \
        [failure {::twinpin::num::cauchy {1e6 2e6 3e6 4e6} {1 2 3 4} {-1 -2 -3 -4} 1 {1 0 1 1}}] \
        [failure {::twinpin::num::cauchy {1e6 2e6 3e6 4e6} {1 2 3 4} {-1 -2 -3 -4} 1 {1 1 1 1} 11}] \
        [failure {::twinpin::num::cauchy {1e6 2e6 3e6 4e6} {1 2 3 4} {-1 -2 -3 -4} 1 {1 1 1 1} -1}]
} -result {{cauchy: WEIGHTS has 3 values for 4 frequencies} {cauchy: WEIGHTS element 1 is not positive: 0.0} {cauchy: ITERATIONS must be 0 to 10, not "11"} {cauchy: ITERATIONS must be 0 to 10, not "-1"}}

# the remainder of two sections, C in series taken off, at every point of the sweep
proc two_section_remainder {} {
    set sections [list [section_at 30e6] [section_at 3e9]]
    set omegas [sweep]
    set values {}
    foreach omega $omegas {
        lassign [impedance 2e-15 $sections $omega] re im
        lappend values [list $re [expr {$im + 1.0 / ($omega * 2e-15)}]]
    }
    return [list $omegas $values $sections]
}

test fit-weights-1 {on exact data the weighted and reweighted fit recovers both sections, as the plain one does} -body {
    lassign [two_section_remainder] omegas values sections
    set re [lmap value $values {lindex $value 0}]
    set im [lmap value $values {lindex $value 1}]
    set weights [lmap value $values {expr {1.0 / hypot([lindex $value 0], [lindex $value 1])}}]
    set results {}
    foreach extra [list {} [list $weights 0] [list $weights 3]] {
        set poles [::twinpin::num::cauchy $omegas $re $im 2 {*}$extra]
        set good 1
        foreach fitted [::twinpin::fit::sections $poles] given $sections {
            foreach value $fitted reference $given {
                set good [expr {$good && [near $value $reference 1e-6]}]
            }
        }
        lappend results $good
    }
    set results
} -result {1 1 1}

# a measured impedance from tests/cases/admittance: one row a frequency, after its comment lines
proc measured {name} {
    set path [file join [file dirname [file normalize [info script]]] cases admittance $name]
    set omegas {}
    set impedances {}
    foreach line [split [::twinpin::read_file $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lassign $line omega re im
        lappend omegas $omega
        lappend impedances [list $re $im]
    }
    list $omegas $impedances
}

test fit-weights-2 {hd nand2_1 A with B low at 0.45 V: on plain rows no order meets 5 %, on rows weighted by 1/|Z| and reweighted by 1/|D| order 1 does} -body {
    lassign [measured nand2_1_held_b_low.tcl] omegas impedances
    set weighted [::twinpin::fit::network $omegas $impedances]
    set saved $::twinpin::fit::reweightings
    set ::twinpin::fit::reweightings 0
    lassign [::twinpin::fit::halves $omegas] seen_omegas held_omegas
    lassign [::twinpin::fit::halves $impedances] seen held
    set capacitance [::twinpin::fit::asymptote $seen_omegas $seen]
    set remainder [lmap omega $seen_omegas impedance $seen {
        list [lindex $impedance 0] [expr {[lindex $impedance 1] + 1.0 / ($omega * $capacitance)}]
    }]
    set plain [::twinpin::fit::search $seen_omegas $remainder \
        [list apply {{capacitance omegas impedances poles} {
            ::twinpin::fit::admittance_error $capacitance $poles $omegas $impedances
        }} $capacitance $held_omegas $held]]
    set ::twinpin::fit::reweightings $saved
    list [dict get $plain order] [expr {[dict get $plain error] > 0.05}] [dict get $weighted order] [expr {[dict get $weighted error] < 0.05}]
} -result {{} 1 1 1}

test fit-garbled-9 {simpson refuses an even count, uneven spacing, unequal lengths, a word and falling X} -body {
    list [failure {::twinpin::num::simpson {0 1 2 3} {0 1 2 3}}] \
        [failure {::twinpin::num::simpson {0 1 2.5 3 4} {0 1 2 3 4}}] \
        [failure {::twinpin::num::simpson {0 1 2} {0 1}}] \
        [failure {::twinpin::num::simpson {0 1 2} {0 y 2}}] \
        [failure {::twinpin::num::simpson {2 1 0} {0 1 2}}]
} -result {{simpson: needs an odd number of points, at least 3, got 4} {simpson: X is not equally spaced at element 2 (2.5, expected 2.0)} {simpson: X and Y differ in length (3 and 2)} {simpson: Y element 1 is not a finite number: "y"} {simpson: X does not increase}}

test fit-garbled-10 {line refuses one point, equal X values, unequal lengths and a word} -body {
    list [failure {::twinpin::num::line {1} {2}}] [failure {::twinpin::num::line {1 1 1} {1 2 3}}] \
        [failure {::twinpin::num::line {1 2 3} {1 2}}] [failure {::twinpin::num::line {1 2 z} {1 2 3}}]
} -result {{line: needs at least two distinct X values} {line: needs at least two distinct X values} {line: X and Y differ in length (3 and 2)} {line: X element 2 is not a finite number: "z"}}

# low-frequency asymptote

test fit-asymptote-1 {a pole at 10 MHz, a decade above the sweep's start, still gives C within 1e-4} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    set capacitance [::twinpin::fit::asymptote $omegas [samples 2e-15 [list [section_at 10e6]] $omegas]]
    near $capacitance 2e-15 1e-4
} -result 1

test fit-asymptote-2 {a pure capacitor gives its own value} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    near [::twinpin::fit::asymptote $omegas [samples 2e-15 {} $omegas]] 2e-15 1e-12
} -result 1

test fit-asymptote-3 {a resistor in series with a section within the sweep has no capacitive asymptote} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    set values [lmap value [samples 1e300 [list [section_at 10e6]] $omegas] {
        list [expr {[lindex $value 0] + 100.0}] [lindex $value 1]
    }]
    failure {::twinpin::fit::asymptote $omegas $values}
} -match glob -result {fit: the impedance has no capacitive asymptote (w Im Z tends to *}

test fit-asymptote-4 {an inductive impedance has no capacitive asymptote} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    failure {::twinpin::fit::asymptote $omegas [lmap omega $omegas {list 50.0 [expr {$omega * 1e-9}]}]}
} -match glob -result {fit: the impedance has no capacitive asymptote (w Im Z tends to *}

test fit-asymptote-5 {an intercept of 2e-6 of the largest w Im Z (3 nF against a 3 fF section) is read, one of 0.5e-6 (12 nF) is refused as rounding} -body {
    lassign [::twinpin::fit::halves [sweep]] omegas
    set sections [list [section_at 10e6]]
    list [near [::twinpin::fit::asymptote $omegas [samples 3e-9 $sections $omegas]] 3e-9 1e-6] \
        [failure {::twinpin::fit::asymptote $omegas [samples 12e-9 $sections $omegas]}]
} -match glob -result {1 {fit: the impedance has no capacitive asymptote (w Im Z tends to *}}

test fit-asymptote-6 {three points in the lowest decade fail, four pass} -body {
    list [failure {::twinpin::fit::asymptote {1e6 3e6 1e7 3e7} [samples 2e-15 {} {1e6 3e6 1e7 3e7}]}] \
        [near [::twinpin::fit::asymptote {1e6 2e6 5e6 1e7} [samples 2e-15 {} {1e6 2e6 5e6 1e7}]] 2e-15 1e-12]
} -result {{fit: the lowest decade holds 3 points, fewer than 4} 1}

test fit-asymptote-7 {bilinear recovers a = -3 and g = 0.2 from exact (-3 - 5x) / (1 + 0.2x), and a bend the other way is held at g = 0, the plain line} -body {
    set xs {1 2 4 8 16 32}
    lassign [::twinpin::fit::bilinear $xs [lmap x $xs {expr {(-3.0 - 5.0 * $x) / (1.0 + 0.2 * $x)}}]] intercept bend
    set curved [lmap x $xs {expr {-3.0 - 5.0 * $x - 0.1 * $x * $x}}]
    lassign [::twinpin::fit::bilinear $xs $curved] held held_bend
    list [near $intercept -3.0 1e-9] [near $bend 0.2 1e-9] $held_bend \
        [near $held [lindex [::twinpin::num::line $xs $curved] 0] 1e-12]
} -result {1 1 0.0 1}

# simpson and line

test fit-simpson-1 {simpson is exact on a cubic: x^3 - 2x^2 + 3 from 0 to 2 is 14/3} -body {
    set xs [lmap step {0 1 2 3 4 5 6 7 8} {expr {$step * 0.25}}]
    near [::twinpin::num::simpson $xs [lmap x $xs {expr {$x ** 3 - 2.0 * $x ** 2 + 3.0}}]] [expr {14.0 / 3.0}] 1e-12
} -result 1

test fit-line-1 {line recovers y = 2.5 - 0.75 x} -body {
    lassign [::twinpin::num::line {-1 0 2 3 7} {3.25 2.5 1.0 0.25 -2.75}] intercept slope
    list [near $intercept 2.5 1e-12] [near $slope -0.75 1e-12]
} -result {1 1}

cleanupTests
