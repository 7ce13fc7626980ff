namespace eval ::twinpin::report {
    variable median_limit 25.0
    variable pin_limit 25.0
    variable second_limit 5.0
    variable edges {0 5 10 15 20 25 30 40 50 75 100 1e9}
    variable axis_title "absolute error against the kit (%)"
    variable attributes {rise rise_capacitance fall fall_capacitance capacitance capacitance}

    # pins whose second simulation must exist before the gate can pass, where the library holds
    # the cell; a library with none of them takes the first input pin of its first cell
    variable required_seconds {
        sky130_fd_sc_hd {{sky130_fd_sc_hd__inv_8 A}}
        sky130_fd_sc_hdll {{sky130_fd_sc_hdll__inv_8 A}}
    }
}

proc ::twinpin::report::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

proc ::twinpin::report::median {values} {
    if {[llength $values] == 0} {
        ::twinpin::fail median "no values"
    }
    foreach value $values {
        if {![finite $value]} {
            ::twinpin::fail median "'$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [expr {double([lindex $sorted $middle])}]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::twinpin::report::check_edges {edges} {
    if {[llength $edges] < 2} {
        ::twinpin::fail histogram "at least two bin edges are needed, got '$edges'"
    }
    set previous {}
    foreach edge $edges {
        if {![finite $edge]} {
            ::twinpin::fail histogram "bin edge '$edge' is not a number"
        }
        if {$previous ne "" && $edge <= $previous} {
            ::twinpin::fail histogram "bin edges must increase, $edge follows $previous"
        }
        set previous $edge
    }
}

proc ::twinpin::report::histogram {values edges} {
    check_edges $edges
    set counts [lrepeat [expr {[llength $edges] - 1}] 0]
    set first [lindex $edges 0]
    set last [lindex $edges end]
    foreach value $values {
        if {![finite $value]} {
            ::twinpin::fail histogram "'$value' is not a number"
        }
        if {$value < $first || $value >= $last} {
            ::twinpin::fail histogram "value $value is outside the bins \[$first, $last)"
        }
        for {set index 0} {$index < [llength $counts]} {incr index} {
            if {$value < [lindex $edges $index+1]} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
                break
            }
        }
    }
    return $counts
}

# an upper edge of 1e9 or more stands for an open last bin
proc ::twinpin::report::bin_label {low high} {
    if {$high >= 1e9} {
        return "[format %g $low]+"
    }
    return "[format %g $low]-[format %g $high]"
}

proc ::twinpin::report::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::twinpin::report::svg_histogram {edges counts title} {
    variable axis_title
    check_edges $edges
    set bins [expr {[llength $edges] - 1}]
    if {[llength $counts] != $bins} {
        ::twinpin::fail svg_histogram "[llength $counts] counts for $bins bins"
    }
    set highest 1
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            ::twinpin::fail svg_histogram "count '$count' is not a whole number"
        }
        set highest [expr {max($highest, $count)}]
    }

    # geometry in pixels
    set left 40
    set top 50
    set bar 48
    set gap 6
    set plot 200
    set width [expr {$left * 2 + $bins * ($bar + $gap)}]
    set height [expr {$top + $plot + 70}]
    set base [expr {$top + $plot}]

    set lines [list \
        "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<text x=\"[expr {$width / 2}]\" y=\"24\" text-anchor=\"middle\" font-size=\"14\">[xml $title]</text>"]
    for {set index 0} {$index < $bins} {incr index} {
        set count [lindex $counts $index]
        set x [expr {$left + $index * ($bar + $gap)}]
        set tall [expr {round(double($count) / $highest * $plot)}]
        set y [expr {$base - $tall}]
        set middle [expr {$x + $bar / 2}]
        set label [bin_label [lindex $edges $index] [lindex $edges $index+1]]
        lappend lines \
            "<rect x=\"$x\" y=\"$y\" width=\"$bar\" height=\"$tall\" fill=\"#4a74a8\"/>" \
            "<text x=\"$middle\" y=\"[expr {$y - 4}]\" text-anchor=\"middle\">$count</text>" \
            "<text x=\"$middle\" y=\"[expr {$base + 16}]\" text-anchor=\"middle\">[xml $label]</text>"
    }
    lappend lines \
        "<line x1=\"$left\" y1=\"$base\" x2=\"[expr {$width - $left}]\" y2=\"$base\" stroke=\"black\"/>" \
        "<text x=\"[expr {$width / 2}]\" y=\"[expr {$base + 48}]\" text-anchor=\"middle\">[xml $axis_title]</text>" \
        "</svg>"
    return [join $lines "\n"]\n
}

# written library and its rows

# file and line of a pin group, or of one of its attributes, in the written text
proc ::twinpin::report::place {path text cell pin {attribute {}}} {
    set patterns [list \
        "cell\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)" \
        "pin\\s*\\(\\s*\"?[regsub -all {\W} $pin {\\&}]\"?\\s*\\)"]
    if {$attribute ne ""} {
        lappend patterns "\\m$attribute\\s*\[:(\]"
    }
    set offset 0
    foreach pattern $patterns {
        if {![regexp -indices -start $offset $pattern $text found]} {
            break
        }
        set offset [lindex $found 0]
    }
    return "$path:[::twinpin::kit::line_of $text $offset]"
}

proc ::twinpin::report::pin_number {locator group name} {
    set value [::twinpin::liberty::attribute_or $group $name {}]
    if {$value eq ""} {
        lassign $locator path text cell pin
        ::twinpin::fail [place {*}$locator] "cell $cell pin $pin has no $name"
    }
    set value [::twinpin::liberty::unquote $value]
    if {![finite $value]} {
        ::twinpin::fail [place {*}$locator $name] "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ::twinpin::report::pin_range {locator group name} {
    set found [::twinpin::liberty::complexes $group $name]
    if {[llength $found] != 1 || [llength [lindex $found 0]] != 2} {
        lassign $locator path text cell pin
        ::twinpin::fail [place {*}$locator] "cell $cell pin $pin needs exactly one $name (low, high)"
    }
    set range {}
    foreach value [lindex $found 0] {
        set value [::twinpin::liberty::unquote $value]
        if {![finite $value]} {
            ::twinpin::fail [place {*}$locator $name] "$name value '$value' is not a number"
        }
        lappend range [expr {double($value)}]
    }
    return $range
}

proc ::twinpin::report::percent {ours kit where} {
    if {![finite $kit] || $kit == 0} {
        ::twinpin::fail $where "kit value '$kit' cannot serve as a reference"
    }
    return [expr {($ours - $kit) / double($kit) * 100.0}]
}

proc ::twinpin::report::pin_rows {kit corner} {
    variable attributes
    set path [::twinpin::write::library_path $kit $corner]
    set text [::twinpin::read_file $path]
    set library [lindex [::twinpin::liberty::parse_text $text $path] 0]
    if {[dict get $library type] ne "library"} {
        ::twinpin::fail $path "first group is [::twinpin::liberty::label $library], not a library"
    }
    set unit [::twinpin::kit::capacitance_unit $library $path]

    set kit_path [dict get [::twinpin::kit::paths $kit $corner] liberty]
    set kit_header [::twinpin::kit::header $kit_path]
    set kit_unit [dict get $kit_header capacitance_unit]

    set rows {}
    foreach cell [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        set kit_cell [::twinpin::kit::cell $kit_path $name]
        set slews [dict get $kit_cell index_1]
        if {[llength $slews] < 4} {
            ::twinpin::fail $kit_path "cell $name has fewer than four slews"
        }
        set slew [expr {[lindex $slews 3] * [dict get $kit_header time_unit]}]
        set kit_pins [dict get $kit_cell kit_capacitance]

        foreach pin [::twinpin::liberty::children $cell pin] {
            if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin direction {}]] ne "input"} {
                continue
            }
            set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
            set locator [list $path $text $name $pin_name]
            set row [dict create cell $name pin $pin_name unit $unit library $path]

            # as written
            foreach attribute {rise_capacitance fall_capacitance capacitance} key {rise fall capacitance} {
                dict set row $key [pin_number $locator $pin $attribute]
            }
            foreach edge {rise fall} {
                dict set row ${edge}_range [pin_range $locator $pin ${edge}_capacitance_range]
            }

            # kit reference
            if {![dict exists $kit_pins $pin_name]} {
                ::twinpin::fail $kit_path "cell $name pin $pin_name has no capacitance in the kit"
            }
            foreach {key attribute} $attributes {
                if {![dict exists $kit_pins $pin_name $attribute]} {
                    ::twinpin::fail $kit_path "cell $name pin $pin_name has no $attribute in the kit"
                }
                set reference [expr {[dict get $kit_pins $pin_name $attribute] * $kit_unit / $unit}]
                dict set row kit_$key $reference
                dict set row ${key}_error [percent [dict get $row $key] $reference "$kit_path: cell $name pin $pin_name $attribute"]
            }

            # from the records
            set records_path [::twinpin::records::path $kit $corner $name capacitance_$pin_name]
            if {![file exists $records_path]} {
                ::twinpin::fail $records_path "no capacitance records for $name pin $pin_name"
            }
            lassign [::twinpin::records::load $records_path] meta records
            if {[catch {::twinpin::capacitance::summary $records $pin_name $slew} summary]} {
                ::twinpin::fail $records_path $summary
            }
            foreach edge {rise fall} {
                set miller [dict get $summary ${edge}_miller]
                dict set row ${edge}_miller [expr {$miller eq "" ? "" : $miller / $unit}]
            }
            dict set row held_method [dict get $summary held_method]
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        ::twinpin::fail $path "no input pins"
    }
    return $rows
}

# second simulation

proc ::twinpin::report::second_path {kit corner cell pin} {
    return [file join $::twinpin::home build check $kit $corner $cell second_$pin.tcl]
}

proc ::twinpin::report::cells_of {rows} {
    set cells {}
    foreach row $rows {
        if {[dict get $row cell] ni $cells} {
            lappend cells [dict get $row cell]
        }
    }
    return $cells
}

# check files of one kind for the library's cells, {cell pin path records} each; files of
# cells that the library no longer holds are left out, because they describe another build
proc ::twinpin::report::check_files {kit corner cells kind} {
    set found {}
    set folder [file join $::twinpin::home build check $kit $corner]
    foreach cell $cells {
        foreach path [lsort [glob -nocomplain -directory [file join $folder $cell] -type f ${kind}_*.tcl]] {
            if {![regexp "^${kind}_(.+)\\.tcl\$" [file tail $path] - pin]} {
                ::twinpin::fail $path "the file name gives no pin"
            }
            lassign [::twinpin::records::load $path] meta records
            lappend found [dict create cell $cell pin $pin path $path records $records]
        }
    }
    return $found
}

proc ::twinpin::report::seconds {kit corner cells} {
    return [check_files $kit $corner $cells second]
}

# {cell pin} of each second simulation that the gate needs
proc ::twinpin::report::second_pins {kit rows} {
    variable required_seconds
    set cells [cells_of $rows]
    set pins {}
    if {[dict exists $required_seconds $kit]} {
        foreach pair [dict get $required_seconds $kit] {
            if {[lindex $pair 0] in $cells} {
                lappend pins $pair
            }
        }
    }
    if {[llength $pins] == 0 && [llength $rows] > 0} {
        set first [lindex $rows 0]
        lappend pins [list [dict get $first cell] [dict get $first pin]]
    }
    return $pins
}

proc ::twinpin::report::require_seconds {kit corner rows seconds} {
    foreach pair [second_pins $kit $rows] {
        lassign $pair cell pin
        set present 0
        foreach second $seconds {
            if {[dict get $second cell] eq $cell && [dict get $second pin] eq $pin} {
                set present 1
            }
        }
        if {!$present} {
            ::twinpin::fail [second_path $kit $corner $cell $pin] "is missing and the check cannot run without it (bin/twinpin second $kit $corner $cell $pin)"
        }
    }
}

# gate

proc ::twinpin::report::figures {rows seconds} {
    variable attributes
    variable median_limit
    variable second_limit
    if {[llength $rows] == 0} {
        ::twinpin::fail check-capacitance "no pin rows to check"
    }

    set results {}
    foreach {key attribute} $attributes {
        set errors {}
        foreach row $rows {
            if {![dict exists $row ${key}_error]} {
                ::twinpin::fail check-capacitance "row of [dict get $row cell] [dict get $row pin] has no ${key}_error"
            }
            lappend errors [expr {abs([dict get $row ${key}_error])}]
        }
        set value [median $errors]
        lappend results [dict create kind median attribute $attribute value $value limit $median_limit \
            passed [expr {$value <= $median_limit}] \
            name "$attribute median absolute error"]
    }

    foreach second $seconds {
        set path [dict get $second path]
        set cell [dict get $second cell]
        set pin [dict get $second pin]
        set row [pin_row $rows $cell $pin $path]
        foreach edge {rise fall} {
            set chosen [::twinpin::records::select [dict get $second records] \
                quantity capacitance method constant_current edge $edge]
            if {[llength $chosen] == 0} {
                ::twinpin::fail $path "no constant-current $edge figure"
            }
            set written [expr {[dict get $row $edge] * [dict get $row unit]}]
            foreach record $chosen {
                set constant [dict get $record value]
                if {$constant <= 0} {
                    ::twinpin::fail $path "constant-current $edge figure $constant F is not positive"
                }
                set difference [expr {($written - $constant) / $constant * 100.0}]
                set current [expr {[dict exists $record current] ? [dict get $record current] : ""}]
                set threshold [expr {[dict exists $record threshold_figure] ? [dict get $record threshold_figure] : ""}]
                lappend results [dict create kind second cell $cell pin $pin edge $edge path $path \
                    constant $constant written $written current $current threshold $threshold \
                    value $difference limit $second_limit passed [expr {abs($difference) <= $second_limit}] \
                    name "$cell $pin ${edge}_capacitance against the constant-current figure"]
            }
        }

        # the capacitance run's own ramp, read as Liberty reads a slew, against its table slew
        foreach edge {rise fall} {
            set chosen [::twinpin::records::select [dict get $second records] \
                quantity slew method ramp_thresholds edge $edge]
            if {[llength $chosen] == 0} {
                ::twinpin::fail $path "no $edge ramp slew of the capacitance run (bin/twinpin second writes it)"
            }
            foreach record $chosen {
                set table [dict get $record table_slew]
                set measured [dict get $record value]
                if {!($table > 0) || ![finite $measured]} {
                    ::twinpin::fail $path "$edge ramp slew $measured s at table slew $table s is not usable"
                }
                set difference [expr {($measured - $table) / $table * 100.0}]
                lappend results [dict create kind slew cell $cell pin $pin edge $edge path $path \
                    measured $measured table $table derate [dict get $record derate] \
                    value $difference limit $second_limit passed [expr {abs($difference) <= $second_limit}] \
                    name "$cell $pin $edge ramp of the capacitance run at the slew thresholds over the derate"]
            }
        }
    }
    return $results
}

# every attribute of a pin whose error against the kit is past the pin limit, in row order
proc ::twinpin::report::outliers {rows} {
    variable attributes
    variable pin_limit
    set found {}
    foreach row $rows {
        foreach {key attribute} $attributes {
            if {![dict exists $row ${key}_error]} {
                ::twinpin::fail check-capacitance "row of [dict get $row cell] [dict get $row pin] has no ${key}_error"
            }
            set error [dict get $row ${key}_error]
            if {abs($error) > $pin_limit} {
                lappend found [dict create cell [dict get $row cell] pin [dict get $row pin] \
                    attribute $attribute error $error]
            }
        }
    }
    return $found
}

proc ::twinpin::report::figure_line {figure} {
    set verdict [expr {[dict get $figure passed] ? "pass" : "fail"}]
    set limit [format %g [dict get $figure limit]]
    if {[dict get $figure kind] eq "median"} {
        return [format "%s: %.2f %% (limit %s %%) %s" [dict get $figure name] [dict get $figure value] $limit $verdict]
    }
    if {[dict get $figure kind] eq "slew"} {
        return [format "%s: %.4f ps read, table slew %.4f ps, derate %s, %+.2f %% (limit %s %%) %s" \
            [dict get $figure name] [expr {[dict get $figure measured] / 1e-12}] \
            [expr {[dict get $figure table] / 1e-12}] [dict get $figure derate] [dict get $figure value] $limit $verdict]
    }
    return [format "%s: %.4f fF constant-current, %.4f fF written, %+.2f %% (limit %s %%) %s" \
        [dict get $figure name] [expr {[dict get $figure constant] / 1e-15}] \
        [expr {[dict get $figure written] / 1e-15}] [dict get $figure value] $limit $verdict]
}

proc ::twinpin::report::gate {rows seconds} {
    variable pin_limit
    set failed {}
    foreach figure [figures $rows $seconds] {
        puts [figure_line $figure]
        if {![dict get $figure passed]} {
            set shown [format [expr {[dict get $figure kind] eq "median" ? "%.2f" : "%+.2f"}] [dict get $figure value]]
            lappend failed [format "%s is %s %% against a limit of %g %%" [dict get $figure name] \
                $shown [dict get $figure limit]]
        }
    }
    set past [outliers $rows]
    if {[llength $past] == 0} {
        puts [format "pins past %g %%: none" $pin_limit]
    }
    foreach entry $past {
        puts [format "pin past %g %%: %s %s %s %+.2f %%" $pin_limit [dict get $entry cell] [dict get $entry pin] \
            [dict get $entry attribute] [dict get $entry error]]
    }
    if {[llength $failed]} {
        ::twinpin::fail check-capacitance [join $failed "; "]
    }
    puts "check-capacitance: pass"
}

proc ::twinpin::report::check_capacitance {kit corner} {
    set rows [pin_rows $kit $corner]
    set seconds [seconds $kit $corner [cells_of $rows]]
    require_seconds $kit $corner $rows $seconds
    gate $rows $seconds
}

# markdown report

# the commit of the inputs; the reports themselves are left out, because writing one changes it
proc ::twinpin::report::revision {} {
    set home $::twinpin::home
    if {[catch {exec git -C $home rev-parse --short HEAD} commit]} {
        return "at an unknown commit, because git rev-parse failed ([lindex [split $commit \n] 0])"
    }
    if {[catch {exec git -C $home status --porcelain --untracked-files=no -- . :!reports} status]} {
        return "at commit $commit, whose status git could not give ([lindex [split $status \n] 0])"
    }
    if {[string trim $status] ne ""} {
        return "at commit $commit with uncommitted changes"
    }
    return "at commit $commit"
}

# extracted netlists

proc ::twinpin::report::record_value {record key path} {
    if {![dict exists $record $key]} {
        ::twinpin::fail $path "[dict get $record edge] record has no $key"
    }
    return [dict get $record $key]
}

# one pin a file: plain, extracted and kit figures in farads, and the hand figure of the wiring
proc ::twinpin::report::extracted_results {kit corner rows} {
    set results {}
    foreach file [check_files $kit $corner [cells_of $rows] extracted] {
        set path [dict get $file path]
        set cell [dict get $file cell]
        set pin [dict get $file pin]
        set row [pin_row $rows $cell $pin $path]
        set unit [dict get $row unit]
        set result [dict create cell $cell pin $pin path $path]
        foreach edge {rise fall} {
            set chosen [::twinpin::records::select [dict get $file records] edge $edge window ramp source extracted]
            if {[llength $chosen] != 1} {
                ::twinpin::fail $path "[llength $chosen] extracted $edge figures, expected one"
            }
            set record [lindex $chosen 0]
            set plain [record_value $record plain $path]
            set written [expr {[dict get $row $edge] * $unit}]
            if {![finite $plain] || abs($plain - $written) > 1e-5 * abs($written)} {
                ::twinpin::fail $path "plain $edge figure $plain F is not the written $written F,\
                    so the written library or this record is stale (bin/twinpin extracted $kit $corner $cell $pin\
                    measures the pin again)"
            }
            set extracted [dict get $record value]
            set reference [expr {[dict get $row kit_$edge] * $unit}]
            set wiring [record_value $record wiring $path]
            set unknown [record_value $record unknown_nets $path]
            set total 0.0
            set internal 0.0
            dict for {net capacitance} $wiring {
                set total [expr {$total + $capacitance}]
                if {$net in $unknown} {
                    set internal [expr {$internal + $capacitance}]
                }
            }
            dict set result $edge [dict create plain $written extracted $extracted kit $reference \
                closed [expr {$reference == $written ? "" : ($extracted - $written) / ($reference - $written) * 100.0}] \
                side [record_value $record side $path] \
                output_change [record_value $record ramp_output_change $path] \
                plain_output_change [record_value $record plain_output_change $path] \
                wiring $total hand [record_value $record hand $path] unknown $unknown internal $internal]
        }
        lappend results $result
    }
    return $results
}

proc ::twinpin::report::side_text {side} {
    if {[llength $side] == 0} {
        return none
    }
    return [join [lmap {pin level} $side {string cat $pin = $level}] " "]
}

proc ::twinpin::report::extracted_lines {kit corner rows results} {
    set lines [list "## Extracted netlists" "" \
        "The kit's SPICE netlists carry no wiring capacitance and no source or drain areas.\
        The netlists that `signoff extract` writes from the layout with Magic (`build/extracted/CELL.spice`) carry both.\
        One pin a cell is measured on the extracted netlist with the same deck, at the fourth kit slew and load\
        and with the side vector of the written figure (`bin/twinpin extracted`).\
        The share of the gap closed is (extracted - plain) / (kit - plain)." ""]
    if {[llength $results] == 0} {
        lappend lines "No pin was measured on an extracted netlist." ""
    } else {
        lappend lines [table_row {Cell Pin Side {Plain rise} {Plain fall} {Extracted rise} {Extracted fall} {Kit rise} {Kit fall} {Gap closed rise (%)} {Gap closed fall (%)}}]
        lappend lines [table_row [lrepeat 11 ---]]
        foreach result $results {
            set side [side_text [dict get $result rise side]]
            if {[dict get $result rise side] ne [dict get $result fall side]} {
                set side "rise $side, fall [side_text [dict get $result fall side]]"
            }
            set cells [list [dict get $result cell] [dict get $result pin] $side]
            foreach key {plain extracted kit} {
                foreach edge {rise fall} {
                    lappend cells [femto [dict get $result $edge $key] 1.0]
                }
            }
            foreach edge {rise fall} {
                set closed [dict get $result $edge closed]
                lappend cells [expr {$closed eq "" ? "kit equals plain" : [format %.0f $closed]}]
            }
            lappend lines [table_row $cells]
        }
        lappend lines ""

        lappend lines "The hand figure sums the capacitors on the pin net of the extracted netlist, each weighted by\
            (1 - dV / dV_pin) over the ramp, where supplies and side pins stand still and the output moves as simulated.\
            It is not given where the pin couples to an internal net, whose voltage is not saved.\
            The drain areas slow the output as well, which changes the charge of the transistors' own overlap\
            capacitance, so the hand figure covers the wiring alone." ""
        lappend lines [table_row {Cell Pin Edge {Pin net wiring (fF)} {Output change over the ramp, plain (V)} {Output change over the ramp, extracted (V)} {Hand figure (fF)} {Extracted less plain (fF)} {Difference (%)}}]
        lappend lines [table_row [lrepeat 9 ---]]
        foreach result $results {
            foreach edge {rise fall} {
                set figures [dict get $result $edge]
                set measured [expr {[dict get $figures extracted] - [dict get $figures plain]}]
                if {[llength [dict get $figures unknown]] > 0} {
                    set hand "not given, [femto [dict get $figures internal] 1.0] fF to [join [dict get $figures unknown] {, }]"
                    set difference ""
                } else {
                    set hand [femto [dict get $figures hand] 1.0]
                    set difference ""
                    if {$measured != 0} {
                        set difference [format %+.1f [expr {([dict get $figures hand] - $measured) / $measured * 100.0}]]
                    }
                }
                lappend lines [table_row [list [dict get $result cell] [dict get $result pin] $edge \
                    [femto [dict get $figures wiring] 1.0] [format %.3f [dict get $figures plain_output_change]] \
                    [format %.3f [dict get $figures output_change]] \
                    $hand [femto $measured 1.0] $difference]]
            }
        }
        lappend lines ""
    }

    # pins left out
    set missing {}
    foreach row $rows {
        set found 0
        foreach result $results {
            if {[dict get $result cell] eq [dict get $row cell] && [dict get $result pin] eq [dict get $row pin]} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing "[dict get $row cell] [dict get $row pin]"
        }
    }
    if {[llength $missing] == 0} {
        lappend lines "Every input pin of the library was measured on its extracted netlist." ""
    } else {
        lappend lines "Not measured on the extracted netlist: [join $missing {, }]." ""
    }
    return $lines
}

proc ::twinpin::report::femto {value unit} {
    return [format %.3f [expr {$value * $unit / 1e-15}]]
}

proc ::twinpin::report::table_row {cells} {
    return "| [join $cells { | }] |"
}

proc ::twinpin::report::capacitance_file {kit corner} {
    variable edges
    variable median_limit
    variable second_limit
    variable pin_limit
    set rows [pin_rows $kit $corner]
    set seconds [seconds $kit $corner [cells_of $rows]]
    set results [figures $rows $seconds]
    set extracted [extracted_results $kit $corner $rows]
    set kit_path [dict get [::twinpin::kit::paths $kit $corner] liberty]
    set folder [file join $::twinpin::home reports]
    set name capacitance_${kit}_$corner
    set library [::twinpin::write::library_path $kit $corner]
    set relative [file join build lib $kit $corner [file tail $library]]

    set lines [list \
        "Generated by `make check-capacitance` (`bin/twinpin report capacitance $kit $corner`) [revision]." \
        "" \
        "# Input capacitance of $kit $corner" \
        "" \
        "The written library `$relative` is compared with the kit library `[file tail $kit_path]`.\
         Capacitance is in fF. Errors are (twinpin - kit) / kit in percent." \
        ""]

    # pin table
    lappend lines "## Pins" ""
    lappend lines [table_row {Cell Pin Rise Fall Capacitance {Rise range} {Fall range} {Miller rise} {Miller fall} Held {Kit rise} {Kit fall} {Kit capacitance} {Rise error (%)} {Fall error (%)} {Capacitance error (%)}}]
    lappend lines [table_row [lrepeat 16 ---]]
    set pooled {}
    foreach row $rows {
        set unit [dict get $row unit]
        set cells [list [dict get $row cell] [dict get $row pin]]
        foreach key {rise fall capacitance} {
            lappend cells [femto [dict get $row $key] $unit]
        }
        foreach key {rise_range fall_range} {
            lassign [dict get $row $key] low high
            lappend cells "[femto $low $unit] to [femto $high $unit]"
        }
        foreach key {rise_miller fall_miller} {
            if {[dict get $row $key] eq ""} {
                lappend cells none
            } else {
                lappend cells [femto [dict get $row $key] $unit]
            }
        }
        lappend cells [dict get $row held_method]
        foreach key {kit_rise kit_fall kit_capacitance} {
            lappend cells [femto [dict get $row $key] $unit]
        }
        foreach key {rise_error fall_error capacitance_error} {
            lappend cells [format %+.1f [dict get $row $key]]
            lappend pooled [expr {abs([dict get $row $key])}]
        }
        lappend lines [table_row $cells]
    }
    lappend lines ""

    # medians
    lappend lines "## Median error" "" \
        "The gate takes the median absolute error of each attribute over the [llength $rows] input pins of the library." ""
    lappend lines [table_row {Attribute {Median absolute error (%)} {Limit (%)} Result}]
    lappend lines [table_row [lrepeat 4 ---]]
    foreach result $results {
        if {[dict get $result kind] eq "median"} {
            lappend lines [table_row [list [dict get $result attribute] [format %.2f [dict get $result value]] \
                [format %g $median_limit] [expr {[dict get $result passed] ? "pass" : "fail"}]]]
        }
    }
    lappend lines ""

    # pins past the limit
    set past [outliers $rows]
    lappend lines [format "## Pins past %g %%" $pin_limit] ""
    if {[llength $past] == 0} {
        lappend lines [format "No attribute of any pin is more than %g %% from the kit." $pin_limit] ""
    } else {
        lappend lines [format "These attributes are more than %g %% from the kit. They are listed, not gated." $pin_limit] ""
        lappend lines [table_row {Cell Pin Attribute {Error (%)}}] [table_row [lrepeat 4 ---]]
        foreach entry $past {
            lappend lines [table_row [list [dict get $entry cell] [dict get $entry pin] [dict get $entry attribute] \
                [format %+.2f [dict get $entry error]]]]
        }
        lappend lines ""
    }

    # histogram
    set counts [histogram $pooled $edges]
    set title "$kit $corner input capacitance, [llength $pooled] values"
    ::twinpin::write_file [file join $folder $name.svg] [svg_histogram $edges $counts $title]
    lappend lines "## Error histogram" "" \
        "The absolute errors of the three attributes of every pin are counted together." ""
    lappend lines [table_row {{Error (%)} Count}] [table_row {--- ---}]
    foreach count $counts low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend lines [table_row [list [bin_label $low $high] $count]]
    }
    lappend lines "" "!\[Histogram of absolute errors\]($name.svg)" ""

    # second simulation
    lappend lines "## Second simulation" ""
    set compared {}
    foreach result $results {
        if {[dict get $result kind] eq "second"} {
            lappend compared $result
        }
    }
    if {[llength $compared] == 0} {
        lappend lines "No second simulation was found under `build/check/$kit/$corner`." ""
    } else {
        lappend lines "A second simulation drives the pin with a constant current.\
            The charge it delivers until the pin reaches the far rail, over the swing, must agree with\
            the written figure of the same edge within [format %g $second_limit] %, relative to the constant-current figure.\
            The figure between the slew thresholds (I dt / dV from 20 % to 80 %) is shown beside it.\
            It is not compared, because the Miller charge falls mostly inside that window\
            and lifts the figure above the whole-swing charge on an inverting pin." ""
        lappend lines [table_row {Cell Pin Edge {Current (uA)} {Constant-current C (fF)} {Between thresholds C (fF)} {Charge C (fF)} {Difference (%)} {Limit (%)} Result}]
        lappend lines [table_row [lrepeat 10 ---]]
        foreach result $compared {
            set current [dict get $result current]
            if {[finite $current]} {
                set current [format %.3f [expr {$current / 1e-6}]]
            }
            set threshold [dict get $result threshold]
            if {[finite $threshold]} {
                set threshold [femto $threshold 1.0]
            } else {
                set threshold "not recorded"
            }
            lappend lines [table_row [list [dict get $result cell] [dict get $result pin] [dict get $result edge] $current \
                [femto [dict get $result constant] 1.0] $threshold [femto [dict get $result written] 1.0] \
                [format %+.2f [dict get $result value]] [format %g $second_limit] \
                [expr {[dict get $result passed] ? "pass" : "fail"}]]]
        }
        lappend lines ""
    }
    set ramps {}
    foreach result $results {
        if {[dict get $result kind] eq "slew"} {
            lappend ramps $result
        }
    }
    if {[llength $ramps]} {
        lappend lines "The input ramp of the capacitance run behind each compared figure is read from its\
            raw file between the slew thresholds and divided by slew_derate_from_library, as Liberty reads a slew.\
            It must give back the table slew of that run within [format %g $second_limit] %." ""
        lappend lines [table_row {Cell Pin Edge {Table slew (ps)} Derate {Read slew (ps)} {Difference (%)} {Limit (%)} Result}]
        lappend lines [table_row [lrepeat 9 ---]]
        foreach result $ramps {
            lappend lines [table_row [list [dict get $result cell] [dict get $result pin] [dict get $result edge] \
                [format %.3f [expr {[dict get $result table] / 1e-12}]] [dict get $result derate] \
                [format %.3f [expr {[dict get $result measured] / 1e-12}]] \
                [format %+.2f [dict get $result value]] [format %g $second_limit] \
                [expr {[dict get $result passed] ? "pass" : "fail"}]]]
        }
        lappend lines ""
    }

    lappend lines {*}[::twinpin::tristate::report_lines $kit $corner]
    lappend lines {*}[extracted_lines $kit $corner $rows $extracted]

    # method
    lappend lines "## Method" "" \
        "Rise and fall are the charge into the pin over the input ramp, divided by the swing,\
        at the fourth kit slew and the fourth kit load. The largest figure over the side vectors\
        that switch the output is written. The ranges run over every state the pin takes in a circuit,\
        switching or held by its side inputs, at the fourth kit slew and the slower ones up to the\
        second-to-last, each state by the larger of its charge per volt up to the input delay\
        threshold and up to the last slew threshold." "" \
        "Settled figures integrate the pin current until it has died away.\
        They differ from the ramp figures only through the charge still outstanding when the ramp ends.\
        The Miller columns are the settled switching figure less the settled figure with the output held." "" \
        "The held column names how the output was held: `side` where a side vector holds it,\
        `source` where no side vector does and an ideal source keeps it at its starting level.\
        On a three-state cell, `disabled` is a side vector that turns the driver off while an ideal source\
        keeps the floating output at its starting level, and `preset` an output that an ideal source holds\
        at a level until just before the ramp. On a flip-flop, `state` means that the held runs are the states\
        in which the edge changes no stored node. `largest held` marks an edge that changes no stored node\
        or output in any state (a clear's release, the disabling edge of an enable pin):\
        its written figure is the largest held figure, and it has no Miller part (none)."

    set path [file join $folder $name.md]
    ::twinpin::write_file $path [join $lines \n]\n
    return $path
}

# the written row of one pin
proc ::twinpin::report::pin_row {rows cell pin where} {
    foreach candidate $rows {
        if {[dict get $candidate cell] eq $cell && [dict get $candidate pin] eq $pin} {
            return $candidate
        }
    }
    ::twinpin::fail $where "$cell pin $pin is not an input pin of the written library"
}
