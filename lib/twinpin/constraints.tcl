namespace eval ::twinpin::constraints {
    variable kinds {setup hold recovery removal pulse}
    variable timing_types {
        setup setup_rising hold hold_rising recovery recovery_rising removal removal_rising
        pulse min_pulse_width
    }
    variable steps 24
    variable resolution 0.5e-12
    variable widenings 12
    variable degrade 1.10
    variable band 0.1
    variable gap 1.5e-9
    variable settle 2e-9
    variable lead 0.1e-9
    variable fast 50e-12
    variable ramp_steps 40
    variable step_floor 5e-12

    # preamble: every source may change level at each of these times, then the state is
    # checked at the settled time before any event edge starts
    variable preamble {0.2e-9 0.6e-9 1.2e-9 1.4e-9 1.6e-9}
    variable settled 2e-9

    # statuses of a search, as the deck writes them
    variable statuses {0 done 1 reference 2 start 3 widenings 4 range 5 steps}
}

proc ::twinpin::constraints::stage_files {} {
    return {lib/twinpin/constraints.tcl decks/constraint.sp}
}

proc ::twinpin::constraints::job_name {kind} {
    return constraint_$kind
}

# pins of the ff group: clock, data, clear and its asserted level, the output and its sense
proc ::twinpin::constraints::roles {context} {
    set info [dict get $context info]
    set cell [dict get $context cell]
    if {[dict get $info kind] ne "flip_flop"} {
        ::twinpin::fail $cell "is not a flip-flop, so it has no constraints"
    }
    set storage [dict get $info storage]
    set inputs [dict get $context inputs]
    foreach {role attribute} {clock clocked_on data next_state} {
        set pin [string trim [dict get $storage $attribute]]
        if {$pin ni $inputs} {
            ::twinpin::fail $cell "$attribute '$pin' of the ff group is not a single input pin"
        }
        dict set roles $role $pin
    }
    if {![dict exists $storage clear]} {
        ::twinpin::fail $cell "the ff group has no clear, which the constraints need"
    }
    set clear [string trim [dict get $storage clear]]
    set asserted 1
    if {[string index $clear 0] eq "!"} {
        set clear [string trim [string range $clear 1 end]]
        set asserted 0
    }
    if {$clear ni $inputs} {
        ::twinpin::fail $cell "clear '[dict get $storage clear]' of the ff group is not a single input pin"
    }
    dict set roles clear $clear
    dict set roles asserted $asserted

    set found {}
    foreach pin [dict get $context outputs] {
        if {![dict exists $info pins $pin function]} {
            continue
        }
        set function [string trim [::twinpin::liberty::unquote [dict get $info pins $pin function]]]
        if {$function eq [dict get $storage state]} {
            lappend found [list $pin 0]
        } elseif {$function eq [dict get $storage inverted] || $function eq "![dict get $storage state]"} {
            lappend found [list $pin 1]
        }
    }
    if {[llength $found] != 1} {
        ::twinpin::fail $cell "expected one output that shows the stored state, found [llength $found]"
    }
    lassign [lindex $found 0] output inverted
    dict set roles output $output
    dict set roles inverted $inverted
    return $roles
}

# the tables of a kind: {timing_type pin related table}
proc ::twinpin::constraints::tables {roles kind} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set release [expr {[dict get $roles asserted] ? "fall_constraint" : "rise_constraint"}]
    set assert [expr {[dict get $roles asserted] ? "rise_constraint" : "fall_constraint"}]
    switch -- $kind {
        setup {return [list [list setup_rising $data $clock rise_constraint] [list setup_rising $data $clock fall_constraint]]}
        hold {return [list [list hold_rising $data $clock rise_constraint] [list hold_rising $data $clock fall_constraint]]}
        recovery {return [list [list recovery_rising $clear $clock $release]]}
        removal {return [list [list removal_rising $clear $clock $release]]}
        pulse {
            return [list [list min_pulse_width $clock $clock rise_constraint] \
                [list min_pulse_width $clock $clock fall_constraint] \
                [list min_pulse_width $clear $clear $assert]]
        }
    }
    ::twinpin::fail constraints "unknown kind '$kind', expected one of setup hold recovery removal pulse"
}

# index values of one kit table, by the variables of its template: {constrained related output}
proc ::twinpin::constraints::kit_grid {context timing_type pin related table} {
    set info [dict get $context info]
    set where "[dict get $context liberty] [dict get $context cell] pin $pin"
    set group {}
    foreach candidate [::twinpin::liberty::children [dict get $info tree] pin] {
        if {[::twinpin::liberty::unquote [lindex [dict get $candidate names] 0]] eq $pin} {
            set group $candidate
        }
    }
    if {$group eq ""} {
        ::twinpin::fail $where "no such pin in the kit"
    }
    foreach timing [::twinpin::liberty::children $group timing] {
        if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type {}]] ne $timing_type
                || [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]] ne $related} {
            continue
        }
        set found [::twinpin::liberty::children $timing $table]
        if {![llength $found]} {
            continue
        }
        set output [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_output_pin {}]]
        set grid [dict create constrained {} related {} output $output]
        set tablegroup [lindex $found 0]
        set name [::twinpin::liberty::unquote [lindex [dict get $tablegroup names] 0]]
        set template [template_of $context $name $where]
        foreach axis {1 2} {
            set variable [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $template variable_$axis {}]]
            if {$variable eq ""} {
                continue
            }
            set values [::twinpin::liberty::complexes $tablegroup index_$axis]
            if {![llength $values]} {
                set values [::twinpin::liberty::complexes $template index_$axis]
            }
            if {![llength $values]} {
                ::twinpin::fail $where "$timing_type $table has no index_$axis"
            }
            set numbers [::twinpin::liberty::numbers [lindex $values 0 0]]
            switch -- $variable {
                constrained_pin_transition {dict set grid constrained $numbers}
                related_pin_transition {dict set grid related $numbers}
                default {::twinpin::fail $where "$timing_type $table has variable $variable, which is not a slew"}
            }
        }
        if {![llength [dict get $grid related]]} {
            ::twinpin::fail $where "$timing_type $table has no related_pin_transition axis"
        }
        return $grid
    }
    ::twinpin::fail $where "the kit has no $timing_type $table related to $related"
}

proc ::twinpin::constraints::template_of {context name where} {
    foreach template [::twinpin::liberty::children [dict get $context header tree] lu_table_template] {
        if {[::twinpin::liberty::unquote [lindex [dict get $template names] 0]] eq $name} {
            return $template
        }
    }
    ::twinpin::fail $where "template $name is not in the kit header"
}

# one search a grid point of each table of a kind
proc ::twinpin::constraints::searches {context kind {committed {}}} {
    set roles [roles $context]
    set searches {}
    foreach entry [tables $roles $kind] {
        lassign $entry timing_type pin related table
        set grid [kit_grid $context $timing_type $pin $related $table]
        set constrained [dict get $grid constrained]
        if {$timing_type eq "min_pulse_width"} {
            set constrained {{}}
        }
        foreach constrained_slew $constrained {
            foreach related_slew [dict get $grid related] {
                set search [dict create kind $kind timing_type $timing_type pin $pin related $related \
                    table $table constrained_slew $constrained_slew related_slew $related_slew \
                    output [dict get $roles output] related_output_pin [dict get $grid output] \
                    least [least $constrained]]
                lappend searches [plan $context $roles $search $committed]
            }
        }
    }
    return $searches
}

proc ::twinpin::constraints::least {slews} {
    set numbers [lsearch -all -inline -not -exact $slews {}]
    return [expr {[llength $numbers] ? [lindex [lsort -real $numbers] 0] : ""}]
}

proc ::twinpin::constraints::point_key {timing_type pin related table constrained_slew related_slew} {
    set key [list $timing_type $pin $related $table]
    foreach slew [list $constrained_slew $related_slew] {
        lappend key [expr {$slew eq "" ? "" : [format %.10g $slew]}]
    }
    return $key
}

# the cases of a search, as {state variant}: a trial passes only when every case passes. A pulse
# width must hold whatever the other pins store, so the clock pulses are tried with D high and
# low and the clear pulse with CLK low and high. Recovery and removal must hold whatever came
# before the clear, so they are tried after the clear was asserted while the cell ran with the
# clock low, after a clock pulse under the clear, and after a long clear, the case that most
# often fails first leading.
proc ::twinpin::constraints::cases {roles search} {
    set clear [dict get $roles clear]
    set clock [dict get $roles clock]
    switch -- [dict get $search kind] {
        setup - hold {
            return {{}}
        }
        removal {
            return [list [list "$clear asserted while running" running] [list "$clock pulse under $clear" pulse] \
                [list "long $clear" long]]
        }
        recovery {
            return [list [list "$clock pulse under $clear" pulse] [list "$clear asserted while running" running] \
                [list "long $clear" long]]
        }
    }
    if {[dict get $search pin] eq [dict get $roles clock]} {
        return [list [list [dict get $roles data]=1 1] [list [dict get $roles data]=0 0]]
    }
    return [list [list [dict get $roles clock]=0 0] [list [dict get $roles clock]=1 1]]
}

# range, stop time and starting bracket of one search, and its cases
proc ::twinpin::constraints::plan {context roles search committed} {
    variable gap
    variable settle
    variable lead
    variable settled
    variable resolution
    variable ramp_steps
    variable step_floor
    set header [dict get $context header]
    set time_unit [dict get $context time_unit]
    set kind [dict get $search kind]

    set clock_ramp [::twinpin::deck::ramp $header [expr {[dict get $search related_slew] * $time_unit}]]
    set pin_ramp $clock_ramp
    if {[dict get $search constrained_slew] ne ""} {
        set pin_ramp [::twinpin::deck::ramp $header [expr {[dict get $search constrained_slew] * $time_unit}]]
    }
    if {$kind eq "pulse"} {
        set limit [expr {$gap + $clock_ramp}]
        set anchor [expr {$settled + $lead + $clock_ramp / 2.0}]
        set stop [expr {$anchor + $limit + $clock_ramp / 2.0 + $settle}]
        set low 0.0
    } else {
        set limit [expr {$gap + ($pin_ramp + $clock_ramp) / 2.0}]
        set anchor [expr {$settled + $lead + $pin_ramp / 2.0 + $limit}]
        set stop [expr {$anchor + $limit + max($pin_ramp, $clock_ramp) / 2.0 + $settle}]
        set low [expr {-$limit}]
    }
    set high $limit

    # the fastest edge the constrained pin may have: the ramp of its least table slew
    set fastest ""
    if {[dict get $search least] ne ""} {
        set fastest [::twinpin::deck::ramp $header [expr {[dict get $search least] * $time_unit}]]
    }
    set shape [dict create anchor $anchor stop $stop pin_ramp $pin_ramp clock_ramp $clock_ramp \
        fastest $fastest tmax [expr {max(min($pin_ramp, $clock_ramp) / $ramp_steps, $step_floor)}]]
    set cases [lmap variant [cases $roles $search] {
        lassign $variant state level
        dict merge [dict create state $state] [case $roles $search $shape $level]
    }]

    # every constraint passes at large values; the reference run is at the pass end of the range
    set pass $high
    set fail $low
    set start wide
    set key [point_key [dict get $search timing_type] [dict get $search pin] [dict get $search related] \
        [dict get $search table] [dict get $search constrained_slew] [dict get $search related_slew]]
    if {[dict exists $committed $key]} {
        set value [dict get $committed $key]
        if {$value - $resolution >= $low && $value <= $high} {
            set pass $value
            # a hair inside the resolution, so that rounding never asks for one more step
            set fail [expr {$value - 0.999999 * $resolution}]
            set start committed
        }
    }
    return [dict merge $search [dict create cases $cases low $low high $high large $high \
        pass $pass fail $fail start $start]]
}

# levels and edges of one case. Levels are stored values (0 or 1); every source holds a level
# at time 0, one after each preamble time and two after the event edges, each edge at a + b x
# value, and an edge between equal levels is none. LEVEL is the data level of a clock pulse,
# the clock level of a clear pulse, or the history of a recovery or removal (long, running or
# pulse).
proc ::twinpin::constraints::case {roles search shape level} {
    variable settled
    variable lead
    variable fast
    set kind [dict get $search kind]
    set rising [expr {[dict get $search table] eq "rise_constraint"}]
    set asserted [dict get $roles asserted]
    set released [expr {!$asserted}]
    foreach name {anchor stop pin_ramp clock_ramp} {
        set $name [dict get $shape $name]
    }

    # preamble: the clear asserted at time 0 and released at the first time, a clock pulse
    # that stores the data level, then the clock's and the data's levels before the event;
    # recovery and removal keep the clear asserted and need no clock pulse
    set data_store 0
    set data_before 0
    set clock_pulse 1
    set clock_before 0
    set clear_level $released
    set edge [dict create clock $fast data $fast clear $fast]
    switch -- $kind {
        setup {
            set data_store [expr {!$rising}]
            set data_before $data_store
        }
        hold {
            set data_store $rising
            set data_before [expr {!$rising}]
        }
        recovery - removal {
            if {$level ni {long running pulse}} {
                ::twinpin::fail constraints "unknown history '$level' of $kind, expected long, running or pulse"
            }
            set data_store 1
            set data_before 1
            set clock_pulse [expr {$level eq "pulse"}]
            set clear_level $asserted

            # the clear moves in the preamble at the ramp of its least table slew: the faster
            # it is asserted, the larger the removal that follows (method, Constraints)
            dict set edge clear [dict get $shape fastest]
        }
        pulse {
            if {[dict get $search pin] eq [dict get $roles clock]} {
                set data_store [expr {!$level}]
                set data_before $level
                set clock_before [expr {!$rising}]
            } else {
                set data_store 1
                set data_before 1
                set clock_before $level
            }
        }
    }
    set stored [expr {$clear_level == $asserted ? 0 : $data_store}]
    set levels [dict create \
        clock [list 0 0 $clock_pulse 0 $clock_before $clock_before] \
        data [list $data_store $data_store $data_store $data_store $data_store $data_before] \
        clear [list $asserted $clear_level $clear_level $clear_level $clear_level $clear_level]]

    # running: the clear released, D taken by the open master while the clock is low, and the
    # clear asserted again
    if {$kind in {recovery removal} && $level eq "running"} {
        dict set levels clear [list $asserted $released $released $asserted $asserted $asserted]
        dict set levels data [list 0 0 1 1 1 1]
    }

    set edges [dict create]
    set later [expr {$stop + 1e-9}]
    if {$kind eq "pulse"} {
        set source [expr {[dict get $search pin] eq [dict get $roles clock] ? "clock" : "clear"}]
        set before [lindex [dict get $levels $source] end]
        dict set edges $source [dict create e0 $before e1 [expr {!$before}] e2 $before \
            a1 $anchor b1 0 a2 $anchor b2 1 ramp $clock_ramp]
        set timed_b [expr {$source eq "clock" && !$rising ? 1 : 0}]
        set final [expr {$source eq "clear" ? 0 : $data_before}]
        set held 0
    } else {
        set sign [expr {$kind in {setup recovery} ? -1 : 1}]
        dict set edges clock [dict create e0 0 e1 1 e2 1 a1 $anchor b1 0 a2 $later b2 0 ramp $clock_ramp]
        set source [expr {$kind in {setup hold} ? "data" : "clear"}]
        set before [lindex [dict get $levels $source] end]
        dict set edges $source [dict create e0 $before e1 [expr {!$before}] e2 [expr {!$before}] \
            a1 $anchor b1 $sign a2 $later b2 0 ramp $pin_ramp]
        set timed_b 0
        set final [expr {$kind eq "setup" ? $rising : $kind eq "hold" ? !$rising : $kind eq "recovery" ? 1 : 0}]
        set held [expr {$kind eq "removal"}]
    }
    foreach source {clock data clear} {
        if {![dict exists $edges $source]} {
            set before [lindex [dict get $levels $source] end]
            dict set edges $source [dict create e0 $before e1 $before e2 $before \
                a1 [expr {$settled + $lead + $clock_ramp / 2.0}] b1 0 a2 $later b2 0 ramp $clock_ramp]
        }
    }
    set inverted [dict get $roles inverted]
    return [dict create levels $levels edges $edges edge $edge stored [expr {$stored ^ $inverted}] \
        final [expr {$final ^ $inverted}] held $held timed_a $anchor timed_b $timed_b \
        stop $stop tmax [dict get $shape tmax]]
}

# the search of one point after its reference run, by the deck's rules: the pass end, the
# fail end, widening and bisection. ORACLE is called with a value and returns 1 for a pass.
# Returns {status value trials widened steps}, trials as {value passed phase}.
proc ::twinpin::constraints::search {limits oracle} {
    foreach name {pass fail low high resolution steps widenings} {
        set $name [dict get $limits $name]
    }
    set trials {}
    if {$pass == $fail} {
        ::twinpin::fail search "the pass end and the fail end are both $pass"
    }
    set direction [expr {$pass > $fail ? 1 : -1}]
    set pass_limit [expr {$direction > 0 ? $high : $low}]
    set fail_limit [expr {$direction > 0 ? $low : $high}]
    set step [expr {max(abs($pass - $fail), $resolution)}]
    set widened 0
    set taken 0
    set fail_known 0
    set phase 1
    set value $pass
    while 1 {
        set passed [{*}$oracle $value]
        lappend trials [list $value $passed $phase]
        switch -- $phase {
            1 {
                if {$passed} {
                    if {$fail_known} {
                        set phase 3
                    } else {
                        set phase 2
                        set value $fail
                        continue
                    }
                } else {
                    set fail $pass
                    set fail_known 1
                    if {$pass == $pass_limit} {
                        return [list range $pass $trials $widened $taken]
                    }
                    if {$widened >= $widenings} {
                        return [list widenings $pass $trials $widened $taken]
                    }
                    incr widened
                    set pass [expr {$pass + $direction * $step}]
                    set step [expr {2.0 * $step}]
                    if {$direction * ($pass - $pass_limit) > 0} {
                        set pass $pass_limit
                    }
                    set value $pass
                    continue
                }
            }
            2 {
                if {$passed} {
                    set pass $fail
                    if {$fail == $fail_limit} {
                        return [list range $fail $trials $widened $taken]
                    }
                    if {$widened >= $widenings} {
                        return [list widenings $fail $trials $widened $taken]
                    }
                    incr widened
                    set fail [expr {$fail - $direction * $step}]
                    set step [expr {2.0 * $step}]
                    if {$direction * ($fail_limit - $fail) > 0} {
                        set fail $fail_limit
                    }
                    set value $fail
                    continue
                }
                set phase 3
            }
            3 {
                if {$passed} {
                    set pass $value
                } else {
                    set fail $value
                }
            }
        }
        if {abs($pass - $fail) <= $resolution} {
            return [list done $pass $trials $widened $taken]
        }
        if {$taken >= $steps} {
            return [list steps $pass $trials $widened $taken]
        }
        incr taken
        set value [expr {($pass + $fail) / 2.0}]
    }
}

# verdict of one case of a trial: {start passed}, from Q at the settled time, Q at the stop
# time, the delay from the timed edge and the largest departure of Q from its final level
proc ::twinpin::constraints::judge {trial case vdd reference} {
    variable band
    variable degrade
    set limit [expr {$band * $vdd}]
    set start_ok [expr {abs([dict get $trial start] - [dict get $case stored] * $vdd) <= $limit}]
    set end_ok [expr {abs([dict get $trial end] - [dict get $case final] * $vdd) <= $limit}]
    if {[dict get $case held]} {
        set passed [expr {$end_ok && [dict get $trial deviation] <= $limit}]
    } elseif {$reference eq ""} {
        set passed [expr {$end_ok && [dict get $trial delay] > 0}]
    } else {
        set delay [dict get $trial delay]
        set passed [expr {$end_ok && $delay > 0 && $delay <= $degrade * $reference}]
    }
    return [list $start_ok $passed]
}

# vectors of the deck, one entry a search (s_) or a case (q_ and the sources)
proc ::twinpin::constraints::vectors {searches vdd} {
    set columns {}
    set first 0
    foreach search $searches {
        foreach name {pass fail low high large} {
            dict lappend columns s_$name [dict get $search $name]
        }
        dict lappend columns s_first $first
        dict lappend columns s_cases [llength [dict get $search cases]]
        incr first [llength [dict get $search cases]]
        foreach case [dict get $search cases] {
            foreach name {stop tmax timed_a timed_b held} {
                dict lappend columns q_$name [dict get $case $name]
            }
            dict lappend columns q_start [expr {[dict get $case stored] * $vdd}]
            dict lappend columns q_final [expr {[dict get $case final] * $vdd}]
            dict lappend columns q_rise [expr {[dict get $case final] > [dict get $case stored]}]
            foreach source {clock data clear} {
                dict lappend columns ${source}_fast [dict get $case edge $source]
                set index 0
                foreach level [dict get $case levels $source] {
                    dict lappend columns ${source}_l$index [expr {$level * $vdd}]
                    incr index
                }
                dict for {name value} [dict get $case edges $source] {
                    if {[string match e? $name]} {
                        set value [expr {$value * $vdd}]
                    }
                    dict lappend columns ${source}_$name $value
                }
            }
        }
    }

    # compose makes a scalar of one value, which cannot be indexed, so every vector carries
    # its last entry twice
    set lines {}
    dict for {name values} $columns {
        lappend lines [::twinpin::deck::compose $name [concat $values [list [lindex $values end]]]]
    }
    return $lines
}

# control lines that load one source's waveform of case j for the value c_tv, each preamble
# edge as wide as the case's ${source}_fast
proc ::twinpin::constraints::stimulus {source} {
    variable preamble
    set lines {}
    lappend lines "      let c_pwl\[0\] = 0" "      let c_pwl\[1\] = ${source}_l0\[j\]"
    set index 2
    set level 0
    foreach time $preamble {
        foreach {sign which} [list - $level + [expr {$level + 1}]] {
            lappend lines "      let c_pwl\[$index\] = [::twinpin::deck::number $time] $sign ${source}_fast\[j\] / 2" \
                "      let c_pwl\[[expr {$index + 1}]\] = ${source}_l$which\[j\]"
            incr index 2
        }
        incr level
    }
    set first $index
    lappend lines \
        "      let c_t1 = ${source}_a1\[j\] + ${source}_b1\[j\] * c_tv" \
        "      let c_t2 = ${source}_a2\[j\] + ${source}_b2\[j\] * c_tv" \
        "      let c_half = ${source}_ramp\[j\] / 2" \
        "      let c_pwl\[$first\] = c_t1 - c_half" \
        "      let c_pwl\[[expr {$first + 1}]\] = ${source}_e0\[j\]" \
        "      if c_t1 + c_half < c_t2 - c_half" \
        "        let c_pwl\[[expr {$first + 2}]\] = c_t1 + c_half" \
        "        let c_pwl\[[expr {$first + 3}]\] = ${source}_e1\[j\]" \
        "        let c_pwl\[[expr {$first + 4}]\] = c_t2 - c_half" \
        "        let c_pwl\[[expr {$first + 5}]\] = ${source}_e1\[j\]" \
        "        let c_pwl\[[expr {$first + 6}]\] = c_t2 + c_half" \
        "        let c_pwl\[[expr {$first + 7}]\] = ${source}_e2\[j\]" \
        "        let c_pwl\[[expr {$first + 8}]\] = c_t2 + c_half + 1e-9" \
        "        let c_pwl\[[expr {$first + 9}]\] = ${source}_e2\[j\]" \
        "      else" \
        "        let c_pwl\[[expr {$first + 2}]\] = (c_t1 + c_t2) / 2" \
        "        let c_pwl\[[expr {$first + 3}]\] = ${source}_e0\[j\] + (${source}_e1\[j\] - ${source}_e0\[j\]) * (0.5 + (c_t2 - c_t1) / (2 * ${source}_ramp\[j\]))" \
        "        let c_pwl\[[expr {$first + 4}]\] = c_t2 + c_half" \
        "        let c_pwl\[[expr {$first + 5}]\] = ${source}_e2\[j\]" \
        "        let c_pwl\[[expr {$first + 6}]\] = c_t2 + c_half + 1e-9" \
        "        let c_pwl\[[expr {$first + 7}]\] = ${source}_e2\[j\]" \
        "        let c_pwl\[[expr {$first + 8}]\] = c_t2 + c_half + 2e-9" \
        "        let c_pwl\[[expr {$first + 9}]\] = ${source}_e2\[j\]" \
        "      end" \
        "      alter @v$source\[pwl\] = c_pwl"
    return [list [expr {$first + 10}] [join $lines \n]]
}

proc ::twinpin::constraints::deck {context job searches {limits {}}} {
    variable steps
    variable widenings
    variable resolution
    variable degrade
    variable band
    variable settled
    set roles [roles $context]
    set vdd [dict get $context vdd]
    set limits [dict merge [dict create steps $steps widenings $widenings resolution $resolution] $limits]
    set blocks {}
    foreach source {clock data clear} {
        lassign [stimulus $source] length block
        lappend blocks $block
    }
    set cases 0
    foreach search $searches {
        incr cases [llength [dict get $search cases]]
    }
    set rows [expr {$cases * (3 + [dict get $limits widenings] + [dict get $limits steps])}]
    set load [expr {[lindex [dict get $context info index_2] 0] * [dict get $context capacitance_unit]}]
    set map [concat [::twinpin::deck::common_map $context] [list \
        @JOB@ $job \
        @CLOCK@ [dict get $roles clock] \
        @DATA@ [dict get $roles data] \
        @CLEAR@ [dict get $roles clear] \
        @OUTPUT@ [dict get $roles output] \
        @LOAD@ [::twinpin::deck::number $load] \
        @VECTORS@ [join [vectors $searches $vdd] \n] \
        @ROWS@ $rows \
        @COUNT@ [llength $searches] \
        @POINTS@ $length \
        @STIMULUS@ [join $blocks \n] \
        @SETTLED@ [::twinpin::deck::number $settled] \
        @EARLY@ [::twinpin::deck::number [expr {$settled / 2.0}]] \
        @HALF@ [::twinpin::deck::number [expr {$vdd / 2.0}]] \
        @BAND@ [::twinpin::deck::number [expr {$band * $vdd}]] \
        @DEGRADE@ [::twinpin::deck::number $degrade] \
        @RESOLUTION@ [::twinpin::deck::number [dict get $limits resolution]] \
        @STEPS@ [dict get $limits steps] \
        @WIDENINGS@ [dict get $limits widenings] \
        @TRIALS@ trials.raw @SEARCHES@ searches.raw]]
    return [::twinpin::deck::fill constraint $map]
}

proc ::twinpin::constraints::point_label {search} {
    set text "[dict get $search timing_type] [dict get $search pin] [dict get $search table] at"
    if {[dict get $search constrained_slew] ne ""} {
        append text " [dict get $search pin] [dict get $search constrained_slew],"
    }
    append text " [dict get $search related] [dict get $search related_slew]"
    return $text
}

# one ngspice session over SEARCHES; returns {results seconds transients}, a result a search
proc ::twinpin::constraints::simulate {context job searches folder {limits {}}} {
    set seconds [::twinpin::run::ngspice $folder [deck $context $job $searches $limits]]
    lassign [results $folder $searches] results transients
    return [list $results $seconds $transients]
}

# {results transients} of a finished session, a result a search
proc ::twinpin::constraints::results {folder searches} {
    set trials [lindex [::twinpin::run::plots $folder trials.raw 1] 0]
    set outcomes [lindex [::twinpin::run::plots $folder searches.raw 1] 0]
    set columns {}
    foreach name {search case phase value passed start end delay deviation} {
        dict set columns $name [::twinpin::raw::vector $trials r_$name]
    }

    # the deck's vectors are longer than their use, and the plot pads them further
    set last [llength $searches]
    set outcome {}
    foreach name {status value rows pass fail low high resolution} {
        set column [::twinpin::raw::vector $outcomes x_$name]
        if {[llength $column] < $last} {
            ::twinpin::fail $folder "searches.raw holds [llength $column] searches, expected $last"
        }
        dict set outcome $name [lrange $column 0 $last-1]
    }
    set results {}
    set row 0
    set first 0
    set total 0
    foreach search $searches count [dict get $outcome rows] status [dict get $outcome status] \
            value [dict get $outcome value] pass [dict get $outcome pass] fail [dict get $outcome fail] \
            low [dict get $outcome low] high [dict get $outcome high] resolution [dict get $outcome resolution] {
        set count [expr {int($count)}]
        set trial_rows {}
        for {set index 0} {$index < $count} {incr index} {
            set trial {}
            dict for {name column} $columns {
                if {$row >= [llength $column]} {
                    ::twinpin::fail $folder "trials.raw ends at row $row"
                }
                dict set trial $name [lindex $column $row]
            }
            if {int([dict get $trial search]) != [llength $results]} {
                ::twinpin::fail $folder "row $row of trials.raw belongs to search [dict get $trial search], expected [llength $results]"
            }
            dict set trial case [expr {int([dict get $trial case]) - $first}]
            lappend trial_rows $trial
            incr row
        }
        lappend results [dict create status [expr {int($status)}] value $value trials $trial_rows \
            inputs [dict create pass $pass fail $fail low $low high $high resolution $resolution]]
        incr first [llength [dict get $search cases]]
        incr total $count
    }
    return [list $results $total]
}

proc ::twinpin::constraints::case_label {search index} {
    set state [dict get [lindex [dict get $search cases] $index] state]
    return [expr {$state eq "" ? "" : " ($state)"}]
}

# rows of one trial, from the front of ROWS: its cases in order up to the first that fails,
# each verdict judged again; returns {passed rows rest}
proc ::twinpin::constraints::trial_rows {search rows vdd references where label} {
    set cases [dict get $search cases]
    if {![llength $rows]} {
        ::twinpin::fail $where "$label: the deck ran no trial where the search asks for one"
    }
    set value [dict get [lindex $rows 0] value]
    set taken {}
    set passed 1
    foreach case $cases reference $references {
        set index [llength $taken]
        set row [lindex $rows $index]
        if {$row eq "" || [dict get $row case] != $index || ![same [dict get $row value] $value]} {
            ::twinpin::fail $where "$label: the deck's trial at [nanoseconds $value] lacks case $index[case_label $search $index]"
        }
        lassign [judge $row $case $vdd $reference] - case_passed
        if {$case_passed != int([dict get $row passed])} {
            ::twinpin::fail $where "$label: the deck judged [nanoseconds $value][case_label $search $index]\
                [expr {$case_passed ? "a failure" : "a pass"}], the rule [expr {$case_passed ? "a pass" : "a failure"}]"
        }
        lappend taken $row
        if {!$case_passed} {
            set passed 0
            break
        }
    }
    return [list $passed $taken [lrange $rows [llength $taken] end]]
}

# the deck's trials replayed through the search above: every verdict is judged again from the
# figures the deck measured, and every value must be the one the search asks for next
proc ::twinpin::constraints::audit {search result limits vdd where} {
    variable statuses
    variable feed
    set label [point_label $search]
    set cases [dict get $search cases]
    set rows [dict get $result trials]
    if {![llength $rows]} {
        ::twinpin::fail $where "$label: the deck ran no trial"
    }
    set number 0
    foreach row $rows {
        set index [dict get $row case]
        if {$index < 0 || $index >= [llength $cases]} {
            ::twinpin::fail $where "$label: row $number names case $index of [llength $cases]"
        }
        set case [lindex $cases $index]
        lassign [judge $row $case $vdd ""] start_ok
        if {!$start_ok} {
            ::twinpin::fail $where "$label[case_label $search $index], trial $number at [nanoseconds [dict get $row value]]:\
                [dict get $search output] was [format %.3f [dict get $row start]] V before the event,\
                expected [format %.3f [expr {[dict get $case stored] * $vdd}]] V, so the starting state is wrong"
        }
        incr number
    }

    # the reference run: every case at the large margin
    set references {}
    foreach case $cases {
        set index [llength $references]
        set row [lindex $rows $index]
        if {$row eq "" || [dict get $row case] != $index || [dict get $row phase] != 0} {
            ::twinpin::fail $where "$label: the deck's reference run lacks case $index[case_label $search $index]"
        }
        lassign [judge $row $case $vdd ""] - reference_ok
        if {!$reference_ok} {
            ::twinpin::fail $where "$label[case_label $search $index]: at the large margin [nanoseconds [dict get $search large]]\
                [dict get $search output] did not settle at [format %.3f [expr {[dict get $case final] * $vdd}]] V\
                (at the stop time [format %.3f [dict get $row end]] V, delay [nanoseconds [dict get $row delay]])"
        }
        lappend references [expr {[dict get $case held] ? "" : [dict get $row delay]}]
    }
    set feed [dict create rows [lrange $rows [llength $cases] end] search $search vdd $vdd \
        references $references where $where label $label]
    set replay [dict merge $search $limits]
    if {[dict exists $result inputs]} {
        set replay [dict merge $replay [dict get $result inputs]]
    }
    lassign [search $replay ::twinpin::constraints::fed] status value replayed widened taken
    if {[llength [dict get $feed rows]]} {
        ::twinpin::fail $where "$label: the deck ran [llength [dict get $feed rows]] transients more than the search"
    }
    set deck_status [dict get $statuses [dict get $result status]]
    if {$deck_status ne $status || ($status eq "done" && ![same $value [dict get $result value]])} {
        ::twinpin::fail $where "$label: the deck ended $deck_status at [nanoseconds [dict get $result value]],\
            the search $status at [nanoseconds $value]"
    }
    set bracket "[nanoseconds [dict get $search pass]] (pass) and [nanoseconds [dict get $search fail]] (fail)"
    switch -- $status {
        done {}
        widenings {
            ::twinpin::fail $where "$label: the bracket $bracket did not hold after $widened widenings"
        }
        range {
            ::twinpin::fail $where "$label: the bracket $bracket reached the end of its range at [nanoseconds $value]\
                without holding"
        }
        steps {
            ::twinpin::fail $where "$label: the bracket is still wider than the resolution after $taken steps"
        }
        default {
            ::twinpin::fail $where "$label: the search ended $status"
        }
    }
    return [list $value $references [llength $rows]]
}

# the oracle of a replay: the next trial of the deck, judged again
proc ::twinpin::constraints::fed {value} {
    variable feed
    set rows [dict get $feed rows]
    set label [dict get $feed label]
    set where [dict get $feed where]
    if {![llength $rows]} {
        ::twinpin::fail $where "$label: the search asks for [nanoseconds $value] after the deck's last trial"
    }
    if {![same [dict get [lindex $rows 0] value] $value]} {
        ::twinpin::fail $where "$label: the deck tried [nanoseconds [dict get [lindex $rows 0] value]]\
            where the search asks for [nanoseconds $value]"
    }
    lassign [trial_rows [dict get $feed search] $rows [dict get $feed vdd] [dict get $feed references] $where $label] \
        passed taken rest
    dict set feed rows $rest
    return $passed
}

proc ::twinpin::constraints::nanoseconds {seconds} {
    return "[format %.4f [expr {$seconds * 1e9}]] ns"
}

proc ::twinpin::constraints::default_limits {} {
    variable steps
    variable widenings
    variable resolution
    return [dict create steps $steps widenings $widenings resolution $resolution]
}

# one job: the searches of one kind in one ngspice session
proc ::twinpin::constraints::job {kit corner cell kind} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set job [job_name $kind]
    set searches [searches $context $kind [committed $context]]
    set folder [::twinpin::run::folder $kit $corner $name $job]
    set path [::twinpin::records::path $kit $corner $name $job]
    set try [::twinpin::run::attempt $folder]
    lassign [simulate $context $job $searches $try] results seconds transients
    set limits [default_limits]
    set records {}
    set index 0
    foreach search $searches result $results {
        lassign [audit $search $result $limits [dict get $context vdd] $try] value references count
        set record [dict create quantity constraint value $value unit s run $try index $index \
            states [lmap case [dict get $search cases] {dict get $case state}] \
            references [lmap reference $references {expr {$reference eq "" ? 0.0 : $reference}}] \
            transients $count start [dict get $search start]]
        foreach key {timing_type pin related table constrained_slew related_slew related_output_pin} {
            dict set record $key [dict get $search $key]
        }
        lappend records $record
        incr index
    }
    set records [::twinpin::run::keep $try $folder $records]
    ::twinpin::records::save $path $records [list sessions 1 transients $transients seconds $seconds]
    return $path
}

proc ::twinpin::constraints::label {kit corner cell kind} {
    set context [::twinpin::deck::context $kit $corner $cell]
    return "constraint [dict get $context cell] $kind"
}

proc ::twinpin::constraints::is_constraint {timing} {
    variable timing_types
    set type [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type {}]]
    return [expr {$type in [dict values $timing_types]}]
}

# committed values by point key, from the cell's sample when it exists and its stamp agrees
proc ::twinpin::constraints::committed {context} {
    set path [::twinpin::samples::path [dict get $context kit] [dict get $context corner] [dict get $context cell]]
    if {![file exists $path]} {
        return {}
    }
    set committed [::twinpin::samples::read_stamp $path]
    set current [::twinpin::samples::stamp $context]
    foreach part $::twinpin::samples::parts {
        if {[dict get $committed $part] ne [dict get $current $part]} {
            return {}
        }
    }
    set values {}
    foreach record [sample_records $context [::twinpin::liberty::read_library $path] $path] {
        dict set values [point_key [dict get $record timing_type] [dict get $record pin] [dict get $record related] \
            [dict get $record table] [dict get $record constrained_slew] [dict get $record related_slew]] [dict get $record value]
    }
    return $values
}

# constraint records from the tables of a written library, one a table entry
proc ::twinpin::constraints::sample_records {context library path} {
    set where [::twinpin::jobs::relative $path]
    set name [dict get $context cell]
    set cell ""
    foreach group [::twinpin::liberty::children $library cell] {
        if {[::twinpin::liberty::unquote [lindex [dict get $group names] 0]] eq $name} {
            set cell $group
        }
    }
    if {$cell eq ""} {
        ::twinpin::fail $where "no cell $name"
    }
    set templates [dict create]
    foreach template [::twinpin::liberty::children $library] {
        if {[dict get $template type] eq "lu_table_template"} {
            dict set templates [::twinpin::liberty::unquote [lindex [dict get $template names] 0]] $template
        }
    }
    set time_unit [dict get $context time_unit]
    set records {}
    set index 0
    foreach pin [::twinpin::liberty::children $cell pin] {
        set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
        foreach timing [::twinpin::liberty::children $pin timing] {
            if {![is_constraint $timing]} {
                continue
            }
            set type [::twinpin::liberty::unquote [::twinpin::liberty::attribute $timing timing_type]]
            set related [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]]
            set output [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_output_pin {}]]
            set here "$where: cell $name pin $pin_name $type"
            if {$related eq ""} {
                ::twinpin::fail $here "no related_pin"
            }
            foreach table {rise_constraint fall_constraint} {
                foreach group [::twinpin::liberty::children $timing $table] {
                    foreach entry [table_entries $group $templates "$here $table"] {
                        lassign $entry constrained_slew related_slew value
                        lappend records [dict create quantity constraint timing_type $type pin $pin_name \
                            related $related table $table constrained_slew $constrained_slew \
                            related_slew $related_slew related_output_pin $output \
                            value [expr {$value * $time_unit}] unit s run $path index $index]
                        incr index
                    }
                }
            }
        }
    }
    return $records
}

# {constrained related value} of every entry, the axes taken from the template's variables
proc ::twinpin::constraints::table_entries {group templates where} {
    set name [::twinpin::liberty::unquote [lindex [dict get $group names] 0]]
    if {![dict exists $templates $name]} {
        ::twinpin::fail $where "template $name is not in the library"
    }
    set template [dict get $templates $name]
    set axes {}
    foreach axis {1 2} {
        set variable [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $template variable_$axis {}]]
        if {$variable eq ""} {
            continue
        }
        if {$variable ni {constrained_pin_transition related_pin_transition}} {
            ::twinpin::fail $where "template $name has variable_$axis $variable"
        }
        set index [::twinpin::liberty::complexes $group index_$axis]
        if {![llength $index]} {
            set index [::twinpin::liberty::complexes $template index_$axis]
        }
        if {![llength $index]} {
            ::twinpin::fail $where "no index_$axis"
        }
        lappend axes $variable [::twinpin::liberty::numbers [lindex $index 0 0]]
    }
    if {![dict exists $axes related_pin_transition]} {
        ::twinpin::fail $where "template $name has no related_pin_transition"
    }
    set values [::twinpin::liberty::complexes $group values]
    if {[llength $values] != 1} {
        ::twinpin::fail $where "expected one values attribute, found [llength $values]"
    }
    set rows [lmap row [lindex $values 0] {::twinpin::liberty::numbers $row}]
    set first [lindex $axes 1]
    set second [expr {[llength $axes] > 2 ? [lindex $axes 3] : {{}}}]
    if {[llength $axes] == 2} {
        set rows [list [lindex $rows 0]]
        if {[llength [lindex $values 0]] != 1} {
            ::twinpin::fail $where "a table of one variable holds [llength [lindex $values 0]] rows"
        }
    }
    set entries {}
    if {[llength $axes] == 2} {
        if {[llength [lindex $rows 0]] != [llength $first]} {
            ::twinpin::fail $where "[llength [lindex $rows 0]] values for [llength $first] index_1 points"
        }
        foreach slew $first value [lindex $rows 0] {
            lappend entries [list {} $slew $value]
        }
        return $entries
    }
    if {[llength $rows] != [llength $first]} {
        ::twinpin::fail $where "[llength $rows] rows for [llength $first] index_1 points"
    }
    foreach one $first row $rows {
        if {[llength $row] != [llength $second]} {
            ::twinpin::fail $where "a row of [llength $row] values for [llength $second] index_2 points"
        }
        foreach two $second value $row {
            set pair [dict create [lindex $axes 0] $one [lindex $axes 2] $two]
            lappend entries [list [dict get $pair constrained_pin_transition] [dict get $pair related_pin_transition] $value]
        }
    }
    return $entries
}

# the deck reads its vectors from 15-digit text, so its values agree with the search's to
# about 1e-15 of the value and never to the last bit
proc ::twinpin::constraints::same {a b} {
    return [expr {abs($a - $b) <= 1e-21 + 1e-12 * max(abs($a), abs($b))}]
}

# writer

proc ::twinpin::constraints::template_name {constrained related} {
    if {$constrained == 0} {
        return twinpin_pulse_$related
    }
    return twinpin_constraint_${constrained}x$related
}

proc ::twinpin::constraints::template {constrained related} {
    set items {}
    set axis 1
    set sizes [expr {$constrained == 0 ? [list related_pin_transition $related] \
        : [list constrained_pin_transition $constrained related_pin_transition $related]}]
    foreach {variable size} $sizes {
        lappend items [::twinpin::liberty::simple variable_$axis $variable]
        incr axis
    }
    set axis 1
    foreach {variable size} $sizes {
        set points {}
        for {set i 1} {$i <= $size} {incr i} {
            lappend points $i
        }
        lappend items [::twinpin::liberty::complex index_$axis [list [::twinpin::liberty::quote [join $points ", "]]]]
        incr axis
    }
    return [::twinpin::liberty::group lu_table_template [list [template_name $constrained $related]] $items]
}

# constraint tables of the records: {pin timing_type related} -> output, and table -> {constrained related rows}
proc ::twinpin::constraints::collect {records} {
    variable timing_types
    set points [dict create]
    foreach record [::twinpin::records::select $records quantity constraint] {
        set group [list [dict get $record pin] [dict get $record timing_type] [dict get $record related]]
        dict set points $group output [dict get $record related_output_pin]
        dict set points $group tables [dict get $record table] \
            [list [dict get $record constrained_slew] [dict get $record related_slew]] [dict get $record value]
    }
    set order [dict values $timing_types]
    set collected [dict create]
    foreach group [lsort -command [list ::twinpin::constraints::by_type $order] [dict keys $points]] {
        dict set collected $group output [dict get $points $group output]
        foreach table {rise_constraint fall_constraint} {
            if {![dict exists $points $group tables $table]} {
                continue
            }
            set entries [dict get $points $group tables $table]
            set constrained [lsort -real -unique [lsearch -all -inline -not -exact [lmap pair [dict keys $entries] {lindex $pair 0}] {}]]
            set related [lsort -real -unique [lmap pair [dict keys $entries] {lindex $pair 1}]]
            set rows {}
            foreach one [expr {[llength $constrained] ? $constrained : {{}}}] {
                set row {}
                foreach two $related {
                    set found {}
                    dict for {pair value} $entries {
                        lassign $pair first second
                        if {($first eq "" ? $one eq "" : $one ne "" && $first == $one) && $second == $two} {
                            set found $value
                        }
                    }
                    if {$found eq ""} {
                        ::twinpin::fail "constraints of [lindex $group 0]" "[lindex $group 1] $table has no value at\
                            constrained slew '$one' and related slew $two"
                    }
                    lappend row $found
                }
                lappend rows $row
            }
            if {[dict size $entries] != [llength $rows] * [llength $related]} {
                ::twinpin::fail "constraints of [lindex $group 0]" "[lindex $group 1] $table holds [dict size $entries] points,\
                    not a full grid"
            }
            dict set collected $group tables $table [list $constrained $related $rows]
        }
    }
    return $collected
}

proc ::twinpin::constraints::by_type {order a b} {
    set difference [expr {[lsearch -exact $order [lindex $a 1]] - [lsearch -exact $order [lindex $b 1]]}]
    if {$difference == 0} {
        return [string compare $a $b]
    }
    return $difference
}

# templates of every constraint table in the records
proc ::twinpin::constraints::templates {records} {
    set shapes {}
    dict for {group entry} [collect $records] {
        dict for {table grid} [dict get $entry tables] {
            lassign $grid constrained related
            set shape [list [llength $constrained] [llength $related]]
            if {$shape ni $shapes} {
                lappend shapes $shape
            }
        }
    }
    return [lmap shape [lsort $shapes] {template {*}$shape}]
}

# timing groups of one input pin, as items of its pin group
proc ::twinpin::constraints::pin_groups {context records pin} {
    set unit [dict get $context time_unit]
    set items {}
    dict for {group entry} [collect $records] {
        lassign $group group_pin timing_type related
        if {$group_pin ne $pin} {
            continue
        }
        set timing_items [list [::twinpin::liberty::simple related_pin [::twinpin::liberty::quote $related]]]
        if {[dict get $entry output] ne ""} {
            lappend timing_items [::twinpin::liberty::simple related_output_pin [::twinpin::liberty::quote [dict get $entry output]]]
        }
        lappend timing_items [::twinpin::liberty::simple timing_type $timing_type]
        dict for {table grid} [dict get $entry tables] {
            lassign $grid constrained related_slews rows
            set name [template_name [llength $constrained] [llength $related_slews]]
            set scaled [lmap row $rows {lmap value $row {expr {$value / $unit}}}]
            if {[llength $constrained]} {
                set table_items [list \
                    [::twinpin::liberty::complex index_1 [list [::twinpin::write::row $constrained]]] \
                    [::twinpin::liberty::complex index_2 [list [::twinpin::write::row $related_slews]]] \
                    [::twinpin::liberty::complex values [lmap row $scaled {::twinpin::write::row $row}]]]
            } else {
                set table_items [list \
                    [::twinpin::liberty::complex index_1 [list [::twinpin::write::row $related_slews]]] \
                    [::twinpin::liberty::complex values [list [::twinpin::write::row [lindex $scaled 0]]]]]
            }
            lappend timing_items [list group [::twinpin::liberty::group $table [list $name] $table_items]]
        }
        lappend items [list group [::twinpin::liberty::group timing {} $timing_items]]
    }
    return $items
}

# check: at the middle point of every table, the written value passes and a value 2 % or
# 1 ps short of it, whichever is larger, fails
proc ::twinpin::constraints::shortfall {value} {
    return [expr {max(0.02 * abs($value), 1e-12)}]
}

proc ::twinpin::constraints::check {kit corner {path {}} {report {}}} {
    variable printed
    set printed {}
    if {$path eq ""} {
        set path [::twinpin::write::library_path $kit $corner]
    }
    set library [::twinpin::liberty::read_library $path]
    set checked 0
    set failures {}
    foreach group [::twinpin::liberty::children $library cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $group names] 0]]
        set context [::twinpin::deck::context $kit $corner $name]
        if {[dict get $context info kind] ne "flip_flop"} {
            continue
        }
        incr checked
        lappend failures {*}[check_cell $context $library $path]
    }
    if {!$checked} {
        ::twinpin::fail [::twinpin::jobs::relative $path] "holds no flip-flop, so no constraint can be checked"
    }
    set histories 0
    foreach result [::twinpin::history::check $kit $corner $library $path] {
        lassign $result line failure
        say $line
        if {$failure ne ""} {
            lappend failures $failure
        }
        incr histories
    }
    if {[llength $failures]} {
        say "constraints: [llength $failures] failed"
    } else {
        say "constraints: every written value of $checked flip-flop(s) at the middle points and of $histories history row(s) passes and fails 2 % or 1 ps short"
    }
    if {$report ne ""} {
        report_file $kit $corner $path $report
    }
    if {[llength $failures]} {
        ::twinpin::fail "check-constraints" "[llength $failures] failed:\n[join $failures \n]"
    }
}

# a line of the check, printed and kept for the report
proc ::twinpin::constraints::say {line} {
    variable printed
    lappend printed $line
    puts $line
}

# the check's lines as a report, with the command and commit that made it
proc ::twinpin::constraints::report_file {kit corner library path} {
    variable printed
    set lines [list \
        "Generated by `make check-constraints` (`bin/twinpin check constraints $kit $corner`) [::twinpin::report::revision]." \
        "" \
        "# Constraint check of $kit $corner" \
        "" \
        "At the middle point of each constraint table of `[::twinpin::jobs::relative $library]`,\
         a fresh ngspice session tries the written value, which must pass, and a value 2 % or 1 ps\
         short of it, whichever is larger, which must fail. Each row of `decks/histories.list` is\
         simulated in the same way after its own preamble, with its own deck. Each line gives both\
         trials and what decided them." \
        ""]
    foreach line $printed {
        lappend lines "- $line"
    }
    ::twinpin::write_file $path "[join $lines \n]\n"
}

# the figures of one cell are printed, and the failures returned
proc ::twinpin::constraints::check_cell {context library path} {
    variable kinds
    set written {}
    foreach record [sample_records $context $library $path] {
        dict set written [point_key [dict get $record timing_type] [dict get $record pin] [dict get $record related] \
            [dict get $record table] [dict get $record constrained_slew] [dict get $record related_slew]] [dict get $record value]
    }
    set where "[::twinpin::jobs::relative $path] [dict get $context cell]"
    set chosen {}
    foreach kind $kinds {
        set all [searches $context $kind]
        foreach search $all {
            if {![middle $search $all]} {
                continue
            }
            set key [point_key [dict get $search timing_type] [dict get $search pin] [dict get $search related] \
                [dict get $search table] [dict get $search constrained_slew] [dict get $search related_slew]]
            if {![dict exists $written $key]} {
                ::twinpin::fail $where "no written [point_label $search]"
            }
            set value [dict get $written $key]
            set short [expr {$value - [shortfall $value]}]
            if {$short < [dict get $search low] || $value > [dict get $search high]} {
                ::twinpin::fail $where "[point_label $search]: [nanoseconds $value] and [nanoseconds $short] are not both\
                    within [nanoseconds [dict get $search low]] to [nanoseconds [dict get $search high]]"
            }
            lappend chosen [dict merge $search [dict create pass $value fail $short]]
        }
    }
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set folder [file join $::twinpin::home build check $kit $corner [dict get $context cell] constraints]
    set try [::twinpin::run::attempt $folder]
    lassign [simulate $context constraint_check $chosen $try [dict create widenings 0 steps 0 resolution 1.0]] results seconds
    ::twinpin::run::keep $try $folder
    set vdd [dict get $context vdd]
    set failures {}
    foreach search $chosen result $results {
        set label "[dict get $context cell] [point_label $search]"
        set rows [dict get $result trials]
        set references {}
        foreach case [dict get $search cases] {
            set row [lindex $rows [llength $references]]
            lassign [judge $row $case $vdd ""] start_ok passed
            if {!$start_ok || !$passed || [dict get $row phase] != 0} {
                ::twinpin::fail $folder "$label[case_label $search [llength $references]]: the large margin\
                    [nanoseconds [dict get $row value]] fails or starts in the wrong state"
            }
            lappend references [expr {[dict get $case held] ? "" : [dict get $row delay]}]
        }
        set rows [lrange $rows [llength $references] end]
        set verdicts {}
        while {[llength $rows]} {
            lassign [trial_rows $search $rows $vdd $references $folder $label] passed taken rows
            set figures {}
            foreach row $taken {
                set index [dict get $row case]
                set case [lindex [dict get $search cases] $index]
                lappend figures [string trim "[case_label $search $index] [figure $row $case [dict get $search output] [lindex $references $index] $vdd]"]
            }
            lappend verdicts [list $passed [join $figures "; "]]
        }
        set value [dict get $search pass]
        set short [dict get $search fail]
        lassign [lindex $verdicts 0] written_passed written_figure
        set line "$label: written [nanoseconds $value] [expr {$written_passed ? "passes" : "fails"}] ($written_figure)"
        set short_passed ""
        if {[llength $verdicts] > 1} {
            lassign [lindex $verdicts 1] short_passed short_figure
            append line ", [nanoseconds $short] [expr {$short_passed ? "passes" : "fails"}] ($short_figure)"
        }
        say $line
        set failure [verdict $label $value $short $written_passed $short_passed]
        if {$failure ne ""} {
            lappend failures $failure
        }
    }
    say "constraints: [dict get $context cell] in [format %.1f $seconds] s of ngspice"
    return $failures
}

# what decided a trial, as a reader checks it
proc ::twinpin::constraints::figure {trial case output reference vdd} {
    variable degrade
    set text "$output [format %.3f [dict get $trial end]] V at the stop time"
    if {[dict get $case held]} {
        append text ", departs [format %.3f [dict get $trial deviation]] V"
    } else {
        append text ", delay [nanoseconds [dict get $trial delay]] against [nanoseconds [expr {$degrade * $reference}]]"
    }
    return $text
}

# make rules of a flip-flop's constraint jobs: {targets lines}; a job reads the committed
# sample for its starting brackets, so the sample is a prerequisite where it exists
proc ::twinpin::constraints::rules {kit corner cell netlist} {
    variable kinds
    set inputs [concat [dict get $::twinpin::samples::stages common] [stage_files]]
    set sample [::twinpin::jobs::relative [::twinpin::samples::path $kit $corner $cell]]
    set targets {}
    set lines {}
    foreach kind $kinds {
        set target [::twinpin::jobs::relative [::twinpin::records::path $kit $corner $cell [job_name $kind]]]
        lappend targets $target
        lappend lines "$target: [join $inputs] $netlist \$(wildcard $sample) | build/twinpin_numeric.so" \
            "\t@\$(TWINPIN) constraint $kit $corner $cell $kind" ""
    }
    return [list $targets $lines]
}

# the check's decision: the written value passes and the short one fails; a short value
# that was not simulated is a failure, never a pass
proc ::twinpin::constraints::verdict {label value short written_passed short_passed} {
    if {!$written_passed} {
        return "$label: the written value [nanoseconds $value] fails"
    }
    if {$short_passed eq ""} {
        return "$label: [nanoseconds $short] was not simulated"
    }
    if {$short_passed} {
        return "$label: [nanoseconds $short], [nanoseconds [expr {$value - $short}]] short of the written [nanoseconds $value], passes as well"
    }
    return ""
}

# whether a search lies at the middle point of its table on every axis
proc ::twinpin::constraints::middle {search searches} {
    foreach axis {constrained_slew related_slew} {
        if {[dict get $search $axis] eq ""} {
            continue
        }
        set slews {}
        foreach other $searches {
            if {[dict get $other pin] eq [dict get $search pin] && [dict get $other table] eq [dict get $search table]} {
                lappend slews [dict get $other $axis]
            }
        }
        set slews [lsort -real -unique $slews]
        if {[dict get $search $axis] != [lindex $slews [expr {[llength $slews] / 2}]]} {
            return 0
        }
    }
    return 1
}
