namespace eval ::twinpin::sequential {
    variable edge 5e-11
    variable release 1e-10
    variable recovery 4e-10
    variable capture 4e-10
    variable settle_ohms 6e4
    variable hold 3e-10
    variable lead 5e-10
    variable state_tolerance 0.01
    variable phases 6
}

# pins of the ff group: clock and its active level, data, clear and its asserted level
proc ::twinpin::sequential::roles {context} {
    set name [dict get $context cell]
    set storage [dict get $context info storage]
    set inputs [dict get $context inputs]
    if {[dict exists $storage preset]} {
        ::twinpin::fail $name "the ff group has a preset, and only flip-flops with a clear or neither are characterised"
    }
    lassign [single_pin $name $storage clocked_on $inputs] clock clock_active
    lassign [single_pin $name $storage next_state $inputs] data data_level
    if {$data_level != 1} {
        ::twinpin::fail $name "next_state [dict get $storage next_state] inverts its pin, which is not characterised"
    }
    set roles [dict create clock $clock clock_active $clock_active data $data clear "" clear_active "" \
        state [dict get $storage state] inverted [dict get $storage inverted]]
    if {[dict exists $storage clear]} {
        lassign [single_pin $name $storage clear $inputs] clear clear_active
        dict set roles clear $clear
        dict set roles clear_active $clear_active
    }
    set parts [lsearch -all -inline -not -exact [list $clock $data [dict get $roles clear]] ""]
    if {[llength [lsort -unique $parts]] != [llength $parts]} {
        ::twinpin::fail $name "one pin has two parts in the ff group"
    }
    foreach pin $inputs {
        if {$pin ni $parts} {
            ::twinpin::fail $name "input $pin has no part in the ff group, which is not characterised"
        }
    }

    lassign [::twinpin::deck::function_output $context] output function
    dict set roles output $output
    dict set roles function $function
    return $roles
}

# the one input of an ff attribute and the level at which the attribute is true
proc ::twinpin::sequential::single_pin {name storage attribute inputs} {
    set text [dict get $storage $attribute]
    set pins [::twinpin::logic::pins $text]
    if {[llength $pins] != 1 || [lindex $pins 0] ni $inputs} {
        ::twinpin::fail $name "$attribute \"$text\" of the ff group is not one input pin, which is all that is characterised"
    }
    set pin [lindex $pins 0]
    return [list $pin [::twinpin::logic::evaluate $text [list $pin 1]]]
}

# output level of a stored state
proc ::twinpin::sequential::output_level {roles stored} {
    return [::twinpin::logic::evaluate [dict get $roles function] \
        [list [dict get $roles state] $stored [dict get $roles inverted] [expr {1 - $stored}]]]
}

proc ::twinpin::sequential::cleared {roles levels} {
    set clear [dict get $roles clear]
    return [expr {$clear ne "" && [dict get $levels $clear] == [dict get $roles clear_active]}]
}

# the master is open while the clock is away from its active level and then holds the data;
# closed, it holds what the slave took at the edge
proc ::twinpin::sequential::master {roles levels stored} {
    if {[dict get $levels [dict get $roles clock]] == [dict get $roles clock_active]} {
        return $stored
    }
    return [dict get $levels [dict get $roles data]]
}

# {master stored} after PIN moves to LEVEL from the state given by LEVELS and STORED
proc ::twinpin::sequential::step {roles levels stored pin level} {
    set clock [dict get $roles clock]
    set active [dict get $roles clock_active]
    set held [master $roles $levels $stored]
    set after [dict replace $levels $pin $level]
    if {$pin eq $clock && $level == $active && [dict get $levels $clock] != $active} {
        set stored $held
    }
    if {[cleared $roles $after]} {
        set stored 0
    }
    return [list [master $roles $after $stored] $stored]
}

# every state the cell can hold: input levels and the stored bit, which an asserted clear empties
proc ::twinpin::sequential::states {context roles} {
    set states {}
    foreach levels [::twinpin::logic::vectors [dict get $context inputs]] {
        foreach stored {0 1} {
            if {$stored && [cleared $roles $levels]} {
                continue
            }
            lappend states [list $levels $stored]
        }
    }
    return $states
}

# states of one edge of PIN, each with whether a stored node changes and the stored bit after;
# the clear stays released unless PIN is the clear itself
proc ::twinpin::sequential::edge_states {context roles pin edge} {
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set found {}
    foreach state [states $context $roles] {
        lassign $state levels stored
        if {[dict get $levels $pin] != $before || ($pin ne [dict get $roles clear] && [cleared $roles $levels])} {
            continue
        }
        set now [list [master $roles $levels $stored] $stored]
        set next [step $roles $levels $stored $pin [expr {1 - $before}]]
        lappend found [dict create levels $levels stored $stored after [lindex $next 1] \
            switching [expr {$now ne $next}]]
    }
    return $found
}

# side vector as records carry it: the other inputs and the stored bit
proc ::twinpin::sequential::side {roles levels stored pin} {
    set side [dict remove $levels $pin]
    dict set side [dict get $roles state] $stored
    return $side
}

# input levels of the six phases and the times between them: cleared, released, clock at its
# active level (the capture), clock at its level, every input at its level, and after the edge
proc ::twinpin::sequential::preamble {context roles levels stored pin load} {
    variable edge
    variable release
    variable recovery
    variable capture
    variable settle_ohms
    variable hold
    variable lead
    set clock [dict get $roles clock]
    set active [dict get $roles clock_active]
    set clear [dict get $roles clear]

    set phases [dict create]
    foreach input [dict get $context inputs] {
        set final [dict get $levels $input]
        if {$input eq $clock} {
            set list [list [expr {1 - $active}] [expr {1 - $active}] $active $final $final]
        } elseif {$input eq $clear} {
            set released [expr {1 - [dict get $roles clear_active]}]
            set list [list [dict get $roles clear_active] $released $released $released $final]
        } else {
            set list [list $stored $stored $stored $stored $final]
        }
        lappend list [expr {$input eq $pin ? 1 - $final : $final}]
        dict set phases $input $list
    }

    # the output moves at the capture unless the clear has already set it, and it must have
    # settled before the measured edge, so its wait grows with the load
    set moves [expr {$clear eq "" || $stored != 0}]
    set settle [expr {$capture + ($moves ? $settle_ohms * $load : 0.0)}]
    set b1 $release
    set b2 [expr {$b1 + $edge + $recovery}]
    set b3 [expr {$b2 + $edge + $settle}]
    set b4 [expr {$b3 + $edge + $hold}]
    set t0 [expr {$b4 + $edge + $lead}]
    return [dict create phases $phases times [list $b1 $b2 $b3 $b4] t0 $t0]
}

# run list of one pin's capacitance: every state of each edge at every kit slew
proc ::twinpin::sequential::capacitance_plan {context pin} {
    set roles [roles $context]
    set info [dict get $context info]
    set slews [lmap slew [dict get $info index_1] {expr {$slew * [dict get $context time_unit]}}]
    set loads [dict get $info index_2]
    if {[llength $loads] < 4 || [llength $slews] < 4} {
        ::twinpin::fail [dict get $context cell] "the kit grid has fewer than four points an axis"
    }
    set load [expr {[lindex $loads 3] * [dict get $context capacitance_unit]}]
    set vdd [dict get $context vdd]

    set runs {}
    foreach edge {rise fall} {
        set found [edge_states $context $roles $pin $edge]
        if {[llength $found] == 0} {
            ::twinpin::fail [dict get $context cell] "pin $pin has no state for its $edge edge"
        }

        # an edge that changes no stored node in any state is written from its largest held figure
        set rule largest_held
        foreach state $found {
            if {[dict get $state switching]} {
                set rule switching
            }
        }
        set start [expr {$edge eq "rise" ? 0 : 1}]
        foreach state $found {
            set levels [dict get $state levels]
            set stored [dict get $state stored]
            set preamble [preamble $context $roles $levels $stored $pin $load]
            foreach slew $slews {
                lappend runs [dict create kind [expr {[dict get $state switching] ? "switching" : "held"}] \
                    method state rule $rule side [side $roles $levels $stored $pin] \
                    pin $pin output [dict get $roles output] edge $edge slew $slew \
                    ramp [::twinpin::deck::ramp [dict get $context header] $slew] \
                    load $load start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}] \
                    out_before [output_level $roles $stored] out_after [output_level $roles [dict get $state after]] \
                    phases [dict get $preamble phases] times [dict get $preamble times] t0 [dict get $preamble t0] \
                    {*}[::twinpin::capacitance::shares [dict get $context header] $edge]]
            }
        }
    }
    return $runs
}

# timing jobs: each state in which an edge of a pin moves the output; the clock's active edge
# is rising_edge or falling_edge, the clear's asserting edge is clear. Away from the clock the
# data pin stands at the stored level, as it does after the capture, because it reaches only
# the master and moved the clear delay by less than 0.1 ps in hd.
proc ::twinpin::sequential::arcs {context} {
    set roles [roles $context]
    set output [dict get $roles output]
    set arcs {}
    foreach pin [dict get $context inputs] {
        set found {}
        foreach edge {rise fall} {
            foreach state [edge_states $context $roles $pin $edge] {
                set before [output_level $roles [dict get $state stored]]
                set after [output_level $roles [dict get $state after]]
                if {$before == $after} {
                    continue
                }
                if {$pin ne [dict get $roles clock] && [dict get $state levels [dict get $roles data]] != [dict get $state stored]} {
                    continue
                }
                set level [expr {$edge eq "rise"}]
                if {$pin eq [dict get $roles clock] && $level == [dict get $roles clock_active]} {
                    set type [expr {$level ? "rising_edge" : "falling_edge"}]
                } elseif {$pin eq [dict get $roles clear] && $level == [dict get $roles clear_active]} {
                    set type clear
                } else {
                    ::twinpin::fail [dict get $context cell] "$pin $edge moves $output outside the clock and clear arcs"
                }
                lappend found [dict create pin $pin output $output edge $edge \
                    output_edge [expr {$after ? "rise" : "fall"}] timing_type $type \
                    levels [dict get $state levels] stored [dict get $state stored] \
                    side [side $roles [dict get $state levels] [dict get $state stored] $pin]]
            }
        }

        # one sense a pin: unate where every edge keeps or turns its direction, else non_unate
        set senses [lsort -unique [lmap arc $found {expr {[dict get $arc edge] eq [dict get $arc output_edge] ? "positive_unate" : "negative_unate"}}]]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set index 0
        foreach arc $found {
            lappend arcs [dict merge $arc [dict create sense $sense out_edges [list [dict get $arc output_edge]] job timing_${pin}_$index]]
            incr index
        }
    }
    return $arcs
}

# one run a point, with the arc's own input edge; where several states share a table, it takes
# the largest delay and, apart from it, the largest transition of the point
proc ::twinpin::sequential::timing_plan {context arc points} {
    set roles [roles $context]
    set vdd [dict get $context vdd]
    set start [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
    set runs {}
    foreach point $points {
        lassign $point slew load
        set seconds [expr {$slew * [dict get $context time_unit]}]
        set farads [expr {$load * [dict get $context capacitance_unit]}]
        set preamble [preamble $context $roles [dict get $arc levels] [dict get $arc stored] [dict get $arc pin] $farads]
        lappend runs [dict merge $arc [dict create transition_rule largest \
            slew $seconds table_slew $slew table_load $load load $farads \
            ramp [::twinpin::deck::ramp [dict get $context header] $seconds] \
            start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}] \
            out_before [output_level $roles [dict get $arc stored]] \
            phases [dict get $preamble phases] times [dict get $preamble times] t0 [dict get $preamble t0]]]
    }
    return $runs
}

# sources of every input and the control lines that set their waveforms for run k; NODES maps
# an input to its source and node where they are not vpin or vside_PIN on the pin's own name
proc ::twinpin::sequential::sources {context pin runs {nodes {}}} {
    variable edge
    variable phases
    set vdd [dict get $context vdd]
    set sources {}
    set vectors {}
    foreach {name index} {run_b1 0 run_b2 1 run_b3 2 run_b4 3} {
        lappend vectors [::twinpin::deck::compose $name [lmap run $runs {lindex [dict get $run times] $index}]]
    }
    lappend vectors {*}[::twinpin::deck::run_vectors $runs {run_t0 t0 run_ramp ramp}]
    set lines [list \
        "  let t0 = run_t0\[k\]" \
        "  let t1 = t0 + run_ramp\[k\]"]
    foreach number {1 2 3 4} {
        lappend lines "  let b$number = run_b$number\[k\]" "  let e$number = b$number + [::twinpin::deck::number $edge]"
    }
    foreach input [dict get $context inputs] {
        set source [expr {$input eq $pin ? "vpin" : "vside_$input"}]
        set node $input
        if {[dict exists $nodes $input]} {
            lassign [dict get $nodes $input] source node
        }
        lappend sources "$source $node 0 pwl(0 0 1 0)"
        set points {}
        for {set phase 0} {$phase < $phases} {incr phase} {
            set name level_[string tolower $input]_$phase
            lappend vectors [::twinpin::deck::compose run_$name [lmap run $runs {expr {[lindex [dict get $run phases $input] $phase] * $vdd}}]]
            lappend lines "  let $name = run_$name\[k\]"
        }
        set level level_[string tolower $input]
        set text "0 \$&${level}_0"
        foreach number {1 2 3 4} {
            set previous [expr {$number - 1}]
            append text " \$&b$number \$&${level}_$previous \$&e$number \$&${level}_$number"
        }
        append text " \$&t0 \$&${level}_4 \$&t1 \$&${level}_5 1 \$&${level}_5"
        lappend lines "  alter @$source\[pwl\] = \[ $text \]"
    }
    return [list [join $sources \n] $vectors [join $lines \n]]
}

proc ::twinpin::sequential::capacitance_deck {context pin runs} {
    variable state_tolerance
    lassign [sources $context $pin $runs] sources vectors lines
    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ [dict get [lindex $runs 0] output] \
        @LOAD@ [::twinpin::deck::number [dict get [lindex $runs 0] load]] \
        @SOURCES@ $sources \
        @VECTORS@ [join $vectors "\n"] \
        @WAVEFORMS@ $lines \
        @TAIL@ [::twinpin::deck::number $::twinpin::capacitance::tail] \
        @SETTLE@ [::twinpin::deck::number $::twinpin::capacitance::settle] \
        @EXTENSIONS@ $::twinpin::capacitance::extensions \
        @RAW@ capacitance.raw]]
    return [::twinpin::deck::fill sequential_capacitance $map]
}

proc ::twinpin::sequential::timing_deck {context arc runs} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    lassign [sources $context $pin $runs] sources vectors lines
    lappend vectors {*}[::twinpin::deck::run_vectors $runs {run_load load}]
    lappend vectors [::twinpin::deck::compose run_out_rise [lmap run $runs {expr {[dict get $run output_edge] eq "rise"}}]]
    set high [expr {$vdd * ([dict get $header slew_upper_threshold_pct_rise] + 100.0) / 200.0}]
    set low [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 200.0}]
    lassign [::twinpin::timing::slew_levels $header $vdd rise] rise_lower rise_upper
    lassign [::twinpin::timing::slew_levels $header $vdd fall] fall_lower fall_upper
    set side {}
    dict for {name level} [dict get $arc side] {
        lappend side $name=$level
    }

    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ [dict get $arc output] \
        @TYPE@ [dict get $arc timing_type] \
        @SIDE_TEXT@ [join $side " "] \
        @SOURCES@ $sources \
        @VECTORS@ [join $vectors "\n"] \
        @WAVEFORMS@ $lines \
        @TAIL@ [::twinpin::deck::number $::twinpin::timing::tail] \
        @TAIL_PER_FARAD@ [::twinpin::deck::number $::twinpin::timing::tail_per_farad] \
        @EXTENSIONS@ $::twinpin::timing::extensions \
        @RAMP_STEPS@ $::twinpin::timing::ramp_steps \
        @EDGE_STEPS@ $::twinpin::timing::edge_steps \
        @RISE_LOWER@ [::twinpin::deck::number $rise_lower] \
        @RISE_UPPER@ [::twinpin::deck::number $rise_upper] \
        @FALL_LOWER@ [::twinpin::deck::number $fall_lower] \
        @FALL_UPPER@ [::twinpin::deck::number $fall_upper] \
        @OUT_HIGH@ [::twinpin::deck::number $high] \
        @OUT_LOW@ [::twinpin::deck::number $low] \
        @RAW@ timing.raw]]
    return [::twinpin::deck::fill sequential_timing $map]
}

# the output must stand at the level of the stored state when the measured edge starts,
# which shows that the preamble set the state
proc ::twinpin::sequential::check_state {where run time output vdd} {
    variable state_tolerance
    set level [::twinpin::num::interpolate1 $time $output [dict get $run t0]]
    set expected [expr {[dict get $run out_before] * $vdd}]
    if {abs($level - $expected) > $state_tolerance * $vdd} {
        set state {}
        dict for {name value} [dict get $run side] {
            lappend state $name=$value
        }
        ::twinpin::fail $where [format "%s is at %.4g V when the %s edge of %s starts, not at %.4g V as the state %s needs; the preamble did not set the state" \
            [dict get $run output] $level [dict get $run edge] [dict get $run pin] $expected [join $state { }]]
    }
}

proc ::twinpin::sequential::timing_measure {context folder index run plot} {
    set time [::twinpin::raw::vector $plot time]
    set output [::twinpin::raw::vector $plot v([string tolower [dict get $run output]])]
    check_state "$folder (run $index)" $run $time $output [dict get $context vdd]
    return [::twinpin::timing::measure $context $folder $index [dict remove $run phases times] $plot [dict get $run t0]]
}

# charge over swing of one run in every window, from the run's own edge
proc ::twinpin::sequential::capacitance_measure {context folder index run plot} {
    set settle $::twinpin::capacitance::settle
    set vdd [dict get $context vdd]
    set time [::twinpin::raw::vector $plot time]
    set current [::twinpin::raw::vector $plot i(vpin)]
    set outv [::twinpin::raw::vector $plot v([string tolower [dict get $run output]])]
    set where "$folder (run $index)"
    check_state $where $run $time $outv $vdd

    # ngspice's source current flows into the + node, so the pin takes the negative; the
    # preamble's own edges before t0 are left out of the peak
    set t0 [dict get $run t0]
    set t1 [expr {$t0 + [dict get $run ramp]}]
    if {[lindex $time end] < $t1} {
        ::twinpin::fail $where "the run ends before the ramp does"
    }
    set into {}
    set peak 0.0
    foreach moment $time value $current {
        lappend into [expr {-$value}]
        if {$moment >= $t0} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    if {[catch {::twinpin::num::settle $time $current [expr {$settle * $peak}] $t1} settled]} {
        ::twinpin::fail $where "pin current has not settled by the end of the run: $settled"
    }
    set swing [expr {[dict get $run end] - [dict get $run start]}]
    set ramp [expr {[::twinpin::num::integrate $time $into $t0 $t1] / $swing}]
    set whole [expr {[::twinpin::num::integrate $time $into $t0 $settled] / $swing}]
    set output_change [expr {[::twinpin::num::interpolate1 $time $outv $t1] - [::twinpin::num::interpolate1 $time $outv $t0]}]

    set expected [expr {[dict get $run out_after] * $vdd}]
    set last [lindex $outv end]
    if {abs($last - $expected) > 0.1 * $vdd} {
        ::twinpin::fail $where "output [dict get $run output] ends at $last V, expected $expected V"
    }

    set records {}
    foreach {window value} [concat [list ramp $ramp settled $whole] [::twinpin::capacitance::edge_windows $time $into $t0 $run]] {
        if {!($value > 0.0 && $value < 1e-12)} {
            ::twinpin::fail $where "$window capacitance $value F is outside 0 to 1 pF"
        }
        lappend records [dict merge [dict remove $run phases times] [dict create \
            quantity capacitance window $window value $value unit F \
            settled_at $settled last_current [lindex $into end] ramp_output_change $output_change \
            run $folder index $index]]
    }
    return $records
}
