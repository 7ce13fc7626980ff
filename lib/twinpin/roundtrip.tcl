namespace eval ::twinpin::roundtrip {
    # kept apart from the C++ lexer, so that a token the lexer loses is still counted here
    variable token_pattern {"(?:[^"\\\n]|\\\r?\n|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\\r?\n|[(){}:;,]|[^\s(){}:;,"\\/]+(?:/[^\s(){}:;,"\\/*]+)*|\S}
}

proc ::twinpin::roundtrip::folder {} {
    return [file join $::twinpin::home build roundtrip]
}

# token counts

# every token but comments, continuations and semicolons, which Liberty allows to be left out
# after a complex attribute or a closing brace and which the writer always puts in
proc ::twinpin::roundtrip::token_counts {text} {
    variable token_pattern
    set counts [dict create]
    foreach token [regexp -all -inline $token_pattern $text] {
        set first [string index $token 0]
        if {$first eq ";" || [string match {/[*/]*} $token]
                || ($first eq "\\" && [regexp {^\\\r?\n$} $token])} {
            continue
        }
        if {$first eq "\""} {
            set token [regsub -all {\\\r?\n} $token {}]
        }
        dict incr counts $token
    }
    return $counts
}

# first token whose count differs, or an empty string
proc ::twinpin::roundtrip::compare_counts {original written} {
    set tokens [lsort -unique [concat [dict keys $original] [dict keys $written]]]
    foreach token $tokens {
        set first [expr {[dict exists $original $token] ? [dict get $original $token] : 0}]
        set second [expr {[dict exists $written $token] ? [dict get $written $token] : 0}]
        if {$first != $second} {
            if {[string length $token] > 60} {
                set token "[string range $token 0 56]..."
            }
            return "token $token occurs $first times in the original and $second times in the written file"
        }
    }
    return ""
}

# written copy

proc ::twinpin::roundtrip::written_path {original} {
    set name [file tail $original]
    if {[string match *.gz $name]} {
        set name [file rootname $name]
    }
    return [file join [folder] $name]
}

# parse, write, parse again, then compare the trees and the token counts; returns the tree
# and the token count
proc ::twinpin::roundtrip::copy {original written} {
    set text [::twinpin::liberty::read_text $original]
    set groups [::twinpin::liberty::parse_text $text $original]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        ::twinpin::fail $original "expected one library group, found [llength $groups] groups"
    }
    set tree [lindex $groups 0]

    ::twinpin::liberty::write_path $tree $written
    set copy [::twinpin::liberty::read_text $written]
    set again [::twinpin::liberty::parse_text $copy $written]
    if {[llength $again] != 1} {
        ::twinpin::fail $written "expected one library group, found [llength $again] groups"
    }
    set difference [::twinpin::liberty::compare $tree [lindex $again 0]]
    if {$difference ne ""} {
        ::twinpin::fail $written "differs from $original: $difference"
    }

    set counts [token_counts $text]
    set difference [compare_counts $counts [token_counts $copy]]
    if {$difference ne ""} {
        ::twinpin::fail $written "differs from $original: $difference"
    }
    set total 0
    foreach count [dict values $counts] {
        incr total $count
    }
    return [list $tree $total]
}

# the round trip, then OpenSTA reads both files and reports the arc sample
proc ::twinpin::roundtrip::check {original} {
    set written [written_path $original]
    lassign [copy $original $written] tree total
    set run [file join [folder] [file rootname [file tail $written]]]
    file delete -force $run
    file mkdir $run
    set arcs [::twinpin::arcs::check $original $written $run $tree]
    return "[file tail $original]: trees equal, $total tokens equal, $arcs"
}
