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

test logic-1 {xnor truth table} -body {
    lmap vector [::twinpin::logic::vectors {A B}] {::twinpin::logic::evaluate "(!A&!B) | (A&B)" $vector}
} -result {1 0 0 1}

test logic-2 {postfix not, juxtaposed and, plus and xor} -body {
    list [::twinpin::logic::evaluate "A' B + C" {A 0 B 1 C 0}] \
        [::twinpin::logic::evaluate "A' B + C" {A 1 B 1 C 0}] \
        [::twinpin::logic::evaluate "A ^ B" {A 1 B 1}] \
        [::twinpin::logic::evaluate "A * B" {A 1 B 1}]
} -result {1 0 0 1}

test logic-3 {xnor2 pins switch in both senses and never hold} -body {
    ::twinpin::logic::sides "(!A&!B) | (A&B)" {A B} A
} -result {switching {{side {B 0} sense negative_unate} {side {B 1} sense positive_unate}} held {}}

test logic-4 {a nand side input low holds the output} -body {
    ::twinpin::logic::sides "!(A&B)" {A B} A
} -result {switching {{side {B 1} sense negative_unate}} held {{side {B 0} output 1}}}

test logic-5 {garbled and incomplete functions fail} -body {
    list [failure {::twinpin::logic::compile "(A & B"}] \
        [failure {::twinpin::logic::compile "A & & B"}] \
        [failure {::twinpin::logic::compile ""}] \
        [failure {::twinpin::logic::evaluate "A & B" {A 1}}]
} -result {{function: missing ) in (A & B} {function: unexpected '&' in A & & B} {function: empty function} {function: no value for B in A & B}}

test logic-6 {inverted inputs of a2bb2oi: A1_N switches Y positive where A2_N is low and B1 B2 not both high} -body {
    set function "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"
    set sides [::twinpin::logic::sides $function {A1_N A2_N B1 B2} A1_N]
    list [dict get $sides switching] [lmap entry [dict get $sides held] {dict get $entry output}]
} -result {{{side {A2_N 0 B1 0 B2 0} sense positive_unate} {side {A2_N 0 B1 0 B2 1} sense positive_unate} {side {A2_N 0 B1 1 B2 0} sense positive_unate}} {0 1 1 1 0}}

test logic-7 {mux2i select switches in both senses and is held where the data inputs agree} -body {
    ::twinpin::logic::sides "(!A0&!S) | (!A1&S)" {A0 A1 S} S
} -result {switching {{side {A0 0 A1 1} sense negative_unate} {side {A0 1 A1 0} sense positive_unate}} held {{side {A0 0 A1 0} output 1} {side {A0 1 A1 1} output 0}}}

test logic-8 {a buffer has one switching vector with no side input and none held} -body {
    ::twinpin::logic::sides "(A)" {A} A
} -result {switching {{side {} sense positive_unate}} held {}}

test logic-9 {a function pin missing from the inputs fails} -body {
    failure {::twinpin::logic::sides "(A1_N&!B1) | (A2_N&!B1)" {A1_N B1} A1_N}
} -result {function: no value for A2_N in (A1_N&!B1) | (A2_N&!B1)}

cleanupTests
