namespace eval ::twinpin::tristate {
    # the output hold opens half way to the input ramp, which starts at the decks' delay of 100 ps
    variable release 5e-11
    variable release_width 1e-12
    variable pull 1e4
    variable disable_share 0.1
}

proc ::twinpin::tristate::three_state {context output} {
    set info [dict get $context info]
    if {![dict exists $info pins $output three_state]} {
        ::twinpin::fail [dict get $context cell] "output $output has no three_state function"
    }
    return [dict get $info pins $output three_state]
}

# three-state outputs of a cell, whose capacitance is measured with the driver off
proc ::twinpin::tristate::outputs {context} {
    set found {}
    foreach pin [dict get $context outputs] {
        if {[dict exists $context info pins $pin three_state]} {
            lappend found $pin
        }
    }
    return $found
}

# side vectors of a function input split by the enable: switching and held with the output
# driven, and disabled where the three_state function turns the driver off whatever the pin does
proc ::twinpin::tristate::driven_sides {function enable inputs pin} {
    set found [dict create switching {} held {} disabled {}]
    foreach side [::twinpin::logic::vectors [lsearch -all -inline -not -exact $inputs $pin]] {
        set off_low [::twinpin::logic::evaluate $enable [dict merge $side [list $pin 0]]]
        set off_high [::twinpin::logic::evaluate $enable [dict merge $side [list $pin 1]]]
        if {$off_low && $off_high} {
            dict lappend found disabled [list side $side]
        } elseif {!$off_low && !$off_high} {
            set low [::twinpin::logic::evaluate $function [dict merge $side [list $pin 0]]]
            set high [::twinpin::logic::evaluate $function [dict merge $side [list $pin 1]]]
            if {$low == $high} {
                dict lappend found held [list side $side output $low]
            } else {
                dict lappend found switching [list side $side sense [expr {$high ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $found
}

# side vectors in which the pin turns the driver on and off: the pin level that enables it and
# the level the output is then driven to
proc ::twinpin::tristate::control_sides {function enable inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set found {}
    foreach side [::twinpin::logic::vectors $others] {
        set off_low [::twinpin::logic::evaluate $enable [dict merge $side [list $pin 0]]]
        set off_high [::twinpin::logic::evaluate $enable [dict merge $side [list $pin 1]]]
        if {$off_low == $off_high} {
            continue
        }
        set level [expr {$off_low ? 1 : 0}]
        lappend found [list side $side level $level \
            driven [::twinpin::logic::evaluate $function [dict merge $side [list $pin $level]]]]
    }
    return $found
}

proc ::twinpin::tristate::edge_of {level} {
    return [expr {$level ? "rise" : "fall"}]
}

# timing jobs of a three-state cell: data inputs only with the driver on, and an enable and a
# disable job for each side vector of a pin that controls the driver
proc ::twinpin::tristate::arcs {context} {
    lassign [::twinpin::deck::function_output $context] output function
    set enable [three_state $context $output]
    set inputs [dict get $context inputs]
    set arcs {}
    foreach pin $inputs {
        set index 0
        foreach entry [dict get [driven_sides $function $enable $inputs $pin] switching] {
            lappend arcs [dict create pin $pin output $output side [dict get $entry side] \
                sense [dict get $entry sense] timing_type combinational job timing_${pin}_$index]
            incr index
        }

        # enable sense as OpenSTA infers it from the enable function, disable the opposite
        set index 0
        foreach entry [control_sides $function $enable $inputs $pin] {
            set level [dict get $entry level]
            set driven [dict get $entry driven]
            set on [expr {$level ? "positive_unate" : "negative_unate"}]
            set off [expr {$level ? "negative_unate" : "positive_unate"}]
            lappend arcs [dict create pin $pin output $output side [dict get $entry side] sense $on \
                timing_type three_state_enable edge [edge_of $level] output_edge [edge_of $driven] \
                driven $driven job timing_${pin}_enable_$index]
            lappend arcs [dict create pin $pin output $output side [dict get $entry side] sense $off \
                timing_type three_state_disable edge [edge_of [expr {!$level}]] output_edge [edge_of [expr {!$driven}]] \
                driven $driven job timing_${pin}_disable_$index]
            incr index
        }
    }
    return $arcs
}

# pin capacitance

# runs of one pin: a data input switches with the driver on and is held by a source with it
# off; an enable pin switches the output from the other rail on its enabling edge and leaves
# it floating on the other; the output itself is ramped with the driver off
proc ::twinpin::tristate::capacitance_plan {context pin} {
    lassign [::twinpin::deck::function_output $context] output function
    set enable [three_state $context $output]
    set inputs [dict get $context inputs]
    set info [dict get $context info]
    set slews [lmap slew [dict get $info index_1] {expr {$slew * [dict get $context time_unit]}}]
    set loads [dict get $info index_2]
    if {[llength $loads] < 4 || [llength $slews] < 4} {
        ::twinpin::fail [dict get $context cell] "the kit grid has fewer than four points an axis"
    }
    set load [expr {[lindex $loads 3] * [dict get $context capacitance_unit]}]

    # {kind method side edge before after hold} with the output levels as 0 or 1 and hold the
    # switch control before and after the release
    set states {}
    if {$pin eq $output} {
        foreach side [::twinpin::logic::vectors $inputs] {
            if {[::twinpin::logic::evaluate $enable $side]} {
                foreach edge {rise fall} {
                    set end [expr {$edge eq "rise"}]
                    lappend states [list driver_off driver_off $side $edge [expr {!$end}] $end {0 0}]
                }
            }
        }
    } elseif {$pin in [::twinpin::logic::pins $function]} {
        set sides [driven_sides $function $enable $inputs $pin]
        foreach entry [dict get $sides switching] {
            foreach edge {rise fall} {
                lassign [levels $function [dict get $entry side] $pin $edge] before after
                lappend states [list switching output [dict get $entry side] $edge $before $after {0 0}]
            }
        }
        foreach entry [dict get $sides held] {
            foreach edge {rise fall} {
                lassign [levels $function [dict get $entry side] $pin $edge] before after
                lappend states [list held side [dict get $entry side] $edge $before $before {0 0}]
            }
        }
        foreach entry [dict get $sides disabled] {
            foreach edge {rise fall} {
                lassign [levels $function [dict get $entry side] $pin $edge] before after
                lappend states [list held disabled [dict get $entry side] $edge $before $before {1 1}]
            }
        }
    }
    if {$pin ne $output} {
        foreach entry [control_sides $function $enable $inputs $pin] {
            set driven [dict get $entry driven]
            set side [dict get $entry side]
            set on [edge_of [dict get $entry level]]
            set off [edge_of [expr {![dict get $entry level]}]]
            lappend states [list switching preset $side $on [expr {!$driven}] $driven {1 0}]
            lappend states [list held preset $side $on $driven $driven {1 0}]
            lappend states [list held largest_held $side $off $driven $driven {0 0}]
        }
    }
    if {[llength $states] == 0} {
        ::twinpin::fail [dict get $context cell] "pin $pin neither drives nor enables output $output"
    }

    set vdd [dict get $context vdd]
    set runs {}
    foreach state $states {
        lassign $state kind method side edge before after hold
        set start [expr {$edge eq "rise" ? 0 : 1}]
        foreach slew $slews {
            lappend runs [dict create kind $kind method $method side $side \
                pin $pin output $output edge $edge slew $slew \
                ramp [::twinpin::deck::ramp [dict get $context header] $slew] \
                load $load start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}] \
                out_before $before out_after $after \
                hold_before [lindex $hold 0] hold_after [lindex $hold 1] hold_level [expr {$before * $vdd}] \
                {*}[::twinpin::capacitance::shares [dict get $context header] $edge]]
        }
    }
    return $runs
}

# output levels before and after the pin's edge
proc ::twinpin::tristate::levels {function side pin edge} {
    set start [expr {$edge eq "rise" ? 0 : 1}]
    return [list [::twinpin::logic::evaluate $function [dict merge $side [list $pin $start]]] \
        [::twinpin::logic::evaluate $function [dict merge $side [list $pin [expr {1 - $start}]]]]]
}

proc ::twinpin::tristate::capacitance_deck {context pin runs} {
    variable release
    variable release_width
    set vdd [dict get $context vdd]
    set output [dict get [lindex $runs 0] output]
    set inputs [lsearch -all -inline -not -exact [dict get $context inputs] $pin]

    # compose makes a scalar of a single value, which cannot be indexed, so one run is given twice
    set padded $runs
    if {[llength $runs] == 1} {
        lappend padded [lindex $runs 0]
    }
    set vectors [::twinpin::deck::run_vectors $padded {run_start start run_end end run_ramp ramp}]
    foreach other $inputs {
        lappend vectors [::twinpin::deck::compose run_side_$other [lmap run $padded {expr {[dict get $run side $other] * $vdd}}]]
    }

    # the output's load and hold, left out where the output is the pin
    set fixture {}
    set alters {}
    set saves [list v($pin) i(vpin)]
    if {$pin ne $output} {
        lappend vectors {*}[::twinpin::deck::run_vectors $padded \
            {run_hold_before hold_before run_hold_after hold_after run_hold_level hold_level}]
        set fixture [list \
            "cload $output 0 [::twinpin::deck::number [dict get [lindex $runs 0] load]]" \
            "" \
            "* the output is tied to vhold through a switch, closed for the whole run (held), until" \
            "* the release before the ramp (preset) or never (free)" \
            "vhold hold 0 dc 0" \
            "vswitch control 0 pwl(0 0 1 0)" \
            "shold $output hold control 0 hold_switch" \
            ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
        set alters [list \
            "  let c0 = run_hold_before\[k\]" \
            "  let c1 = run_hold_after\[k\]" \
            "  let r0 = [::twinpin::deck::number $release]" \
            "  let r1 = [::twinpin::deck::number [expr {$release + $release_width}]]" \
            "  alter vhold dc = run_hold_level\[k\]" \
            "  alter @vswitch\[pwl\] = \[ 0 \$&c0 \$&r0 \$&c0 \$&r1 \$&c1 1 \$&c1 \]"]
        set saves [list v($pin) v($output) i(vpin)]
    }

    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin \
        @SIDES@ [::twinpin::deck::side_sources $inputs] \
        @SIDE_ALTERS@ [::twinpin::deck::side_alters $inputs] \
        @FIXTURE@ [join $fixture \n] \
        @FIXTURE_ALTERS@ [join $alters \n] \
        @SAVES@ [join $saves " "] \
        @VECTORS@ [join $vectors "\n"] \
        @COUNT@ [llength $runs] \
        @DELAY@ [::twinpin::deck::number $::twinpin::capacitance::delay] \
        @TAIL@ [::twinpin::deck::number $::twinpin::capacitance::tail] \
        @SETTLE@ [::twinpin::deck::number $::twinpin::capacitance::settle] \
        @EXTENSIONS@ [expr {$pin eq $output ? 0 : $::twinpin::capacitance::extensions}] \
        @RAW@ capacitance.raw]]
    return [::twinpin::deck::fill three_state_capacitance $map]
}

# one ngspice session of the runs in FOLDER; returns {records seconds}
proc ::twinpin::tristate::capacitance_simulate {context pin runs folder} {
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [capacitance_deck $context $pin $runs]]
    set plots [::twinpin::run::plots $try capacitance.raw [llength $runs]]
    set records {}
    set index 0
    foreach run $runs plot $plots {
        if {[dict get $run kind] eq "driver_off"} {
            lappend records [measure_output $try $index $run $plot]
        } else {
            lappend records {*}[::twinpin::capacitance::measure $try $index $run $plot]
        }
        incr index
    }
    return [list [::twinpin::run::keep $try $folder $records] $seconds]
}

# charge over swing of an output ramped with its driver off, over the ramp only; the node
# between the off driver's two transistors drains through one of them in weak inversion for
# nanoseconds, so the current does not fall to a share of its peak and no settled figure is taken
proc ::twinpin::tristate::measure_output {folder index run plot} {
    set where "$folder (run $index)"
    set time [::twinpin::raw::vector $plot time]
    set current [::twinpin::raw::vector $plot i(vpin)]
    set t0 $::twinpin::capacitance::delay
    set t1 [expr {$t0 + [dict get $run ramp]}]
    if {[lindex $time end] < $t1} {
        ::twinpin::fail $where "the run ends before the ramp does"
    }

    # ngspice's source current flows into the + node, so the pin takes the negative
    set into [lmap value $current {expr {-$value}}]
    set swing [expr {[dict get $run end] - [dict get $run start]}]
    set value [expr {[::twinpin::num::integrate $time $into $t0 $t1] / $swing}]
    if {!($value > 0.0 && $value < 1e-12)} {
        ::twinpin::fail $where "ramp capacitance $value F is outside 0 to 1 pF"
    }
    return [dict merge $run [dict create quantity capacitance window ramp value $value unit F \
        last_current [lindex $into end] run $folder index $index]]
}

# figures of a three-state output in farads, measured with the driver off: the largest of
# each edge over the side vectors at the slew, and the largest of both as capacitance
proc ::twinpin::tristate::output_summary {records pin slew} {
    set figures [dict create method driver_off]
    foreach edge {rise fall} {
        set found {}
        foreach record [::twinpin::records::select $records quantity capacitance pin $pin kind driver_off edge $edge window ramp] {
            if {[::twinpin::capacitance::same_slew [dict get $record slew] $slew]
                    && ($found eq "" || [dict get $record value] > [dict get $found value])} {
                set found $record
            }
        }
        if {$found eq ""} {
            ::twinpin::fail $pin "no driver-off $edge capacitance at slew $slew s"
        }
        dict set figures $edge [dict get $found value]
        dict set figures ${edge}_side [dict get $found side]
    }
    dict set figures capacitance [expr {max([dict get $figures rise], [dict get $figures fall])}]
    return $figures
}

# Liberty attributes of a three-state output in library units
proc ::twinpin::tristate::output_figures {context records pin} {
    set unit [dict get $context capacitance_unit]
    set fourth [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
    set summary [output_summary $records $pin $fourth]
    set figures {}
    foreach key {capacitance rise fall} {
        dict set figures $key [expr {[dict get $summary $key] / $unit}]
    }
    return $figures
}

# timing

# one run a point: the enabling edge, or the disabling one, of the arc's side vector
proc ::twinpin::tristate::plan {context arc points} {
    set vdd [dict get $context vdd]
    set runs {}
    foreach point $points {
        lassign $point slew load
        set seconds [expr {$slew * [dict get $context time_unit]}]
        set start [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
        lappend runs [dict merge $arc [dict create \
            slew $seconds table_slew $slew table_load $load \
            load [expr {$load * [dict get $context capacitance_unit]}] \
            ramp [::twinpin::deck::ramp [dict get $context header] $seconds] \
            start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}]]]
    }
    return $runs
}

# shares of an output excursion at which it crosses the slew thresholds, first and last;
# a falling output crosses the upper threshold first
proc ::twinpin::tristate::shares {header edge} {
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} {
        return [list $lower $upper]
    }
    return [list [expr {1.0 - $upper}] [expr {1.0 - $lower}]]
}

# levels of a disable run in volts: the delay level, and the slew thresholds applied to the
# output's own excursion from its driven level to the other rail
proc ::twinpin::tristate::disable_levels {header vdd driven origin} {
    variable disable_share
    set rail [expr {$driven ? 0.0 : $vdd}]
    set edge [expr {$driven ? "fall" : "rise"}]
    set direction [expr {$driven ? -1.0 : 1.0}]
    lassign [shares $header $edge] first last
    return [dict create delay [expr {$origin + $direction * $disable_share * $vdd}] \
        first [expr {$origin + $first * ($rail - $origin)}] last [expr {$origin + $last * ($rail - $origin)}] edge $edge]
}

proc ::twinpin::tristate::deck {context arc runs} {
    variable release
    variable release_width
    variable pull
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set others [lsearch -all -inline -not -exact [dict get $context inputs] $pin]
    set type [dict get $arc timing_type]
    set driven [dict get $arc driven]
    set out [dict get $arc output_edge]

    set sides {}
    set text {}
    foreach other $others {
        lappend sides "vside_$other $other 0 dc [::twinpin::deck::number [expr {[dict get $arc side $other] * $vdd}]]"
        lappend text "$other=[dict get $arc side $other]"
    }
    foreach {name value} [list ramp_steps $::twinpin::timing::ramp_steps edge_steps $::twinpin::timing::edge_steps] {
        if {![string is integer -strict $value] || $value < 1} {
            ::twinpin::fail timing "$name is $value, not a whole number of steps"
        }
    }

    # enable: the output waits at the other rail and is released before the ramp; disable: the
    # pull holds it off its driven level from the start, and its excursion starts where it is
    set other_rail [expr {$driven ? 0.0 : $vdd}]
    set driven_rail [expr {$driven ? $vdd : 0.0}]
    if {$type eq "three_state_enable"} {
        set fixture [list \
            "* the output waits at the other rail through a switch that opens before the ramp" \
            "vpreset preset 0 dc [::twinpin::deck::number $other_rail]" \
            "vrelease release 0 pwl(0 1 [::twinpin::deck::number $release] 1 [::twinpin::deck::number [expr {$release + $release_width}]] 0 1 0)" \
            "spreset $output preset release 0 preset_switch" \
            ".model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
        set read 0
        set origin $other_rail
        set rail $driven_rail
    } elseif {$type eq "three_state_disable"} {
        set fixture [list \
            "* the output is pulled to the other rail" \
            "vpull pull 0 dc [::twinpin::deck::number $other_rail]" \
            "rpull $output pull [::twinpin::deck::number $pull]"]
        set read 1
        set origin 0.0
        set rail $other_rail
    } else {
        ::twinpin::fail [dict get $context cell] "timing type $type is not a three-state type"
    }
    lassign [shares $header $out] first last

    # compose makes a scalar of a single value, which cannot be indexed, so one run is given twice
    set padded $runs
    if {[llength $runs] == 1} {
        lappend padded [lindex $runs 0]
    }
    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ $output @TYPE@ $type \
        @SIDE_TEXT@ [expr {[llength $text] ? [join $text " "] : "no side inputs"}] \
        @SIDES@ [join $sides "\n"] \
        @FIXTURE@ [join $fixture "\n"] \
        @VECTORS@ [join [::twinpin::deck::run_vectors $padded {run_start start run_end end run_ramp ramp run_load load}] "\n"] \
        @COUNT@ [llength $runs] \
        @DELAY@ [::twinpin::deck::number $::twinpin::timing::delay] \
        @TAIL@ [::twinpin::deck::number $::twinpin::timing::tail] \
        @TAIL_PER_FARAD@ [::twinpin::deck::number $::twinpin::timing::tail_per_farad] \
        @EXTENSIONS@ $::twinpin::timing::extensions \
        @RAMP_STEPS@ $::twinpin::timing::ramp_steps \
        @EDGE_STEPS@ $::twinpin::timing::edge_steps \
        @READ@ $read \
        @ORIGIN@ [::twinpin::deck::number $origin] \
        @RAIL@ [::twinpin::deck::number $rail] \
        @FIRST@ [::twinpin::deck::number $first] \
        @LAST@ [::twinpin::deck::number $last] \
        @GOAL@ [::twinpin::deck::number [expr {($last + 1.0) / 2.0}]] \
        @DIRECTION@ $out \
        @RAW@ timing.raw]]
    return [::twinpin::deck::fill three_state $map]
}

# delay from the pin's 50 % point until the output has moved the disable share of the swing
# from its driven level, and transition between the slew thresholds of its own excursion to
# the other rail, over the derate
proc ::twinpin::tristate::measure_disable {context folder index run plot} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set where "$folder (run $index)"
    set time [::twinpin::raw::vector $plot time]
    set input [::twinpin::raw::vector $plot v([string tolower [dict get $run pin]])]
    set output [::twinpin::raw::vector $plot v([string tolower [dict get $run output]])]
    set edge [dict get $run edge]
    set out [dict get $run output_edge]

    set start $::twinpin::timing::delay
    set driven [::twinpin::num::interpolate1 $time $output $start]
    set levels [disable_levels $header $vdd [dict get $run driven] $driven]
    if {[dict get $levels edge] ne $out} {
        ::twinpin::fail $where "a disable run driven at [dict get $run driven] moves $out, expected [dict get $levels edge]"
    }
    set in_level [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
    if {[catch {
        set t_in [::twinpin::num::crossing $time $input $in_level $edge]
        set t_out [::twinpin::num::crossing $time $output [dict get $levels delay] $out $start]
        set t_first [::twinpin::num::crossing $time $output [dict get $levels first] $out $start]
        set t_last [::twinpin::num::crossing $time $output [dict get $levels last] $out $start]
    } message]} {
        ::twinpin::fail $where "output [dict get $run output] did not leave its driven level of [format %.4g $driven] V far enough: $message"
    }
    set delay [expr {$t_out - $t_in}]
    set transition [::twinpin::deck::transition $header [expr {$t_last - $t_first}]]
    if {!($transition > 0.0 && $transition < 1e-7) || !(abs($delay) < 1e-7)} {
        ::twinpin::fail $where "delay $delay s or transition $transition s is out of range"
    }
    set records {}
    foreach {quantity value} [list delay $delay transition $transition] {
        lappend records [dict merge $run [dict create quantity $quantity value $value unit s \
            driven_level $driven run $folder index $index]]
    }
    return $records
}

# one ngspice session over a list of points, returns {records seconds transients}
proc ::twinpin::tristate::sweep {context arc points folder} {
    set runs [plan $context $arc $points]
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [deck $context $arc $runs]]
    set plots [::twinpin::run::plots $try timing.raw [llength $runs]]
    set records {}
    set index 0
    foreach run $runs plot $plots {
        if {[dict get $arc timing_type] eq "three_state_disable"} {
            lappend records {*}[measure_disable $context $try $index $run $plot]
        } else {
            lappend records {*}[::twinpin::timing::measure $context $try $index $run $plot]
        }
        incr index
    }
    return [list [::twinpin::run::keep $try $folder $records] $seconds [llength $runs]]
}

# report

# rows of every three-state output of the written library: written figures, the kit's
# capacitance and the driver-off figure of each side vector at the fourth slew
proc ::twinpin::tristate::output_rows {kit corner} {
    set path [::twinpin::write::library_path $kit $corner]
    set library [lindex [::twinpin::liberty::parse_file $path] 0]
    set unit [::twinpin::kit::capacitance_unit $library $path]
    set kit_path [dict get [::twinpin::kit::paths $kit $corner] liberty]
    set kit_unit [dict get [::twinpin::kit::header $kit_path] capacitance_unit]
    set rows {}
    foreach cell [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        foreach pin [::twinpin::liberty::children $cell pin] {
            if {[::twinpin::liberty::attribute_or $pin three_state {}] eq ""} {
                continue
            }
            set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
            set row [dict create cell $name pin $pin_name]
            foreach attribute {capacitance rise_capacitance fall_capacitance} {
                set value [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin $attribute {}]]
                if {![::twinpin::finite $value]} {
                    ::twinpin::fail $path "cell $name pin $pin_name has no $attribute"
                }
                dict set row $attribute [expr {$value * $unit}]
            }
            set kit_pins [dict get [::twinpin::kit::cell $kit_path $name] kit_capacitance]
            if {![dict exists $kit_pins $pin_name capacitance]} {
                ::twinpin::fail $kit_path "cell $name pin $pin_name has no capacitance in the kit"
            }
            dict set row kit [expr {[dict get $kit_pins $pin_name capacitance] * $kit_unit}]

            set records_path [::twinpin::records::path $kit $corner $name capacitance_$pin_name]
            if {![file exists $records_path]} {
                ::twinpin::fail $records_path "no capacitance records for $name pin $pin_name"
            }
            set records [lindex [::twinpin::records::load $records_path] 1]
            set slew [expr {[lindex [dict get [::twinpin::kit::cell $kit_path $name] index_1] 3] \
                * [dict get [::twinpin::kit::header $kit_path] time_unit]}]
            set sides [dict create]
            foreach record [::twinpin::records::select $records kind driver_off window ramp] {
                if {[::twinpin::capacitance::same_slew [dict get $record slew] $slew]} {
                    dict set sides [dict get $record side] [dict get $record edge] [dict get $record value]
                }
            }
            if {[dict size $sides] == 0} {
                ::twinpin::fail $records_path "no driver-off figure at slew $slew s"
            }
            dict set row sides $sides
            lappend rows $row
        }
    }
    return $rows
}

proc ::twinpin::tristate::report_lines {kit corner} {
    set rows [output_rows $kit $corner]
    if {[llength $rows] == 0} {
        return {}
    }
    set lines [list "## Three-state outputs" "" \
        "A three-state output is measured with its driver off. The output pin is ramped by an ideal source\
        with the enable inputs at their disabling levels, the source current is integrated over the ramp and\
        divided by the swing, at the fourth kit slew. Every side vector that turns the driver off is simulated,\
        and rise_capacitance, fall_capacitance and capacitance are the largest figures of their edge and of both.\
        These pins are not part of the median gate above." ""]
    lappend lines [::twinpin::report::table_row {Cell Pin Side {Rise (fF)} {Fall (fF)}}] \
        [::twinpin::report::table_row [lrepeat 5 ---]]
    foreach row $rows {
        dict for {side figures} [dict get $row sides] {
            set cells [list [dict get $row cell] [dict get $row pin] [::twinpin::report::side_text $side]]
            foreach edge {rise fall} {
                if {[dict exists $figures $edge]} {
                    lappend cells [::twinpin::report::femto [dict get $figures $edge] 1.0]
                } else {
                    lappend cells "not simulated"
                }
            }
            lappend lines [::twinpin::report::table_row $cells]
        }
    }
    lappend lines "" [::twinpin::report::table_row {Cell Pin Rise Fall Capacitance {Kit capacitance} {Capacitance error (%)} Method}] \
        [::twinpin::report::table_row [lrepeat 8 ---]]
    foreach row $rows {
        lappend lines [::twinpin::report::table_row [list [dict get $row cell] [dict get $row pin] \
            [::twinpin::report::femto [dict get $row rise_capacitance] 1.0] \
            [::twinpin::report::femto [dict get $row fall_capacitance] 1.0] \
            [::twinpin::report::femto [dict get $row capacitance] 1.0] \
            [::twinpin::report::femto [dict get $row kit] 1.0] \
            [format %+.1f [::twinpin::report::percent [dict get $row capacitance] [dict get $row kit] [dict get $row cell]]] \
            "driver off, largest"]]
    }
    lappend lines ""
    return $lines
}
