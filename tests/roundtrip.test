package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set liberty_cases [file join [file dirname [file normalize [info script]]] cases liberty]
set small [file join $liberty_cases small.lib]

proc roundtrip_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# token counts

test roundtrip-tokens-1 {comments, spacing, continuations and semicolons do not count} -body {
    set first [::twinpin::roundtrip::token_counts "a : \"x\\\ny\" ; /* c */ b (1, 2) ;\r\n// d\n"]
    set second [::twinpin::roundtrip::token_counts "b(1,2)\na:\"xy\""]
    list [dict get $first \"xy\"] [dict size $first] [::twinpin::roundtrip::compare_counts $first $second]
} -result {1 9 {}}

test roundtrip-tokens-2 {a token lost on either side is named with both counts} -body {
    set full [::twinpin::roundtrip::token_counts "define (a, b, c) ; x : 1 ;"]
    set short [::twinpin::roundtrip::token_counts "x : 1 ;"]
    list [::twinpin::roundtrip::compare_counts $full $short] [::twinpin::roundtrip::compare_counts $short $full]
} -result {{token ( occurs 1 times in the original and 0 times in the written file} {token ( occurs 0 times in the original and 1 times in the written file}}

test roundtrip-tokens-3 {one token more of a kind that both sides hold} -body {
    ::twinpin::roundtrip::compare_counts [::twinpin::roundtrip::token_counts "a a b"] \
        [::twinpin::roundtrip::token_counts "a b b"]
} -result {token a occurs 2 times in the original and 1 times in the written file}

test roundtrip-tokens-4 {a long token is cut in the message} -body {
    set long \"[string repeat 0123456789 10]\"
    ::twinpin::roundtrip::compare_counts [::twinpin::roundtrip::token_counts $long] {}
} -result "token \"01234567890123456789012345678901234567890123456789012345... occurs 1 times in the original and 0 times in the written file"

# copy

test roundtrip-copy-1 {the small library survives the round trip, written where asked} -setup {
    set folder [makeDirectory roundtrip_copy]
} -body {
    set written [file join $folder small.lib]
    lassign [::twinpin::roundtrip::copy $small $written] tree total
    list [dict get $tree names] $total \
        [::twinpin::liberty::compare $tree [lindex [::twinpin::liberty::parse_file $written] 0]]
} -cleanup {
    removeDirectory roundtrip_copy
} -result {{{"twinpin_small"}} 333 {}}

test roundtrip-copy-2 {a gzip file is read in memory and written plain} -setup {
    set folder [makeDirectory roundtrip_gzip]
    set packed [file join $folder small.lib.gz]
    set channel [open $packed wb]
    puts -nonewline $channel [zlib gzip [::twinpin::read_file $small]]
    close $channel
} -body {
    set written [file join $folder plain.lib]
    lassign [::twinpin::roundtrip::copy $packed $written] tree total
    list [file tail [::twinpin::roundtrip::written_path $packed]] $total [file exists $written]
} -cleanup {
    removeDirectory roundtrip_gzip
} -result {small.lib 333 1}

test roundtrip-copy-3 {two top-level groups, a garbled file and a missing file fail} -setup {
    set folder [makeDirectory roundtrip_bad]
    ::twinpin::write_file [file join $folder two.lib] "library (a) \{\n\}\nlibrary (b) \{\n\}\n"
} -body {
    set out [file join $folder out.lib]
    list [roundtrip_failure {::twinpin::roundtrip::copy [file join $folder two.lib] $out}] \
        [roundtrip_failure {::twinpin::roundtrip::copy [file join $liberty_cases garbled_values.lib] $out}] \
        [roundtrip_failure {::twinpin::roundtrip::copy [file join $folder none.lib] $out}]
} -cleanup {
    removeDirectory roundtrip_bad
} -match glob -result {{*/two.lib: expected one library group, found 2 groups} {*/garbled_values.lib:9: garbled number '0.06x1' in values} {*/none.lib: cannot read file}}

test roundtrip-copy-4 {the token total agrees with a second, plainer count of the small library} -body {
    set text [::twinpin::read_file $small]
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all {//[^\n]*} $text { }]
    set text [regsub -all {\\\n} $text {}]
    set plain [llength [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:,]|[^\s(){}:;,"]+} $text]]
    set folder [makeDirectory roundtrip_total]
    lassign [::twinpin::roundtrip::copy $small [file join $folder small.lib]] tree total
    removeDirectory roundtrip_total
    list $plain $total
} -result {333 333}

cleanupTests
