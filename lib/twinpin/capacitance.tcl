namespace eval ::twinpin::capacitance {
    variable delay 1e-10
    variable tail 5e-10
    variable extensions 4
    variable settle 1e-3
}

# run list of one pin: switching vectors, then held ones
proc ::twinpin::capacitance::plan {context pin} {
    if {[dict get $context info kind] eq "three_state"} {
        return [::twinpin::tristate::capacitance_plan $context $pin]
    }
    if {[dict get $context info kind] eq "flip_flop"} {
        return [::twinpin::sequential::capacitance_plan $context $pin]
    }
    lassign [::twinpin::deck::function_output $context] output function
    set inputs [dict get $context inputs]
    set sides [::twinpin::logic::sides $function $inputs $pin]
    set info [dict get $context info]
    set slews {}
    foreach slew [dict get $info index_1] {
        lappend slews [expr {$slew * [dict get $context time_unit]}]
    }
    set loads [dict get $info index_2]
    if {[llength $loads] < 4 || [llength $slews] < 4} {
        ::twinpin::fail [dict get $context cell] "the kit grid has fewer than four points an axis"
    }
    set load [expr {[lindex $loads 3] * [dict get $context capacitance_unit]}]
    set vdd [dict get $context vdd]

    set states {}
    foreach entry [dict get $sides switching] {
        lappend states [list kind switching method output side [dict get $entry side]]
    }
    if {[llength [dict get $sides held]] > 0} {
        foreach entry [dict get $sides held] {
            lappend states [list kind held method side side [dict get $entry side]]
        }
    } else {
        foreach entry [dict get $sides switching] {
            lappend states [list kind held method source side [dict get $entry side]]
        }
    }

    set runs {}
    foreach state $states {
        foreach edge {rise fall} {
            set start [expr {$edge eq "rise" ? 0 : 1}]
            set before [::twinpin::logic::evaluate $function [dict merge [dict get $state side] [list $pin $start]]]
            set after [::twinpin::logic::evaluate $function [dict merge [dict get $state side] [list $pin [expr {1 - $start}]]]]
            foreach slew $slews {
                lappend runs [dict merge $state [dict create \
                    pin $pin output $output edge $edge slew $slew \
                    ramp [::twinpin::deck::ramp [dict get $context header] $slew] \
                    load $load start [expr {$start * $vdd}] end [expr {(1 - $start) * $vdd}] \
                    out_before $before out_after $after] [shares [dict get $context header] $edge]]
            }
        }
    }
    return $runs
}

proc ::twinpin::capacitance::deck {context pin runs} {
    variable delay
    variable tail
    variable extensions
    variable settle
    if {[dict get $context info kind] eq "flip_flop"} {
        return [::twinpin::sequential::capacitance_deck $context $pin $runs]
    }
    set vdd [dict get $context vdd]
    set output [dict get [lindex $runs 0] output]
    set others [lsearch -all -inline -not -exact [dict get $context inputs] $pin]

    set vectors [::twinpin::deck::run_vectors $runs {run_start start run_end end run_ramp ramp}]
    set hold {}
    set level {}
    foreach run $runs {
        lappend hold [expr {[dict get $run kind] eq "held" && [dict get $run method] eq "source"}]
        lappend level [expr {[dict get $run out_before] * $vdd}]
    }
    lappend vectors [::twinpin::deck::compose run_hold $hold]
    lappend vectors [::twinpin::deck::compose run_hold_level $level]
    foreach other $others {
        set values {}
        foreach run $runs {
            lappend values [expr {[dict get $run side $other] * $vdd}]
        }
        lappend vectors [::twinpin::deck::compose run_side_$other $values]
    }

    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ $output \
        @LOAD@ [::twinpin::deck::number [dict get [lindex $runs 0] load]] \
        @SIDES@ [::twinpin::deck::side_sources $others] \
        @SIDE_ALTERS@ [::twinpin::deck::side_alters $others] \
        @VECTORS@ [join $vectors "\n"] \
        @DELAY@ [::twinpin::deck::number $delay] \
        @TAIL@ [::twinpin::deck::number $tail] \
        @SETTLE@ [::twinpin::deck::number $settle] \
        @EXTENSIONS@ $extensions \
        @RAW@ capacitance.raw]]
    return [::twinpin::deck::fill capacitance $map]
}

# charge over swing of one run, in the ramp, settled, delay and slew windows
proc ::twinpin::capacitance::measure {folder index run plot} {
    variable delay
    variable settle
    set pin [string tolower [dict get $run pin]]
    set output [string tolower [dict get $run output]]
    set time [::twinpin::raw::vector $plot time]
    set current [::twinpin::raw::vector $plot i(vpin)]
    set outv [::twinpin::raw::vector $plot v($output)]
    set where "$folder (run $index)"

    # ngspice's source current flows into the + node, so the pin takes the negative
    set into {}
    set peak 0.0
    foreach value $current {
        lappend into [expr {-$value}]
        set peak [expr {max($peak, abs($value))}]
    }
    set swing [expr {[dict get $run end] - [dict get $run start]}]
    set t0 $delay
    set t1 [expr {$delay + [dict get $run ramp]}]
    if {[lindex $time end] < $t1} {
        ::twinpin::fail $where "the run ends before the ramp does"
    }
    if {[catch {::twinpin::num::settle $time $current [expr {$settle * $peak}] $t1} settled]} {
        ::twinpin::fail $where "pin current has not settled by the end of the run: $settled"
    }
    set ramp [expr {[::twinpin::num::integrate $time $into $t0 $t1] / $swing}]
    set whole [expr {[::twinpin::num::integrate $time $into $t0 $settled] / $swing}]
    set output_change [expr {[::twinpin::num::interpolate1 $time $outv $t1] - [::twinpin::num::interpolate1 $time $outv $t0]}]

    # the output must end where the state says
    set vdd [expr {abs($swing)}]
    set expected [expr {[dict get $run kind] eq "switching" ? [dict get $run out_after] : [dict get $run out_before]}]
    set last [lindex $outv end]
    if {abs($last - $expected * $vdd) > 0.1 * $vdd} {
        ::twinpin::fail $where "output [dict get $run output] ends at $last V, expected [expr {$expected * $vdd}] V"
    }

    set records {}
    foreach {window value} [concat [list ramp $ramp settled $whole] [edge_windows $time $into $t0 $run]] {
        if {!($value > 0.0 && $value < 1e-12)} {
            ::twinpin::fail $where "$window capacitance $value F is outside 0 to 1 pF"
        }
        lappend records [dict merge $run [dict create \
            quantity capacitance window $window value $value unit F \
            settled_at $settled last_current [lindex $into end] ramp_output_change $output_change \
            run $folder index $index]]
    }
    return $records
}

# shares of the swing at which an edge of the pin crosses the input delay threshold and its
# last slew threshold (the upper one of a rising edge, the lower one of a falling edge)
proc ::twinpin::capacitance::shares {header edge} {
    if {$edge ni {rise fall}} {
        ::twinpin::fail capacitance "edge $edge is neither rise nor fall"
    }
    set last [expr {$edge eq "rise" ? "slew_upper_threshold_pct_rise" : "slew_lower_threshold_pct_fall"}]
    set shares {}
    foreach {key name} [list delay_share input_threshold_pct_$edge slew_share $last] {
        if {![dict exists $header $name]} {
            ::twinpin::fail header "no $name"
        }
        set percent [dict get $header $name]
        if {![::twinpin::finite $percent] || $percent <= 0.0 || $percent >= 100.0} {
            ::twinpin::fail header "$name $percent is not between 0 and 100"
        }
        dict set shares $key [expr {$edge eq "rise" ? $percent / 100.0 : 1.0 - $percent / 100.0}]
    }
    return $shares
}

# charge over swing from the start of the ramp to the crossing of the input delay threshold
# (window delay) and of the last slew threshold (window slew), the input being a straight ramp
proc ::twinpin::capacitance::edge_windows {time into t0 run} {
    set swing [expr {[dict get $run end] - [dict get $run start]}]
    set windows {}
    foreach {window key} {delay delay_share slew slew_share} {
        set share [dict get $run $key]
        set end [expr {$t0 + $share * [dict get $run ramp]}]
        lappend windows $window [expr {[::twinpin::num::integrate $time $into $t0 $end] / ($share * $swing)}]
    }
    return $windows
}

proc ::twinpin::capacitance::job {kit corner cell pin} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    if {$pin ni [pins $context]} {
        ::twinpin::fail $name "no input or three-state output pin $pin"
    }
    set runs [plan $context $pin]
    set folder [::twinpin::run::folder $kit $corner $name capacitance_$pin]
    lassign [simulate $context $pin $runs $folder] records seconds
    set path [::twinpin::records::path $kit $corner $name capacitance_$pin]
    ::twinpin::records::save $path $records [list sessions 1 transients [llength $runs] seconds $seconds]
    return $path
}

# pins measured by charge: every input, and a three-state output with its driver off
proc ::twinpin::capacitance::pins {context} {
    set pins [dict get $context inputs]
    if {[dict get $context info kind] eq "three_state"} {
        lappend pins {*}[::twinpin::tristate::outputs $context]
    }
    return $pins
}

# one ngspice session of the runs in FOLDER; returns {records seconds}
proc ::twinpin::capacitance::simulate {context pin runs folder} {
    if {[dict get $context info kind] eq "three_state"} {
        return [::twinpin::tristate::capacitance_simulate $context $pin $runs $folder]
    }
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [deck $context $pin $runs]]
    set plots [::twinpin::run::plots $try capacitance.raw [llength $runs]]

    set records {}
    set index 0
    foreach run $runs plot $plots {
        if {[dict get $context info kind] eq "flip_flop"} {
            lappend records {*}[::twinpin::sequential::capacitance_measure $context $try $index $run $plot]
        } else {
            lappend records {*}[measure $try $index $run $plot]
        }
        incr index
    }
    return [list [::twinpin::run::keep $try $folder $records] $seconds]
}

proc ::twinpin::capacitance::same_slew {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# figures of one pin in farads: written rise and fall, ranges, miller part per edge; an edge
# whose plan found no switching vector is written from its largest held figure and has no
# miller part. Each edge's range comes from range
proc ::twinpin::capacitance::summary {records pin slew} {
    set mine [::twinpin::records::select $records quantity capacitance pin $pin]
    if {[llength $mine] == 0} {
        ::twinpin::fail $pin "no capacitance records"
    }
    set figures [dict create]
    set methods {}
    foreach edge {rise fall} {
        set written {}
        foreach record [::twinpin::records::select $mine edge $edge window ramp kind switching] {
            if {[same_slew [dict get $record slew] $slew] && ($written eq "" || [dict get $record value] > [dict get $written value])} {
                set written $record
            }
        }
        if {$written eq ""} {
            set written [largest_held $mine $pin $edge $slew]
        }
        dict set figures ${edge}_range [range $mine $pin $edge $slew]
        if {[dict get $written kind] ne "switching"} {
            dict set figures $edge [dict get $written value]
            dict set figures ${edge}_side [dict get $written side]
            dict set figures ${edge}_method largest_held
            dict set figures ${edge}_settled {}
            dict set figures ${edge}_held {}
            if {[llength [::twinpin::records::select $mine edge $edge kind held window settled]]} {
                set held [settled $mine $edge held [dict get $written side] $slew]
                dict set figures ${edge}_held [dict get [lindex $held 0] value]
            }
            dict set figures ${edge}_miller {}
            lappend methods $edge "largest held"
            continue
        }

        # miller part: settled switching less settled held, same side vector and slew
        set side [dict get $written side]
        set switching [settled $mine $edge switching $side $slew]
        set held [settled $mine $edge held {} $slew]
        set held_method [dict get [lindex $held 0] method]
        if {$held_method in {source preset}} {
            set held [settled $mine $edge held $side $slew]
            set held_value [dict get [lindex $held 0] value]
        } else {
            set held_value [dict get [lindex $held 0] value]
            foreach record $held {
                set held_value [expr {max($held_value, [dict get $record value])}]
            }
        }
        dict set figures $edge [dict get $written value]
        dict set figures ${edge}_side $side
        dict set figures ${edge}_settled [dict get [lindex $switching 0] value]
        dict set figures ${edge}_held $held_value
        dict set figures ${edge}_miller [expr {[dict get [lindex $switching 0] value] - $held_value}]
        dict set figures ${edge}_method switching
        lappend methods $edge $held_method
    }
    if {[dict get $methods rise] eq [dict get $methods fall]} {
        dict set figures held_method [dict get $methods rise]
    } else {
        dict set figures held_method "rise [dict get $methods rise], fall [dict get $methods fall]"
    }
    return $figures
}

# least and largest figure of an edge over every state the pin takes in a circuit: switching,
# held by its side inputs, and a flip-flop's or a three-state pin's states as their plans give
# them, never a run whose output an ideal source holds. The slews are the written one and the
# slower ones of the records up to the second-to-last. A run's figure is the larger of its delay
# and slew windows, the charge per volt that the pin draws until its edge crosses the input
# delay threshold and until it crosses the last slew threshold
proc ::twinpin::capacitance::range {records pin edge slew} {
    set slews [lsort -real -unique [lmap record [::twinpin::records::select $records window ramp] {dict get $record slew}]]
    if {[llength $slews] == 0} {
        ::twinpin::fail $pin "no ramp-window records to give the slews of a range"
    }
    set upper [lindex $slews [expr {max(0, [llength $slews] - 2)}]]
    set runs [dict create]
    foreach record [::twinpin::records::select $records edge $edge] {
        set window [dict get $record window]
        set at [dict get $record slew]
        if {$window ni {delay slew} || [dict get $record method] eq "source"} {
            continue
        }
        if {![same_slew $at $slew] && ($at < $slew || ($at > $upper && ![same_slew $at $upper]))} {
            continue
        }
        dict set runs [list [dict get $record run] [dict get $record index]] $window [dict get $record value]
    }
    if {[dict size $runs] == 0} {
        ::twinpin::fail $pin "no $edge delay or slew window at slew $slew s or slower in a state the pin takes in a circuit; records made before these windows are remade by make lib"
    }
    set values {}
    dict for {key windows} $runs {
        foreach window {delay slew} {
            if {![dict exists $windows $window]} {
                ::twinpin::fail $pin "run [lindex $key 0] (run [lindex $key 1]) has no $window window for its $edge edge"
            }
        }
        lappend values [expr {max([dict get $windows delay], [dict get $windows slew])}]
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# the largest held ramp figure of an edge at the slew, where the plan ruled that the edge is
# written from it (a flip-flop's rule, a three-state pin's method); without that, or with no
# such run, there is nothing to write
proc ::twinpin::capacitance::largest_held {records pin edge slew} {
    set ruled [concat [::twinpin::records::select $records edge $edge window ramp kind held rule largest_held] \
        [::twinpin::records::select $records edge $edge window ramp kind held method largest_held]]
    if {[llength $ruled] == 0} {
        ::twinpin::fail $pin "no switching $edge capacitance at slew $slew s"
    }
    set chosen {}
    foreach record $ruled {
        if {[same_slew [dict get $record slew] $slew] && ($chosen eq "" || [dict get $record value] > [dict get $chosen value])} {
            set chosen $record
        }
    }
    if {$chosen eq ""} {
        ::twinpin::fail $pin "no held $edge capacitance at slew $slew s, and the $edge edge switches nothing, so there is no figure to write"
    }
    return $chosen
}

proc ::twinpin::capacitance::settled {records edge kind side slew} {
    set found {}
    foreach record [::twinpin::records::select $records edge $edge kind $kind window settled] {
        if {($side eq "" || [dict get $record side] eq $side) && [same_slew [dict get $record slew] $slew]} {
            lappend found $record
        }
    }
    if {[llength $found] == 0} {
        ::twinpin::fail "capacitance" "no settled $kind $edge record for side {$side} at slew $slew s"
    }
    return $found
}
