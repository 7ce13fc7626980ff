namespace eval ::twinpin::kit {
    variable texts {}
    variable headers {}
    variable cells {}
    variable lefs {}
    variable corners {tt tt_025C_1v80}
    variable time_scales {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    variable capacitance_scales {ff 1e-15 pf 1e-12 nf 1e-9}
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
}

proc ::twinpin::kit::paths {kit corner} {
    variable corners
    if {![info exists ::env(PDK_ROOT)]} {
        ::twinpin::fail "kit $kit" "PDK_ROOT is not set"
    }
    if {![dict exists $corners $corner]} {
        ::twinpin::fail "kit $kit" "corner $corner is not available, only [join [dict keys $corners] {, }]"
    }
    set root $::env(PDK_ROOT)
    set suffix [dict get $corners $corner]
    switch -- $kit {
        sky130_fd_sc_hd {
            set base [file join $root sky130A libs.ref sky130_fd_sc_hd]
            set liberty [file join $base lib sky130_fd_sc_hd__$suffix.lib]
            set lef [file join $base lef sky130_fd_sc_hd.lef]
        }
        sky130_fd_sc_hdll {
            set base [file join $root sky130_fd_sc_hdll]
            set liberty [file join $base nldm sky130_fd_sc_hdll__$suffix.lib.gz]
            set lef [file join $base lef sky130_fd_sc_hdll_merged.lef]
        }
        default {
            ::twinpin::fail "kit $kit" "unknown kit, expected sky130_fd_sc_hd or sky130_fd_sc_hdll"
        }
    }
    foreach path [list $liberty $lef] {
        if {![file readable $path]} {
            ::twinpin::fail $path "kit file is missing"
        }
    }
    return [dict create liberty $liberty lef $lef]
}

# the whole kit text is kept once per path, header and cells are parsed on demand
proc ::twinpin::kit::text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        dict set texts $path [::twinpin::liberty::read_text $path]
    }
    return [dict get $texts $path]
}

proc ::twinpin::kit::line_of {text offset} {
    set before [string range $text 0 [expr {$offset - 1}]]
    return [expr {1 + [string length $before] - [string length [string map {\n {}} $before]]}]
}

proc ::twinpin::kit::number {path name text} {
    set value [::twinpin::liberty::unquote $text]
    if {![regexp "^$::twinpin::liberty::number_pattern\$" $value]} {
        ::twinpin::fail $path "$name is not a number: $text"
    }
    return [scan $value %f]
}

# capacitive_load_unit of a library group in farads
proc ::twinpin::kit::capacitance_unit {library where} {
    variable capacitance_scales
    set loads [::twinpin::liberty::complexes $library capacitive_load_unit]
    if {[llength $loads] != 1 || [llength [lindex $loads 0]] != 2} {
        ::twinpin::fail $where "the library needs exactly one capacitive_load_unit (factor, unit)"
    }
    lassign [lindex $loads 0] factor scale
    set factor [::twinpin::liberty::unquote $factor]
    set scale [string tolower [::twinpin::liberty::unquote $scale]]
    if {![::twinpin::finite $factor] || $factor <= 0 || ![dict exists $capacitance_scales $scale]} {
        ::twinpin::fail $where "capacitive_load_unit ($factor, $scale) is not understood"
    }
    return [expr {$factor * [dict get $capacitance_scales $scale]}]
}

proc ::twinpin::kit::required {path group name} {
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    ::twinpin::fail $path "[::twinpin::liberty::label $group] has no $name attribute"
}

proc ::twinpin::kit::header {path} {
    variable headers
    variable time_scales
    variable capacitance_scales
    variable thresholds
    if {[dict exists $headers $path]} {
        return [dict get $headers $path]
    }

    # library text up to the first cell, closed by hand
    set text [text $path]
    if {[regexp -indices {\n[ \t]*cell[ \t]*\(} $text found]} {
        set head "[string range $text 0 [lindex $found 0]]\}\n"
    } else {
        set head $text
    }
    set groups [::twinpin::liberty::parse_text $head $path]
    set tree [lindex $groups 0]
    if {[dict get $tree type] ne "library"} {
        ::twinpin::fail $path "first group is [::twinpin::liberty::label $tree], not a library"
    }
    set header [dict create library [::twinpin::liberty::unquote [lindex [dict get $tree names] 0]]]

    # units
    set unit [::twinpin::liberty::unquote [required $path $tree time_unit]]
    if {![regexp "^($::twinpin::liberty::number_pattern)\\s*(\[a-z\]+)\$" $unit - factor scale]
            || ![dict exists $time_scales $scale]} {
        ::twinpin::fail $path "time_unit $unit is not understood"
    }
    dict set header time_unit [expr {[scan $factor %f] * [dict get $time_scales $scale]}]
    dict set header capacitance_unit [capacitance_unit $tree $path]
    foreach name {voltage_unit leakage_power_unit current_unit} {
        dict set header $name [::twinpin::liberty::unquote [required $path $tree $name]]
    }

    # supplies
    set supplies {}
    foreach pair [::twinpin::liberty::complexes $tree voltage_map] {
        if {[llength $pair] != 2} {
            ::twinpin::fail $path "voltage_map ([join $pair {, }]) needs a name and a voltage"
        }
        lassign $pair name volts
        dict set supplies [::twinpin::liberty::unquote $name] [number $path "voltage_map $name" $volts]
    }
    if {![dict size $supplies]} {
        ::twinpin::fail $path "[::twinpin::liberty::label $tree] has no voltage_map attribute"
    }
    dict set header voltage_map $supplies

    # operating point, the default one when several are given
    set conditions [::twinpin::liberty::children $tree operating_conditions]
    if {![llength $conditions]} {
        ::twinpin::fail $path "[::twinpin::liberty::label $tree] has no operating_conditions group"
    }
    set chosen [lindex $conditions 0]
    set default [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $tree default_operating_conditions {}]]
    if {$default ne ""} {
        set chosen {}
        foreach candidate $conditions {
            if {[::twinpin::liberty::unquote [lindex [dict get $candidate names] 0]] eq $default} {
                set chosen $candidate
                break
            }
        }
        if {$chosen eq ""} {
            ::twinpin::fail $path "default_operating_conditions $default has no operating_conditions group"
        }
    }
    set operating [dict create name [::twinpin::liberty::unquote [lindex [dict get $chosen names] 0]]]
    foreach name {process voltage temperature} {
        dict set operating $name [number $path $name [required $path $chosen $name]]
    }
    dict set header operating_conditions $operating

    foreach name [concat {nom_voltage nom_temperature nom_process} $thresholds] {
        dict set header $name [number $path $name [required $path $tree $name]]
    }
    dict set header tree $tree
    dict set headers $path $header
    return $header
}

proc ::twinpin::kit::cell {path name} {
    variable cells
    variable delay_tables
    set header [header $path]
    set library [dict get $header library]
    set prefix [string range $library 0 [expr {[string first __ $library] + 1}]]
    if {[string first __ $library] < 0} {
        set prefix ""
    }
    set full $name
    if {![string match $prefix* $name]} {
        set full $prefix$name
    }
    if {[dict exists $cells $path $full]} {
        return [dict get $cells $path $full]
    }
    set text [text $path]
    lassign [locate $path $full] start end
    set fragment [string range $text $start $end]

    # parse from line 1 and only count the real first line when the cell is broken
    if {[catch {::twinpin::liberty::parse_lines $fragment $path 1} groups]} {
        set groups [::twinpin::liberty::parse_lines $fragment $path [line_of $text $start]]
    }
    set tree [lindex $groups 0]

    # signal pins
    set pins {}
    set capacitances {}
    foreach pin [::twinpin::liberty::children $tree pin] {
        set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
        set entry {}
        foreach attribute {direction related_power_pin related_ground_pin} {
            set value [::twinpin::liberty::attribute_or $pin $attribute {}]
            if {$value eq ""} {
                ::twinpin::fail "$path:[group_line $text $start $fragment pin $pin_name]" "pin $pin_name of $full has no $attribute"
            }
            dict set entry $attribute [::twinpin::liberty::unquote $value]
        }
        foreach attribute {function three_state clock} {
            set value [::twinpin::liberty::attribute_or $pin $attribute {}]
            if {$value ne ""} {
                dict set entry $attribute [::twinpin::liberty::unquote $value]
            }
        }
        dict set pins $pin_name $entry
        set loads {}
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set value [::twinpin::liberty::attribute_or $pin $attribute {}]
            if {$value ne ""} {
                dict set loads $attribute [number $path "$full $pin_name $attribute" $value]
            }
        }
        if {[dict size $loads]} {
            dict set capacitances $pin_name $loads
        }
    }

    set supplies {}
    foreach pin [::twinpin::liberty::children $tree pg_pin] {
        set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
        foreach attribute {pg_type voltage_name} {
            set value [::twinpin::liberty::attribute_or $pin $attribute {}]
            if {$value eq ""} {
                ::twinpin::fail "$path:[group_line $text $start $fragment pg_pin $pin_name]" "pg_pin $pin_name of $full has no $attribute"
            }
            dict set supplies $pin_name $attribute [::twinpin::liberty::unquote $value]
        }
    }

    # grid of the first delay or transition table, left empty for a cell without timing
    set index_1 {}
    set index_2 {}
    foreach pin [::twinpin::liberty::children $tree pin] {
        foreach timing [::twinpin::liberty::children $pin timing] {
            foreach table [::twinpin::liberty::children $timing] {
                if {[dict get $table type] ni $delay_tables} {
                    continue
                }
                set first [::twinpin::liberty::complexes $table index_1]
                set second [::twinpin::liberty::complexes $table index_2]
                if {[llength $first] && [llength $second]} {
                    set index_1 [::twinpin::liberty::numbers [lindex $first 0 0]]
                    set index_2 [::twinpin::liberty::numbers [lindex $second 0 0]]
                    break
                }
            }
            if {[llength $index_1]} break
        }
        if {[llength $index_1]} break
    }

    lassign [kind $path $text $start $fragment $full $tree $pins] kind storage
    set result [dict create name $full kind $kind storage $storage pins $pins pg_pins $supplies \
        index_1 $index_1 index_2 $index_2 kit_capacitance $capacitances tree $tree]
    dict set cells $path $full $result
    return $result
}

# combinational, three_state or flip_flop, with the ff group's attributes; any other kind of
# cell is refused at its group, before the logic evaluator meets a state variable it cannot set
# offsets of the first and last character of a cell group of the library, found by the cell's
# full name and closed by matching its braces
proc ::twinpin::kit::locate {path full} {
    set text [text $path]
    set start [string first "cell (\"$full\")" $text]
    if {$start < 0} {
        set pattern [string map [list NAME [regsub -all {\W} $full {\\&}]] {(?:^|[\s;{}])(cell\s*\(\s*"?NAME"?\s*\))}]
        if {![regexp -indices $pattern $text - found]} {
            ::twinpin::fail $path "no cell $full in library [dict get [header $path] library]"
        }
        set start [lindex $found 0]
    }
    return [list $start [group_end $path $text $start]]
}

# library text that keeps the kit file's header and the named cells, in their order, each as the
# file writes it, for tools that need only those cells; a name without the kit's prefix gets it
proc ::twinpin::kit::subset {path names} {
    set text [text $path]
    if {![regexp -indices {\n[ \t]*cell[ \t]*\(} $text found]} {
        ::twinpin::fail $path "the library has no cell group"
    }
    set library [dict get [header $path] library]
    set prefix [expr {[string first __ $library] < 0 ? "" : [string range $library 0 [string first __ $library]+1]}]
    set parts [list [string range $text 0 [lindex $found 0]]]
    foreach name $names {
        set full [expr {[string match $prefix* $name] ? $name : "$prefix$name"}]
        lassign [locate $path $full] start end
        lappend parts "[string range $text $start $end]\n"
    }
    return "[join $parts {}]\}\n"
}

proc ::twinpin::kit::kind {path text start fragment full tree pins} {
    set kind combinational
    set storage {}
    set seen [dict create]
    foreach group [::twinpin::liberty::children $tree] {
        set type [dict get $group type]
        dict incr seen $type
        set where "$path:[type_line $text $start $fragment $type [dict get $seen $type]]"
        switch -- $type {
            ff {
                if {$storage ne ""} {
                    ::twinpin::fail $where "$full has a second ff group, and only cells with one are characterised"
                }
                set names [lmap name [dict get $group names] {::twinpin::liberty::unquote $name}]
                if {[llength $names] != 2} {
                    ::twinpin::fail $where "ff group of $full names [llength $names] state variables, expected two"
                }
                set storage [dict create state [lindex $names 0] inverted [lindex $names 1]]
                foreach attribute {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
                    set value [::twinpin::liberty::attribute_or $group $attribute {}]
                    if {$value ne ""} {
                        dict set storage $attribute [::twinpin::liberty::unquote $value]
                    }
                }
                foreach attribute {clocked_on next_state} {
                    if {![dict exists $storage $attribute]} {
                        ::twinpin::fail $where "ff group of $full has no $attribute"
                    }
                }
                if {[dict exists $storage clear] && [dict exists $storage preset]} {
                    ::twinpin::fail $where "$full has both clear and preset, which is not characterised"
                }
                set kind flip_flop
            }
            latch - latch_bank - ff_bank - statetable {
                ::twinpin::fail $where "$full has a $type group ([::twinpin::liberty::label $group]), a kind of cell that is not characterised"
            }
            test_cell {
                ::twinpin::fail $where "$full is a scan cell (it has a test_cell group), which is not characterised"
            }
        }
    }
    foreach attribute {retention_cell} {
        if {[::twinpin::liberty::attribute_or $tree $attribute {}] ne ""} {
            ::twinpin::fail "$path:[line_of $text $start]" "$full is a retention cell, which is not characterised"
        }
    }
    if {$kind eq "combinational"} {
        dict for {pin entry} $pins {
            if {[dict exists $entry three_state]} {
                set kind three_state
            }
        }
    }
    return [list $kind $storage]
}

# line of the nth group of a type inside a cell, for messages only
proc ::twinpin::kit::type_line {text start fragment type {nth 1}} {
    set found [regexp -all -inline -indices "(?:^|\[\\s;{}\])${type}\\s*\\(" $fragment]
    if {[llength $found] >= $nth} {
        return [line_of $text [expr {$start + [lindex $found $nth-1 1]}]]
    }
    return [line_of $text $start]
}

# offset of the brace that closes the group starting at $start, skipping strings and comments
proc ::twinpin::kit::group_end {path text start} {
    set depth 0
    set position $start
    while {[regexp -start $position -indices {[{}"]|/\*|//} $text found]} {
        set at [lindex $found 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set position [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set position [expr {$at + 1}]
            }
            "\"" {
                if {![regexp -start $at -indices {"(?:[^"\\\n]|\\.)*"} $text string] || [lindex $string 0] != $at} {
                    ::twinpin::fail "$path:[line_of $text $at]" "unterminated string"
                }
                set position [expr {[lindex $string 1] + 1}]
            }
            default {
                if {[string index $text $at+1] eq "*"} {
                    set close [string first */ $text [expr {$at + 2}]]
                    if {$close < 0} {
                        ::twinpin::fail "$path:[line_of $text $at]" "unterminated comment"
                    }
                    set position [expr {$close + 2}]
                } else {
                    set close [string first \n $text $at]
                    if {$close < 0} {
                        set close [string length $text]
                    }
                    set position [expr {$close + 1}]
                }
            }
        }
    }
    ::twinpin::fail "$path:[line_of $text $start]" "file ends inside the group that starts here"
}

proc ::twinpin::kit::area {path name} {
    variable lefs
    if {![dict exists $lefs $path]} {
        dict set lefs $path [::twinpin::read_file $path]
    }
    set text [dict get $lefs $path]
    set escaped [regsub -all {\W} $name {\\&}]
    if {![regexp -line -indices "^\[ \t\]*MACRO\[ \t\]+$escaped\[ \t\]*\$" $text found]} {
        ::twinpin::fail $path "no MACRO $name"
    }
    set start [lindex $found 0]
    if {![regexp -line -indices -start $start "^\[ \t\]*END\[ \t\]+$escaped\[ \t\]*\$" $text last]} {
        ::twinpin::fail "$path:[line_of $text $start]" "MACRO $name has no END $name"
    }
    set body [string range $text $start [lindex $last 1]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body - width height]} {
        ::twinpin::fail "$path:[line_of $text $start]" "MACRO $name has no SIZE"
    }
    foreach value [list $width $height] {
        if {![regexp "^$::twinpin::liberty::number_pattern\$" $value] || [scan $value %f] <= 0} {
            ::twinpin::fail "$path:[line_of $text $start]" "MACRO $name has a bad SIZE $width BY $height"
        }
    }
    return [expr {[scan $width %f] * [scan $height %f]}]
}

# line of a named group inside a cell, for messages only
proc ::twinpin::kit::group_line {text start fragment type name} {
    set pattern [string map [list TYPE $type NAME [regsub -all {\W} $name {\\&}]] {(?:^|[\s;{}])TYPE\s*\(\s*"?NAME"?\s*\)}]
    if {[regexp -indices $pattern $fragment found]} {
        return [line_of $text [expr {$start + [lindex $found 1]}]]
    }
    return [line_of $text $start]
}

# a liberty time unit such as 1ns in seconds
proc ::twinpin::kit::unit_seconds {text} {
    variable time_scales
    if {![regexp "^($::twinpin::liberty::number_pattern)\\s*(\[a-z\]+)\$" $text - factor scale]
            || ![dict exists $time_scales $scale]} {
        ::twinpin::fail time_unit "$text is not understood"
    }
    return [expr {[scan $factor %f] * [dict get $time_scales $scale]}]
}
