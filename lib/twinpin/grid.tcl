namespace eval ::twinpin::grid {
    variable bound_percent 5.0
    variable bound_seconds 2e-12
    variable trigger 0.8
    variable most_points 12
    variable iterations 12
}

proc ::twinpin::grid::path {kit corner cell} {
    return [file join $::twinpin::home grids $kit $corner $cell.tcl]
}

proc ::twinpin::grid::load {path} {
    set grid [dict create source $path]
    set number 0
    foreach line [split [::twinpin::read_file $path] "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || [lindex $line 0] ni {index_1 index_2 worst_percent iterations}} {
            ::twinpin::fail "$path:$number" "expected index_1, index_2, worst_percent or iterations and one value"
        }
        dict set grid [lindex $line 0] [lindex $line 1]
    }
    foreach key {index_1 index_2} {
        if {![dict exists $grid $key]} {
            ::twinpin::fail $path "no $key"
        }
        set previous {}
        foreach value [dict get $grid $key] {
            if {![string is double -strict $value] || ($previous ne "" && $value <= $previous)} {
                ::twinpin::fail $path "$key must be increasing numbers: [dict get $grid $key]"
            }
            set previous $value
        }
        if {[llength [dict get $grid $key]] < 2} {
            ::twinpin::fail $path "$key has fewer than two points"
        }
    }
    return $grid
}

# interval midpoints are written as liberty will print them, so the sweep lands on the index exactly
proc ::twinpin::grid::middle {low high} {
    return [::twinpin::write::number [expr {($low + $high) / 2.0}]]
}

proc ::twinpin::grid::bound {value} {
    variable bound_percent
    variable bound_seconds
    return [expr {max(abs($value) * $bound_percent / 100.0, $bound_seconds)}]
}

# check points: every interval midpoint on the grid lines, and every table cell centre
proc ::twinpin::grid::checks {grid} {
    set first [dict get $grid index_1]
    set second [dict get $grid index_2]
    set checks {}
    for {set i 0} {$i < [llength $first]} {incr i} {
        for {set j 0} {$j < [llength $second]} {incr j} {
            set slew [lindex $first $i]
            set load [lindex $second $j]
            if {$i + 1 < [llength $first]} {
                lappend checks [list [middle $slew [lindex $first $i+1]] $load slew $i]
            }
            if {$j + 1 < [llength $second]} {
                lappend checks [list $slew [middle $load [lindex $second $j+1]] load $j]
            }
            if {$i + 1 < [llength $first] && $j + 1 < [llength $second]} {
                lappend checks [list [middle $slew [lindex $first $i+1]] [middle $load [lindex $second $j+1]] centre [list $i $j]]
            }
        }
    }
    return $checks
}

# error of every table against simulation at one check point, as a share of the bound
proc ::twinpin::grid::errors {index arcs grid slew load} {
    set found {}
    foreach arc $arcs {
        lassign $arc pin sense type condition edges
        set tables [::twinpin::timing::tables {} $pin $sense $grid $index $type $edges $condition]
        foreach out $edges {
            lassign [::twinpin::timing::lookup $index $pin $sense $out $slew $load $type $condition] delay transition
            foreach {kind value} [list cell_$out $delay ${out}_transition $transition] {
                set table [dict get $tables $kind]
                set estimate [::twinpin::num::interpolate [dict get $grid index_1] [dict get $grid index_2] $table $slew $load]
                lappend found [list $pin [arc_name $sense $type $condition] $kind $value $estimate [expr {($estimate - $value) / [bound $value]}]]
            }
        }
    }
    return $found
}

proc ::twinpin::grid::arc_name {sense type {condition {}}} {
    set name $sense
    if {$type ne "combinational"} {
        append name " $type"
    }
    if {$condition ne ""} {
        append name " when $condition"
    }
    return $name
}

proc ::twinpin::grid::largest {errors} {
    set worst 0.0
    foreach error $errors {
        set worst [expr {max($worst, abs([lindex $error end]))}]
    }
    return $worst
}

# which axis a centre point should split: the one whose one-axis estimate misses more
proc ::twinpin::grid::centre_axis {index arcs grid i j slew load} {
    set first [dict get $grid index_1]
    set second [dict get $grid index_2]
    set along_slew [largest [errors $index $arcs \
        [dict create index_1 [lrange $first $i $i+1] index_2 [list $load]] $slew $load]]
    set along_load [largest [errors $index $arcs \
        [dict create index_1 [list $slew] index_2 [lrange $second $j $j+1]] $slew $load]]
    return [expr {$along_slew >= $along_load ? "slew" : "load"}]
}

proc ::twinpin::grid::key {job slew load} {
    return [list $job [expr {double($slew)}] [expr {double($load)}]]
}

# one sweep of a list of points in its own run folder, for the parallel workers
proc ::twinpin::grid::points_job {kit corner cell job folder} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set arc [::twinpin::timing::job_arc $context $job]
    set points [::twinpin::read_file [file join $folder points.tcl]]
    lassign [::twinpin::timing::sweep $context $arc $points [file join $folder run]] records seconds transients
    ::twinpin::records::save [file join $folder records.tcl] $records \
        [list sessions 1 transients $transients seconds $seconds]
}

proc ::twinpin::grid::refine {kit corner cell} {
    variable trigger
    variable most_points
    variable iterations
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set info [dict get $context info]
    set grid [dict create index_1 [dict get $info index_1] index_2 [dict get $info index_2]]
    set jobs [::twinpin::timing::arcs $context]
    set arcs [arc_edges $jobs]

    set records {}
    set done [dict create]
    set base [file join $::twinpin::home build grid $kit $corner $name]
    file delete -force $base
    set log {}
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        set checks [checks $grid]
        set wanted [::twinpin::timing::points $grid]
        foreach check $checks {
            lappend wanted [lrange $check 0 1]
        }

        # sweep what has not been simulated yet
        set commands {}
        set folders {}
        set pending {}
        foreach arc $jobs {
            set job [dict get $arc job]
            set points {}
            foreach point $wanted {
                set key [key $job {*}$point]
                if {![dict exists $done $key]} {
                    dict set done $key 1
                    lappend points $point
                }
            }
            lappend pending $job $points
        }

        # split the sweeps into about one session a worker, each worth its model load
        set total 0
        foreach {job points} $pending {
            incr total [llength $points]
        }
        set size [expr {max(16, int(ceil(double($total) / [::twinpin::run::workers])))}]
        foreach {job points} $pending {
            for {set first 0} {$first < [llength $points]} {incr first $size} {
                set folder [file join $base ${job}_${iteration}_$first]
                ::twinpin::write_file [file join $folder points.tcl] [lrange $points $first [expr {$first + $size - 1}]]\n
                lappend folders $folder
                lappend commands [list [info nameofexecutable] [file join $::twinpin::home bin twinpin] points $kit $corner $name $job $folder]
            }
        }
        ::twinpin::run::parallel $commands [::twinpin::run::workers]
        foreach folder $folders {
            lassign [::twinpin::records::load [file join $folder records.tcl]] meta found
            lappend records {*}$found
        }

        # judge every check point, then split the worst interval of each axis
        set index [::twinpin::timing::index $records]
        set split_slew {}
        set split_load {}
        set worst 0.0
        set worst_text ""
        foreach check $checks {
            lassign $check slew load type where
            set found [errors $index $arcs $grid $slew $load]
            set ratio [largest $found]
            if {$ratio > $worst} {
                set worst $ratio
                set row [lindex [lsort -real -decreasing -index end [lmap error $found {lreplace $error end end [expr {abs([lindex $error end])}]}]] 0]
                lassign $row pin sense kind value estimate
                set worst_text [format "slew %s, load %s, %s %s %s: table %.4g ps, ngspice %.4g ps" \
                    $slew $load $pin $sense $kind [expr {$estimate * 1e12}] [expr {$value * 1e12}]]
            }
            if {![due $ratio]} {
                continue
            }
            if {$type eq "centre"} {
                lassign $where i j
                set type [centre_axis $index $arcs $grid $i $j $slew $load]
                set where [expr {$type eq "slew" ? $i : $j}]
            }
            if {$type eq "slew"} {
                lappend split_slew [list $where $ratio]
            } else {
                lappend split_load [list $where $ratio]
            }
        }
        set split_slew [worst_interval $split_slew [expr {[llength [dict get $grid index_1]] < $most_points}]]
        set split_load [worst_interval $split_load [expr {[llength [dict get $grid index_2]] < $most_points}]]
        lappend log [format "iteration %d: %d x %d grid, %d check points, worst %.0f %% of the bound (%s)" \
            $iteration [llength [dict get $grid index_1]] [llength [dict get $grid index_2]] \
            [llength $checks] [expr {100.0 * $worst}] $worst_text]
        puts [lindex $log end]
        if {![due $worst]} {
            break
        }
        if {[llength $split_slew] == 0 && [llength $split_load] == 0} {
            lappend log "no interval can take a point (its axis holds $most_points points), so refinement stops here"
            break
        }
        dict set grid index_1 [split_axis [dict get $grid index_1] $split_slew]
        dict set grid index_2 [split_axis [dict get $grid index_2] $split_load]
    }
    if {$iteration > $iterations} {
        ::twinpin::fail $name "the grid still misses the trigger after $iterations iterations; [lindex $log end]"
    }

    set path [path $kit $corner $name]
    set text "# generated by make grid (bin/twinpin grid $kit $corner $name)\n"
    foreach line $log {
        append text "# $line\n"
    }
    append text [list index_1 [dict get $grid index_1]]\n
    append text [list index_2 [dict get $grid index_2]]\n
    append text [list iterations [expr {min($iteration, $iterations)}]]\n
    append text [list worst_percent [format %.1f [expr {100.0 * $worst}]]]\n
    ::twinpin::write_file $path $text
    accept $path $worst $worst_text
    return $path
}

# {pin sense type condition edges} of every arc of a cell's jobs, with the output edges its jobs give
proc ::twinpin::grid::arc_edges {jobs} {
    set edges [dict create]
    foreach job $jobs {
        set triple [list [dict get $job pin] [dict get $job sense] [::twinpin::timing::type_of $job] \
            [::twinpin::timing::condition $job]]
        foreach out [::twinpin::timing::out_edges $job] {
            if {![dict exists $edges $triple] || $out ni [dict get $edges $triple]} {
                dict lappend edges $triple $out
            }
        }
    }
    set arcs {}
    dict for {triple found} $edges {
        set kept {}
        foreach out {rise fall} {
            if {$out in $found} {
                lappend kept $out
            }
        }
        lappend arcs [concat $triple [list $kept]]
    }
    return $arcs
}

# a check point at 80 % of the bound asks for a new point
proc ::twinpin::grid::due {ratio} {
    variable trigger
    return [expr {$ratio >= $trigger}]
}

# the grid is written either way, so the miss can be read, but one beyond the bound fails
proc ::twinpin::grid::accept {path worst text} {
    if {$worst > 1.0} {
        ::twinpin::fail $path "the grid misses the bound, [format %.0f [expr {100.0 * $worst}]] % of it at $text"
    }
}

proc ::twinpin::grid::split_axis {values intervals} {
    set result {}
    set count [llength $values]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lindex $values $i]
        if {$i in $intervals && $i + 1 < $count} {
            lappend result [middle [lindex $values $i] [lindex $values $i+1]]
        }
    }
    return $result
}

# the interval with the largest miss, if the axis may still grow
proc ::twinpin::grid::worst_interval {misses allowed} {
    if {!$allowed || [llength $misses] == 0} {
        return {}
    }
    return [lindex [lsort -real -decreasing -index 1 $misses] 0 0]
}
