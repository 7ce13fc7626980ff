package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require twinpin

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set small [file join $cases small.lib]
set small_text [::twinpin::read_file $small]

proc small_library {{map {}}} {
    return [lindex [::twinpin::liberty::parse_text [string map $map $::small_text] small.lib] 0]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# round trip

test liberty-parse-1 {the small library has the expected shape} -body {
    set library [small_library]
    list [dict get $library type] [dict get $library names] \
        [llength [::twinpin::liberty::children $library cell]] \
        [::twinpin::liberty::complexes $library define] \
        [::twinpin::liberty::complexes $library technology] \
        [llength [::twinpin::liberty::complexes $library voltage_map]] \
        [::twinpin::liberty::attribute $library comment] \
        [::twinpin::liberty::attribute $library default_wire_load_mode]
} -result {library {{"twinpin_small"}} 2 {{def_sim_opt library string} {sim_opt timing string}} {{{"cmos"}}} 4 {"a \"quoted\" word"} top}

test liberty-parse-2 {a continued values row is joined, also inside a string} -body {
    set library [small_library]
    set table [::twinpin::liberty::child [::twinpin::liberty::child \
        [::twinpin::liberty::child $library cell sky130_fd_sc_hd__inv_1] pin Y] timing {}]
    set values [lindex [::twinpin::liberty::complexes [lindex [::twinpin::liberty::children $table cell_fall] 0] values] 0]
    list [llength $values] [lindex $values 1]
} -result {3 {"0.0258394000, 0.0373346000, 0.1556234000"}}

test liberty-parse-3 {CRLF line ends give the same tree} -body {
    set crlf [lindex [::twinpin::liberty::parse_text [string map [list \n \r\n] $small_text] crlf.lib] 0]
    expr {$crlf eq [small_library]}
} -result 1

test liberty-parse-4 {a value may run over several tokens, and a missing ';' ends at the next statement} -body {
    ::twinpin::liberty::parse_text "library (x) \{\n  a : 1 + 2 ;\n  b : 3\n  c (4)\n  d : 1/2 ;\n\}\n" inline.lib
} -result {{type library names x items {{simple a {1 + 2}} {simple b 3} {complex c 4} {simple d 1/2}}}}

test liberty-roundtrip-1 {parse, write and parse again gives the same tree} -body {
    set library [small_library]
    set text [::twinpin::liberty::write_text $library]
    set again [lindex [::twinpin::liberty::parse_text $text written] 0]
    list [expr {$again eq $library}] [::twinpin::liberty::compare $library $again]
} -result {1 {}}

test liberty-roundtrip-2 {written layout} -body {
    set lines [split [::twinpin::liberty::write_text [small_library]] \n]
    set start [lsearch -glob $lines "*cell_rise (*"]
    list [lindex $lines end] [lindex $lines 0] [lindex $lines 1] [lindex $lines 10] {*}[lrange $lines $start [expr {$start + 6}]]
} -result [list {} "library (\"twinpin_small\") \{" \
    {    define (def_sim_opt, library, string) ;} \
    {    comment : "a \"quoted\" word" ;} \
    "                cell_rise (\"del_1_3_3\") \{" \
    {                    index_1 ("0.0100000000, 0.1224740000, 1.5000000000") ;} \
    {                    index_2 ("0.0005000000, 0.0227538000, 0.2900300000") ;} \
    "                    values (\"0.0275017000, 0.0455936000, 0.3147736000\", \\" \
    "                        \"0.0461477000, 0.0631958000, 0.3310772000\", \\" \
    {                        "0.2927534000, 0.3813830000, 0.9721643000") ;} \
    "                \}"]

test liberty-roundtrip-3 {write_path and a gzip copy read back in memory} -setup {
    set folder [makeDirectory liberty_roundtrip]
} -body {
    set library [small_library]
    set path [file join $folder copy.lib]
    ::twinpin::liberty::write_path $library $path
    set channel [open $path.gz wb]
    puts -nonewline $channel [zlib gzip [::twinpin::read_file $path]]
    close $channel
    list [expr {[lindex [::twinpin::liberty::parse_file $path] 0] eq $library}] \
        [expr {[lindex [::twinpin::liberty::parse_file $path.gz] 0] eq $library}]
} -cleanup {
    removeDirectory liberty_roundtrip
} -result {1 1}

test liberty-roundtrip-4 {a one-value values table stays on one line} -body {
    ::twinpin::liberty::write_text [::twinpin::liberty::group fall_power {{"power_inputs_1"}} [list \
        [::twinpin::liberty::complex values {{"0.1, 0.2"}}]]]
} -result "fall_power (\"power_inputs_1\") \{\n    values (\"0.1, 0.2\") ;\n\}\n"

test liberty-bytes-1 {UTF-8 and Latin-1 bytes come back unchanged, from a plain and a gzip file} -setup {
    set folder [makeDirectory liberty_bytes]
    set bytes "library (x) \{\n  comment : \"1 \xc2\xb5m and \xb5\" ;\n\}\n"
    set plain [file join $folder plain.lib]
    set channel [open $plain wb]
    puts -nonewline $channel $bytes
    close $channel
    set channel [open $plain.gz wb]
    puts -nonewline $channel [zlib gzip $bytes]
    close $channel
} -body {
    set results {}
    foreach path [list $plain $plain.gz] {
        set copy [file join $folder copy.lib]
        ::twinpin::liberty::write_path [lindex [::twinpin::liberty::parse_file $path] 0] $copy
        set channel [open $copy rb]
        lappend results [expr {[read $channel] eq [::twinpin::liberty::write_text [lindex [::twinpin::liberty::parse_text $bytes x] 0]]}] \
            [string length [::twinpin::liberty::attribute [lindex [::twinpin::liberty::parse_file $path] 0] comment]]
        close $channel
    }
    set results
} -cleanup {
    removeDirectory liberty_bytes
} -result {1 13 1 13}

test liberty-bytes-2 {a character beyond one byte is refused on writing} -body {
    failure {::twinpin::liberty::write_path [::twinpin::liberty::group library x [list [::twinpin::liberty::simple comment "\"\u00b5\u2126\""]]] [file join [temporaryDirectory] never.lib]}
} -match glob -result "*never.lib: character \u2126 lies beyond one byte and cannot be written"

# bad input

foreach {name line message} {
    truncated.lib 6 {file ends inside pin ("A") opened at line 5, its closing brace is missing}
    unbalanced.lib 7 {closing brace without a group}
    unterminated_string.lib 5 {unterminated string}
    unterminated_comment.lib 3 {unterminated comment}
    garbled_values.lib 9 {garbled number '0.06x1' in values}
    top_level.lib 2 {unknown top-level token 'delay_model', only groups may appear here}
    empty.lib 1 {empty file, no group found}
    comments_only.lib 1 {empty file, no group found}
} {
    test liberty-bad-$name "$name fails naming file and line" -body {
        failure {::twinpin::liberty::parse_file [file join $cases $name]}
    } -result "[file join $cases $name]:$line: $message"
}

test liberty-bad-source {parse_text names its source} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  a : 1 ;\n  b ( \"1\" \n" inline.lib}
} -result {inline.lib:3: file ends inside the arguments of b}

test liberty-bad-statements {malformed statements name their line} -body {
    lmap text [list \
        "library (x) \{\n  a : ;\n\}\n" \
        "library (x) \{\n  a 1 ;\n\}\n" \
        "library (x) \{\n\n  a (1,,2) ;\n\}\n" \
        "library (x) \{\n  a : 1 \\ 2 ;\n\}\n" \
        "library (x) \{\n  a : 1 / 2 ;\n\}\n" \
        "library (x) \{\n\}\nlibrary (y) ;\n"] {
        failure {::twinpin::liberty::parse_text $text inline.lib}
    }
} -result {{inline.lib:2: attribute a has no value} {inline.lib:2: expected ':' or '(' after 'a'} {inline.lib:3: empty argument in a} {inline.lib:2: stray backslash} {inline.lib:2: stray '/'} {inline.lib:3: unknown top-level token 'library', only groups may appear here}}

test liberty-bad-missing-file {a missing file fails} -body {
    failure {::twinpin::liberty::parse_file [file join $cases nothing_here.lib]}
} -result "[file join $cases nothing_here.lib]: cannot read file"

test liberty-bad-gzip {a .gz that is not gzip fails} -setup {
    set folder [makeDirectory liberty_gzip]
    ::twinpin::write_file [file join $folder plain.lib.gz] "library (x) \{\n\}\n"
} -body {
    failure {::twinpin::liberty::parse_file [file join $folder plain.lib.gz]}
} -cleanup {
    removeDirectory liberty_gzip
} -match glob -result "*/plain.lib.gz: cannot decompress: *"

test liberty-numbers-1 {the number syntax at its edges} -body {
    list [::twinpin::liberty::numbers {"0.0100, 1.0e-2, -5, .5, 2E+1"}] \
        [failure {::twinpin::liberty::numbers {"0.01, 1.0e"}}] \
        [failure {::twinpin::liberty::numbers {"0.01, , 0.02"}}] \
        [::twinpin::liberty::numbers 010]
} -result {{0.01 0.01 -5.0 0.5 20.0} {liberty numbers: '1.0e' is not a number in "0.01, 1.0e"} {liberty numbers: '' is not a number in "0.01, , 0.02"} 10.0}

test liberty-numbers-2 {index rows are checked like values} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  cell_rise (t) \{\n    index_1 (\"0.01, nan\") ;\n  \}\n\}\n" index.lib}
} -result {index.lib:3: garbled number 'nan' in index_1}

# lexer

proc lex {text} {
    lassign [::twinpin::num::liberty_lex $text lex.lib 1] tokens kinds lines
    return [list $tokens $kinds $lines]
}

test liberty-lex-1 {kinds of punctuation, numbers, number lists, strings and words} -body {
    lex "a : 1.5e-3 ; b (\"0.1, -2, .5E+1\", \"x\", w) \{ \} ,"
} -result {{a : 1.5e-3 {;} b ( {"0.1, -2, .5E+1"} , {"x"} , w ) \{ \} ,} {w:n;w(n,q,w){},} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

test liberty-lex-2 {number syntax at its edges, a leading plus is no number} -body {
    lindex [lex {1. .5 -.5 +1 1e+5 1e 1.2.3 0x1 "" " 1 , 2 " "1,,2" "1 2" nan "+0.3, 0.4"}] 1
} -result nnnwnwwwqnqqwq

test liberty-lex-3 {comments and continuations are dropped and lines are counted} -body {
    lex "a /* one\ntwo */ b // three\n\\\nc \"d\\\ne\" f\r\ng"
} -result {{a b c {"de"} f g} wwwqww {1 2 4 4 5 6}}

test liberty-lex-4 {escapes stay as written} -body {
    lindex [lex {"a \"b\" \\ c" 'x'}] 0
} -result {{"a \"b\" \\ c"} 'x'}

test liberty-lex-5 {a slash joins a word unless a comment starts} -body {
    lindex [lex {1/2 a/b*c d/*e*/ f//g}] 0
} -result {1/2 a/b*c d f}

test liberty-lex-6 {lexer errors name the line where the token starts} -body {
    lmap text [list "a\n\"open\nb\"" "a\n/* open" "a\n/ b" "a\n\\ b" "a \"end\\"] {
        failure {lex $text}
    }
} -result {{lex.lib:2: unterminated string} {lex.lib:2: unterminated comment} {lex.lib:2: stray '/'} {lex.lib:2: stray backslash} {lex.lib:1: unterminated string}}

test liberty-lex-7 {the first line number is taken as given} -body {
    lindex [::twinpin::num::liberty_lex "a\nb" frag.lib 40] 2
} -result {40 41}

test liberty-lex-8 {kinds are cut into shape and terminator pairs, equal shapes sharing one object} -body {
    lindex [::twinpin::num::liberty_lex "g (x) \{ a : 1 ; b : 2 ; \} ; c" pieces.lib 1] 3
} -result {w(w) \{ w:n {;} w:n {;} {} \} {} {;} w {}}

# statements of unusual shape

test liberty-shape-1 {a closing brace may be followed by a semicolon, a second one fails} -body {
    list [::twinpin::liberty::parse_text "library (x) \{\n  g () \{\n  \} ;\n\}\n" ok.lib] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n  a : 1 ;;\n\}\n" bad.lib}]
} -result {{{type library names x items {{group {type g names {} items {}}}}}} {bad.lib:2: unexpected ';'}}

test liberty-shape-2 {a value runs up to a closing brace, and a complex attribute may end without a semicolon} -body {
    ::twinpin::liberty::parse_text "library (x) \{\n  a : 1\n\}\nlibrary (y) \{\n  b (1, 2)\n  c (3) \}\n" shape.lib
} -result {{type library names x items {{simple a 1}}} {type library names y items {{complex b {1 2}} {complex c 3}}}}

test liberty-shape-3 {arguments of several words, group names of several arguments} -body {
    ::twinpin::liberty::parse_text "library (x) \{\n  a (b c, \"d\") ;\n  g (1, two) \{ \}\n\}\n" shape.lib
} -result {{type library names x items {{complex a {{b c} {"d"}}} {group {type g names {1 two} items {}}}}}}

test liberty-shape-4 {a quoted string is no statement name} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  \"a\" : 1 ;\n\}\n" shape.lib}
} -result {shape.lib:2: unexpected '"a"'}

test liberty-shape-5 {an unterminated group names the line where it opens} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  g () \{\n    a : 1 ;\n\n" open.lib}
} -result {open.lib:3: file ends inside g () opened at line 2, its closing brace is missing}

test liberty-shape-6 {a numeric attribute refuses a quoted word and two words} -body {
    list [failure {::twinpin::liberty::parse_text "library (x) \{\n  t () \{\n    values (\"1, 2\", \\\n      \"a, 2\") ;\n  \}\n\}\n" v.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n  t () \{\n    index_1 (1 2) ;\n  \}\n\}\n" v.lib}] \
        [::twinpin::liberty::parse_text "library (x) \{\n  t () \{\n    index_1 (0.5) ;\n  \}\n\}\n" v.lib]
} -result {{v.lib:4: garbled number 'a' in values} {v.lib:3: garbled number '1 2' in index_1} {{type library names x items {{group {type t names {} items {{complex index_1 0.5}}}}}}}}

test liberty-shape-7 {a leading plus in a table is refused, as OpenSTA misreads it} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  t () \{\n    values (\"+0.3, 0.4\") ;\n  \}\n\}\n" plus.lib}
} -result {plus.lib:3: garbled number '+0.3' in values}

# access and editing

test liberty-access-1 {attribute, attribute_or, child and their errors} -body {
    set cell [::twinpin::liberty::child [small_library] cell sky130_fd_sc_hd__inv_1]
    list [::twinpin::liberty::attribute $cell area] \
        [::twinpin::liberty::attribute_or $cell dont_use none] \
        [failure {::twinpin::liberty::attribute $cell dont_use}] \
        [failure {::twinpin::liberty::child $cell pin Z}] \
        [llength [::twinpin::liberty::children $cell]] \
        [llength [::twinpin::liberty::children $cell pin]]
} -result {3.7536000000 none {cell(sky130_fd_sc_hd__inv_1): no attribute dont_use} {cell(sky130_fd_sc_hd__inv_1): no pin group named Z} 4 2}

test liberty-access-2 {quote and unquote} -body {
    list [::twinpin::liberty::quote {a "b"}] [::twinpin::liberty::unquote {"a \"b\""}] \
        [::twinpin::liberty::unquote plain] [::twinpin::liberty::unquote {"}]
} -result {{"a \"b\""} {a "b"} plain {"}}

test liberty-edit-1 {set_attribute replaces the first or appends} -body {
    set cell [::twinpin::liberty::group cell {{"c"}} [list \
        [::twinpin::liberty::simple area 1.0] [::twinpin::liberty::simple area 2.0]]]
    set cell [::twinpin::liberty::set_attribute $cell area 3.0]
    set cell [::twinpin::liberty::set_attribute $cell dont_use true]
    dict get $cell items
} -result {{simple area 3.0} {simple area 2.0} {simple dont_use true}}

test liberty-edit-2 {append_item and remove_children} -body {
    set cell [::twinpin::liberty::group cell {{"c"}} {}]
    foreach name {A B} {
        set cell [::twinpin::liberty::append_item $cell [list group [::twinpin::liberty::group pin [list "\"$name\""] {}]]]
    }
    set cell [::twinpin::liberty::append_item $cell [::twinpin::liberty::complex define {a b c}]]
    list [llength [::twinpin::liberty::children [::twinpin::liberty::remove_children $cell pin B] pin]] \
        [llength [::twinpin::liberty::children [::twinpin::liberty::remove_children $cell pin] pin]] \
        [llength [dict get [::twinpin::liberty::remove_children $cell pin] items]] \
        [failure {::twinpin::liberty::append_item $cell {simple area}}]
} -result {1 0 1 {cell(c): not a Liberty item: simple area}}

# compare

test liberty-compare-1 {0.0100 and 1.0e-2 are equal, also inside a quoted list} -body {
    set a [small_library {
        "area : 3.7536000000" "area : 3.7536"
        "0.0100000000, 0.1224740000, 1.5000000000" "1.0e-2, 0.122474, 1.5"}]
    list [::twinpin::liberty::compare [small_library] $a] [::twinpin::liberty::compare $a [small_library]]
} -result {{} {}}

test liberty-compare-2 {a one-digit change in a table value, both ways} -body {
    set changed [small_library {0.0373346000 0.0373347000}]
    list [::twinpin::liberty::compare [small_library] $changed] [::twinpin::liberty::compare $changed [small_library]]
} -result [list \
    {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()/cell_fall(del_1_3_3)/values: 0.0373346000 against 0.0373347000 at entry 2 in value 2} \
    {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()/cell_fall(del_1_3_3)/values: 0.0373347000 against 0.0373346000 at entry 2 in value 2}]

test liberty-compare-3 {a simple value change} -body {
    ::twinpin::liberty::compare [small_library] [small_library {"rise_capacitance : 0.0025080000" "rise_capacitance : 0.0025090000"}]
} -result {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(A)/rise_capacitance: 0.0025080000 against 0.0025090000}

test liberty-compare-4 {a dropped attribute, both ways} -body {
    set dropped [small_library {"cell_footprint : \"sky130_fd_sc_hd__inv\";" ""}]
    list [::twinpin::liberty::compare [small_library] $dropped] [::twinpin::liberty::compare $dropped [small_library]]
} -result {{library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/cell_footprint: only in the first} {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/cell_footprint: only in the second}}

test liberty-compare-5 {a reordered group, both ways} -body {
    set library [small_library]
    set cell [::twinpin::liberty::child $library cell sky130_fd_sc_hd__inv_1]
    set items [dict get $cell items]
    set first [lsearch -index 0 -all $items group]
    set swapped $items
    lset swapped [lindex $first 0] [lindex $items [lindex $first 1]]
    lset swapped [lindex $first 1] [lindex $items [lindex $first 0]]
    dict set cell items $swapped
    set items [dict get $library items]
    set position [lsearch -exact $items [list group [::twinpin::liberty::child $library cell sky130_fd_sc_hd__inv_1]]]
    dict set library items [lreplace $items $position $position [list group $cell]]
    list [::twinpin::liberty::compare [small_library] $library] [::twinpin::liberty::compare $library [small_library]]
} -result {{library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1): pg_pin(VGND) and pg_pin(VPWR) are in a different order} {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1): pg_pin(VPWR) and pg_pin(VGND) are in a different order}}

test liberty-compare-6 {an added cell, both ways} -body {
    set library [small_library]
    set extra [::twinpin::liberty::group cell {{"sky130_fd_sc_hd__inv_2"}} [list [::twinpin::liberty::simple area 3.75]]]
    set added [::twinpin::liberty::append_item $library [list group $extra]]
    list [::twinpin::liberty::compare $library $added] [::twinpin::liberty::compare $added $library]
} -result {{library(twinpin_small)/cell(sky130_fd_sc_hd__inv_2): only in the second} {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_2): only in the first}}

test liberty-compare-7 {text compares exactly after unquoting} -body {
    list [::twinpin::liberty::compare [small_library] [small_library {"default_wire_load_mode : top" "default_wire_load_mode : \"top\""}]] \
        [::twinpin::liberty::compare [small_library] [small_library {{function : "(!A)"} {function : "!A"}}]] \
        [::twinpin::liberty::compare [small_library] [small_library {twinpin_small twinpin_other}]]
} -result {{} {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/function: (!A) against !A} {library(twinpin_small) against library(twinpin_other)}}

test liberty-compare-8 {a table with one entry fewer} -body {
    ::twinpin::liberty::compare [small_library] [small_library {"0.0005000000, 0.0227538000, 0.2900300000\");\n                    values(\"0.0154135000" "0.0005000000, 0.0227538000\");\n                    values(\"0.0154135000"}]
} -result {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()/cell_fall(del_1_3_3)/index_2: 3 entries against 2}

test liberty-compare-9 {numbers compare as exact decimals, not as doubles} -body {
    list [::twinpin::liberty::compare_values 0.10000000000000000001 0.1] \
        [::twinpin::liberty::compare_values 0.1 0.10000000000000000001] \
        [::twinpin::liberty::compare_values {"1e-02, -0.0"} {"0.0100, 0"}] \
        [::twinpin::liberty::decimal -1.50e3] [::twinpin::liberty::decimal 5E+008] \
        [failure {::twinpin::liberty::decimal 1.2.3}]
} -result {{0.10000000000000000001 against 0.1} {0.1 against 0.10000000000000000001} {} -15e2 5e8 {liberty compare: '1.2.3' is not a number}}

test liberty-compare-10 {two groups of one label swapped show as a value difference} -body {
    set library [small_library]
    set text [::twinpin::liberty::write_text $library]
    set first [string first "cell_fall (" $text]
    set second [string first "cell_rise (" $text]
    set end [expr {[string first "\}" $text $second] + 1}]
    set rise [string range $text $second $end-1]
    set fall [string range $text $first $second-1]
    set swapped [lindex [::twinpin::liberty::parse_text "[string range $text 0 $first-1]$rise\n$fall[string range $text $end end]" swapped.lib] 0]
    ::twinpin::liberty::compare $library $swapped
} -result {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing(): cell_fall(del_1_3_3) and cell_rise(del_1_3_3) are in a different order}

test liberty-compare-11 {repeated unnamed groups are told apart by their occurrence} -body {
    set text "library (x) \{\n  cell (c) \{\n    leakage_power () \{ value : 1 ; \}\n    leakage_power () \{ value : 2 ; \}\n    leakage_power () \{ value : 3 ; \}\n  \}\n\}\n"
    set library [lindex [::twinpin::liberty::parse_text $text full.lib] 0]
    set changed [lindex [::twinpin::liberty::parse_text [string map {"value : 2" "value : 4"} $text] changed.lib] 0]
    set dropped [lindex [::twinpin::liberty::parse_text [string map {"    leakage_power () \{ value : 3 ; \}\n" ""} $text] dropped.lib] 0]
    list [::twinpin::liberty::compare $library $changed] [::twinpin::liberty::compare $library $dropped] \
        [::twinpin::liberty::compare $dropped $library]
} -result {{library(x)/cell(c)/leakage_power()[2]/value: 2 against 4} {library(x)/cell(c)/leakage_power()[3]: only in the first} {library(x)/cell(c)/leakage_power()[3]: only in the second}}

test liberty-compare-12 {a shifted decimal point is a different number} -body {
    list [::twinpin::liberty::compare_values 0.5 5] [::twinpin::liberty::compare_values 100 1] \
        [::twinpin::liberty::compare_values 100 1e2] [::twinpin::liberty::decimal 0.5] [::twinpin::liberty::decimal 100]
} -result {{0.5 against 5} {100 against 1} {} 5e-1 1e2}

test liberty-compare-cli-1 {lib compare exits 0, 1 on a difference and 2 on a file it cannot read} -setup {
    set folder [makeDirectory liberty_cli]
    set changed [file join $folder changed.lib]
    ::twinpin::write_file $changed [string map {0.0025080000 0.0025080001} $small_text]
} -body {
    set twinpin [file join $::twinpin::home bin twinpin]
    set results {}
    foreach pair [list [list $small $small] [list $small $changed] [list $small [file join $folder none.lib]]] {
        set status [catch {exec [info nameofexecutable] $twinpin lib compare {*}$pair} output options]
        set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
        lappend results $code [string map [list $folder FOLDER] [lindex [split $output \n] 0]]
    }
    set results
} -cleanup {
    removeDirectory liberty_cli
} -result {0 equal 1 {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(A)/rise_capacitance: 0.0025080000 against 0.0025080001} 2 {twinpin: FOLDER/none.lib: cannot read file}}

# merge

proc one_cell {cell {map {}}} {
    set library [small_library $map]
    foreach other {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} {
        if {$other ne $cell} {
            set library [::twinpin::liberty::remove_children $library cell $other]
        }
    }
    return $library
}

test liberty-merge-1 {two libraries of one cell each join in input order} -body {
    set merged [::twinpin::liberty::merge [list [one_cell sky130_fd_sc_hd__buf_1] [one_cell sky130_fd_sc_hd__inv_1]] twinpin_merged]
    list [dict get $merged names] \
        [lmap cell [::twinpin::liberty::children $merged cell] {dict get $cell names}] \
        [::twinpin::liberty::compare [::twinpin::liberty::remove_children $merged cell] \
            [::twinpin::liberty::remove_children [small_library {twinpin_small twinpin_merged}] cell]]
} -result {{{"twinpin_merged"}} {{{"sky130_fd_sc_hd__buf_1"}} {{"sky130_fd_sc_hd__inv_1"}}} {}}

test liberty-merge-2 {the first name stays without NAME, and a new template is joined} -body {
    set second [one_cell sky130_fd_sc_hd__inv_1 {del_1_3_3 del_1_3_3_b}]
    set merged [::twinpin::liberty::merge [list [one_cell sky130_fd_sc_hd__buf_1] $second]]
    list [dict get $merged names] \
        [lmap template [::twinpin::liberty::children $merged lu_table_template] {dict get $template names}] \
        [lsearch -exact [lmap item [dict get $merged items] {lindex $item 1}] voltage_map]
} -result {{{"twinpin_small"}} {{{"del_1_3_3"}} {{"del_1_3_3_b"}}} 15}

test liberty-merge-3 {a duplicate cell is refused} -body {
    failure {::twinpin::liberty::merge [list [one_cell sky130_fd_sc_hd__inv_1] [small_library]]}
} -result {liberty merge: cell sky130_fd_sc_hd__inv_1 is in input 1 and again in input 2}

test liberty-merge-4 {a differing header attribute is refused, both ways} -body {
    set low [one_cell sky130_fd_sc_hd__inv_1 {"nom_voltage : 1.8000000000" "nom_voltage : 1.6000000000"}]
    set high [one_cell sky130_fd_sc_hd__buf_1]
    list [failure {::twinpin::liberty::merge [list $high $low]}] [failure {::twinpin::liberty::merge [list $low $high]}]
} -result {{liberty merge: header of input 2 differs from input 1: library(twinpin_small)/nom_voltage: 1.8000000000 against 1.6000000000} {liberty merge: header of input 2 differs from input 1: library(twinpin_small)/nom_voltage: 1.6000000000 against 1.8000000000}}

test liberty-merge-5 {a template that differs under the same name is refused} -body {
    set other [one_cell sky130_fd_sc_hd__inv_1 {{index_1("1, 2, 3");
        index_2("1, 2, 3");} {index_1("1, 2, 3");
        index_2("1, 2, 4");}}]
    failure {::twinpin::liberty::merge [list [one_cell sky130_fd_sc_hd__buf_1] $other]}
} -result {liberty merge: template lu_table_template(del_1_3_3) of input 2 differs from input 1: lu_table_template(del_1_3_3)/index_2: 3 against 4 at entry 3}

test liberty-merge-6 {merge needs library groups} -body {
    list [failure {::twinpin::liberty::merge {}}] \
        [failure {::twinpin::liberty::merge [list [::twinpin::liberty::group cell {c} {}]]}]
} -result {{liberty merge: no library given} {liberty merge: cell(c) is not a library group}}

cleanupTests
