namespace eval ::twinpin::raw {}

proc ::twinpin::raw::read {path} {
    if {![file exists $path]} {
        ::twinpin::fail $path "no such raw file"
    }
    if {[catch {open $path rb} channel]} {
        ::twinpin::fail $path "cannot open raw file: $channel"
    }
    set data [::read $channel]
    close $channel

    # headers are searched as text and data blocks scanned as bytes, two separate objects
    # so that neither is converted to the other on every plot
    set state [dict create path $path text [encoding convertfrom iso8859-1 $data] bytes $data \
        position 0 text_only 1]
    unset data
    set plots {}
    set number 0
    while {![::twinpin::raw::at_end $state]} {
        incr number
        set plot [::twinpin::raw::read_header state $number]
        if {[dict get $plot format] eq "binary"} {
            dict set plot vectors [::twinpin::raw::read_binary state $number $plot]
        } else {
            dict set plot vectors [::twinpin::raw::read_values state $number $plot]
        }
        dict unset plot format
        dict set plot file $path
        dict set plot number $number
        lappend plots $plot
    }
    if {$number == 0} {
        ::twinpin::fail $path "raw file holds no plot"
    }
    return $plots
}

proc ::twinpin::raw::vector {plot name} {
    set key [string tolower $name]
    if {![dict exists $plot vectors $key]} {
        set where [expr {[dict exists $plot file] ? [dict get $plot file] : "raw plot"}]
        set label [expr {[dict exists $plot number] ? "plot [dict get $plot number]" : "plot"}]
        ::twinpin::fail $where "$label ([dict get $plot plotname]) has no vector $name,\
            only [join [dict get $plot variables] {, }]"
    }
    return [dict get $plot vectors $key]
}

# cursor over the file contents

proc ::twinpin::raw::at_end {state} {
    return [expr {![regexp -start [dict get $state position] {\S} [dict get $state text]]}]
}

# binary data blocks contain newline bytes, so line numbers stop meaning anything after
# the first one and the byte offset is given instead
proc ::twinpin::raw::where {state position} {
    set path [dict get $state path]
    if {[dict get $state text_only]} {
        set before [string range [dict get $state text] 0 [expr {$position - 1}]]
        return "$path:[expr {[regexp -all \n $before] + 1}]"
    }
    return "$path (byte $position)"
}

proc ::twinpin::raw::next_line {stateName number} {
    upvar 1 $stateName state
    set data [dict get $state text]
    set position [dict get $state position]
    if {$position >= [string length $data]} {
        ::twinpin::fail [dict get $state path] "plot $number: file ends inside the header"
    }
    set end [string first \n $data $position]
    if {$end < 0} {
        set end [string length $data]
    }
    dict set state line_start $position
    dict set state position [expr {$end + 1}]
    set line [string trimright [string range $data $position [expr {$end - 1}]] \r]
    return [encoding convertfrom utf-8 $line]
}

proc ::twinpin::raw::fail_here {state number message} {
    set where [::twinpin::raw::where $state [dict get $state line_start]]
    ::twinpin::fail $where "plot $number: $message"
}

# header

proc ::twinpin::raw::read_header {stateName number} {
    upvar 1 $stateName state
    set plot [dict create title "" date "" plotname "" flags ""]
    set counts {}

    while 1 {
        set line [::twinpin::raw::next_line state $number]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            ::twinpin::raw::fail_here $state $number "expected a header line, found \"$line\""
        }
        set key [string trim $key]
        switch -- [string tolower $key] {
            title    { dict set plot title $value }
            date     { dict set plot date $value }
            plotname { dict set plot plotname $value }
            flags {
                set words [string tolower $value]
                if {[llength $words] == 0} {
                    ::twinpin::raw::fail_here $state $number "empty Flags line"
                }
                foreach word $words {
                    if {$word ni {real complex}} {
                        ::twinpin::raw::fail_here $state $number "unknown flag \"$word\""
                    }
                }
                if {[llength $words] > 1} {
                    ::twinpin::raw::fail_here $state $number "conflicting flags \"$value\""
                }
                dict set plot flags $words
            }
            "no. variables" - "no. points" {
                set value [string trim $value]
                if {![string is entier -strict $value] || $value < 0} {
                    ::twinpin::raw::fail_here $state $number "$key is not a count: \"$value\""
                }
                dict set counts [string tolower $key] $value
            }
            variables {
                ::twinpin::raw::require_counts $state $number $counts
                dict set plot variables [::twinpin::raw::read_variables state $number \
                    [dict get $counts "no. variables"]]
            }
            binary - values {
                ::twinpin::raw::require_counts $state $number $counts
                if {![dict exists $plot variables]} {
                    ::twinpin::raw::fail_here $state $number "data starts before the Variables list"
                }
                if {[dict get $plot flags] eq ""} {
                    ::twinpin::raw::fail_here $state $number "header has no Flags line"
                }
                dict set plot points [dict get $counts "no. points"]
                dict set plot format [string tolower $key]
                return $plot
            }
            default {}
        }
    }
}

proc ::twinpin::raw::require_counts {state number counts} {
    foreach key {"no. variables" "no. points"} label {"No. Variables" "No. Points"} {
        if {![dict exists $counts $key]} {
            ::twinpin::raw::fail_here $state $number "header has no $label line"
        }
    }
    if {[dict get $counts "no. variables"] < 1} {
        ::twinpin::raw::fail_here $state $number "No. Variables is zero"
    }
}

proc ::twinpin::raw::read_variables {stateName number count} {
    upvar 1 $stateName state
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set line [::twinpin::raw::next_line state $number]
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            ::twinpin::raw::fail_here $state $number "expected variable $index, found \"$line\""
        }
        set name [string tolower [lindex $fields 1]]
        if {$name in $names} {
            ::twinpin::raw::fail_here $state $number "variable $name appears twice"
        }
        lappend names $name
    }
    return $names
}

# data

proc ::twinpin::raw::read_binary {stateName number plot} {
    upvar 1 $stateName state
    set data [dict get $state bytes]
    set start [dict get $state position]
    set variables [llength [dict get $plot variables]]
    set points [dict get $plot points]
    set complex [expr {[dict get $plot flags] eq "complex"}]
    set count [expr {$points * $variables * ($complex ? 2 : 1)}]
    set available [expr {[string length $data] - $start}]
    if {$available < 8 * $count} {
        ::twinpin::fail [::twinpin::raw::where $state $start] \
            "plot $number: truncated data, $points points need [expr {8 * $count}] bytes\
            but only $available remain"
    }

    # ngspice writes doubles in host byte order. The block is read as little-endian (q)
    # rather than native (d), so x86 raw files read the same on any host.
    binary scan $data @${start}q$count values
    dict set state position [expr {$start + 8 * $count}]
    dict set state text_only 0

    set step [expr {$complex ? 2 : 1}]
    set width [expr {$variables * $step}]
    set vectors [dict create]
    set variable 0
    foreach name [dict get $plot variables] {
        set column {}
        for {set index [expr {$variable * $step}]} {$index < $count} {incr index $width} {
            set value [lindex $values $index]
            if {$complex} {
                set imaginary [lindex $values $index+1]
                if {$imaginary != $imaginary || $imaginary == Inf || $imaginary == -Inf} {
                    set value $imaginary
                }
            }
            if {$value != $value || $value == Inf || $value == -Inf} {
                ::twinpin::fail [dict get $state path] \
                    "plot $number: $name is $value at point [expr {$index / $width}]"
            }
            lappend column [expr {$complex ? [list $value $imaginary] : $value}]
        }
        dict set vectors $name $column
        incr variable
    }
    return $vectors
}

proc ::twinpin::raw::read_values {stateName number plot} {
    upvar 1 $stateName state
    set variables [llength [dict get $plot variables]]
    set points [dict get $plot points]
    set complex [expr {[dict get $plot flags] eq "complex"}]

    for {set point 0} {$point < $points} {incr point} {
        for {set variable 0} {$variable < $variables} {incr variable} {
            if {[::twinpin::raw::at_end $state]} {
                ::twinpin::fail [::twinpin::raw::where $state [dict get $state position]] \
                    "plot $number: truncated data, the file ends at point $point of $points"
            }
            set line [::twinpin::raw::next_line state $number]
            while {[string trim $line] eq ""} {
                set line [::twinpin::raw::next_line state $number]
            }
            set fields [regexp -inline -all {\S+} $line]
            if {$variable == 0} {
                if {[lindex $fields 0] ne $point} {
                    ::twinpin::raw::fail_here $state $number \
                        "expected point $point, found \"$line\""
                }
                set fields [lrange $fields 1 end]
            }
            if {[llength $fields] != 1} {
                ::twinpin::raw::fail_here $state $number "expected one value, found \"$line\""
            }
            set parts [split [lindex $fields 0] ,]
            if {[llength $parts] != ($complex ? 2 : 1)} {
                ::twinpin::raw::fail_here $state $number \
                    "value \"[lindex $fields 0]\" does not suit a [dict get $plot flags] plot"
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    ::twinpin::raw::fail_here $state $number "\"$part\" is not a number"
                }
                if {[string match -nocase *nan* $part] || [string match -nocase *inf* $part]} {
                    ::twinpin::fail [::twinpin::raw::where $state [dict get $state line_start]] \
                        "plot $number: [lindex [dict get $plot variables] $variable] is $part at\
                        point $point"
                }
            }
            set numbers [lmap part $parts {expr {double($part)}}]
            lappend column($variable) [expr {$complex ? $numbers : [lindex $numbers 0]}]
        }
    }
    return [::twinpin::raw::collect $plot column]
}

proc ::twinpin::raw::collect {plot columnName} {
    upvar 1 $columnName column
    set vectors [dict create]
    set index 0
    foreach name [dict get $plot variables] {
        dict set vectors $name [expr {[info exists column($index)] ? $column($index) : {}}]
        incr index
    }
    return $vectors
}
