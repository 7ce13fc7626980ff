namespace eval ::twinpin::samples {
    # code of the stages that simulate and measure; a change to any of these needs make samples
    variable stages {
        capacitance {lib/twinpin/capacitance.tcl decks/capacitance.sp decks/three_state_capacitance.sp
            decks/sequential_capacitance.sp}
        timing {lib/twinpin/timing.tcl lib/twinpin/grid.tcl decks/timing.sp decks/three_state.sp
            decks/sequential_timing.sp}
        common {lib/twinpin/util.tcl lib/twinpin/records.tcl lib/twinpin/numeric.tcl lib/twinpin/raw.tcl
            lib/twinpin/kit.tcl lib/twinpin/logic.tcl lib/twinpin/deck.tcl lib/twinpin/run.tcl
            lib/twinpin/tristate.tcl lib/twinpin/sequential.tcl src/twinpin_numeric.cpp}
    }
    variable parts {netlist header decks code grid}
}

proc ::twinpin::samples::path {kit corner cell} {
    return [file join $::twinpin::home liberty $kit $corner $cell.lib]
}

# files a stage's records depend on, relative to the project
proc ::twinpin::samples::stage_files {stage} {
    variable stages
    return [concat [dict get $stages common] [dict get $stages $stage]]
}

proc ::twinpin::samples::digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc ::twinpin::samples::file_digest {paths} {
    set text ""
    foreach path $paths {
        append text "== $path\n" [::twinpin::read_file [file join $::twinpin::home $path]]
    }
    return [digest $text]
}

# digests of every input of one cell's sample
proc ::twinpin::samples::stamp {context} {
    variable stages
    set decks {}
    set code {}
    dict for {stage files} $stages {
        foreach file $files {
            lappend [expr {[string match decks/* $file] ? "decks" : "code"}] $file
        }
    }
    if {[dict get $context info kind] eq "flip_flop"} {
        foreach file [::twinpin::constraints::stage_files] {
            lappend [expr {[string match decks/* $file] ? "decks" : "code"}] $file
        }
    }
    set grid [dict get [::twinpin::timing::grid $context] source]
    if {$grid eq "kit"} {
        set grid_digest [digest [list [dict get $context info index_1] [dict get $context info index_2]]]
    } else {
        set grid_digest [digest [::twinpin::read_file $grid]]
    }
    return [dict create \
        netlist [digest [::twinpin::read_file [dict get $context netlist]]] \
        header [digest [dict get $context header]] \
        decks [file_digest [lsort $decks]] \
        code [file_digest [lsort $code]] \
        grid $grid_digest]
}

proc ::twinpin::samples::stamp_line {stamp} {
    variable parts
    set fields {}
    foreach part $parts {
        lappend fields $part=[dict get $stamp $part]
    }
    return "/* stamp [join $fields { }] */"
}

# the stamp of a committed sample, from its comment lines
proc ::twinpin::samples::read_stamp {path} {
    variable parts
    if {![file readable $path]} {
        ::twinpin::fail $path "no committed sample; run make samples"
    }
    set channel [open $path r]
    set number 0
    set found ""
    while {$number < 5 && [gets $channel line] >= 0} {
        incr number
        if {[string match "/\* stamp *" $line]} {
            set found $line
            break
        }
    }
    close $channel
    if {$found eq ""} {
        ::twinpin::fail $path "no stamp line in the first 5 lines; run make samples"
    }
    set stamp [dict create]
    foreach field [lrange $found 2 end-1] {
        if {![regexp {^([a-z]+)=([0-9a-f]{64})$} $field -> part value] || $part ni $parts} {
            ::twinpin::fail "$path:$number" "garbled stamp field '$field'"
        }
        dict set stamp $part $value
    }
    foreach part $parts {
        if {![dict exists $stamp $part]} {
            ::twinpin::fail "$path:$number" "stamp has no $part"
        }
    }
    return $stamp
}

# a sample whose inputs changed is stale, and the inputs are named
proc ::twinpin::samples::check_stamp {context path} {
    variable parts
    set committed [read_stamp $path]
    set current [stamp $context]
    set changed {}
    foreach part $parts {
        if {[dict get $committed $part] ne [dict get $current $part]} {
            lappend changed $part
        }
    }
    if {[llength $changed]} {
        ::twinpin::fail [::twinpin::jobs::relative $path] \
            "the sample is stale, its [join $changed {, }] changed since it was made; run make samples"
    }
}

proc ::twinpin::samples::check {kit corner cells} {
    foreach cell $cells {
        set context [::twinpin::deck::context $kit $corner $cell]
        check_stamp $context [path $kit $corner [dict get $context cell]]
    }
    puts "samples: [llength $cells] stamps of $kit $corner agree with their inputs"
}

# delay and transition records from a sample's tables, one run a point
proc ::twinpin::samples::timing_records {context path} {
    set library [::twinpin::liberty::read_library $path]
    set where [::twinpin::jobs::relative $path]
    set cell ""
    foreach group [::twinpin::liberty::children $library cell] {
        if {[::twinpin::liberty::unquote [lindex [dict get $group names] 0]] eq [dict get $context cell]} {
            set cell $group
        }
    }
    if {$cell eq ""} {
        ::twinpin::fail $where "no cell [dict get $context cell]"
    }
    set time_unit [dict get $context time_unit]
    set conditions [dict create]
    foreach arc [::twinpin::timing::arcs $context] {
        dict lappend conditions [list [dict get $arc pin] [dict get $arc sense] [::twinpin::timing::type_of $arc]] \
            [::twinpin::timing::condition $arc]
    }
    set records {}
    set index 0
    foreach pin [::twinpin::liberty::children $cell pin] {
        set output [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
        foreach timing [::twinpin::liberty::children $pin timing] {
            if {[::twinpin::constraints::is_constraint $timing]} {
                continue
            }
            set related [::twinpin::liberty::unquote [::twinpin::liberty::attribute $timing related_pin]]
            set sense [::twinpin::liberty::unquote [::twinpin::liberty::attribute $timing timing_sense]]
            set type [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type combinational]]
            if {$type ni {combinational three_state_enable three_state_disable rising_edge clear}} {
                ::twinpin::fail $where "$output from $related has timing_type $type, which the writer never writes"
            }
            set condition [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing when {}]]
            set arc [list $related $sense $type]
            if {![dict exists $conditions $arc] || $condition ni [dict get $conditions $arc]} {
                set wanted [expr {[dict exists $conditions $arc] ? [join [dict get $conditions $arc] {, }] : "none"}]
                ::twinpin::fail $where "$output from $related ($sense) has when '$condition', where the cell's arcs give: $wanted"
            }
            set side [::twinpin::timing::side_of $condition $where]

            # a clear arc has only its falling tables, every other arc both
            set edges {}
            foreach out {rise fall} {
                if {[llength [::twinpin::liberty::children $timing cell_$out]]} {
                    lappend edges $out
                }
            }
            if {[llength $edges] == 0} {
                ::twinpin::fail $where "$output from $related ($sense): [::twinpin::liberty::label $timing] has no cell_rise or cell_fall table"
            }
            foreach out $edges {
                set delays [table $timing cell_$out $where]
                set transitions [table $timing ${out}_transition $where]
                if {[lrange $delays 0 1] ne [lrange $transitions 0 1]} {
                    ::twinpin::fail $where "$output from $related ($sense): cell_$out and ${out}_transition have other indices"
                }
                lassign $delays slews loads delay_rows
                set transition_rows [lindex $transitions 2]
                foreach slew $slews delay_row $delay_rows transition_row $transition_rows {
                    foreach load $loads delay $delay_row transition $transition_row {
                        set point [dict create pin $related output $output sense $sense timing_type $type side $side \
                            output_edge $out table_slew $slew table_load $load run $path index $index unit s]
                        lappend records [dict merge $point [dict create quantity delay value [expr {$delay * $time_unit}]]]
                        lappend records [dict merge $point [dict create quantity transition value [expr {$transition * $time_unit}]]]
                        incr index
                    }
                }
            }
        }
    }
    lappend records {*}[::twinpin::constraints::sample_records $context $library $path]
    if {[llength $records] == 0} {
        ::twinpin::fail $where "no timing tables"
    }
    return $records
}

proc ::twinpin::samples::table {timing type where} {
    set table [lindex [::twinpin::liberty::children $timing $type] 0]
    if {$table eq ""} {
        ::twinpin::fail $where "[::twinpin::liberty::label $timing] has no $type table"
    }
    set first [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_1] 0 0]]
    set second [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_2] 0 0]]
    set rows [lmap row [lindex [::twinpin::liberty::complexes $table values] 0] {::twinpin::liberty::numbers $row}]
    return [list $first $second $rows]
}

# the built cell file, with the lines that say how it was made and the stamp of its inputs
proc ::twinpin::samples::write {kit corner cell} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set built [file join $::twinpin::home build lib $kit $corner $name.lib]
    set text [::twinpin::read_file $built]
    if {[catch {exec git -C $::twinpin::home rev-parse --short HEAD} commit]} {
        set commit "no commit"
    } elseif {![catch {exec git -C $::twinpin::home status --porcelain -- . :!liberty} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    set lines [list \
        "/* generated by make samples (bin/twinpin samples write $kit $corner $name) at commit $commit */" \
        [stamp_line [stamp $context]]]
    set path [path $kit $corner $name]
    ::twinpin::write_file $path "[join $lines \n]\n$text"
    return $path
}

# transients of the record files of a build against the budget
proc ::twinpin::samples::count {budget files} {
    if {![string is integer -strict $budget] || $budget <= 0} {
        ::twinpin::fail count "budget '$budget' is not a count"
    }
    if {[llength $files] == 0} {
        ::twinpin::fail count "no record files"
    }
    set total 0
    foreach path $files {
        set meta [lindex [::twinpin::records::load $path] 0]
        if {![dict exists $meta transients] || ![string is integer -strict [dict get $meta transients]]} {
            ::twinpin::fail $path "no transient count"
        }
        incr total [dict get $meta transients]
    }
    set line "$total transients in [llength $files] record files against a budget of $budget"
    if {$total > $budget} {
        ::twinpin::fail count "$line; the CI sample has outgrown its budget"
    }
    puts "count: $line"
    return $total
}
