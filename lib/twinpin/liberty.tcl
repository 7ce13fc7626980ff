namespace eval ::twinpin::liberty {
    namespace export parse_text parse_file write_text write_path group simple complex \
        attribute attribute_or complexes children child unquote quote numbers \
        set_attribute append_item remove_children compare merge
    variable token_pattern {"(?:[^"\\\n]|\\\r?\n|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\\r?\n|[(){}:;,]|[^\s(){}:;,"\\/]+(?:/[^\s(){}:;,"\\/*]+)*|\S}
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number_list_pattern "^\\s*${number_pattern}(?:\\s*,\\s*${number_pattern})*\\s*\$"
    variable numeric_attributes {values index_1 index_2 index_3}
}

# reading

proc ::twinpin::liberty::read_text {path} {
    if {![string match *.gz $path]} {
        return [::twinpin::read_file $path]
    }
    if {![file readable $path]} {
        ::twinpin::fail $path "cannot read file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[catch {zlib gunzip $data} text]} {
        ::twinpin::fail $path "cannot decompress: $text"
    }
    return [encoding convertfrom utf-8 $text]
}

proc ::twinpin::liberty::parse_file {path} {
    return [parse_text [read_text $path] $path]
}

proc ::twinpin::liberty::parse_text {text {source text}} {
    return [parse_lines $text $source 1]
}

# line of token number $index, counted again from the text only when an error is raised
proc ::twinpin::liberty::token_line {text skipped index firstline} {
    variable token_pattern
    foreach position $skipped {
        if {$position > $index} {
            break
        }
        incr index
    }
    set spans [regexp -all -indices -inline $token_pattern $text]
    if {$index >= [llength $spans]} {
        set offset [string length $text]
    } else {
        set offset [lindex $spans $index 0]
    }
    set before [string range $text 0 [expr {$offset - 1}]]
    set lines [expr {[string length $before] - [string length [string map {\n {}} $before]]}]
    if {$offset == [string length $text] && [string index $text end] eq "\n"} {
        incr lines -1
    }
    return [expr {$firstline + $lines}]
}

proc ::twinpin::liberty::parse_lines {text source firstline} {
    variable token_pattern
    variable number_list_pattern
    variable numeric_attributes
    variable number_pattern

    set tokens [regexp -all -inline $token_pattern $text]

    # drop comments and line continuations, keeping their positions for line numbers
    set noise {^(?:/\*|//|\\\r?\n)}
    set skipped [lsearch -all -regexp $tokens $noise]
    if {[llength $skipped]} {
        set tokens [lsearch -all -inline -not -regexp $tokens $noise]
    }
    foreach index [lsearch -all -regexp $tokens {^".*\\\r?\n}] {
        lset tokens $index [regsub -all {\\\r?\n} [lindex $tokens $index] {}]
    }

    # a lone quote or comment opener is left over when the closing one is missing
    set index [lsearch -exact $tokens "\""]
    if {$index >= 0} {
        ::twinpin::fail "$source:[token_line $text $skipped $index $firstline]" "unterminated string"
    }
    foreach index [lsearch -all -exact $tokens /] {
        if {[string index [lindex $tokens $index+1] 0] eq "*"} {
            ::twinpin::fail "$source:[token_line $text $skipped $index $firstline]" "unterminated comment"
        }
        ::twinpin::fail "$source:[token_line $text $skipped $index $firstline]" "stray '/'"
    }
    set index [lsearch -exact $tokens \\]
    if {$index >= 0} {
        ::twinpin::fail "$source:[token_line $text $skipped $index $firstline]" "stray backslash"
    }

    set count [llength $tokens]
    set stack {}
    set items {}
    set i 0
    while {$i < $count} {
        set word [lindex $tokens $i]

        # group end
        if {$word eq "\}"} {
            if {![llength $stack]} {
                set line [token_line $text $skipped $i $firstline]
                ::twinpin::fail "$source:$line" "closing brace without a group"
            }
            lassign [lindex $stack end] type names parent
            set stack [lrange $stack 0 end-1]
            lappend parent [list group [dict create type $type names $names items $items]]
            set items $parent
            incr i
            if {[lindex $tokens $i] eq ";"} {
                incr i
            }
            continue
        }

        if {[string match {[(){}:;,"/\\]*} $word]} {
            set line [token_line $text $skipped $i $firstline]
            if {![llength $stack]} {
                ::twinpin::fail "$source:$line" "unknown top-level token '$word', only groups may appear here"
            }
            ::twinpin::fail "$source:$line" "unexpected '$word'"
        }

        set next [lindex $tokens [incr i]]
        if {$next eq ":"} {
            if {![llength $stack]} {
                set line [token_line $text $skipped [expr {$i - 1}] $firstline]
                ::twinpin::fail "$source:$line" "unknown top-level token '$word', only groups may appear here"
            }

            # simple attribute
            set value [lindex $tokens [incr i]]
            if {$i >= $count || [string match {[(){}:;,]} $value]} {
                set line [token_line $text $skipped $i $firstline]
                ::twinpin::fail "$source:$line" "attribute $word has no value"
            }
            incr i
            while {$i < $count} {
                set part [lindex $tokens $i]
                if {$part eq ";"} {
                    incr i
                    break
                }
                if {$part eq "\}" || [lindex $tokens $i+1] in {: (}} {
                    break
                }
                if {[string match {[(){}:,]} $part]} {
                    set line [token_line $text $skipped $i $firstline]
                    ::twinpin::fail "$source:$line" "unexpected '$part' in the value of $word"
                }
                append value " " $part
                incr i
            }
            lappend items [list simple $word $value]
            continue
        }

        if {$next ne "("} {
            set line [token_line $text $skipped [expr {$i - 1}] $firstline]
            if {$i >= $count} {
                ::twinpin::fail "$source:$line" "file ends after '$word'"
            }
            if {![llength $stack]} {
                ::twinpin::fail "$source:$line" "unknown top-level token '$word', only groups may appear here"
            }
            ::twinpin::fail "$source:$line" "expected ':' or '(' after '$word'"
        }

        # argument list
        set values {}
        set current {}
        set first [incr i]
        while 1 {
            if {$i >= $count} {
                set line [token_line $text $skipped $first $firstline]
                ::twinpin::fail "$source:$line" "file ends inside the arguments of $word"
            }
            set part [lindex $tokens $i]
            if {$part eq ")"} {
                if {$current ne "" || [llength $values]} {
                    if {$current eq ""} {
                        set line [token_line $text $skipped $i $firstline]
                        ::twinpin::fail "$source:$line" "empty argument in $word"
                    }
                    lappend values $current
                }
                incr i
                break
            }
            if {$part eq ","} {
                if {$current eq ""} {
                    set line [token_line $text $skipped $i $firstline]
                    ::twinpin::fail "$source:$line" "empty argument in $word"
                }
                lappend values $current
                set current {}
                incr i
                continue
            }
            if {[string match {[(){}:;]} $part]} {
                set line [token_line $text $skipped $i $firstline]
                ::twinpin::fail "$source:$line" "unexpected '$part' in the arguments of $word"
            }
            if {$current eq ""} {
                set current $part
            } else {
                append current " " $part
            }
            incr i
        }

        # group start
        set after [lindex $tokens $i]
        if {$after eq "\{"} {
            lappend stack [list $word $values $items]
            set items {}
            incr i
            continue
        }

        if {![llength $stack]} {
            set line [token_line $text $skipped [expr {$first - 2}] $firstline]
            ::twinpin::fail "$source:$line" "unknown top-level token '$word', only groups may appear here"
        }

        # complex attribute, the closing ';' is optional
        if {$word in $numeric_attributes} {
            foreach value $values {
                if {![regexp $number_list_pattern [unquote $value]]} {
                    set position [lsearch -exact -start $first $tokens $value]
                    if {$position < 0 || $position > $i} {
                        set position $first
                    }
                    set line [token_line $text $skipped $position $firstline]
                    foreach entry [split [unquote $value] ,] {
                        set entry [string trim $entry]
                        if {![regexp "^$number_pattern\$" $entry]} {
                            break
                        }
                    }
                    ::twinpin::fail "$source:$line" "garbled number '$entry' in $word"
                }
            }
        }
        lappend items [list complex $word $values]
        if {$after eq ";"} {
            incr i
        }
    }

    if {[llength $stack]} {
        set line [token_line $text $skipped $count $firstline]
        set open [lindex $stack end]
        set label "[lindex $open 0] ([join [lindex $open 1] {, }])"
        ::twinpin::fail "$source:$line" "file ends inside $label, its closing brace is missing"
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
    ::twinpin::write_file $path [write_text $group]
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
    return [compare_groups $a $b [label $a]]
}

proc ::twinpin::liberty::item_key {item} {
    if {[lindex $item 0] eq "group"} {
        return [list group [label [lindex $item 1]]]
    }
    return [lrange $item 0 1]
}

proc ::twinpin::liberty::compare_groups {a b path} {
    set left [dict get $a items]
    set right [dict get $b items]
    set left_keys [lmap item $left {item_key $item}]
    set right_keys [lmap item $right {item_key $item}]
    set i 0
    set j 0
    while {$i < [llength $left] && $j < [llength $right]} {
        set left_key [lindex $left_keys $i]
        set right_key [lindex $right_keys $j]
        if {$left_key eq $right_key} {
            set difference [compare_items [lindex $left $i] [lindex $right $j] $path]
            if {$difference ne ""} {
                return $difference
            }
            incr i
            incr j
            continue
        }
        if {[lsearch -exact -start $j $right_keys $left_key] < 0} {
            return "$path/[lindex $left_key 1]: only in the first"
        }
        if {[lsearch -exact -start $i $left_keys $right_key] < 0} {
            return "$path/[lindex $right_key 1]: only in the second"
        }
        return "$path: [lindex $left_key 1] and [lindex $right_key 1] are in a different order"
    }
    if {$i < [llength $left]} {
        return "$path/[lindex $left_keys $i 1]: only in the first"
    }
    if {$j < [llength $right]} {
        return "$path/[lindex $right_keys $j 1]: only in the second"
    }
    return ""
}

proc ::twinpin::liberty::compare_items {a b path} {
    lassign $a kind name first
    set second [lindex $b 2]
    switch -- $kind {
        simple {
            set difference [compare_values $first $second]
            if {$difference ne ""} {
                return "$path/$name: $difference"
            }
        }
        complex {
            if {[llength $first] != [llength $second]} {
                return "$path/$name: [llength $first] values against [llength $second]"
            }
            set index 0
            foreach x $first y $second {
                incr index
                set difference [compare_values $x $y]
                if {$difference ne ""} {
                    if {[llength $first] > 1} {
                        append difference " in value $index"
                    }
                    return "$path/$name: $difference"
                }
            }
        }
        group {
            set other [lindex $b 1]
            return [compare_groups $name $other "$path/[label $name]"]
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
        if {[scan $p %f] != [scan $q %f]} {
            if {[llength $xs] > 1} {
                return "$p against $q at entry $index"
            }
            return "$p against $q"
        }
    }
    return ""
}

# merging

proc ::twinpin::liberty::merge {groups {name {}}} {
    if {![llength $groups]} {
        ::twinpin::fail "liberty merge" "no library given"
    }
    foreach library $groups {
        if {[dict get $library type] ne "library"} {
            ::twinpin::fail "liberty merge" "[label $library] is not a library group"
        }
    }
    set templates {lu_table_template power_lut_template}
    set first [lindex $groups 0]
    set header {}
    set reference {}
    set known {}
    set seen {}
    set cells {}
    set input 0
    foreach library $groups {
        incr input
        set others {}
        foreach item [dict get $library items] {
            if {[lindex $item 0] ne "group"} {
                lappend others $item
                if {$input == 1} {
                    lappend header $item
                }
                continue
            }
            set child [lindex $item 1]
            set type [dict get $child type]

            # cells in input order
            if {$type eq "cell"} {
                set cell_name [unquote [lindex [dict get $child names] 0]]
                if {[dict exists $seen $cell_name]} {
                    ::twinpin::fail "liberty merge" "cell $cell_name is in input [dict get $seen $cell_name] and again in input $input"
                }
                dict set seen $cell_name $input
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
                        ::twinpin::fail "liberty merge" "template $key of input $input differs from input $where: $difference"
                    }
                    continue
                }
                dict set known $key [list $child $input]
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
            ::twinpin::fail "liberty merge" "header of input $input differs from input 1: $difference"
        }
    }

    set names [dict get $first names]
    if {$name ne ""} {
        set names [list [quote $name]]
    }
    return [group library $names [concat $header $cells]]
}
