namespace eval ::twinpin::logic {}

# liberty function text to a tcl expression over $values(PIN)
proc ::twinpin::logic::compile {function} {
    set text [string trim $function]
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        set text [string range $text 1 end-1]
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&|+^*()]|\S} $text]
    if {[llength $tokens] == 0} {
        ::twinpin::fail function "empty function"
    }
    set position 0
    set result [ParseOr $tokens position $function]
    if {$position != [llength $tokens]} {
        ::twinpin::fail function "unexpected '[lindex $tokens $position]' in $function"
    }
    return $result
}

proc ::twinpin::logic::ParseOr {tokens positionName function} {
    upvar 1 $positionName position
    set left [ParseAnd $tokens position $function]
    while {[lindex $tokens $position] in {| + ^}} {
        set operator [lindex $tokens $position]
        incr position
        set right [ParseAnd $tokens position $function]
        if {$operator eq "^"} {
            set left "(($left) != ($right))"
        } else {
            set left "(($left) || ($right))"
        }
    }
    return $left
}

# juxtaposition is an and in liberty
proc ::twinpin::logic::ParseAnd {tokens positionName function} {
    upvar 1 $positionName position
    set left [ParseUnary $tokens position $function]
    while {1} {
        set next [lindex $tokens $position]
        if {$next in {& *}} {
            incr position
        } elseif {$next eq "" || $next in {| + ^ )}} {
            break
        }
        set right [ParseUnary $tokens position $function]
        set left "(($left) && ($right))"
    }
    return $left
}

proc ::twinpin::logic::ParseUnary {tokens positionName function} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set operand "!([ParseUnary $tokens position $function])"
    } elseif {$token eq "("} {
        set operand [ParseOr $tokens position $function]
        if {[lindex $tokens $position] ne ")"} {
            ::twinpin::fail function "missing ) in $function"
        }
        incr position
    } elseif {$token in {0 1}} {
        set operand $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set operand "\$values($token)"
    } else {
        ::twinpin::fail function "unexpected '$token' in $function"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set operand "!($operand)"
    }
    return $operand
}

proc ::twinpin::logic::pins {function} {
    set names {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$token ni $names} {
            lappend names $token
        }
    }
    return $names
}

# assignment is a dict pin -> 0 or 1
proc ::twinpin::logic::evaluate {function assignment} {
    set body [compile $function]
    foreach pin [pins $function] {
        if {![dict exists $assignment $pin]} {
            ::twinpin::fail function "no value for $pin in $function"
        }
        set values($pin) [dict get $assignment $pin]
    }
    return [expr $body ? 1 : 0]
}

# every assignment of the names, first name most significant
proc ::twinpin::logic::vectors {names} {
    set rows {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set row {}
        for {set i 0} {$i < $count} {incr i} {
            dict set row [lindex $names $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend rows $row
    }
    return $rows
}

# side vectors of one input: switching (with the arc's sense) and held
proc ::twinpin::logic::sides {function inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set switching {}
    set held {}
    foreach side [vectors $others] {
        set low [evaluate $function [dict merge $side [list $pin 0]]]
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        if {$low == $high} {
            lappend held [list side $side output $low]
        } else {
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend switching [list side $side sense $sense]
        }
    }
    return [list switching $switching held $held]
}
