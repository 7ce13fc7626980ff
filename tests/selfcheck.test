package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases selfcheck]
set scratch [file join $::twinpin::home build tests selfcheck]
set fixture [::twinpin::selfcheck::fixture]
set paper [::twinpin::selfcheck::table $fixture]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# the sweep of the deck, 10 points a decade from 1 MHz to 100 GHz
proc sweep {} {
    set omegas {}
    for {set point 0} {$point <= 50} {incr point} {
        lappend omegas [expr {2.0 * acos(-1.0) * 10.0 ** (6.0 + $point / 10.0)}]
    }
    return $omegas
}

# R_dc + jwL_dc + sum of w^2 M^2 / (R_s + jwL_s)
proc series_at {values omega} {
    set re [dict get $values Rdc]
    set im [expr {$omega * [dict get $values Ldc]}]
    foreach name [dict keys $values] {
        if {![regexp {^Rs([0-9]+)$} $name -> loop]} {
            continue
        }
        set resistance [dict get $values Rs$loop]
        set reactance [expr {$omega * [dict get $values Ls$loop]}]
        set numerator [expr {($omega * [dict get $values M$loop]) ** 2}]
        set size [expr {$resistance ** 2 + $reactance ** 2}]
        set re [expr {$re + $numerator * $resistance / $size}]
        set im [expr {$im - $numerator * $reactance / $size}]
    }
    return [list $re $im]
}

# 1 / (jwCox) + 1 / (Gsub + jwCsub)
proc shunt_at {values port omega} {
    set conductance [dict get $values Gsub$port]
    set susceptance [expr {$omega * [dict get $values Csub$port]}]
    set size [expr {$conductance ** 2 + $susceptance ** 2}]
    return [list [expr {$conductance / $size}] \
        [expr {-1.0 / ($omega * [dict get $values Cox$port]) - $susceptance / $size}]]
}

# measured data as the deck's run would give it, computed from TABLE with some elements
# scaled: CHANGES is a list of part, element and factor
proc synthetic {table {changes {}}} {
    foreach {part name factor} $changes {
        dict set table $part $name [expr {[dict get $table $part $name] * $factor}]
    }
    set omegas [sweep]
    set measured [dict create omegas $omegas]
    foreach part {single double} {
        dict set measured $part series [lmap omega $omegas {series_at [dict get $table $part] $omega}]
        foreach port {1 2} {
            dict set measured $part shunt$port [lmap omega $omegas {shunt_at [dict get $table shunt] $port $omega}]
        }
    }
    return $measured
}

proc judged {table measured} {
    ::twinpin::selfcheck::failures [::twinpin::selfcheck::rows $table [::twinpin::selfcheck::extract $table $measured]]
}

proc largest_error {table measured method} {
    set worst 0.0
    foreach row [::twinpin::selfcheck::rows $table [::twinpin::selfcheck::extract $table $measured]] {
        if {[dict exists $row $method] && [dict get $row $method] ne ""} {
            set worst [expr {max($worst, abs([::twinpin::selfcheck::share [dict get $row $method] [dict get $row reference]]))}]
        }
    }
    return $worst
}

# extraction on synthetic samples

test selfcheck-1 {synthetic samples of Table I give every element within 0.2 % by Cauchy's method} -body {
    set measured [synthetic $paper]
    list [judged $paper $measured] [expr {[largest_error $paper $measured cauchy] < 0.002}]
} -result {{} 1}

test selfcheck-2 {the BiCMOS figures on the same samples lie within 1 %} -body {
    expr {[largest_error $paper [synthetic $paper] bicmos] < 0.01}
} -result 1

test selfcheck-3 {M1 of the double loop moved 2.1 % up fails naming it} -body {
    judged $paper [synthetic $paper {double M1 1.021}]
} -match glob -result {{double M1: Table I 14.140 nH, Cauchy 14.436 nH, +2.09* % off}}

test selfcheck-4 {M1 of the double loop moved 2.1 % down fails naming it} -body {
    judged $paper [synthetic $paper {double M1 0.979}]
} -match glob -result {{double M1: Table I 14.140 nH, Cauchy 13.84* nH, -2.1* % off}}

test selfcheck-5 {M1 of the double loop moved 1.9 % up and down passes} -body {
    list [judged $paper [synthetic $paper {double M1 1.019}]] [judged $paper [synthetic $paper {double M1 0.981}]]
} -result {{} {}}

test selfcheck-6 {Csub2 moved 2.1 % down fails naming it in both models, 1.9 % passes} -body {
    list [judged $paper [synthetic $paper {shunt Csub2 0.979}]] [judged $paper [synthetic $paper {shunt Csub2 0.981}]]
} -match glob -result {{{single Csub2: Table I 132.36 fF, Cauchy 129.5* fF, -2.1* % off} {double Csub2: Table I 132.36 fF, Cauchy 129.5* fF, -2.1* % off}} {}}

test selfcheck-7 {Rdc of the single loop moved 2.1 % up fails, 1.9 % passes} -body {
    list [judged $paper [synthetic $paper {single Rdc 1.021}]] [judged $paper [synthetic $paper {single Rdc 1.019}]]
} -match glob -result {{{single Rdc: Table I 2.2397 Ohm, Cauchy 2.286* Ohm, +2.1* % off}} {}}

test selfcheck-8 {loops listed with the lower resistance first are paired by resistance all the same} -body {
    set swapped $paper
    foreach name {Rs M} {
        dict set swapped double ${name}1 [dict get $paper double ${name}2]
        dict set swapped double ${name}2 [dict get $paper double ${name}1]
    }
    list [judged $swapped [synthetic $swapped]] [judged $swapped [synthetic $swapped {double Rs1 1.03}]]
} -match glob -result {{} {{double Rs1: Table I 2080.3 Ohm, Cauchy 214*.* Ohm, +3.* % off}}}

test selfcheck-9 {data of two loops judged against a table of one fails: the fit finds a second loop} -body {
    set one $paper
    dict set one single [dict remove [dict get $paper double] Rs2 Ls2 M2]
    set data $paper
    dict set data single [dict get $paper double]
    judged $one [synthetic $data]
} -result {{single series: order 2 meets the held-out bound, but Table I gives 1 loop, so Rs1, M1 are not recovered}}

test selfcheck-10 {a loop pole far above the sweep leaves k_ex without a flat region, which fails the check} -body {
    set far $paper
    dict set far single Rs1 1e6
    failure {judged $far [synthetic $far]}
} -result {check fit: BiCMOS k_ex has no flat region (3 points or more with a logarithmic slope within 0.02)}

# flat regions

test selfcheck-11 {the longer flat run is taken when it comes first} -body {
    set omegas {1 2 4 8 16 32 64 128 256 512 1024}
    ::twinpin::selfcheck::flat $omegas {5 5 5 5 5 9 17 3 3 3 3} curve
} -result 5.0

test selfcheck-12 {the longer flat run is taken when it comes last} -body {
    set omegas {1 2 4 8 16 32 64 128 256 512 1024}
    ::twinpin::selfcheck::flat $omegas {3 3 3 3 17 9 5 5 5 5 5} curve
} -result 5.0

test selfcheck-13 {of two flat runs of equal length the higher is taken} -body {
    set omegas {1 2 4 8 16 32 64 128 256 512 1024 2048}
    list [::twinpin::selfcheck::flat $omegas {3 3 3 3 17 40 90 200 5 5 5 5} curve] \
        [::twinpin::selfcheck::flat $omegas {5 5 5 5 17 40 90 200 3 3 3 3} curve]
} -result {5.0 3.0}

test selfcheck-14 {a curve whose slope just passes 0.02 everywhere has no flat region, one just within has} -body {
    set omegas {1 2 4 8 16 32}
    list [failure {::twinpin::selfcheck::flat $omegas [lmap omega $omegas {expr {$omega ** 0.021}}] curve}] \
        [format %.4f [::twinpin::selfcheck::flat $omegas [lmap omega $omegas {expr {$omega ** 0.019}}] curve]]
} -result {{check fit: curve has no flat region (3 points or more with a logarithmic slope within 0.02)} 1.0337}

test selfcheck-15 {points where the curve cannot be formed break a run} -body {
    set omegas {1 2 4 8 16 32}
    failure {::twinpin::selfcheck::flat $omegas {1 1 {} 1 1 -1} curve}
} -result {check fit: curve has no flat region (3 points or more with a logarithmic slope within 0.02)}

test selfcheck-16 {a flat run of 2 points is too short, one of 3 is enough (a point is flat with both its neighbours)} -body {
    set omegas {1 2 4 8 16 32 64 128 256}
    list [failure {::twinpin::selfcheck::flat $omegas {9 3 100 7 7 7 7 100 1} curve}] \
        [::twinpin::selfcheck::flat $omegas {9 3 100 7 7 7 7 7 100} curve]
} -result {{check fit: curve has no flat region (3 points or more with a logarithmic slope within 0.02)} 7.0}

test selfcheck-17 {a lowest decade of 2 points fails, one of 3 gives the intercept} -body {
    list [failure {::twinpin::selfcheck::quasi_static {1 5 11 20} {2 3 4 5} "series R"}] \
        [::twinpin::selfcheck::quasi_static {1 2 3 11} {2.0 5.0 10.0 0.0} "series R"]
} -result {{check fit: series R: the lowest decade holds 2 points, fewer than 3} 1.0}

# Table I

test selfcheck-18 {the fixture's reading gives coupling factors of 0.364 and 0.317 for the double loop} -body {
    lmap factor [::twinpin::selfcheck::couplings $fixture double [dict get $paper double]] {format %.3f $factor}
} -result {0.364 0.317}

test selfcheck-19 {the scan's 1 pH loop inductance fails on its coupling factor} -body {
    failure {::twinpin::selfcheck::table [file join $cases picohenry.tcl]}
} -match glob -result {*/cases/selfcheck/picohenry.tcl: single loop 1 has a coupling factor of 397.5, not below one}

test selfcheck-20 {a coupling factor just past one fails, just below passes} -body {
    set values [dict get $paper single]
    set limit [expr {sqrt([dict get $values Ldc] * [dict get $values Ls1])}]
    dict set values M1 [expr {1.001 * $limit}]
    set past [failure {::twinpin::selfcheck::couplings case single $values}]
    dict set values M1 [expr {0.999 * $limit}]
    list $past [format %.3f [::twinpin::selfcheck::couplings case single $values]]
} -result {{case: single loop 1 has a coupling factor of 1.001, not below one} 0.999}

test selfcheck-21 {squared coupling factors of two loops that sum just past one fail, just below pass} -body {
    set values [dict get $paper double]
    set limit [expr {sqrt([dict get $values Ldc] * [dict get $values Ls1])}]
    foreach loop {1 2} {
        dict set values M$loop [expr {sqrt(1.001 / 2.0) * $limit}]
    }
    set past [failure {::twinpin::selfcheck::couplings case double $values}]
    foreach loop {1 2} {
        dict set values M$loop [expr {sqrt(0.999 / 2.0) * $limit}]
    }
    list $past [lmap factor [::twinpin::selfcheck::couplings case double $values] {format %.4f $factor}]
} -result {{case: double loops have squared coupling factors that sum to 1.001, not below one} {0.7068 0.7068}}

test selfcheck-22 {a fixture without an element fails naming it} -body {
    failure {::twinpin::selfcheck::table [file join $cases no_gsub2.tcl]}
} -match glob -result {*/cases/selfcheck/no_gsub2.tcl: shunt has no Gsub2}

test selfcheck-23 {a garbled fixture fails naming it} -body {
    failure {::twinpin::selfcheck::table [file join $cases unbalanced.tcl]}
} -match glob -result {*/cases/selfcheck/unbalanced.tcl: does not evaluate: *}

test selfcheck-24 {a missing fixture fails the check naming it} -body {
    failure {::twinpin::selfcheck::check /nokit/spiral_inductor_table1.tcl [file join $scratch missing]}
} -result {/nokit/spiral_inductor_table1.tcl: cannot read file}

# raw files

test selfcheck-25 {a garbled raw file fails naming it} -body {
    failure {::twinpin::selfcheck::measure [file join $cases garbled paper_loops.raw]}
} -match glob -result {*/cases/selfcheck/garbled/paper_loops.raw:7: plot 1: No. Points is not a count: "5l"}

test selfcheck-26 {a truncated raw file fails naming it} -body {
    failure {::twinpin::selfcheck::measure [file join $cases truncated paper_loops.raw]}
} -match glob -result {*/cases/selfcheck/truncated/paper_loops.raw:17: plot 1: truncated data, *}

# ngspice

test selfcheck-27 {the whole check on ngspice recovers every element within 2 %} -body {
    file delete -force $scratch
    ::twinpin::selfcheck::check $fixture [file join $scratch run]
} -match glob -output {model   element  Table I *
double  M2       12.328 nH     12.3* nH *
BiCMOS figures are a second method, printed beside Cauchy's and not gated
check fit: all 22 elements of both models within 2 % of Table I
}

# 1 GHz, the 31st point: w = 6.2832e9, w^2 M^2 = 8714.1 Ohm^2, Rs^2 + (wLs)^2 = 9.0796e8 Ohm^2,
# so Z = 2.2397 + 0.28284 + j(8.7764 - 0.060303) = 2.5225 + j8.7161 Ohm
test selfcheck-28 {the simulated single-loop series impedance at 1 GHz equals the hand figure} -body {
    set measured [::twinpin::selfcheck::measure [file join $scratch run paper_loops.raw]]
    set omega [lindex [dict get $measured omegas] 30]
    lassign [lindex [dict get $measured single series] 30] re im
    set omega_hand [expr {2.0 * acos(-1.0) * 1e9}]
    set square [expr {($omega_hand * 14.857e-9) ** 2}]
    set size [expr {29470.0 ** 2 + ($omega_hand * 1e-6) ** 2}]
    set re_hand [expr {2.2397 + $square * 29470.0 / $size}]
    set im_hand [expr {$omega_hand * 1.3968e-9 - $square * $omega_hand * 1e-6 / $size}]
    list [expr {abs($omega / $omega_hand - 1.0) < 1e-9}] [format %.4f $re_hand] [format %.4f $im_hand] \
        [expr {abs($re / $re_hand - 1.0) < 1e-6}] [expr {abs($im / $im_hand - 1.0) < 1e-6}]
} -result {1 2.5225 8.7161 1 1}

file delete -force $scratch
cleanupTests
