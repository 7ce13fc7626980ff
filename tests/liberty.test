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
    unbalanced.lib 7 {closing brace without a group (indentation first disagrees with nesting at line 6, whose brace would close library ("twinpin_bad") opened at line 1)}
    dropped_brace.lib 11 {file ends inside library ("twinpin_bad") opened at line 1, its closing brace is missing (indentation first disagrees with nesting at line 7, inside pin ("A") opened at line 5)}
    extra_brace.lib 6 {unknown top-level token 'time_unit', only groups may appear here (indentation first disagrees with nesting at line 4, whose brace would close cell ("sky130_fd_sc_hd__inv_1") opened at line 2)}
    garbled_prefix.lib 1 {garbled group name '\x00\x01garbagelibrary'}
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

test liberty-bad-garbled-name {a control byte in a group or attribute name is garbled, a printable name is not} -body {
    list [failure {::twinpin::liberty::parse_text "library (x) \{\n  ce\x7fll (c) \{\n  \}\n\}\n" g.lib}] \
        [failure {::twinpin::liberty::parse_text "library\x01 (x) \{\n\}\n" g.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n  \x02 : 1 ;\n\}\n" g.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n\n  a\x03 (1) ;\n\}\n" g.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n  \x1b : 1 2 ;\n\}\n" g.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n  \x1b (1, 2 3) ;\n\}\n" g.lib}] \
        [::twinpin::liberty::parse_text "library (x) \{\n  cell_2 (c) \{\n  \}\n\}\n" g.lib]
} -result {{g.lib:2: garbled group name 'ce\x7fll'} {g.lib:1: garbled group name 'library\x01'} {g.lib:2: garbled attribute name '\x02'} {g.lib:3: garbled attribute name 'a\x03'} {g.lib:2: garbled attribute name '\x1b'} {g.lib:2: garbled attribute name '\x1b'} {{type library names x items {{group {type cell_2 names c items {}}}}}}}

test liberty-hint-1 {consistent indentation gives no hint, tabs count to the next multiple of eight} -body {
    list [failure {::twinpin::liberty::parse_text "library (x) \{\n\tcell (c) \{\n\t\tarea : 1 ;\n\t\}\n" tabs.lib}] \
        [failure {::twinpin::liberty::parse_text "library (x) \{\n\tcell (c) \{\n\t\tarea : 1 ;\n        pin (A) \{\n\t\}\n\}\n" tabs.lib}] \
        [lmap row [list "\t  x" "   \t x" "" "x" "   "] {::twinpin::liberty::indentation $row}]
} -result {{tabs.lib:4: file ends inside library (x) opened at line 1, its closing brace is missing} {tabs.lib:6: file ends inside library (x) opened at line 1, its closing brace is missing (indentation first disagrees with nesting at line 4, inside cell (c) opened at line 2)} {10 9 0 0 3}}

test liberty-hint-2 {a continued values row and a statement on its group's line give no hint} -body {
    failure {::twinpin::liberty::parse_text "library (x) \{\n  t () \{ a : 1 ;\n    values (\"1, 2\", \\\n        \"3, 4\") ;\n    b : 2 ;\n  \}\n" hint.lib}
} -result {hint.lib:6: file ends inside library (x) opened at line 1, its closing brace is missing}

test liberty-read-library-1 {a library file holds exactly one library group, named by its line} -body {
    set folder [makeDirectory liberty_read]
    set results {}
    foreach text [list "\n\ncell (c) \{\n\}\n" "library (a) \{\n\}\n\nlibrary (b) \{\n\}\n" "library (a) \{\n\}\n"] {
        ::twinpin::write_file [file join $folder one.lib] $text
        lappend results [string map [list $folder FOLDER] [failure {::twinpin::liberty::read_library [file join $folder one.lib]}]]
    }
    set results
} -cleanup {
    removeDirectory liberty_read
} -result {{FOLDER/one.lib:3: first group is cell(c), not a library} {FOLDER/one.lib:4: a second top-level group library(b), a library file holds one} {no error}}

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
    foreach pair [list [list $small $small] [list $small $changed] [list $small [file join $folder none.lib]] \
            [list [file join $cases garbled_prefix.lib] $small]] {
        set status [catch {exec [info nameofexecutable] $twinpin lib compare {*}$pair} output options]
        set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
        lappend results $code [string map [list $folder FOLDER $cases CASES] [lindex [split $output \n] 0]]
    }
    set results
} -cleanup {
    removeDirectory liberty_cli
} -result {0 equal 1 {library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(A)/rise_capacitance: 0.0025080000 against 0.0025080001} 2 {twinpin: FOLDER/none.lib: cannot read file} 2 {twinpin: CASES/garbled_prefix.lib:1: garbled group name '\x00\x01garbagelibrary'}}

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
} -result {input 2: cell sky130_fd_sc_hd__inv_1 is already in input 1}

test liberty-merge-4 {a differing header attribute is refused, both ways} -body {
    set low [one_cell sky130_fd_sc_hd__inv_1 {"nom_voltage : 1.8000000000" "nom_voltage : 1.6000000000"}]
    set high [one_cell sky130_fd_sc_hd__buf_1]
    list [failure {::twinpin::liberty::merge [list $high $low]}] [failure {::twinpin::liberty::merge [list $low $high]}]
} -result {{input 2: header differs from input 1: library(twinpin_small)/nom_voltage: 1.8000000000 against 1.6000000000} {input 2: header differs from input 1: library(twinpin_small)/nom_voltage: 1.6000000000 against 1.8000000000}}

test liberty-merge-5 {a template that differs under the same name is refused} -body {
    set other [one_cell sky130_fd_sc_hd__inv_1 {{index_1("1, 2, 3");
        index_2("1, 2, 3");} {index_1("1, 2, 3");
        index_2("1, 2, 4");}}]
    failure {::twinpin::liberty::merge [list [one_cell sky130_fd_sc_hd__buf_1] $other]}
} -result {input 2: template lu_table_template(del_1_3_3) differs from input 1: lu_table_template(del_1_3_3)/index_2: 3 against 4 at entry 3}

test liberty-merge-6 {merge needs library groups} -body {
    list [failure {::twinpin::liberty::merge {}}] \
        [failure {::twinpin::liberty::merge [list [::twinpin::liberty::group cell {c} {}]]}]
} -result {{liberty merge: no library given} {input 1: cell(c) is not a library group}}

# table checks

# a library of one two-axis table under a three-point template, and one power table of one axis
proc table_library {index_1 index_2 rows {power "0.1, 0.2, 0.3"}} {
    set lines [list "library (x) \{" \
        "  lu_table_template (t2) \{" \
        "    variable_1 : input_net_transition ;" \
        "    variable_2 : total_output_net_capacitance ;" \
        "    index_1 (\"1, 2, 3\") ;" \
        "    index_2 (\"1, 2, 3\") ;" \
        "  \}" \
        "  power_lut_template (p1) \{" \
        "    variable_1 : input_transition_time ;" \
        "    index_1 (\"1, 2, 3\") ;" \
        "  \}" \
        "  cell (c) \{" \
        "    pin (A) \{" \
        "      internal_power () \{" \
        "        rise_power (p1) \{" \
        "          values (\"$power\") ;" \
        "        \}" \
        "      \}" \
        "    \}" \
        "    pin (Y) \{" \
        "      timing () \{" \
        "        cell_rise (t2) \{"]
    foreach {name value} [list index_1 $index_1 index_2 $index_2] {
        if {$value ne ""} {
            lappend lines "          $name (\"$value\") ;"
        }
    }
    lappend lines "          values ([join [lmap row $rows {string cat \" $row \"}] {, }]) ;" \
        "        \}" "      \}" "    \}" "  \}" "\}"
    return [lindex [::twinpin::liberty::parse_text [join $lines \n] tables.lib] 0]
}

set three {{1, 2, 3} {4, 5, 6} {7, 8, 9}}

test liberty-tables-1 {a table that fits its indices and one that takes them from its template pass} -body {
    list [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.001, 0.01, 0.1" $three] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "" "" $three] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [small_library] small.lib}]
} -result {{no error} {no error} {no error}}

test liberty-tables-2 {a row one entry short or one entry long is refused, naming file, cell, pin and table} -body {
    list [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.001, 0.01, 0.1" {{1, 2, 3} {4, 5} {7, 8, 9}}] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.001, 0.01, 0.1" {{1, 2, 3} {4, 5, 6} {7, 8, 9, 10}}] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "" "" {{1, 2, 3, 4} {4, 5, 6} {7, 8, 9}}] tables.lib}]
} -result [list \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): values row 2 has 2 entries under a 3-point index_2} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): values row 3 has 4 entries under a 3-point index_2} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): values row 1 has 4 entries under a 3-point index_2}]

test liberty-tables-3 {a row too few or too many is refused} -body {
    list [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.001, 0.01, 0.1" [lrange $three 0 1]] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "" [concat $three {{1, 2, 3}}]] tables.lib}]
} -result [list \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): values has 2 rows under a 3-point index_1} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): values has 4 rows under a 3-point index_1}]

test liberty-tables-4 {an index with two equal values or a decreasing one is refused, the least rise passes} -body {
    list [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 0.1" "0.001, 0.01, 0.1" $three] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.01, 0.001, 0.1" $three] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 1.5" "0.001, 0.1, 0.01" $three] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "0.01, 0.1, 0.1000001" "0.001, 0.01, 0.1" $three] tables.lib}]
} -result [list \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2)/index_1: index is not strictly increasing, entry 3 is 0.1 after 0.1} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2)/index_2: index is not strictly increasing, entry 2 is 0.001 after 0.01} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2)/index_2: index is not strictly increasing, entry 3 is 0.01 after 0.1} \
    {no error}]

test liberty-tables-5 {a one-axis power table is one row of index_1 entries} -body {
    list [failure {::twinpin::liberty::check_tables [table_library "" "" $three "0.1, 0.2"] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "" "" $three "0.1, 0.2, 0.3, 0.4"] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [table_library "" "" $three "0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6"] tables.lib}]
} -result [list \
    {tables.lib: library(x)/cell(c)/pin(A)/internal_power()/rise_power(p1): values row 1 has 2 entries under a 3-point index_1} \
    {tables.lib: library(x)/cell(c)/pin(A)/internal_power()/rise_power(p1): values row 1 has 4 entries under a 3-point index_1} \
    {tables.lib: library(x)/cell(c)/pin(A)/internal_power()/rise_power(p1): values has 2 rows, a one-axis table has one}]

test liberty-tables-8 {a three-axis table has a row for every pair of the first two indices} -body {
    set text "library (x) \{\n  lu_table_template (t3) \{\n    variable_1 : a ;\n    variable_2 : b ;\n    variable_3 : c ;\n  \}\n  cell (c) \{\n    pin (Y) \{\n      ccs () \{\n        t (t3) \{\n          index_1 (\"1, 2\") ;\n          index_2 (\"1, 2, 3\") ;\n          index_3 (\"1, 2\") ;\n          values (ROWS) ;\n        \}\n      \}\n    \}\n  \}\n\}\n"
    lmap count {6 5 7} {
        set rows [join [lrepeat $count {"0.1, 0.2"}] ", "]
        failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map [list ROWS $rows] $text] t3.lib] 0] t3.lib}
    }
} -result [list {no error} \
    {t3.lib: library(x)/cell(c)/pin(Y)/ccs()/t(t3): values has 5 rows under a 2-point index_1 and a 3-point index_2} \
    {t3.lib: library(x)/cell(c)/pin(Y)/ccs()/t(t3): values has 7 rows under a 2-point index_1 and a 3-point index_2}]

test liberty-tables-6 {a missing template, an axis beyond the template and a template index that falls are refused} -body {
    set library [table_library "" "" $three]
    list [failure {::twinpin::liberty::check_tables [::twinpin::liberty::remove_children $library lu_table_template] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map {"values (\"1, 2, 3\", " "index_3 (\"1, 2\") ; values (\"1, 2, 3\", "} [::twinpin::liberty::write_text $library]] tables.lib] 0] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map {"index_2 (\"1, 2, 3\")" "index_2 (\"1, 3, 2\")"} [::twinpin::liberty::write_text $library]] tables.lib] 0] tables.lib}] \
        [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map {"values (\"0.1, 0.2, 0.3\")" "index_1 (\"0.1\", \"0.2\") ; values (\"0.1, 0.2, 0.3\")"} [::twinpin::liberty::write_text $library]] tables.lib] 0] tables.lib}]
} -result [list \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): template t2 is not defined} \
    {tables.lib: library(x)/cell(c)/pin(Y)/timing()/cell_rise(t2): index_3 is beyond the 2 variables of template t2} \
    {tables.lib: library(x)/lu_table_template(t2)/index_2: index is not strictly increasing, entry 3 is 2 after 3} \
    {tables.lib: library(x)/cell(c)/pin(A)/internal_power()/rise_power(p1): index_1 must be given once, as one quoted list}]

test liberty-tables-7 {repeated groups are told apart by their occurrence, and a scalar table holds one value} -body {
    set text [::twinpin::liberty::write_text [table_library "" "" $three]]
    set twice [string map [list "      timing () \{" "      timing () \{\n      \}\n      timing () \{"] $text]
    set scalar [string map [list "rise_power (p1)" "rise_power (scalar)"] $text]
    list [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map {"7, 8, 9" "7, 8"} $twice] t.lib] 0] t.lib}] \
        [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text $scalar t.lib] 0] t.lib}] \
        [failure {::twinpin::liberty::check_tables [lindex [::twinpin::liberty::parse_text [string map {"0.1, 0.2, 0.3" "0"} $scalar] t.lib] 0] t.lib}]
} -result [list \
    {t.lib: library(x)/cell(c)/pin(Y)/timing()[2]/cell_rise(t2): values row 3 has 2 entries under a 3-point index_2} \
    {t.lib: library(x)/cell(c)/pin(A)/internal_power()/rise_power(scalar): values of a scalar table has 3 entries} \
    {no error}]

# merging files

proc write_case {folder name library} {
    set path [file join $folder $name]
    ::twinpin::liberty::write_path $library $path
    return $path
}

test liberty-merge-files-1 {merge_files writes the merged library, named after its file, and reads back} -setup {
    set folder [makeDirectory liberty_merge]
} -body {
    set buf [write_case $folder buf.lib [one_cell sky130_fd_sc_hd__buf_1]]
    set inv [write_case $folder inv.lib [one_cell sky130_fd_sc_hd__inv_1]]
    set out [::twinpin::liberty::merge_files [file join $folder twinpin_out.lib] [list $buf $inv]]
    set merged [::twinpin::liberty::read_library $out]
    list [file tail $out] [dict get $merged names] [lmap cell [::twinpin::liberty::children $merged cell] {::twinpin::liberty::unquote [lindex [dict get $cell names] 0]}]
} -cleanup {
    removeDirectory liberty_merge
} -result {twinpin_out.lib {{"twinpin_out"}} {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1}}

test liberty-merge-files-2 {errors name the files, and the earlier output stays as it was} -setup {
    set folder [makeDirectory liberty_merge]
} -body {
    set inv [write_case $folder inv.lib [one_cell sky130_fd_sc_hd__inv_1]]
    set all [write_case $folder all.lib [small_library]]
    set short [write_case $folder short.lib [one_cell sky130_fd_sc_hd__inv_1 {"0.0258394000, 0.0373346000" "0.0258394000"}]]
    set out [file join $folder out.lib]
    ::twinpin::write_file $out "earlier\n"
    set results {}
    foreach inputs [list [list $inv $all] [list $all $short] [list $inv [file join $cases garbled_prefix.lib]] \
            [list $inv [file join $folder none.lib]] {}] {
        lappend results [string map [list $folder FOLDER $cases CASES] [failure {::twinpin::liberty::merge_files $out $inputs}]]
    }
    lappend results [::twinpin::read_file $out]
} -cleanup {
    removeDirectory liberty_merge
} -result [list \
    {FOLDER/all.lib: cell sky130_fd_sc_hd__inv_1 is already in FOLDER/inv.lib} \
    {FOLDER/short.lib: library(twinpin_small)/cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()/cell_fall(del_1_3_3): values row 2 has 2 entries under a 3-point index_2} \
    {CASES/garbled_prefix.lib:1: garbled group name '\x00\x01garbagelibrary'} \
    {FOLDER/none.lib: cannot read file} \
    {FOLDER/out.lib: no input library to merge} \
    "earlier\n"]

test liberty-merge-slew-limit {the least default_max_transition holds, in either order, and a garbled one is refused} -body {
    set low [one_cell sky130_fd_sc_hd__inv_1 {"nom_voltage : 1.8000000000;" "nom_voltage : 1.8000000000; default_max_transition : 1.2;"}]
    set high [one_cell sky130_fd_sc_hd__buf_1 {"nom_voltage : 1.8000000000;" "nom_voltage : 1.8000000000; default_max_transition : 1.5;"}]
    set none [one_cell sky130_fd_sc_hd__buf_1]
    set bad [one_cell sky130_fd_sc_hd__buf_1 {"nom_voltage : 1.8000000000;" "nom_voltage : 1.8000000000; default_max_transition : fast;"}]
    list [::twinpin::liberty::attribute [::twinpin::liberty::merge [list $low $high]] default_max_transition] \
        [::twinpin::liberty::attribute [::twinpin::liberty::merge [list $high $low]] default_max_transition] \
        [::twinpin::liberty::attribute [::twinpin::liberty::merge [list $none $low]] default_max_transition] \
        [lsearch -exact -index 1 [dict get [::twinpin::liberty::merge [list $high $low]] items] default_max_transition] \
        [failure {::twinpin::liberty::merge [list $low $bad] {} {low.lib bad.lib}}]
} -result {1.2 1.2 1.2 24 {bad.lib: default_max_transition fast is not a number}}

test liberty-merge-cli-1 {lib merge writes the merged file, and a bad input fails naming its file} -setup {
    set folder [makeDirectory liberty_cli]
    set buf [file join $folder buf.lib]
    set inv [file join $folder inv.lib]
    ::twinpin::liberty::write_path [one_cell sky130_fd_sc_hd__buf_1] $buf
    ::twinpin::liberty::write_path [one_cell sky130_fd_sc_hd__inv_1] $inv
} -body {
    set twinpin [file join $::twinpin::home bin twinpin]
    set out [file join $folder merged.lib]
    set results {}
    foreach inputs [list [list $buf $inv] [list $buf $inv $inv]] {
        set status [catch {exec [info nameofexecutable] $twinpin lib merge $out {*}$inputs} output options]
        set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
        lappend results $code [string map [list $folder FOLDER] [lindex [split $output \n] 0]]
    }
    lappend results [llength [::twinpin::liberty::children [::twinpin::liberty::read_library $out] cell]]
} -cleanup {
    removeDirectory liberty_cli
} -result {0 {} 1 {twinpin: FOLDER/inv.lib: cell sky130_fd_sc_hd__inv_1 is already in FOLDER/inv.lib} 2}

cleanupTests
