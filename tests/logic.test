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

cleanupTests
