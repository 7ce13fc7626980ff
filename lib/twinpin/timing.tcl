namespace eval ::twinpin::timing {
    variable delay 1e-10
    variable tail 2e-10
    variable tail_per_farad 5e3
    variable extensions 6
    variable ramp_steps 40
    variable edge_steps 40
}

# grid of a cell: committed refined values where they exist, else the kit's own
proc ::twinpin::timing::grid {context} {
    set info [dict get $context info]
    set path [file join $::twinpin::home grids [dict get $context kit] [dict get $context corner] [dict get $context cell].tcl]
    if {[file exists $path]} {
        set grid [::twinpin::grid::load $path]
    } else {
        set grid [dict create index_1 [dict get $info index_1] index_2 [dict get $info index_2] source kit]
    }
    return $grid
}

proc ::twinpin::timing::arcs {context} {
    if {[dict get $context info kind] eq "three_state"} {
        return [::twinpin::tristate::arcs $context]
    }
    if {[dict get $context info kind] eq "flip_flop"} {
        return [::twinpin::sequential::arcs $context]
    }
    lassign [::twinpin::deck::function_output $context] output function
    set arcs {}
    foreach pin [dict get $context inputs] {
        set sides [::twinpin::logic::sides $function [dict get $context inputs] $pin]
        set index 0
        foreach entry [dict get $sides switching] {
            lappend arcs [dict create pin $pin output $output side [dict get $entry side] \
                sense [dict get $entry sense] timing_type combinational out_edges {rise fall} job timing_${pin}_$index]
            incr index
        }
    }
    return $arcs
}

proc ::twinpin::timing::points {grid} {
    set points {}
    foreach slew [dict get $grid index_1] {
        foreach load [dict get $grid index_2] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# points are {slew load} pairs in library units
proc ::twinpin::timing::plan {context arc points} {
    if {[dict get $context info kind] eq "flip_flop"} {
        return [::twinpin::sequential::timing_plan $context $arc $points]
    }
    set vdd [dict get $context vdd]
    set runs {}
    foreach point $points {
        lassign $point slew load
        set seconds [expr {$slew * [dict get $context time_unit]}]
        foreach edge {rise fall} {
            set start [expr {$edge eq "rise" ? 0 : 1}]
            set rises [expr {($edge eq "rise") == ([dict get $arc sense] eq "positive_unate")}]
            lappend runs [dict merge $arc [dict create \
                edge $edge output_edge [expr {$rises ? "rise" : "fall"}] \
                slew $seconds table_slew $slew table_load $load \
                load [expr {$load * [dict get $context capacitance_unit]}] \
                ramp [::twinpin::deck::ramp [dict get $context header] $seconds] \
                start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}]]]
        }
    }
    return $runs
}

proc ::twinpin::timing::deck {context arc runs} {
    variable delay
    variable tail
    variable tail_per_farad
    variable extensions
    variable ramp_steps
    variable edge_steps
    if {[dict get $context info kind] eq "flip_flop"} {
        return [::twinpin::sequential::timing_deck $context $arc $runs]
    }
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    set others [lsearch -all -inline -not -exact [dict get $context inputs] $pin]

    set vectors [::twinpin::deck::run_vectors $runs {run_start start run_end end run_ramp ramp run_load load}]
    lappend vectors [::twinpin::deck::compose run_out_rise [lmap run $runs {expr {[dict get $run output_edge] eq "rise"}}]]

    # side inputs stay at the arc's levels for the whole job
    set sides {}
    set text {}
    foreach other $others {
        lappend sides "vside_$other $other 0 dc [::twinpin::deck::number [expr {[dict get $arc side $other] * $vdd}]]"
        lappend text "$other=[dict get $arc side $other]"
    }
    set high [expr {$vdd * ([dict get $header slew_upper_threshold_pct_rise] + 100.0) / 200.0}]
    set low [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 200.0}]
    lassign [slew_levels $header $vdd rise] rise_lower rise_upper
    lassign [slew_levels $header $vdd fall] fall_lower fall_upper

    # steps a ramp and an output edge
    foreach {name value} [list ramp_steps $ramp_steps edge_steps $edge_steps] {
        if {![string is integer -strict $value] || $value < 1} {
            ::twinpin::fail timing "$name is $value, not a whole number of steps"
        }
    }

    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ [dict get $arc output] \
        @SIDE_TEXT@ [expr {[llength $text] ? [join $text " "] : "no side inputs"}] \
        @SIDES@ [join $sides "\n"] \
        @VECTORS@ [join $vectors "\n"] \
        @DELAY@ [::twinpin::deck::number $delay] \
        @TAIL@ [::twinpin::deck::number $tail] \
        @TAIL_PER_FARAD@ [::twinpin::deck::number $tail_per_farad] \
        @EXTENSIONS@ $extensions \
        @RAMP_STEPS@ $ramp_steps \
        @EDGE_STEPS@ $edge_steps \
        @RISE_LOWER@ [::twinpin::deck::number $rise_lower] \
        @RISE_UPPER@ [::twinpin::deck::number $rise_upper] \
        @FALL_LOWER@ [::twinpin::deck::number $fall_lower] \
        @FALL_UPPER@ [::twinpin::deck::number $fall_upper] \
        @OUT_HIGH@ [::twinpin::deck::number $high] \
        @OUT_LOW@ [::twinpin::deck::number $low] \
        @RAW@ timing.raw]]
    return [::twinpin::deck::fill timing $map]
}

# output levels of the slew thresholds of one edge, {lower upper} in volts
proc ::twinpin::timing::slew_levels {header vdd edge} {
    if {$edge ni {rise fall}} {
        ::twinpin::fail timing "edge $edge is neither rise nor fall"
    }
    set levels {}
    foreach name [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge] {
        if {![dict exists $header $name]} {
            ::twinpin::fail header "no $name"
        }
        set percent [dict get $header $name]
        if {![::twinpin::finite $percent] || $percent <= 0.0 || $percent >= 100.0} {
            ::twinpin::fail header "$name $percent is not between 0 and 100"
        }
        lappend levels [expr {$vdd * $percent / 100.0}]
    }
    if {[lindex $levels 0] >= [lindex $levels 1]} {
        ::twinpin::fail header "slew thresholds of the $edge edge are not in order"
    }
    return $levels
}

# crossings are taken after AFTER, where a preamble moved the pins before the measured edge
proc ::twinpin::timing::measure {context folder index run plot {after {}}} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set where "$folder (run $index)"
    set time [::twinpin::raw::vector $plot time]
    set input [::twinpin::raw::vector $plot v([string tolower [dict get $run pin]])]
    set output [::twinpin::raw::vector $plot v([string tolower [dict get $run output]])]
    set edge [dict get $run edge]
    set out [dict get $run output_edge]

    set in_level [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
    set out_level [expr {$vdd * [dict get $header output_threshold_pct_$out] / 100.0}]
    lassign [slew_levels $header $vdd $out] lower upper
    if {$after eq ""} {
        set after [lindex $time 0]
    }
    if {[catch {
        set t_in [::twinpin::num::crossing $time $input $in_level $edge $after]
        set t_out [::twinpin::num::crossing $time $output $out_level $out $after]
        set t_lower [::twinpin::num::crossing $time $output $lower $out $after]
        set t_upper [::twinpin::num::crossing $time $output $upper $out $after]
    } message]} {
        ::twinpin::fail $where "output [dict get $run output] did not complete its $out edge: $message"
    }
    set delay [expr {$t_out - $t_in}]
    set transition [::twinpin::deck::transition $header [expr {abs($t_upper - $t_lower)}]]
    if {!($transition > 0.0 && $transition < 1e-7) || !(abs($delay) < 1e-7)} {
        ::twinpin::fail $where "delay $delay s or transition $transition s is out of range"
    }
    set records {}
    foreach {quantity value} [list delay $delay transition $transition] {
        lappend records [dict merge $run [dict create quantity $quantity value $value unit s run $folder index $index]]
    }
    return $records
}

# a part of a job sweeps a block of slew rows, so that large grids spread over the cores
proc ::twinpin::timing::job {kit corner cell job {part 1} {parts 1}} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set chosen [job_arc $context $job]
    set grid [grid $context]
    set slews [part_rows [dict get $grid index_1] $part $parts]
    set folder [::twinpin::run::folder $kit $corner $name [part_name $job $part $parts]]
    set path [::twinpin::records::path $kit $corner $name [part_name $job $part $parts]]
    set notice [::twinpin::progress::notice [label $kit $corner $cell $job $part $parts] \
        [expr {([dict exists $chosen out_edges] ? [llength [dict get $chosen out_edges]] : 1) * [llength $slews] * [llength [dict get $grid index_2]]}] $path]
    if {$notice ne ""} {
        puts $notice
        flush stdout
    }
    lassign [sweep $context $chosen [points [dict replace $grid index_1 $slews]] $folder] records seconds transients
    ::twinpin::records::save $path $records [list sessions 1 transients $transients seconds $seconds grid [dict get $grid source]]
    return $path
}

# job as a person reads it: timing sky130_fd_sc_hd__xnor2_1 A to Y (B=0) part 1 of 4
proc ::twinpin::timing::label {kit corner cell job {part 1} {parts 1}} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set arc [job_arc $context $job]
    set sides {}
    dict for {pin level} [dict get $arc side] {
        lappend sides $pin=$level
    }
    set text "timing [dict get $context cell] [dict get $arc pin] to [dict get $arc output]"
    if {[type_of $arc] ne "combinational"} {
        append text " [string map {three_state_ {}} [type_of $arc]]"
    }
    if {[llength $sides]} {
        append text " ([join $sides { }])"
    }
    if {$parts > 1} {
        append text " part $part of $parts"
    }
    return $text
}

proc ::twinpin::timing::part_name {job part parts} {
    if {$parts == 1} {
        return $job
    }
    return ${job}_part${part}of$parts
}

proc ::twinpin::timing::part_rows {rows part parts} {
    if {![string is integer -strict $part] || ![string is integer -strict $parts] || $part < 1 || $part > $parts} {
        ::twinpin::fail timing "part $part of $parts is not a part"
    }
    set size [expr {int(ceil(double([llength $rows]) / $parts))}]
    set chosen [lrange $rows [expr {($part - 1) * $size}] [expr {$part * $size - 1}]]
    if {[llength $chosen] == 0} {
        ::twinpin::fail timing "part $part of $parts holds no slew row"
    }
    return $chosen
}

# parts of a job: one for every three slew rows
proc ::twinpin::timing::parts {context} {
    return [expr {int(ceil([llength [dict get [grid $context] index_1]] / 3.0))}]
}

# one ngspice session over a list of points, returns {records seconds transients}
proc ::twinpin::timing::sweep {context arc points folder} {
    if {[string match three_state_* [type_of $arc]]} {
        return [::twinpin::tristate::sweep $context $arc $points $folder]
    }
    set runs [plan $context $arc $points]
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [deck $context $arc $runs]]
    set plots [::twinpin::run::plots $try timing.raw [llength $runs]]
    set records {}
    set index 0
    foreach run $runs plot $plots {
        if {[dict get $context info kind] eq "flip_flop"} {
            lappend records {*}[::twinpin::sequential::timing_measure $context $try $index $run $plot]
        } else {
            lappend records {*}[measure $context $try $index $run $plot]
        }
        incr index
    }
    return [list [::twinpin::run::keep $try $folder $records] $seconds [llength $runs]]
}

proc ::twinpin::timing::job_arc {context job} {
    foreach arc [arcs $context] {
        if {[dict get $arc job] eq $job} {
            return $arc
        }
    }
    ::twinpin::fail [dict get $context cell] "no timing job $job"
}

proc ::twinpin::timing::point_key {pin sense out slew load {type combinational} {condition {}}} {
    return [list $pin $sense $out [format %.10g $slew] [format %.10g $load] $type $condition]
}

# output edges a job measures: its own list, the one edge of a three-state job, else both
proc ::twinpin::timing::out_edges {job} {
    if {[dict exists $job out_edges]} {
        return [dict get $job out_edges]
    }
    if {[dict exists $job output_edge]} {
        return [list [dict get $job output_edge]]
    }
    return {rise fall}
}

# timing type of an arc or a record; records made before types were kept are combinational
proc ::twinpin::timing::type_of {entry} {
    if {[dict exists $entry timing_type]} {
        return [dict get $entry timing_type]
    }
    return combinational
}

# when condition of a combinational arc or record, its side vector as A&!B in input order;
# other timing types, whose states are not all the side inputs' levels, have none
proc ::twinpin::timing::condition {entry} {
    if {[type_of $entry] ne "combinational" || ![dict exists $entry side]} {
        return ""
    }
    set terms {}
    dict for {pin level} [dict get $entry side] {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ::twinpin::timing::sdf_condition {condition} {
    set terms {}
    dict for {pin level} [side_of $condition sdf_cond] {
        lappend terms "$pin == 1'b$level"
    }
    return [join $terms " && "]
}

# side vector of a when condition as the writer prints it
proc ::twinpin::timing::side_of {condition where} {
    set side [dict create]
    if {$condition eq ""} {
        return $side
    }
    foreach term [split $condition &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term - bar pin] || [dict exists $side $pin]} {
            ::twinpin::fail $where "when condition '$condition' is not a conjunction of distinct pins"
        }
        dict set side $pin [expr {$bar eq "" ? 1 : 0}]
    }
    return $side
}

# every point of every side vector: key -> {delay transition}, the key ending in the record's
# when condition. Records without one (flip-flop and three-state arcs) keep the run with the
# largest delay of the point; one with transition_rule largest takes the largest transition of
# the point instead, because the transition of the slowest state jumps where two states' delays
# cross
proc ::twinpin::timing::index {records} {
    set transitions [dict create]
    foreach record $records {
        if {[dict get $record quantity] eq "transition"} {
            dict set transitions [list [dict get $record run] [dict get $record index]] [dict get $record value]
        }
    }
    set index [dict create]
    foreach record $records {
        if {[dict get $record quantity] ne "delay"} {
            continue
        }
        set key [point_key [dict get $record pin] [dict get $record sense] [dict get $record output_edge] \
            [dict get $record table_slew] [dict get $record table_load] [type_of $record] [condition $record]]
        set delay [dict get $record value]
        set largest [expr {[dict exists $record transition_rule] && [dict get $record transition_rule] eq "largest"}]
        if {!$largest && [dict exists $index $key] && [lindex [dict get $index $key] 0] >= $delay} {
            continue
        }
        set run [list [dict get $record run] [dict get $record index]]
        if {![dict exists $transitions $run]} {
            ::twinpin::fail [dict get $record run] "run [dict get $record index] has no transition"
        }
        set transition [dict get $transitions $run]
        if {$largest && [dict exists $index $key]} {
            lassign [dict get $index $key] kept_delay kept_transition
            set delay [expr {max($delay, $kept_delay)}]
            set transition [expr {max($transition, $kept_transition)}]
        }
        dict set index $key [list $delay $transition]
    }
    return $index
}

proc ::twinpin::timing::lookup {index pin sense out slew load {type combinational} {condition {}}} {
    set key [point_key $pin $sense $out $slew $load $type $condition]
    if {![dict exists $index $key]} {
        set arc [expr {$type eq "combinational" ? $sense : "$sense $type"}]
        if {$condition ne ""} {
            append arc " when $condition"
        }
        ::twinpin::fail timing "no $out delay of $pin ($arc) at slew $slew and load $load"
    }
    return [dict get $index $key]
}

# tables of one arc (pin, sense, type and when condition) for its output edges
proc ::twinpin::timing::tables {records pin sense grid {index {}} {type combinational} {edges {rise fall}} {condition {}}} {
    if {$index eq ""} {
        set index [index [::twinpin::records::select $records pin $pin sense $sense]]
    }
    set tables {}
    foreach out $edges {
        set delays {}
        set transitions {}
        foreach slew [dict get $grid index_1] {
            set delay_row {}
            set transition_row {}
            foreach load [dict get $grid index_2] {
                lassign [lookup $index $pin $sense $out $slew $load $type $condition] delay transition
                lappend delay_row $delay
                lappend transition_row $transition
            }
            lappend delays $delay_row
            lappend transitions $transition_row
        }
        dict set tables cell_$out $delays
        dict set tables ${out}_transition $transitions
    }
    return $tables
}
