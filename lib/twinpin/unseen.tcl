namespace eval ::twinpin::unseen {
    variable seed 1219
    variable count 6
}

# one third into chosen intervals: a few drawn by a fixed seed, and the last interval of each axis
proc ::twinpin::unseen::points {first second} {
    variable seed
    variable count
    set rows [expr {[llength $first] - 1}]
    set columns [expr {[llength $second] - 1}]
    if {$rows < 1 || $columns < 1} {
        ::twinpin::fail unseen "a table needs two points an axis"
    }
    expr {srand($seed)}
    set cells [list [list [expr {$rows - 1}] [expr {$columns - 1}]] \
        [list [expr {$rows - 1}] [expr {int(rand() * $columns)}]] \
        [list [expr {int(rand() * $rows)}] [expr {$columns - 1}]]]
    while {[llength $cells] < $count + 3} {
        lappend cells [list [expr {int(rand() * $rows)}] [expr {int(rand() * $columns)}]]
    }
    set points {}
    foreach cell [lsort -unique $cells] {
        lassign $cell i j
        set slew [third [lindex $first $i] [lindex $first $i+1]]
        set load [third [lindex $second $j] [lindex $second $j+1]]
        lappend points [list $slew $load]
    }
    return $points
}

proc ::twinpin::unseen::third {low high} {
    return [::twinpin::write::number [expr {$low + ($high - $low) / 3.0}]]
}

# delay groups of one written cell: pin, sense, when condition and the tables of each output edge
# that has them, which for a clear arc is the falling edge alone; constraints are checked by
# make check-constraints
proc ::twinpin::unseen::arcs {cell} {
    set arcs {}
    foreach pin [::twinpin::liberty::children $cell pin] {
        foreach timing [::twinpin::liberty::children $pin timing] {
            if {[::twinpin::constraints::is_constraint $timing]} {
                continue
            }
            set arc [dict create \
                pin [::twinpin::liberty::unquote [::twinpin::liberty::attribute $timing related_pin]] \
                sense [::twinpin::liberty::unquote [::twinpin::liberty::attribute $timing timing_sense]] \
                timing_type [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type combinational]] \
                condition [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing when {}]]]
            set types {}
            foreach out {rise fall} {
                set present [lmap type [list cell_$out ${out}_transition] {llength [::twinpin::liberty::children $timing $type]}]
                if {$present eq "0 0"} {
                    continue
                }
                foreach type [list cell_$out ${out}_transition] count $present {
                    if {!$count} {
                        ::twinpin::fail [::twinpin::liberty::label $timing] "no $type table"
                    }
                    lappend types $type
                }
            }
            if {[llength $types] == 0} {
                ::twinpin::fail [::twinpin::liberty::label $timing] "no cell_rise or cell_fall table"
            }
            dict set arc types $types
            foreach type $types {
                set table [lindex [::twinpin::liberty::children $timing $type] 0]
                set first [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_1] 0 0]]
                set second [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_2] 0 0]]
                set values [lmap row [lindex [::twinpin::liberty::complexes $table values] 0] {::twinpin::liberty::numbers $row}]
                if {[llength $values] != [llength $first]} {
                    ::twinpin::fail [::twinpin::liberty::label $table] "values rows do not match index_1"
                }
                dict set arc $type [list $first $second $values]
            }
            lappend arcs $arc
        }
    }
    return $arcs
}

# worst error of every table of the written library at points no refinement checked
proc ::twinpin::unseen::check {kit corner} {
    set library_path [::twinpin::write::library_path $kit $corner]
    set library [lindex [::twinpin::liberty::parse_file $library_path] 0]
    set time_unit [::twinpin::kit::unit_seconds [::twinpin::liberty::unquote [::twinpin::liberty::attribute $library time_unit]]]
    set base [file join $::twinpin::home build unseen $kit $corner]
    file delete -force $base

    # sweep every job of every cell at its points
    set commands {}
    set plan {}
    foreach cell [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        set context [::twinpin::deck::context $kit $corner $name]
        set arcs [arcs $cell]
        foreach job [::twinpin::timing::arcs $context] {
            set points {}
            foreach arc $arcs {
                if {[dict get $arc pin] eq [dict get $job pin] && [dict get $arc sense] eq [dict get $job sense]
                        && [::twinpin::timing::type_of $arc] eq [::twinpin::timing::type_of $job]
                        && [dict get $arc condition] in [list "" [::twinpin::timing::condition $job]]} {
                    foreach point [arc_points $arc] {
                        if {$point ni $points} {
                            lappend points $point
                        }
                    }
                }
            }
            if {[llength $points] == 0} {
                ::twinpin::fail $library_path "$name has no [::twinpin::timing::type_of $job] table for [dict get $job pin] ([dict get $job sense])"
            }
            set folder [file join $base $name [dict get $job job]]
            ::twinpin::write_file [file join $folder points.tcl] $points\n
            lappend commands [list [info nameofexecutable] [file join $::twinpin::home bin twinpin] points $kit $corner $name [dict get $job job] $folder]
            lappend plan $name $folder
        }
    }
    puts "check-unseen: [llength $commands] ngspice jobs over [llength [::twinpin::liberty::children $library cell]] cells"
    ::twinpin::run::parallel $commands [::twinpin::run::workers]

    set records [dict create]
    foreach {name folder} $plan {
        lassign [::twinpin::records::load [file join $folder records.tcl]] meta found
        dict lappend records $name {*}$found
    }

    # compare each table as written with its own side vector simulated, or with the slowest
    # where it has no when condition
    set rows {}
    foreach cell [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        set index [::twinpin::timing::index [dict get $records $name]]
        foreach arc [arcs $cell] {
            lappend rows {*}[arc_rows $name $arc $index $time_unit]
        }
    }
    return [judge $rows]
}

# points of all four tables, each table's taken from its own indices
proc ::twinpin::unseen::arc_points {arc} {
    set points {}
    foreach type [dict get $arc types] {
        lassign [dict get $arc $type] first second
        foreach point [points $first $second] {
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return $points
}

# every table of one arc at its own points against the simulated index
proc ::twinpin::unseen::arc_rows {name arc index time_unit} {
    set rows {}
    foreach type [dict get $arc types] {
        lassign [dict get $arc $type] first second values
        set out [expr {$type in {cell_rise rise_transition} ? "rise" : "fall"}]
        foreach point [points $first $second] {
            lassign $point slew load
            lassign [::twinpin::timing::lookup $index [dict get $arc pin] [dict get $arc sense] $out $slew $load \
                [::twinpin::timing::type_of $arc] [dict get $arc condition]] delay transition
            set value [expr {[string match cell_* $type] ? $delay : $transition}]
            set table [expr {[::twinpin::num::interpolate $first $second $values $slew $load] * $time_unit}]
            lappend rows [dict create cell $name pin [dict get $arc pin] sense [dict get $arc sense] \
                timing_type [::twinpin::timing::type_of $arc] condition [dict get $arc condition] \
                table_type $type slew $slew load $load table $table ngspice $value]
        }
    }
    return $rows
}

# each row against 5 % or 2 ps; the worst decides
proc ::twinpin::unseen::judge {rows} {
    if {[llength $rows] == 0} {
        ::twinpin::fail unseen "no point was compared"
    }
    set worst {}
    set worst_ratio -1.0
    foreach row $rows {
        set ngspice [dict get $row ngspice]
        set ratio [expr {abs([dict get $row table] - $ngspice) / [::twinpin::grid::bound $ngspice]}]
        if {$ratio > $worst_ratio} {
            set worst_ratio $ratio
            set worst $row
        }
    }
    set arc [dict get $worst sense]
    if {[dict exists $worst timing_type] && [dict get $worst timing_type] ne "combinational"} {
        append arc " [dict get $worst timing_type]"
    }
    if {[dict exists $worst condition] && [dict get $worst condition] ne ""} {
        append arc " when [dict get $worst condition]"
    }
    set text [format "%s %s (%s) %s at slew %s, load %s: table %.4g ps, ngspice %.4g ps, %.0f %% of the bound" \
        [dict get $worst cell] [dict get $worst pin] $arc [dict get $worst table_type] \
        [dict get $worst slew] [dict get $worst load] [expr {[dict get $worst table] * 1e12}] \
        [expr {[dict get $worst ngspice] * 1e12}] [expr {100.0 * $worst_ratio}]]
    puts "check-unseen: [llength $rows] figures, worst $text"
    if {$worst_ratio > 1.0} {
        ::twinpin::fail check-unseen "worst error exceeds 5 % or 2 ps: $text"
    }
    puts "check-unseen: pass"
    return $worst_ratio
}
