namespace eval ::twinpin::liberty {
    namespace export parse_text parse_file write_text write_path group simple complex \
        attribute attribute_or complexes children child unquote quote numbers \
        set_attribute append_item remove_children compare merge merge_files read_library check_tables

    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number_list_pattern "^\\s*${number_pattern}(?:\\s*,\\s*${number_pattern})*\\s*\$"
    variable numeric_attributes {values index_1 index_2 index_3}
}

# reading

# bytes in, bytes out: a Liberty file is read as ISO 8859-1, which maps every byte to one
# character, so that a UTF-8 or Latin-1 comment or string comes back unchanged
proc ::twinpin::liberty::read_text {path} {
    if {![file readable $path]} {
        ::twinpin::fail $path "cannot read file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {![string match *.gz $path]} {
        return $data
    }
    if {[catch {zlib gunzip $data} text]} {
        ::twinpin::fail $path "cannot decompress: $text"
    }
    return $text
}

proc ::twinpin::liberty::parse_file {path} {
    return [parse_text [read_text $path] $path]
}

proc ::twinpin::liberty::parse_text {text {source text}} {
    return [parse_lines $text $source 1]
}

# the one library group of a file
proc ::twinpin::liberty::read_library {path} {
    set groups [parse_lines [read_text $path] $path 1 starts]
    set library [lindex $groups 0]
    if {[dict get $library type] ne "library"} {
        ::twinpin::fail "$path:[lindex $starts 0]" "first group is [label $library], not a library"
    }
    if {[llength $groups] > 1} {
        ::twinpin::fail "$path:[lindex $starts 1]" "a second top-level group [label [lindex $groups 1]], a library file holds one"
    }
    return $library
}

proc ::twinpin::liberty::parse_lines {text source firstline {startsName {}}} {
    if {$startsName ne ""} {
        upvar 1 $startsName starts
    }
    lassign [::twinpin::num::liberty_lex $text $source $firstline] tokens kinds lines pieces
    try {
        return [build $tokens $kinds $lines $pieces $source $firstline starts]
    } trap TWINPIN {message options} {
        # a brace too many or too few is found only at the end of its group or file, so the
        # message adds the first line where indentation and nesting disagree
        if {[regexp -all {\{} $kinds] != [regexp -all {\}} $kinds]} {
            append message [nesting_hint $text $firstline $tokens $lines $pieces]
        }
        return -options $options $message
    }
}

# The C++ lexer drops comments and continuations and gives each token a line and a kind: the
# character itself for punctuation, n for a number or a quoted list of numbers, q for another
# quoted string and w for a word. It also cuts the string of kinds at every semicolon and
# brace. Each piece is one statement in the usual case, and a piece of another shape goes
# through the general path.
proc ::twinpin::liberty::build {tokens kinds lines pieces source firstline startsName} {
    variable numeric_attributes
    upvar 1 $startsName starts
    set starts {}

    set count [llength $tokens]
    set stack {}
    set depth 0
    set items {}
    set closed 0
    set position 0
    foreach {shape terminator} $pieces {
        set start $position
        incr position [string length $shape]
        set end $position
        incr position
        set i $start

        # simple attribute
        if {[string match {[nw]:[nqw]} $shape] && $terminator eq ";" && $depth} {
            set name [lindex $tokens $start]
            if {![string is wordchar -strict $name]} {
                garbled_name attribute $name $source [lindex $lines $start]
            }
            lappend items [list simple $name [lindex $tokens [incr i 2]]]
            set closed 0
            continue
        }

        # complex attribute or group start
        if {[string match {[nw](*)} $shape]} {
            set name [lindex $tokens $start]
            if {![string is wordchar -strict $name]} {
                garbled_name [expr {$terminator eq "\{" ? "group" : "attribute"}] $name $source [lindex $lines $start]
            }
            if {[string match {??[nqw])} $shape]} {
                set region [string index $shape 2]
                set arguments [list [lindex $tokens $start+2]]
            } else {
                set region [string range $shape 2 end-1]
                if {$region eq "" || [regexp {^[nqw](?:,[nqw])*$} $region]} {
                    set arguments [lsearch -all -inline -exact -not [lrange $tokens $start+2 $end-2] ,]
                } else {
                    set region -
                }
            }
            if {$region ne "-" && !($name in $numeric_attributes && [string match {*[qw]*} $region])} {
                if {$terminator eq "\{"} {
                    lappend stack [list $name $arguments $items [lindex $lines $start]]
                    incr depth
                    set items {}
                    set closed 0
                    continue
                }
                if {$depth} {
                    lappend items [list complex $name $arguments]
                    set closed 0
                    set i $end
                    if {$terminator eq ";"} {
                        continue
                    }
                }
            }
        }

        # any other shape
        while {$i < $end} {
            set i [statement $tokens $kinds $lines $i $source $depth items stack depth]
            set closed 0
        }
        if {$i > $end} {
            continue
        }

        # group end, which a semicolon may follow
        if {$terminator eq "\}"} {
            if {!$depth} {
                ::twinpin::fail "$source:[lindex $lines $end]" "closing brace without a group"
            }
            lassign [lindex $stack end] type names parent opened
            set stack [lrange $stack 0 end-1]
            incr depth -1
            if {!$depth} {
                lappend starts $opened
            }
            lappend parent [list group [dict create type $type names $names items $items]]
            set items $parent
            set closed 1
        } elseif {$terminator ne "" && !($terminator eq ";" && $closed)} {
            statement $tokens $kinds $lines $end $source $depth items stack depth
        } else {
            set closed 0
        }
    }

    if {$depth} {
        lassign [lindex $stack end] type names - opened
        set last [expr {$count ? [lindex $lines end] : $firstline}]
        ::twinpin::fail "$source:$last" \
            "file ends inside $type ([join $names {, }]) opened at line $opened, its closing brace is missing"
    }
    if {![llength $items]} {
        ::twinpin::fail "$source:$firstline" "empty file, no group found"
    }
    set groups {}
    foreach item $items {
        lappend groups [lindex $item 1]
    }
    return $groups
}

# one statement of any shape at token I, with every error named by its line; returns the
# index after it
proc ::twinpin::liberty::statement {tokens kinds lines i source depth itemsName stackName depthName} {
    variable numeric_attributes
    upvar 1 $itemsName items $stackName stack $depthName level
    set count [llength $tokens]
    set word [lindex $tokens $i]
    set line [lindex $lines $i]
    set here "$source:$line"

    if {[string index $kinds $i] ni {n w}} {
        if {!$depth} {
            ::twinpin::fail $here "unknown top-level token '[printable $word]', only groups may appear here"
        }
        ::twinpin::fail $here "unexpected '[printable $word]'"
    }

    set next [lindex $tokens [incr i]]
    if {$i >= $count} {
        ::twinpin::fail $here "file ends after '[printable $word]'"
    }
    if {[string index $kinds $i] ni {: (} || !$depth && $next eq ":"} {
        if {!$depth} {
            ::twinpin::fail $here "unknown top-level token '[printable $word]', only groups may appear here"
        }
        ::twinpin::fail $here "expected ':' or '(' after '[printable $word]'"
    }

    # simple attribute, a value of several words ends at a semicolon, a closing brace or the
    # next statement
    if {$next eq ":"} {
        incr i
        if {$i >= $count || [string index $kinds $i] ni {n q w}} {
            ::twinpin::fail "$source:[lindex $lines [expr {min($i, $count - 1)}]]" "attribute $word has no value"
        }
        set value [lindex $tokens $i]
        incr i
        while {$i < $count} {
            set kind [string index $kinds $i]
            if {$kind eq ";"} {
                incr i
                break
            }
            if {$kind eq "\}" || [string index $kinds $i+1] in {: (}} {
                break
            }
            if {$kind ni {n q w}} {
                ::twinpin::fail "$source:[lindex $lines $i]" "unexpected '[printable [lindex $tokens $i]]' in the value of $word"
            }
            append value " " [lindex $tokens $i]
            incr i
        }
        if {![string is wordchar -strict $word]} {
            garbled_name attribute $word $source $line
        }
        lappend items [list simple $word $value]
        return $i
    }

    # argument list, an argument of several words is joined by spaces
    set values {}
    set current {}
    set first [incr i]
    set numeric [expr {$word in $numeric_attributes}]
    while 1 {
        if {$i >= $count} {
            ::twinpin::fail "$source:[lindex $lines $first-1]" "file ends inside the arguments of $word"
        }
        set part [lindex $tokens $i]
        set kind [string index $kinds $i]
        if {$kind in {) ,}} {
            if {$kind eq ")" && $current eq "" && ![llength $values]} {
                incr i
                break
            }
            if {$current eq ""} {
                ::twinpin::fail "$source:[lindex $lines $i]" "empty argument in $word"
            }
            lappend values $current
            set current {}
            incr i
            if {$kind eq ")"} {
                break
            }
            continue
        }
        if {$kind ni {n q w}} {
            ::twinpin::fail "$source:[lindex $lines $i]" "unexpected '[printable $part]' in the arguments of $word"
        }
        if {$numeric && ($kind ne "n" || $current ne "")} {
            set entry [garbled_entry [expr {$current eq "" ? $part : "$current $part"}]]
            ::twinpin::fail "$source:[lindex $lines $i]" "garbled number '$entry' in $word"
        }
        if {$current eq ""} {
            set current $part
        } else {
            append current " " $part
        }
        incr i
    }

    # group start
    if {[string index $kinds $i] eq "\{"} {
        if {![string is wordchar -strict $word]} {
            garbled_name group $word $source [lindex $lines $first-2]
        }
        lappend stack [list $word $values $items [lindex $lines $first-2]]
        incr level
        set items {}
        return [incr i]
    }
    if {!$depth} {
        ::twinpin::fail "$source:[lindex $lines $first-2]" "unknown top-level token '[printable $word]', only groups may appear here"
    }

    # complex attribute, the closing semicolon is optional
    if {![string is wordchar -strict $word]} {
        garbled_name attribute $word $source [lindex $lines $first-2]
    }
    lappend items [list complex $word $values]
    if {[string index $kinds $i] eq ";"} {
        incr i
    }
    return $i
}

proc ::twinpin::liberty::garbled_name {kind name source line} {
    ::twinpin::fail "$source:$line" "garbled $kind name '[printable $name]'"
}

# control and other unprintable bytes as \xNN, so that an error message stays on one line
proc ::twinpin::liberty::printable {text} {
    set shown ""
    foreach character [split $text ""] {
        if {[string is print $character]} {
            append shown $character
        } else {
            append shown [format {\x%02x} [scan $character %c]]
        }
    }
    return $shown
}

# The first line that begins a statement and whose indentation disagrees with the nesting. A
# statement must be indented past the line that opens its group and as far as the first
# statement of that group, and a closing brace as far as its opening line. Lines that go on
# from an earlier line are passed over.
proc ::twinpin::liberty::nesting_hint {text firstline tokens lines pieces} {
    set rows [split $text \n]
    set count [llength $tokens]
    set stack {}
    set position 0
    foreach {shape terminator} $pieces {
        set start $position
        incr position [string length $shape]
        set end $position
        incr position
        if {$start >= $count || ($shape eq "" && $terminator ne "\}")} {
            continue
        }

        # the statement, or the closing brace alone
        set line [lindex $lines $start]
        set leading [expr {$start == 0 || [lindex $lines $start-1] != $line}]
        if {$leading && [llength $stack]} {
            set indent [indentation [lindex $rows $line-$firstline]]
            lassign [lindex $stack end] label opened opener content
            if {$shape eq ""} {
                if {$opener >= 0 && $indent != $opener} {
                    return " (indentation first disagrees with nesting at line $line, whose brace would close $label opened at line $opened)"
                }
            } elseif {$content eq "" ? $opener >= 0 && $indent <= $opener : $indent != $content} {
                return " (indentation first disagrees with nesting at line $line, inside $label opened at line $opened)"
            } elseif {$content eq ""} {
                lset stack end 3 $indent
            }
        }

        if {$terminator eq "\{"} {
            set opener [expr {$leading ? [indentation [lindex $rows $line-$firstline]] : -1}]
            set names [lsearch -all -inline -exact -not [lrange $tokens $start+2 $end-2] ,]
            lappend stack [list "[lindex $tokens $start] ([join $names {, }])" $line $opener {}]
        } elseif {$terminator eq "\}"} {
            set stack [lrange $stack 0 end-1]
        }
    }
    return ""
}

# width of the leading blanks, a tab counting to the next multiple of eight
proc ::twinpin::liberty::indentation {row} {
    set blanks [string range $row 0 end-[string length [string trimleft $row " \t"]]]
    set width 0
    foreach character [split $blanks ""] {
        if {$character eq "\t"} {
            set width [expr {($width / 8 + 1) * 8}]
        } else {
            incr width
        }
    }
    return $width
}

# first entry of a numeric argument that is not a number
proc ::twinpin::liberty::garbled_entry {value} {
    variable number_pattern
    foreach entry [split [unquote $value] ,] {
        set entry [string trim $entry]
        if {![regexp "^$number_pattern\$" $entry] || [string index $entry 0] eq "+"} {
            return $entry
        }
    }
    return [unquote $value]
}

# writing

proc ::twinpin::liberty::write_text {group} {
    set lines {}
    write_group $group "" lines
    return "[join $lines \n]\n"
}

proc ::twinpin::liberty::write_group {group indent variable} {
    upvar 1 $variable lines
    lappend lines "$indent[dict get $group type] ([join [dict get $group names] {, }]) \{"
    set inner "$indent    "
    foreach item [dict get $group items] {
        lassign $item kind name value
        switch -- $kind {
            simple {
                lappend lines "$inner$name : $value ;"
            }
            complex {
                if {$name eq "values" && [llength $value] > 1} {
                    lappend lines "$inner$name ([join $value ", \\\n$inner    "]) ;"
                } else {
                    lappend lines "$inner$name ([join $value {, }]) ;"
                }
            }
            group {
                write_group $name $inner lines
            }
            default {
                ::twinpin::fail "liberty write" "unknown item kind '$kind' in [label $group]"
            }
        }
    }
    lappend lines "$indent\}"
}

proc ::twinpin::liberty::write_path {group path} {
    set text [write_text $group]

    # lengths first, because the pattern alone takes 0.1 s on a kit file
    if {[string length $text] != [string bytelength $text] && [regexp -indices {[^\x00-\xff]} $text place]} {
        ::twinpin::fail $path "character [string index $text [lindex $place 0]] lies beyond one byte and cannot be written"
    }
    ::twinpin::write_file $path $text iso8859-1
}

# tree access

proc ::twinpin::liberty::group {type names items} {
    return [dict create type $type names $names items $items]
}

proc ::twinpin::liberty::simple {name value} {
    return [list simple $name $value]
}

proc ::twinpin::liberty::complex {name values} {
    return [list complex $name $values]
}

proc ::twinpin::liberty::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc ::twinpin::liberty::unquote {text} {
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\"" && [string length $text] > 1} {
        return [string map {\\\\ \\ \\\" \"} [string range $text 1 end-1]]
    }
    return $text
}

proc ::twinpin::liberty::label {group} {
    set names {}
    foreach name [dict get $group names] {
        lappend names [unquote $name]
    }
    return "[dict get $group type]([join $names ,])"
}

proc ::twinpin::liberty::attribute {group name} {
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    ::twinpin::fail [label $group] "no attribute $name"
}

proc ::twinpin::liberty::attribute_or {group name default} {
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return $default
}

proc ::twinpin::liberty::complexes {group name} {
    set found {}
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            lappend found [lindex $item 2]
        }
    }
    return $found
}

proc ::twinpin::liberty::children {group {type {}}} {
    set found {}
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "group" && ($type eq "" || [dict get [lindex $item 1] type] eq $type)} {
            lappend found [lindex $item 1]
        }
    }
    return $found
}

proc ::twinpin::liberty::child {group type name} {
    foreach item [dict get $group items] {
        if {[lindex $item 0] ne "group"} {
            continue
        }
        set candidate [lindex $item 1]
        if {[dict get $candidate type] eq $type && [unquote [lindex [dict get $candidate names] 0]] eq $name} {
            return $candidate
        }
    }
    ::twinpin::fail [label $group] "no $type group named $name"
}

proc ::twinpin::liberty::numbers {text} {
    variable number_pattern
    set found {}
    foreach entry [split [unquote $text] ,] {
        set entry [string trim $entry]
        if {![regexp "^$number_pattern\$" $entry]} {
            ::twinpin::fail "liberty numbers" "'$entry' is not a number in $text"
        }
        lappend found [scan $entry %f]
    }
    return $found
}

# tree editing

proc ::twinpin::liberty::set_attribute {group name value} {
    set items [dict get $group items]
    set index 0
    foreach item $items {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            lset items $index 2 $value
            dict set group items $items
            return $group
        }
        incr index
    }
    dict lappend group items [list simple $name $value]
    return $group
}

proc ::twinpin::liberty::append_item {group item} {
    if {[lindex $item 0] ni {simple complex group} || [llength $item] != [expr {[lindex $item 0] eq "group" ? 2 : 3}]} {
        ::twinpin::fail [label $group] "not a Liberty item: $item"
    }
    dict lappend group items $item
    return $group
}

proc ::twinpin::liberty::remove_children {group type {name {}}} {
    set kept {}
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "group"} {
            set candidate [lindex $item 1]
            if {[dict get $candidate type] eq $type
                    && ($name eq "" || [unquote [lindex [dict get $candidate names] 0]] eq $name)} {
                continue
            }
        }
        lappend kept $item
    }
    dict set group items $kept
    return $group
}

# comparison

proc ::twinpin::liberty::compare {a b} {
    if {[label $a] ne [label $b]} {
        return "[label $a] against [label $b]"
    }
    set difference [compare_groups $a $b]
    if {$difference eq ""} {
        return ""
    }
    return "[label $a]$difference"
}

proc ::twinpin::liberty::item_key {item} {
    if {[lindex $item 0] eq "group"} {
        return [list group [label [lindex $item 1]]]
    }
    return [lrange $item 0 1]
}

# keys with the occurrence of each, so that repeated groups such as leakage_power () keep
# their place
proc ::twinpin::liberty::item_keys {items} {
    set seen [dict create]
    set keys {}
    foreach item $items {
        set key [item_key $item]
        dict incr seen $key
        lappend keys [list {*}$key [dict get $seen $key]]
    }
    return $keys
}

# name of a key in a path, with its occurrence where the name repeats
proc ::twinpin::liberty::key_name {key} {
    lassign $key - name occurrence
    if {$occurrence > 1} {
        return "$name\[$occurrence\]"
    }
    return $name
}

# the first difference, with its path below the two groups, or an empty string
proc ::twinpin::liberty::compare_groups {a b} {
    set left [dict get $a items]
    set right [dict get $b items]

    # lockstep walk, the usual case of two trees of one shape
    if {[llength $left] == [llength $right]} {
        set same 1
        set index -1
        foreach x $left y $right {
            incr index
            lassign $x kind name first
            lassign $y other_kind other_name second
            if {$kind ne $other_kind} {
                set same 0
                break
            }
            if {$kind eq "group"} {
                if {[dict get $name type] ne [dict get $other_name type]
                        || [dict get $name names] ne [dict get $other_name names]} {
                    set same 0
                    break
                }
                set difference [compare_groups $name $other_name]
                if {$difference ne ""} {
                    set key [lindex [item_keys [lrange $left 0 $index]] end]
                    return "/[key_name $key]$difference"
                }
                continue
            }
            if {$name ne $other_name} {
                set same 0
                break
            }
            if {$kind eq "complex" && [llength $first] == [llength $second]} {
                foreach p $first q $second {
                    if {$p ne $q} {
                        set difference [compare_items $x $y]
                        if {$difference ne ""} {
                            return $difference
                        }
                        break
                    }
                }
            } elseif {$first ne $second} {
                set difference [compare_items $x $y]
                if {$difference ne ""} {
                    return $difference
                }
            }
        }
        if {$same} {
            return ""
        }
    }

    # keyed walk, which names an item that is missing or out of order
    set left_keys [item_keys $left]
    set right_keys [item_keys $right]
    set i 0
    set j 0
    while {$i < [llength $left] && $j < [llength $right]} {
        set left_key [lindex $left_keys $i]
        set right_key [lindex $right_keys $j]
        if {$left_key eq $right_key} {
            set difference [compare_items [lindex $left $i] [lindex $right $j]]
            if {$difference ne ""} {
                if {[lindex $left_key 0] eq "group"} {
                    return "/[key_name $left_key][string range $difference [string length /[lindex $left_key 1]] end]"
                }
                return $difference
            }
            incr i
            incr j
            continue
        }
        if {[lsearch -exact -start $j $right_keys $left_key] < 0} {
            return "/[key_name $left_key]: only in the first"
        }
        if {[lsearch -exact -start $i $left_keys $right_key] < 0} {
            return "/[key_name $right_key]: only in the second"
        }
        return ": [key_name $left_key] and [key_name $right_key] are in a different order"
    }
    if {$i < [llength $left]} {
        return "/[key_name [lindex $left_keys $i]]: only in the first"
    }
    if {$j < [llength $right]} {
        return "/[key_name [lindex $right_keys $j]]: only in the second"
    }
    return ""
}

proc ::twinpin::liberty::compare_items {a b} {
    lassign $a kind name first
    set second [lindex $b 2]
    switch -- $kind {
        simple {
            set difference [compare_values $first $second]
            if {$difference ne ""} {
                return "/$name: $difference"
            }
        }
        complex {
            if {[llength $first] != [llength $second]} {
                return "/$name: [llength $first] values against [llength $second]"
            }
            set index 0
            foreach x $first y $second {
                incr index
                set difference [compare_values $x $y]
                if {$difference ne ""} {
                    if {[llength $first] > 1} {
                        append difference " in value $index"
                    }
                    return "/$name: $difference"
                }
            }
        }
        group {
            set difference [compare_groups $name [lindex $b 1]]
            if {$difference ne ""} {
                return "/[label $name]$difference"
            }
        }
    }
    return ""
}

# numbers compare by value, also inside quoted comma lists such as "0.01, 0.02"
proc ::twinpin::liberty::compare_values {a b} {
    variable number_list_pattern
    if {$a eq $b} {
        return ""
    }
    set x [unquote $a]
    set y [unquote $b]
    if {$x eq $y} {
        return ""
    }
    if {![regexp $number_list_pattern $x] || ![regexp $number_list_pattern $y]} {
        return "$x against $y"
    }
    set xs [split $x ,]
    set ys [split $y ,]
    if {[llength $xs] != [llength $ys]} {
        return "[llength $xs] entries against [llength $ys]"
    }
    set index 0
    foreach p $xs q $ys {
        incr index
        set p [string trim $p]
        set q [string trim $q]
        if {[decimal $p] ne [decimal $q]} {
            if {[llength $xs] > 1} {
                return "$p against $q at entry $index"
            }
            return "$p against $q"
        }
    }
    return ""
}

# exact decimal form of a number (digits and exponent with no leading or trailing zeros), so
# that 0.0100 and 1.0e-2 are equal while two texts that round to one double are not
proc ::twinpin::liberty::decimal {text} {
    if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text - sign whole fraction exponent]
            || "$whole$fraction" eq ""} {
        ::twinpin::fail "liberty compare" "'$text' is not a number"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        return 0
    }
    set exponent [expr {($exponent eq "" ? 0 : [scan $exponent %d]) - [string length $fraction]}]
    set trimmed [string trimright $digits 0]
    incr exponent [expr {[string length $digits] - [string length $trimmed]}]
    return "[string map {+ {}} $sign]${trimmed}e$exponent"
}

# table checks

# Every values table must hold as many rows and entries as its indices ask for, and every index
# must rise strictly. OpenSTA only warns of either. An index the table lacks comes from its
# template.
proc ::twinpin::liberty::check_tables {library source} {
    set templates [dict create]
    foreach template [children $library] {
        if {![string match *_template [dict get $template type]]} {
            continue
        }
        set path "[label $library]/[label $template]"
        set variables 0
        while {[attribute_or $template variable_[expr {$variables + 1}] {}] ne ""} {
            incr variables
        }
        set sizes [dict create]
        for {set axis 1} {$axis <= 3} {incr axis} {
            set index [single_index $template $axis $source $path]
            if {$index eq ""} {
                continue
            }
            if {$axis > $variables} {
                ::twinpin::fail $source "$path: index_$axis is beyond its $variables variables"
            }
            dict set sizes $axis [llength [index_values $index $source "$path/index_$axis"]]
        }
        dict set templates [unquote [lindex [dict get $template names] 0]] [list $variables $sizes]
    }
    check_children $library [label $library] $templates $source
}

proc ::twinpin::liberty::check_children {group path templates source} {
    set items [dict get $group items]
    foreach item $items key [item_keys $items] {
        if {[lindex $item 0] ne "group"} {
            continue
        }
        set child [lindex $item 1]
        set here $path/[key_name $key]
        if {[llength [complexes $child values]]} {
            check_table $child $here $templates $source
        }
        check_children $child $here $templates $source
    }
}

proc ::twinpin::liberty::check_table {table path templates source} {
    set template [unquote [lindex [dict get $table names] 0]]
    if {$template eq "scalar"} {
        set variables 0
        set sizes {}
    } elseif {[dict exists $templates $template]} {
        lassign [dict get $templates $template] variables sizes
    } else {
        ::twinpin::fail $source "$path: template $template is not defined"
    }

    # each axis from the table, else from the template
    set lengths {}
    for {set axis 1} {$axis <= 3} {incr axis} {
        set index [single_index $table $axis $source $path]
        if {$index ne ""} {
            if {$axis > $variables} {
                ::twinpin::fail $source "$path: index_$axis is beyond the $variables variables of template $template"
            }
            lappend lengths [llength [index_values $index $source "$path/index_$axis"]]
        } elseif {$axis <= $variables} {
            if {![dict exists $sizes $axis]} {
                ::twinpin::fail $source "$path: no index_$axis in the table or in template $template"
            }
            lappend lengths [dict get $sizes $axis]
        }
    }

    # rows run over every axis but the last, entries over the last
    set all [complexes $table values]
    if {[llength $all] > 1} {
        ::twinpin::fail $source "$path: values is given [llength $all] times"
    }
    set rows [lindex $all 0]
    switch -- [llength $lengths] {
        0 {set count 1; set width 1; set axis 0}
        1 {set count 1; set width [lindex $lengths 0]; set axis 1}
        2 {lassign $lengths count width; set axis 2}
        3 {set count [expr {[lindex $lengths 0] * [lindex $lengths 1]}]; set width [lindex $lengths 2]; set axis 3}
    }
    if {[llength $rows] != $count} {
        if {$axis < 2} {
            ::twinpin::fail $source "$path: values has [llength $rows] rows, a [expr {$axis ? "one-axis" : "scalar"}] table has one"
        }
        ::twinpin::fail $source "$path: values has [llength $rows] rows under a [lindex $lengths 0]-point index_1[expr {$axis == 3 ? " and a [lindex $lengths 1]-point index_2" : ""}]"
    }
    set number 0
    foreach row $rows {
        incr number
        set entries [llength [split [unquote $row] ,]]
        if {$entries != $width} {
            if {$axis == 0} {
                ::twinpin::fail $source "$path: values of a scalar table has $entries entries"
            }
            ::twinpin::fail $source "$path: values row $number has $entries entries under a $width-point index_$axis"
        }
    }
}

# the one argument of index_AXIS, or an empty string
proc ::twinpin::liberty::single_index {group axis source path} {
    set found [complexes $group index_$axis]
    if {![llength $found]} {
        return ""
    }
    if {[llength $found] > 1 || [llength [lindex $found 0]] != 1} {
        ::twinpin::fail $source "$path: index_$axis must be given once, as one quoted list"
    }
    return [lindex $found 0 0]
}

proc ::twinpin::liberty::index_values {text source path} {
    if {[catch {numbers $text} values]} {
        ::twinpin::fail $source "$path: not a list of numbers: $text"
    }
    if {![llength $values]} {
        ::twinpin::fail $source "$path: empty index"
    }
    set entries [split [unquote $text] ,]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            ::twinpin::fail $source "$path: index is not strictly increasing,\
                entry [expr {$i + 1}] is [string trim [lindex $entries $i]] after [string trim [lindex $entries $i-1]]"
        }
    }
    return $values
}

# merging

# reads every input and checks its tables, so that each error names its file
proc ::twinpin::liberty::merge_files {out files} {
    if {![llength $files]} {
        ::twinpin::fail $out "no input library to merge"
    }
    set libraries {}
    foreach path $files {
        set library [read_library $path]
        check_tables $library $path
        lappend libraries $library
    }
    set merged [merge $libraries [file rootname [file tail $out]] $files]
    check_tables $merged $out
    write_path $merged $out
    return $out
}

# Inputs are named in errors by their sources, or as input 1, input 2 and so on. Every header
# item must agree with the first input except default_max_transition, where the least holds so
# that no input is taken past its own range.
proc ::twinpin::liberty::merge {groups {name {}} {sources {}}} {
    if {![llength $groups]} {
        ::twinpin::fail "liberty merge" "no library given"
    }
    if {![llength $sources]} {
        for {set input 1} {$input <= [llength $groups]} {incr input} {
            lappend sources "input $input"
        }
    }
    foreach library $groups source $sources {
        if {[dict get $library type] ne "library"} {
            ::twinpin::fail $source "[label $library] is not a library group"
        }
    }
    set templates {lu_table_template power_lut_template}
    set first [lindex $groups 0]
    set header {}
    set reference {}
    set known {}
    set seen {}
    set cells {}
    set limit {}
    set input 0
    foreach library $groups source $sources {
        incr input
        set others {}
        foreach item [dict get $library items] {
            lassign $item kind item_name value
            if {$kind eq "simple" && $item_name eq "default_max_transition"} {
                if {[catch {numbers $value} number] || [llength $number] != 1} {
                    ::twinpin::fail $source "default_max_transition $value is not a number"
                }
                if {$limit eq "" || $number < [lindex $limit 0]} {
                    set limit [list $number $value]
                }
                if {$input == 1} {
                    lappend header $item
                }
                continue
            }
            if {$kind ne "group"} {
                lappend others $item
                if {$input == 1} {
                    lappend header $item
                }
                continue
            }
            set child $item_name
            set type [dict get $child type]

            # cells in input order
            if {$type eq "cell"} {
                set cell_name [unquote [lindex [dict get $child names] 0]]
                if {[dict exists $seen $cell_name]} {
                    ::twinpin::fail $source "cell $cell_name is already in [dict get $seen $cell_name]"
                }
                dict set seen $cell_name $source
                lappend cells $item
                continue
            }

            # templates joined by name, a new one goes after the last template
            if {$type in $templates} {
                set key [label $child]
                if {[dict exists $known $key]} {
                    lassign [dict get $known $key] earlier where
                    set difference [compare $earlier $child]
                    if {$difference ne ""} {
                        ::twinpin::fail $source "template $key differs from $where: $difference"
                    }
                    continue
                }
                dict set known $key [list $child $source]
                if {$input == 1} {
                    lappend header $item
                    continue
                }
                set last -1
                set index 0
                foreach entry $header {
                    if {[lindex $entry 0] eq "group" && [dict get [lindex $entry 1] type] in $templates} {
                        set last $index
                    }
                    incr index
                }
                if {$last < 0} {
                    lappend header $item
                } else {
                    set header [linsert $header [expr {$last + 1}] $item]
                }
                continue
            }
            lappend others $item
            if {$input == 1} {
                lappend header $item
            }
        }

        # every other header item must agree with the first input
        if {$input == 1} {
            set reference [group library [dict get $first names] $others]
            continue
        }
        set difference [compare $reference [group library [dict get $first names] $others]]
        if {$difference ne ""} {
            ::twinpin::fail $source "header differs from [lindex $sources 0]: $difference"
        }
    }

    # the least slew limit in place of the first input's, or after the header
    if {$limit ne ""} {
        set item [simple default_max_transition [lindex $limit 1]]
        set index [lsearch -exact -index 1 $header default_max_transition]
        if {$index >= 0 && [lindex $header $index 0] eq "simple"} {
            lset header $index $item
        } else {
            lappend header $item
        }
    }

    set names [dict get $first names]
    if {$name ne ""} {
        set names [list [quote $name]]
    }
    return [group library $names [concat $header $cells]]
}
