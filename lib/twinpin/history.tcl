# history check: recovery and removal of a flip-flop simulated at their written values after a
# preamble given edge by edge in decks/histories.list, with its own deck (decks/history.sp)
namespace eval ::twinpin::history {
    variable keys {cell kind point edge preamble clock watch}

    # the stored state is read this long before the first event edge starts
    variable before 0.1e-9

    # largest time step of a transient
    variable step 5e-12
}

proc ::twinpin::history::list_file {} {
    return [file join $::twinpin::home decks histories.list]
}

proc ::twinpin::history::positive {where key value} {
    if {![::twinpin::finite $value] || $value <= 0.0} {
        ::twinpin::fail $where "$key '$value' is not a positive number"
    }
    return $value
}

# rows of a history list: dicts of name, where and the keys, every time in seconds
proc ::twinpin::history::rows {file} {
    variable keys
    set rows {}
    set number 0
    foreach line [split [::twinpin::read_file $file] \n] {
        incr number
        set where [::twinpin::jobs::relative $file]:$number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text} count] || $count % 2 != 1} {
            ::twinpin::fail $where "expected a name and key value pairs"
        }
        set row [dict create name [lindex $text 0] where $where]
        foreach {key value} [lrange $text 1 end] {
            if {$key ni $keys} {
                ::twinpin::fail $where "unknown key $key, expected [join $keys {, }]"
            }
            if {[dict exists $row $key]} {
                ::twinpin::fail $where "key $key given twice"
            }
            dict set row $key $value
        }
        foreach key $keys {
            if {![dict exists $row $key]} {
                ::twinpin::fail $where "no $key"
            }
        }
        if {[dict get $row kind] ni {removal recovery}} {
            ::twinpin::fail $where "kind '[dict get $row kind]' is neither removal nor recovery"
        }
        if {[llength [dict get $row point]] != 2} {
            ::twinpin::fail $where "point '[dict get $row point]' is not a constrained and a related slew"
        }
        foreach slew [dict get $row point] {
            positive $where "slew" $slew
        }
        foreach key {edge clock watch} {
            dict set row $key [expr {[positive $where $key [dict get $row $key]] * 1e-9}]
        }
        set preamble [dict get $row preamble]
        if {[llength $preamble] % 3 != 0} {
            ::twinpin::fail $where "preamble holds [llength $preamble] words, not pin level time triples"
        }
        set edges {}
        set last [dict create]
        foreach {pin level time} $preamble {
            if {$level ni {0 1}} {
                ::twinpin::fail $where "preamble $pin $level $time: level '$level' is neither 0 nor 1"
            }
            if {![::twinpin::finite $time] || $time < 0.0} {
                ::twinpin::fail $where "preamble $pin $level $time: time '$time' is not a time in ns"
            }
            set seconds [expr {$time * 1e-9}]
            if {$seconds > 0.0 && $seconds < [dict get $row edge] / 2.0} {
                ::twinpin::fail $where "preamble $pin $level $time: the edge would start before time 0"
            }
            if {[dict exists $last $pin] && $seconds - [dict get $last $pin] < [dict get $row edge]} {
                ::twinpin::fail $where "preamble $pin $level $time: not an edge's width after the pin's last entry"
            }
            dict set last $pin $seconds
            lappend edges [list $pin $level $seconds]
        }
        dict set row preamble $edges
        lappend rows $row
    }
    if {![llength $rows]} {
        ::twinpin::fail [::twinpin::jobs::relative $file] "holds no history"
    }
    return $rows
}

# the pin's waveform as {time level} corners, levels 0 or 1: its level at time 0, the
# preamble's edges centred on their times, then the event edge EVENT {time ramp level} if given
proc ::twinpin::history::corners {row pin {event {}}} {
    set edge [dict get $row edge]
    set level 0
    foreach entry [dict get $row preamble] {
        lassign $entry name next time
        if {$name eq $pin && $time == 0.0} {
            set level $next
        }
    }
    set points [list 0.0 $level]
    foreach entry [dict get $row preamble] {
        lassign $entry name next time
        if {$name ne $pin || $time == 0.0} {
            continue
        }
        lappend points [expr {$time - $edge / 2.0}] $level [expr {$time + $edge / 2.0}] $next
        set level $next
    }
    if {[llength $event]} {
        lassign $event time ramp next
        lappend points [expr {$time - $ramp / 2.0}] $level [expr {$time + $ramp / 2.0}] $next
    }
    return $points
}

# level of a pin at the end of the preamble
proc ::twinpin::history::final_level {row pin} {
    set level 0
    foreach entry [dict get $row preamble] {
        if {[lindex $entry 0] eq $pin} {
            set level [lindex $entry 1]
        }
    }
    return $level
}

proc ::twinpin::history::pwl {values} {
    return "pwl([join [lmap value $values {::twinpin::deck::number $value}] { }])"
}

# the written value of the row's table point, in seconds
proc ::twinpin::history::written {context library path row roles} {
    lassign [lindex [::twinpin::constraints::tables $roles [dict get $row kind]] 0] type pin related table
    lassign [dict get $row point] constrained_slew related_slew
    set key [::twinpin::constraints::point_key $type $pin $related $table $constrained_slew $related_slew]
    foreach record [::twinpin::constraints::sample_records $context $library $path] {
        if {[::twinpin::constraints::point_key [dict get $record timing_type] [dict get $record pin] \
                [dict get $record related] [dict get $record table] [dict get $record constrained_slew] \
                [dict get $record related_slew]] eq $key} {
            return [list [dict get $record value] $table]
        }
    }
    ::twinpin::fail [dict get $row where] "[::twinpin::jobs::relative $path] [dict get $context cell] has no $type\
        $table of $pin at $pin $constrained_slew, $related $related_slew"
}

# the row's plan in one kit: pins, values tried in order, and the times of each trial
proc ::twinpin::history::plan {context library path row} {
    variable before
    set where [dict get $row where]
    set cell [dict get $context cell]
    set roles [::twinpin::constraints::roles $context]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    foreach entry [dict get $row preamble] {
        if {[lindex $entry 0] ni [list $clock $data $clear]} {
            ::twinpin::fail $where "preamble pin [lindex $entry 0] is not the clock, data or clear of $cell"
        }
    }
    if {[final_level $row $clock] != 0} {
        ::twinpin::fail $where "$clock ends the preamble high, so it cannot rise at the clock edge"
    }
    if {[final_level $row $clear] != [dict get $roles asserted]} {
        ::twinpin::fail $where "$clear ends the preamble released, so there is nothing to release"
    }
    if {[final_level $row $data] != 1} {
        ::twinpin::fail $where "$data ends the preamble low, so a capture would not show on [dict get $roles output]"
    }
    lassign [written $context $library $path $row $roles] value table
    set short [expr {$value - [::twinpin::constraints::shortfall $value]}]
    set header [dict get $context header]
    set unit [dict get $context time_unit]
    lassign [dict get $row point] constrained related
    set pin_ramp [::twinpin::deck::ramp $header [expr {$constrained * $unit}]]
    set clock_ramp [::twinpin::deck::ramp $header [expr {$related * $unit}]]
    set values [list written $value short $short]
    if {[dict get $row kind] eq "recovery"} {
        set large [expr {$::twinpin::constraints::gap + ($pin_ramp + $clock_ramp) / 2.0}]
        set values [concat [list large $large] $values]
    }

    # every event edge starts after the preamble and the state check, and ends before the stop
    set at [dict get $row clock]
    set stop [expr {$at + [dict get $row watch]}]
    set sign [expr {[dict get $row kind] eq "removal" ? 1 : -1}]
    set first [expr {$at - $clock_ramp / 2.0}]
    foreach {name tried} $values {
        set release [expr {$at + $sign * $tried}]
        set first [expr {min($first, $release - $pin_ramp / 2.0)}]
        if {$release + $pin_ramp / 2.0 >= $stop} {
            ::twinpin::fail $where "the $name value [::twinpin::constraints::nanoseconds $tried] releases $clear after the watch ends"
        }
    }
    set settled [expr {$first - $before}]
    set preamble_end 0.0
    foreach entry [dict get $row preamble] {
        if {[lindex $entry 2] > 0.0} {
            set preamble_end [expr {max($preamble_end, [lindex $entry 2] + [dict get $row edge] / 2.0)}]
        }
    }
    if {$settled <= $preamble_end} {
        ::twinpin::fail $where "the first event edge starts at [::twinpin::constraints::nanoseconds $first],\
            less than [::twinpin::constraints::nanoseconds $before] after the preamble ends"
    }
    set released [expr {![dict get $roles asserted]}]
    set trials {}
    foreach {name tried} $values {
        lappend trials [dict create name $name value $tried \
            clear [corners $row $clear [list [expr {$at + $sign * $tried}] $pin_ramp $released]]]
    }
    set inverted [dict get $roles inverted]
    return [dict create roles $roles table $table trials $trials settled $settled stop $stop at $at \
        clock [corners $row $clock [list $at $clock_ramp 1]] data [corners $row $data] \
        clear [corners $row $clear] \
        stored $inverted final [expr {[dict get $row kind] eq "removal" ? $inverted : !$inverted}] \
        tmax [expr {min($::twinpin::history::step, min($pin_ramp, $clock_ramp, [dict get $row edge]) / 4.0)}]]
}

proc ::twinpin::history::deck {context row plan} {
    set vdd [dict get $context vdd]
    set roles [dict get $plan roles]
    set scaled {}
    foreach name {clock data clear} {
        dict set scaled $name [lmap {time level} [dict get $plan $name] {list $time [expr {$level * $vdd}]}]
    }
    set lines {}
    foreach trial [dict get $plan trials] {
        set values [concat {*}[lmap {time level} [dict get $trial clear] {list $time [expr {$level * $vdd}]}]]
        lappend lines "* [dict get $trial name] value [::twinpin::deck::number [dict get $trial value]]" \
            [::twinpin::deck::compose h_clear $values] \
            "alter @vclear\[pwl\] = h_clear" \
            "tran 1e-12 [::twinpin::deck::number [dict get $plan stop]] 0 [::twinpin::deck::number [dict get $plan tmax]]" \
            "write history.raw v([dict get $roles output])" \
            "destroy" ""
    }
    set load [expr {[lindex [dict get $context info index_2] 0] * [dict get $context capacitance_unit]}]
    set map [concat [::twinpin::deck::common_map $context] [list \
        @NAME@ [dict get $row name] \
        @CLOCK@ [dict get $roles clock] \
        @DATA@ [dict get $roles data] \
        @CLEAR@ [dict get $roles clear] \
        @OUTPUT@ [dict get $roles output] \
        @LOAD@ [::twinpin::deck::number $load] \
        @CLOCK_PWL@ [pwl [concat {*}[dict get $scaled clock]]] \
        @DATA_PWL@ [pwl [concat {*}[dict get $scaled data]]] \
        @CLEAR_PWL@ [pwl [concat {*}[dict get $scaled clear]]] \
        @TRIALS@ [join $lines \n]]]
    return [::twinpin::deck::fill history $map]
}

# value of a waveform at TIME, by straight lines between its points
proc ::twinpin::history::at {times values time} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous + ($v - $previous) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# figures of one trial: Q at the state check, at the stop time, its largest departure from the
# stored level after the check, and the first crossing of VDD/2 toward FINAL after the check
proc ::twinpin::history::figures {times values plan vdd} {
    set settled [dict get $plan settled]
    set stored [expr {[dict get $plan stored] * $vdd}]
    set half [expr {$vdd / 2.0}]
    set rising [expr {[dict get $plan final] > [dict get $plan stored]}]
    set departure 0.0
    set cross ""
    set previous_time ""
    set previous ""
    foreach t $times v $values {
        if {$t >= $settled} {
            set departure [expr {max($departure, abs($v - $stored))}]
            if {$cross eq "" && $previous ne ""
                    && ($rising ? $previous < $half && $v >= $half : $previous > $half && $v <= $half)} {
                set cross [expr {$previous_time + ($half - $previous) * ($t - $previous_time) / ($v - $previous)}]
            }
        }
        set previous_time $t
        set previous $v
    }
    return [dict create start [at $times $values $settled] end [lindex $values end] \
        departure $departure cross $cross]
}

# verdict of one trial by the search's own rule (constraints::judge): {start_ok passed}; a
# recovery trial needs its reference delay, and a trial without a crossing has no delay
proc ::twinpin::history::judge {kind figures plan vdd reference} {
    set cross [dict get $figures cross]
    set trial [dict create start [dict get $figures start] end [dict get $figures end] \
        deviation [dict get $figures departure] delay [expr {$cross eq "" ? 0.0 : $cross - [dict get $plan at]}]]
    set case [dict create stored [dict get $plan stored] final [dict get $plan final] held [expr {$kind eq "removal"}]]
    return [::twinpin::constraints::judge $trial $case $vdd $reference]
}

proc ::twinpin::history::describe {kind figures plan output reference} {
    set text "$output [format %.3f [dict get $figures end]] V at the stop time"
    if {$kind eq "removal"} {
        return "$text, departs [format %.3f [dict get $figures departure]] V"
    }
    set cross [dict get $figures cross]
    if {$cross eq ""} {
        return "$text, no crossing"
    }
    append text ", delay [::twinpin::constraints::nanoseconds [expr {$cross - [dict get $plan at]}]]"
    if {$reference ne ""} {
        append text " against [::twinpin::constraints::nanoseconds [expr {$::twinpin::constraints::degrade * $reference}]]"
    }
    return $text
}

# one row in one kit: {line failure}, the failure empty when the written value passes and the
# short one fails
proc ::twinpin::history::check_row {context library path row} {
    set plan [plan $context $library $path $row]
    set roles [dict get $plan roles]
    set cell [dict get $context cell]
    set folder [file join $::twinpin::home build check [dict get $context kit] [dict get $context corner] $cell \
        history_[dict get $row name]]
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [deck $context $row $plan]]
    set trials [dict get $plan trials]
    set plots [::twinpin::run::plots $try history.raw [llength $trials]]
    ::twinpin::run::keep $try $folder
    set vdd [dict get $context vdd]
    set kind [dict get $row kind]
    set output [dict get $roles output]
    set label "$cell [dict get $row kind]_rising [dict get $roles clear] [dict get $plan table] at\
        [dict get $roles clear] [lindex [dict get $row point] 0], [dict get $roles clock] [lindex [dict get $row point] 1]\
        from [dict get $row name] ([dict get $row where])"
    set reference ""
    set verdicts [dict create]
    foreach trial $trials plot $plots {
        set figures [figures [::twinpin::raw::vector $plot time] [::twinpin::raw::vector $plot v($output)] $plan $vdd]
        lassign [judge $kind $figures $plan $vdd $reference] start_ok passed
        set name [dict get $trial name]
        if {!$start_ok} {
            ::twinpin::fail $folder "$label, $name value: $output was [format %.3f [dict get $figures start]] V\
                before the event, so the preamble did not leave the stored state"
        }
        if {$name eq "large"} {
            if {!$passed} {
                ::twinpin::fail $folder "$label: at the large margin [::twinpin::constraints::nanoseconds [dict get $trial value]]\
                    [describe $kind $figures $plan $output ""], so the row has no reference"
            }
            set reference [expr {[dict get $figures cross] - [dict get $plan at]}]
            continue
        }
        dict set verdicts $name [list $passed [describe $kind $figures $plan $output $reference]]
    }
    set value [dict get [lindex $trials end-1] value]
    set short [dict get [lindex $trials end] value]
    lassign [dict get $verdicts written] written_passed written_figure
    lassign [dict get $verdicts short] short_passed short_figure
    set line "$label: written [::twinpin::constraints::nanoseconds $value] [expr {$written_passed ? "passes" : "fails"}]\
        ($written_figure), [::twinpin::constraints::nanoseconds $short] [expr {$short_passed ? "passes" : "fails"}]\
        ($short_figure), [format %.1f $seconds] s of ngspice"
    return [list $line [::twinpin::constraints::verdict $label $value $short $written_passed $short_passed]]
}

# every row whose cell is in the kit, against LIBRARY; a row whose cell the library lacks fails
proc ::twinpin::history::check {kit corner library path {file {}}} {
    if {$file eq ""} {
        set file [list_file]
    }
    set names [lmap group [::twinpin::liberty::children $library cell] {
        ::twinpin::liberty::unquote [lindex [dict get $group names] 0]
    }]
    set results {}
    foreach row [rows $file] {
        set name ${kit}__[dict get $row cell]
        if {$name ni $names} {
            ::twinpin::fail [dict get $row where] "[::twinpin::jobs::relative $path] holds no $name"
        }
        set context [::twinpin::deck::context $kit $corner $name]
        lappend results [check_row $context $library $path $row]
    }
    return $results
}
