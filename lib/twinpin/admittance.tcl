namespace eval ::twinpin::admittance {
    # C(V) of a pin whose side input holds a stacked device on the edge of conduction has a
    # peak about 0.1 V wide where an internal node switches (hd xnor2_1 B with A high: 9.4 fF at
    # 0.79 V against about 4 fF beside it), which Simpson's rule on 9 points misses by 0.21 fF;
    # 33 points agree with 65 within 0.01 fF there (bench/bias_points.tcl)
    variable bias_points 33
    variable start 1e6
    variable stop 1e11
    variable per_decade 10
    variable hold_ohms 1.0

    # a three-state output left free is tied to the level it starts from through this, so that
    # with the driver off its operating point is that level rather than where leakage puts it
    # (above mid-supply for hd einvp_1 Z with A low); its pole lies far below the sweep
    variable keep_ohms 1e9

    # times of the storage preamble: clear asserted, released, clock edge, data set to its
    # end level, end of the run
    variable release 5e-10
    variable capture 1e-9
    variable reopen 2e-9
    variable settle 3e-9
    variable finish 4e-9
    variable edge 5e-11

    # a node whose end level differs by this share of the supply between the stored bits holds
    # the bit
    variable storage_share 0.5

    # seconds an ngspice session may take, many times the longest measured (dfrtp_1, 52 s with
    # eight jobs on 8 cores)
    variable time_limit 900
}

proc ::twinpin::admittance::stage_files {} {
    return [concat [::twinpin::samples::stage_files capacitance] \
        {lib/twinpin/admittance.tcl lib/twinpin/fit.tcl src/twinpin_fit.cpp decks/admittance.sp decks/admittance_state.sp}]
}

proc ::twinpin::admittance::path {kit corner cell} {
    return [::twinpin::records::path $kit $corner $cell admittance]
}

# DC states of every pin, from the capacitance plan: one a distinct side vector, hold and
# stored bit. A held state keeps its output at the level of the edge it serves, so a pin held
# by a source has one state an output level.
proc ::twinpin::admittance::states {context} {
    set kind [dict get $context info kind]
    set vdd [dict get $context vdd]
    set roles {}
    if {$kind eq "flip_flop"} {
        set roles [::twinpin::sequential::roles $context]
    }
    set states {}
    set seen {}
    foreach pin [::twinpin::capacitance::pins $context] {
        foreach run [::twinpin::capacitance::plan $context $pin] {
            set key [key_of $kind $run $vdd]
            set stored [expr {$kind eq "flip_flop" ? [dict get $run side [dict get $roles state]] : ""}]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            lassign $key - - - - hold level
            lappend states [dict create pin $pin output [dict get $run output] kind [dict get $run kind] \
                method [dict get $run method] side [dict get $run side] hold $hold level $level \
                stored $stored load [dict get $run load] \
                start [expr {[dict get $run out_before] * $vdd}] keep [expr {$kind eq "three_state" && !$hold}]]
        }
    }
    return $states
}

proc ::twinpin::admittance::biases {vdd} {
    variable bias_points
    set levels {}
    for {set index 0} {$index < $bias_points} {incr index} {
        lappend levels [expr {$vdd * $index / ($bias_points - 1)}]
    }
    return $levels
}

# the cell as instance xPREFIXN on nodes PREFIXN_PORT, sharing only the supplies
proc ::twinpin::admittance::subcircuit_call {context prefix number} {
    set pg [dict keys [dict get $context info pg_pins]]
    set nodes {}
    foreach port [dict get $context ports] {
        lappend nodes [expr {$port in $pg ? $port : "$prefix${number}_$port"}]
    }
    return "x$prefix$number [join $nodes { }] [dict get $context cell]"
}

# instance N of the cell: the pin's source, the other inputs at their levels, outputs loaded
proc ::twinpin::admittance::instance {context number state} {
    variable hold_ohms
    variable keep_ohms
    set vdd [dict get $context vdd]
    set pin [dict get $state pin]
    set side [dict get $state side]
    set lines [list [subcircuit_call $context s $number]]
    lappend lines "vpin_$number s${number}_$pin 0 dc 0 ac 1"
    foreach input [dict get $context inputs] {
        if {$input eq $pin} {
            continue
        }
        if {![dict exists $side $input]} {
            ::twinpin::fail [dict get $context cell] "state of pin $pin gives no level for $input"
        }
        lappend lines "vside_${number}_$input s${number}_$input 0 dc [::twinpin::deck::number [expr {[dict get $side $input] * $vdd}]]"
    }
    foreach output [dict get $context outputs] {
        if {$output eq $pin} {
            continue
        }
        lappend lines "cload_${number}_$output s${number}_$output 0 [::twinpin::deck::number [dict get $state load]]"
    }
    set output [dict get $state output]
    if {[dict get $state hold]} {
        lappend lines "rhold_$number s${number}_$output hold_$number [::twinpin::deck::number $hold_ohms]" \
            "vhold_$number hold_$number 0 dc [::twinpin::deck::number [dict get $state level]]"
    } elseif {[dict exists $state keep] && [dict get $state keep] && $output ne $pin} {
        lappend lines "rkeep_$number s${number}_$output keep_$number [::twinpin::deck::number $keep_ohms]" \
            "vkeep_$number keep_$number 0 dc [::twinpin::deck::number [dict get $state start]]"
    }
    return [join $lines \n]
}

proc ::twinpin::admittance::deck {context states nodesets} {
    variable per_decade
    variable start
    variable stop
    set instances {}
    set alters {}
    set saves {}
    set levels {}
    set number 0
    foreach state $states {
        lappend instances [instance $context $number $state] ""
        lappend alters "  alter vpin_$number dc = \$&level"
        lappend saves "i(vpin_$number)"
        lappend levels "v(s${number}_[dict get $state output])"
        incr number
    }
    set map [concat [::twinpin::deck::common_map $context] [list \
        @INSTANCES@ [join $instances \n] \
        @NODESETS@ [join $nodesets \n] \
        @VECTORS@ [::twinpin::deck::compose bias [biases [dict get $context vdd]]] \
        @BIAS_ALTERS@ [join $alters \n] \
        @PER_DECADE@ $per_decade \
        @START@ [::twinpin::deck::number $start] \
        @STOP@ [::twinpin::deck::number $stop] \
        @SAVES@ [join $saves { }] \
        @LEVELS@ [join $levels { }] \
        @OP_RAW@ levels.raw \
        @RAW@ admittance.raw]]
    return [::twinpin::deck::fill admittance $map]
}

# storage preamble of a flip-flop: four instances, stored 0 and 1 with the clock ending at
# each level. The clear empties the cell, the data pin takes the bit to store and the clock
# captures it; then the data pin goes to 0 (after the clock has closed the master, or with the
# master open when the clock ends away from its active level), so that every instance ends
# with the same input levels.
proc ::twinpin::admittance::state_deck {context roles} {
    variable release
    variable capture
    variable reopen
    variable settle
    variable finish
    variable edge
    set vdd [dict get $context vdd]
    set clock [dict get $roles clock]
    set active [dict get $roles clock_active]
    set data [dict get $roles data]
    set clear [dict get $roles clear]

    set instances {}
    set variants {}
    foreach stored {0 1} {
        foreach clock_end [list [expr {1 - $active}] $active] {
            lappend variants [list $stored $clock_end]
        }
    }
    set number 0
    foreach variant $variants {
        lassign $variant stored clock_end
        lappend instances [subcircuit_call $context f $number]
        foreach input [dict get $context inputs] {
            if {$input eq $clock} {
                set points [list 0 [expr {1 - $active}] $capture [expr {1 - $active}] [expr {$capture + $edge}] $active]
                if {$clock_end != $active} {
                    lappend points $reopen $active [expr {$reopen + $edge}] $clock_end
                }
            } elseif {$input eq $data} {
                set points [list 0 $stored $settle $stored [expr {$settle + $edge}] 0]
            } elseif {$input eq $clear} {
                set asserted [dict get $roles clear_active]
                set points [list 0 $asserted $release $asserted [expr {$release + $edge}] [expr {1 - $asserted}]]
            } else {
                ::twinpin::fail [dict get $context cell] "input $input has no part in the storage preamble"
            }
            set text {}
            foreach {time level} $points {
                lappend text [::twinpin::deck::number $time] [::twinpin::deck::number [expr {$level * $vdd}]]
            }
            lappend instances "vf${number}_$input f${number}_$input 0 pwl([join $text { }])"
        }
        foreach output [dict get $context outputs] {
            lappend instances "cf${number}_$output f${number}_$output 0 1e-15"
        }
        lappend instances ""
        incr number
    }
    set map [concat [::twinpin::deck::common_map $context] [list \
        @INSTANCES@ [join $instances \n] \
        @STEP@ [::twinpin::deck::number 1e-12] \
        @STOP@ [::twinpin::deck::number $finish] \
        @RAW@ state.raw]]
    return [list $variants [::twinpin::deck::fill admittance_state $map]]
}

# nodesets of a flip-flop's stored bit: the internal nodes whose end levels differ between the
# two stored bits at either clock level, at the level of that bit, taken with the clock at its
# active level where a node differs at both. Nodes that follow the inputs are left free,
# because a nodeset on them would open the wrong latch while the operating point is found,
# and with the levels of the clock away from its active level a held state swept on the clock
# lost its bit from 0.79 V up (hd dfrtp_1 with D and the bit high).
proc ::twinpin::admittance::storage_levels {context roles folder} {
    lassign [state_deck $context $roles] variants text
    simulate $folder $text
    set plot [lindex [::twinpin::run::plots $folder state.raw 1] 0]
    set vdd [dict get $context vdd]
    set output [dict get $roles output]

    # end levels of every internal node, by instance
    set ends [dict create]
    foreach name [dict get $plot variables] {
        if {[regexp {^v\(xf(\d+)\.([^.]+)\)$} $name -> number node]} {
            dict set ends $number $node [lindex [::twinpin::raw::vector $plot $name] end]
        }
    }
    set number 0
    foreach variant $variants {
        lassign $variant stored
        set level [lindex [::twinpin::raw::vector $plot v(f${number}_[string tolower $output])] end]
        set expected [expr {[::twinpin::sequential::output_level $roles $stored] * $vdd}]
        if {abs($level - $expected) > 0.1 * $vdd} {
            ::twinpin::fail $folder "the storage preamble left $output at $level V with $stored stored, expected $expected V"
        }
        if {![dict exists $ends $number]} {
            ::twinpin::fail $folder "state.raw has no internal node of instance $number"
        }
        incr number
    }

    return [storage_nodes $ends $vdd $folder]
}

# the nodes that hold the stored bit and their level at each bit, from the end levels of the
# internal nodes by instance. Instances 0 and 1 hold 0, 2 and 3 hold 1; 0 and 2 end with the
# clock away from its active level, 1 and 3 at it
proc ::twinpin::admittance::storage_nodes {ends vdd where} {
    variable storage_share
    set levels [dict create 0 {} 1 {}]
    foreach {low high} {1 3 0 2} {
        if {![dict exists $ends $low] || ![dict exists $ends $high]} {
            ::twinpin::fail $where "no internal node of instance [expr {[dict exists $ends $low] ? $high : $low}]"
        }
        dict for {node value} [dict get $ends $low] {
            if {![dict exists $ends $high $node]} {
                continue
            }
            set other [dict get $ends $high $node]
            if {abs($value - $other) > $storage_share * $vdd && ![dict exists $levels 0 $node]} {
                dict set levels 0 $node $value
                dict set levels 1 $node $other
            }
        }
    }
    if {[dict size [dict get $levels 0]] == 0} {
        ::twinpin::fail $where "no internal node holds the stored bit"
    }
    return $levels
}

proc ::twinpin::admittance::nodesets {states levels} {
    set lines {}
    set number 0
    foreach state $states {
        set stored [dict get $state stored]
        if {$stored ne ""} {
            dict for {node value} [dict get $levels $stored] {
                lappend lines ".nodeset v(xs$number.$node)=[::twinpin::deck::number $value]"
            }
        }
        incr number
    }
    return $lines
}

# output levels the state must show at the first and last bias, as 0 or 1, or empty where
# the output is held, floats or is the pin itself
proc ::twinpin::admittance::expected_ends {context state roles} {
    set pin [dict get $state pin]
    set output [dict get $state output]
    if {$pin eq $output || [dict get $state hold]} {
        return {{} {}}
    }
    set side [dict get $state side]
    set ends {}
    foreach level {0 1} {
        if {[dict get $context info kind] eq "flip_flop"} {
            set stored [dict get $state stored]
            if {$pin eq [dict get $roles clear] && $level == [dict get $roles clear_active]} {
                set stored 0
            }
            lappend ends [::twinpin::sequential::output_level $roles $stored]
            continue
        }
        set levels [dict merge $side [list $pin $level]]
        if {[dict exists $context info pins $output three_state]
                && [::twinpin::logic::evaluate [dict get $context info pins $output three_state] $levels]} {
            lappend ends {}
            continue
        }
        lappend ends [::twinpin::logic::evaluate [dict get $context info pins $output function] $levels]
    }
    return $ends
}

# every state's output at the first and last bias must stand where its input levels and
# stored bit put it, and a held state's at every bias, which shows that the operating points
# are the state meant
proc ::twinpin::admittance::check_levels {context folder states roles plots} {
    set vdd [dict get $context vdd]
    set number 0
    foreach state $states {
        set name v(s${number}_[string tolower [dict get $state output]])
        lassign [expected_ends $context $state $roles] low high
        set checks [list 0 $low [expr {[llength $plots] - 1}] $high]
        if {[dict get $state kind] eq "held" && $low ne "" && $low eq $high} {
            set checks {}
            for {set index 0} {$index < [llength $plots]} {incr index} {
                lappend checks $index $low
            }
        }
        foreach {index end} $checks {
            if {$end eq ""} {
                continue
            }
            set level [lindex [::twinpin::raw::vector [lindex $plots $index] $name] 0]
            if {abs($level - $end * $vdd) > 0.1 * $vdd} {
                set bias [expr {$vdd * $index / max(1, [llength $plots] - 1)}]
                ::twinpin::fail $folder [format "state %d (%s, pin %s at %g V): %s stands at %.4g V, not at %g V" \
                    $number [state_label $state] [dict get $state pin] $bias \
                    [dict get $state output] $level [expr {$end * $vdd}]]
            }
        }
        incr number
    }
}

# one ngspice session that fails past the time limit. The limit goes in through SPICE, which
# run.tcl reads, because run.tcl is a stamped input of every committed sample.
proc ::twinpin::admittance::simulate {folder deck {limit {}}} {
    global env
    variable time_limit
    if {$limit eq ""} {
        set limit $time_limit
    }
    set saved [expr {[info exists env(SPICE)] ? [list $env(SPICE)] : {}}]
    set env(SPICE) [concat timeout --kill-after=10 $limit [::twinpin::run::spice_command]]
    set started [clock milliseconds]
    set status [catch {::twinpin::run::ngspice $folder $deck} result options]
    if {[llength $saved]} {
        set env(SPICE) [lindex $saved 0]
    } else {
        unset env(SPICE)
    }
    if {$status} {
        if {[clock milliseconds] - $started >= 1000 * $limit || [regexp {status (124|137)\M} $result]} {
            ::twinpin::fail $folder "ngspice passed its time limit of $limit s"
        }
        return -options $options $result
    }
    return $result
}

# stepping drops the nodesets, so a flip-flop's operating points found by it may hold any bit
proc ::twinpin::admittance::refuse_stepping {folder nodesets} {
    if {[llength $nodesets] && [regexp -nocase -line {^.*(gmin|source) stepping.*$} [::twinpin::read_file [file join $folder run.log]] line]} {
        ::twinpin::fail $folder "the operating point fell back to stepping, which drops the nodesets of the stored bit (run.log: [string trim $line])"
    }
}

# input impedance of one instance at one bias: the pin takes the negative of the source
# current, and the AC magnitude is 1 V
proc ::twinpin::admittance::impedances {plot number where} {
    set omegas {}
    set values {}
    foreach frequency [::twinpin::raw::vector $plot frequency] {
        lappend omegas [expr {2.0 * acos(-1) * [lindex $frequency 0]}]
    }
    foreach current [::twinpin::raw::vector $plot i(vpin_$number)] {
        lassign $current re im
        if {$re == 0.0 && $im == 0.0} {
            ::twinpin::fail $where "the pin draws no AC current"
        }
        lappend values [::twinpin::fit::divide {1.0 0.0} [list [expr {-$re}] [expr {-$im}]]]
    }
    return [list $omegas $values]
}

# records of every state at every bias: the fitted network and its held-out error
proc ::twinpin::admittance::measure {context folder states plots} {
    set biases [biases [dict get $context vdd]]
    set records {}
    foreach plot $plots bias $biases {
        set number 0
        foreach state $states {
            set where "$folder (state $number at $bias V)"
            lassign [impedances $plot $number $where] omegas values
            if {[catch {::twinpin::fit::network $omegas $values} fit]} {
                ::twinpin::fail $where $fit
            }
            set capacitance [dict get $fit capacitance]
            if {!($capacitance > 0.0 && $capacitance < 1e-12)} {
                ::twinpin::fail $where "low-frequency capacitance $capacitance F is outside 0 to 1 pF"
            }
            lappend records [dict merge [dict remove $state load] [dict create \
                quantity admittance value $capacitance unit F bias $bias \
                order [dict get $fit order] sections [dict get $fit sections] \
                error [dict get $fit error] tried [dict get $fit tried] \
                run $folder index $number]]
            incr number
        }
    }
    return $records
}

proc ::twinpin::admittance::job {kit corner cell} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set states [states $context]
    set folder [::twinpin::run::folder $kit $corner $name admittance]
    set try [::twinpin::run::attempt $folder]

    set nodesets {}
    set seconds 0.0
    set sessions 1
    set roles {}
    if {[dict get $context info kind] eq "flip_flop"} {
        set roles [::twinpin::sequential::roles $context]
        set started [clock milliseconds]
        set levels [storage_levels $context $roles [file join $try state]]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set nodesets [nodesets $states $levels]
        incr sessions
    }
    set seconds [expr {$seconds + [simulate $try [deck $context $states $nodesets]]}]
    refuse_stepping $try $nodesets
    set count [llength [biases [dict get $context vdd]]]
    check_levels $context $try $states $roles [::twinpin::run::plots $try levels.raw $count]
    set plots [::twinpin::run::plots $try admittance.raw $count]
    set started [clock milliseconds]
    set records [measure $context $try $states $plots]
    set fitting [expr {([clock milliseconds] - $started) / 1000.0}]
    set records [::twinpin::run::keep $try $folder $records]
    set path [path $kit $corner $name]
    ::twinpin::records::save $path $records [list sessions $sessions states [llength $states] \
        seconds $seconds fit_seconds $fitting]
    return $path
}

# the state a capacitance run or record was measured in, as states gives it
proc ::twinpin::admittance::key_of {kind run vdd} {
    set hold 0
    set level ""
    switch -- $kind {
        three_state {
            if {[dict get $run kind] ne "driver_off" && [dict get $run hold_after]} {
                set hold 1
                set level [dict get $run hold_level]
            }
        }
        flip_flop {}
        default {
            if {[dict get $run kind] eq "held" && [dict get $run method] eq "source"} {
                set hold 1
                set level [expr {[dict get $run out_before] * $vdd}]
            }
        }
    }
    return [list [dict get $run pin] [dict get $run kind] [dict get $run method] [dict get $run side] $hold $level]
}

# per state of one cell: C at each bias, charge over the swing by Simpson's rule, and the
# worst held-out error, or a miss where some bias found no order within the bound
proc ::twinpin::admittance::state_figures {context records path} {
    set vdd [dict get $context vdd]
    set biases [biases $vdd]
    set figures [dict create]
    foreach record $records {
        foreach key {pin kind method side hold level bias value order sections error} {
            if {![dict exists $record $key]} {
                ::twinpin::fail $path "admittance record has no $key"
            }
        }
        set key [lmap part {pin kind method side hold level} {dict get $record $part}]
        dict lappend figures $key $record
    }
    set result [dict create]
    dict for {key found} $figures {
        set found [lsort -command [list apply {{a b} {
            expr {[dict get $a bias] < [dict get $b bias] ? -1 : [dict get $a bias] > [dict get $b bias]}
        }}] $found]
        set levels [lmap record $found {dict get $record bias}]
        if {[llength $levels] != [llength $biases]} {
            ::twinpin::fail $path "state [lrange $key 0 3] has [llength $levels] bias points, expected [llength $biases]"
        }
        foreach level $levels expected $biases {
            if {abs($level - $expected) > 1e-9} {
                ::twinpin::fail $path "state [lrange $key 0 3] has a bias of $level V where $expected V was due"
            }
        }
        set values [lmap record $found {dict get $record value}]
        set worst 0.0
        set worst_bias ""
        set missed {}
        set refused 0
        set orders {}
        foreach record $found {
            set error [dict get $record error]

            # every order refused by the fit leaves no error to give
            if {$error eq "" && [dict get $record order] eq ""} {
                lappend missed [dict get $record bias]
                incr refused
                continue
            }
            if {![string is double -strict $error]} {
                ::twinpin::fail $path "state [lrange $key 0 3] at [dict get $record bias] V has no held-out error"
            }
            if {$error > $worst || $worst_bias eq ""} {
                set worst $error
                set worst_bias [dict get $record bias]
            }
            if {[dict get $record order] eq ""} {
                lappend missed [dict get $record bias]
            } else {
                lappend orders [dict get $record order]
            }
        }
        set middle [lindex $found [expr {[llength $found] / 2}]]
        dict set result $key [dict create state [lindex $found 0] values $values \
            charge [expr {[::twinpin::num::simpson $biases $values] / $vdd}] \
            worst $worst worst_bias $worst_bias missed $missed refused $refused \
            order [expr {[llength $orders] ? [tcl::mathfunc::max {*}$orders] : ""}] \
            middle_sections [dict get $middle sections] middle_bias [dict get $middle bias]]
    }
    return $result
}

# held settled records of one edge at the written slew and the AC state of each
proc ::twinpin::admittance::held_pairs {context records pin edge slew states} {
    set pairs {}
    set kind [dict get $context info kind]
    set vdd [dict get $context vdd]
    foreach record [::twinpin::records::select $records quantity capacitance pin $pin edge $edge kind held window settled] {
        if {![::twinpin::capacitance::same_slew [dict get $record slew] $slew]} {
            continue
        }
        set key [key_of $kind $record $vdd]
        if {![dict exists $states $key]} {
            ::twinpin::fail [dict get $context cell] "pin $pin: no AC state for the held $edge run with side {[dict get $record side]}"
        }
        lappend pairs [list $record [dict get $states $key]]
    }
    return $pairs
}

# the held record behind the summary's held figure: the same side where the output is held
# by a source or preset, else the largest
proc ::twinpin::admittance::summary_held {pairs summary edge} {
    set chosen {}
    foreach pair $pairs {
        set record [lindex $pair 0]
        if {[dict get $record method] in {source preset}} {
            if {[dict get $record side] eq [dict get $summary ${edge}_side]} {
                set chosen $pair
            }
        } elseif {$chosen eq "" || [dict get $record value] > [dict get [lindex $chosen 0] value]} {
            set chosen $pair
        }
    }
    return $chosen
}

# a settled held figure against the AC charge of its state
proc ::twinpin::admittance::agreement_entry {edge state settled ac} {
    return [dict create edge $edge state $state settled $settled ac $ac \
        allowed [::twinpin::fit::allowed $settled] pass [::twinpin::fit::agree $ac $settled]]
}

# switching states whose DC sweep takes the output the way the ramp does: the output driven
# by the pin. A flip-flop's operating points capture nothing, and a three-state output that
# starts held at the far rail is left out.
proc ::twinpin::admittance::switching_pairs {context records pin edge slew states} {
    set pairs {}
    if {[dict get $context info kind] eq "flip_flop"} {
        return $pairs
    }
    set vdd [dict get $context vdd]
    foreach record [::twinpin::records::select $records quantity capacitance pin $pin edge $edge kind switching method output window settled] {
        if {![::twinpin::capacitance::same_slew [dict get $record slew] $slew]} {
            continue
        }
        set key [key_of [dict get $context info kind] $record $vdd]
        if {![dict exists $states $key]} {
            ::twinpin::fail [dict get $context cell] "pin $pin: no AC state for the switching $edge run with side {[dict get $record side]}"
        }
        lappend pairs [list $record [dict get $states $key]]
    }
    return $pairs
}

# the Miller part from charge and the one from the AC charge must agree within the bound. Where
# either lies past the bound from zero, figures of opposite sign differ by more than the bound,
# so the bound judges the sign too; nearer zero the sign is set by where a peak of C(V) falls in
# the bias grid, and is reported as not resolved
proc ::twinpin::admittance::miller_entry {edge state charge ac} {
    set allowed [::twinpin::fit::allowed $ac]
    return [dict create edge $edge state $state charge $charge ac $ac allowed $allowed \
        resolved [expr {max(abs($charge), abs($ac)) > $allowed}] pass [::twinpin::fit::agree $charge $ac]]
}

# line numbers of the rows of the project's list of unmet figures under one check, by item,
# and the reason of each as reasons(ITEM,NUMBER) in the caller
proc ::twinpin::admittance::listed {check {path {}} {reasonsName {}}} {
    if {$reasonsName ne ""} {
        upvar 1 $reasonsName reasons
    }
    set found [dict create]
    if {$path eq ""} {
        set path [file join $::twinpin::home signoff pending]
    }
    foreach row [::twinpin::pending::rows $path] {
        lassign $row number key reason
        if {[regexp "^twinpin:$check:(.+)\$" $key -> item]} {
            dict lappend found $item $number
            set reasons($item,$number) $reason
        }
    }
    return $found
}

# a listed fit miss gives its worst error and count of states, and a pin that has grown worse
# than that is a new miss
proc ::twinpin::admittance::fitted_regression {item reason result} {
    if {![regexp {at most ([0-9.]+) % in ([0-9]+) states?} $reason -> listed_error listed_states]} {
        return "the row of $item in signoff/pending must give its figure as 'at most X % in N states'"
    }
    set error [expr {100 * [dict get $result worst]}]
    set states [llength [dict get $result missed]]
    if {$error > $listed_error + 0.005 || $states > $listed_states} {
        return [format "%s: held-out error %.2f %% in %d states, worse than the %s %% in %s states of its row in signoff/pending" \
            $item $error $states $listed_error $listed_states]
    }
    return ""
}

proc ::twinpin::admittance::femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

proc ::twinpin::admittance::side_text {side} {
    set parts {}
    dict for {name level} $side {
        lappend parts $name=$level
    }
    return [expr {[llength $parts] ? [join $parts " "] : "none"}]
}

proc ::twinpin::admittance::state_label {state} {
    set text [dict get $state kind]
    if {[dict get $state method] ne [dict get $state kind]} {
        append text " [dict get $state method]"
    }
    if {[dict size [dict get $state side]]} {
        append text ", [side_text [dict get $state side]]"
    }
    if {[dict get $state hold]} {
        append text ", output held at [format %.3g [dict get $state level]] V"
    }
    return $text
}

# every pin of the cells: fits, agreement with the settled charge, Miller part; returns a
# dict of results for the report and the gate
proc ::twinpin::admittance::results {kit corner cells} {
    set results {}
    foreach cell $cells {
        set context [::twinpin::deck::context $kit $corner $cell]
        set name [dict get $context cell]
        set path [path $kit $corner $name]
        if {![file exists $path]} {
            ::twinpin::fail $path "no admittance records for $name; run make check-admittance"
        }
        lassign [::twinpin::records::load $path] meta records
        set states [state_figures $context $records $path]
        set slew [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
        set outputs [::twinpin::tristate::outputs $context]

        foreach pin [::twinpin::capacitance::pins $context] {
            set mine [dict filter $states script {key value} {expr {[lindex $key 0] eq $pin}}]
            if {[dict size $mine] == 0} {
                ::twinpin::fail $path "no admittance state of pin $pin"
            }
            set capacitance_path [::twinpin::records::path $kit $corner $name capacitance_$pin]
            if {![file exists $capacitance_path]} {
                ::twinpin::fail $capacitance_path "no capacitance records for $name pin $pin; run make lib first"
            }
            lassign [::twinpin::records::load $capacitance_path] - charge_records

            set agreement {}
            set miller {}
            if {$pin ni $outputs} {
                if {[catch {::twinpin::capacitance::summary $charge_records $pin $slew} summary]} {
                    ::twinpin::fail $capacitance_path $summary
                }
                foreach edge {rise fall} {
                    set pairs [held_pairs $context $charge_records $pin $edge $slew $mine]
                    foreach pair [concat $pairs [switching_pairs $context $charge_records $pin $edge $slew $mine]] {
                        lassign $pair record figure
                        lappend agreement [agreement_entry $edge [dict get $figure state] \
                            [dict get $record value] [dict get $figure charge]]
                    }
                    if {[dict get $summary ${edge}_miller] eq ""} {
                        continue
                    }
                    set chosen [summary_held $pairs $summary $edge]
                    if {$chosen eq ""} {
                        ::twinpin::fail $capacitance_path "pin $pin: no held $edge run behind the Miller part"
                    }
                    set ac [expr {[dict get $summary ${edge}_settled] - [dict get [lindex $chosen 1] charge]}]
                    lappend miller [miller_entry $edge [dict get [lindex $chosen 1] state] \
                        [dict get $summary ${edge}_miller] $ac]
                }
            }

            set worst 0.0
            set missed {}
            set refused 0
            dict for {key figure} $mine {
                set worst [expr {max($worst, [dict get $figure worst])}]
                incr refused [dict get $figure refused]
                if {[llength [dict get $figure missed]]} {
                    lappend missed $key
                }
            }
            lappend results [dict create kit $kit cell $name pin $pin vdd [dict get $context vdd] \
                states $mine worst $worst missed $missed refused $refused agreement $agreement miller $miller \
                meta $meta]
        }
    }
    return $results
}

# the gate: every pin in the fitted set meets the held-out bound, and every miss of a fit,
# an agreement or a Miller part stands in signoff/pending by name; a listed pin that passes
# must leave the list
proc ::twinpin::admittance::gate {kit results {pending {}}} {
    set problems {}
    set lines {}
    set measured {}
    foreach result $results {
        lappend measured [dict get $result cell]
    }
    foreach check {admittance-fitted admittance-agreement admittance-miller} {
        set rows($check) [dict filter [listed $check $pending reasons] key ${kit}__*]
        dict for {item numbers} $rows($check) {
            if {[llength $numbers] > 1} {
                lappend problems "signoff/pending names $item under twinpin:$check on lines [join $numbers {, }]; keep one row"
            }
        }
    }
    foreach result $results {
        set item [dict get $result cell]/[dict get $result pin]
        set misses [dict create]
        if {[llength [dict get $result missed]]} {
            set text "held-out error [format %.2f [expr {100 * [dict get $result worst]}]] %, past 5 % at every order in [llength [dict get $result missed]] states"
            if {[dict get $result refused]} {
                append text ", every order refused at [dict get $result refused] biases"
            }
            dict set misses admittance-fitted $text
        }
        set texts {}
        foreach entry [dict get $result agreement] {
            if {![dict get $entry pass]} {
                lappend texts "[dict get $entry edge] [dict get $entry state kind] ([side_text [dict get $entry state side]]) [femto [dict get $entry ac]] fF by AC against [femto [dict get $entry settled]] fF settled, allowed [femto [dict get $entry allowed]] fF"
            }
        }
        if {[llength $texts]} {
            dict set misses admittance-agreement [join $texts ", "]
        }
        set texts {}
        foreach entry [dict get $result miller] {
            if {![dict get $entry pass]} {
                lappend texts "[dict get $entry edge] Miller part [femto [dict get $entry charge]] fF from charge against [femto [dict get $entry ac]] fF from the switching charge less the held AC charge"
            }
        }
        if {[llength $texts]} {
            dict set misses admittance-miller "[join $texts {, }] (bound: 0.2 fF or 3 %)"
        }
        foreach check {admittance-fitted admittance-agreement admittance-miller} {
            set listed [dict exists $rows($check) $item]
            if {[dict exists $misses $check] && !$listed} {
                lappend problems "$item: [dict get $misses $check]"
            } elseif {[dict exists $misses $check]} {
                lappend lines "$item: listed miss in signoff/pending (twinpin:$check): [dict get $misses $check]"
                if {$check eq "admittance-fitted"} {
                    set number [lindex [dict get $rows($check) $item] 0]
                    set regression [fitted_regression $item $reasons($item,$number) $result]
                    if {$regression ne ""} {
                        lappend problems $regression
                    }
                }
            } elseif {$listed} {
                lappend problems "$item passes $check but stands in signoff/pending (line [lindex [dict get $rows($check) $item] 0]); remove the row"
            }
            if {$listed} {
                dict unset rows($check) $item
            }
        }
    }
    # a row of a cell left out of this run's cell list is not judged; a row of a measured cell
    # that names no measured pin is stale
    foreach check {admittance-fitted admittance-agreement admittance-miller} {
        dict for {item numbers} $rows($check) {
            if {[lindex [split $item /] 0] in $measured} {
                lappend problems "signoff/pending line [lindex $numbers 0] names $item, which this check did not measure"
            } else {
                lappend lines "signoff/pending line [lindex $numbers 0] ($item) is not judged, because its cell is not in this run"
            }
        }
    }
    return [list $problems $lines]
}

proc ::twinpin::admittance::check {kit corner cells} {
    set results [results $kit $corner $cells]
    set report [report_file $kit $corner $results]
    lassign [gate $kit $results] problems lines
    set pins [llength $results]
    set fitted 0
    set worst 0.0
    foreach result $results {
        if {[llength [dict get $result missed]] == 0} {
            incr fitted
            set worst [expr {max($worst, [dict get $result worst])}]
        }
    }
    foreach line $lines {
        puts "admittance: $line"
    }
    puts "admittance: wrote [::twinpin::jobs::relative $report]"
    if {[llength $problems]} {
        ::twinpin::fail "check admittance $kit $corner" "[llength $problems] unmet: [join $problems {; }]"
    }
    puts [format "admittance: %d of %d pins of %s %s in the fitted set, worst held-out error %.3f %% (bound 5 %%); every agreement and Miller part within 0.2 fF or 3 %% or listed" \
        $fitted $pins $kit $corner [expr {100 * $worst}]]
}

proc ::twinpin::admittance::sections_text {sections} {
    if {[llength $sections] == 0} {
        return "none"
    }
    set parts {}
    foreach section $sections {
        lassign $section conductance capacitance
        lappend parts [format "%.4g uS, %.4g fF" [expr {$conductance * 1e6}] [expr {$capacitance * 1e15}]]
    }
    return [join $parts "; "]
}

proc ::twinpin::admittance::report_file {kit corner results} {
    variable start
    variable stop
    variable per_decade
    variable bias_points
    set row ::twinpin::report::table_row
    set lines [list \
        "Generated by `make check-admittance` (`bin/twinpin check admittance $kit $corner`) [::twinpin::report::revision]." \
        "" \
        "# Input admittance of $kit $corner" \
        "" \
        "Each state is one AC analysis from [format %g $start] Hz to [format %g $stop] Hz at $per_decade points a decade,\
         repeated at $bias_points pin biases from 0 V to the supply, with the pin impedance fitted as C in series with\
         G-C sections on every other frequency and judged on the points held out. C is the low-frequency asymptote.\
         The charge column is C integrated over the bias by Simpson's rule and divided by the swing.\
         Sections are given at the middle bias. Capacitance is in fF." \
        "" \
        "## Pins" "" \
        [$row {Cell Pin States {Worst held-out error (%)} {Fitted set}}] \
        [$row {--- --- --- --- ---}]]
    foreach result $results {
        lappend lines [$row [list [dict get $result cell] [dict get $result pin] [dict size [dict get $result states]] \
            [format %.2f [expr {100 * [dict get $result worst]}]] \
            [expr {[llength [dict get $result missed]] ? "left out" : "yes"}]]]
    }

    lappend lines "" "## States" "" \
        [$row {Cell Pin State {C at 0 V} {C at supply} Charge {Highest order} {Worst held-out error (%)} {At bias (V)} {Sections at middle bias}}] \
        [$row [lrepeat 10 ---]]
    foreach result $results {
        dict for {key figure} [dict get $result states] {
            set values [dict get $figure values]
            set order [dict get $figure order]
            if {[llength [dict get $figure missed]]} {
                set order "none within 5 % at [join [dict get $figure missed] {, }] V"
            }
            lappend lines [$row [list [dict get $result cell] [dict get $result pin] [state_label [dict get $figure state]] \
                [femto [lindex $values 0]] [femto [lindex $values end]] [femto [dict get $figure charge]] $order \
                [format %.2f [expr {100 * [dict get $figure worst]}]] [format %.3g [dict get $figure worst_bias]] \
                [sections_text [dict get $figure middle_sections]]]]
        }
    }

    lappend lines "" "## Charge" "" \
        "The settled figure of make lib at the cell's fourth slew against the AC charge of the same state,\
         for every held state and every switching state whose output the pin drives. The bound is 0.2 fF or\
         3 % of the settled figure, whichever is larger. A three-state output measured with its driver off\
         has no settled figure, and a flip-flop's switching states capture nothing in a DC sweep, so\
         neither is compared." "" \
        [$row {Cell Pin Edge State Settled {AC charge} Difference Allowed Agrees}] \
        [$row [lrepeat 9 ---]]
    foreach result $results {
        foreach entry [dict get $result agreement] {
            lappend lines [$row [list [dict get $result cell] [dict get $result pin] [dict get $entry edge] \
                [state_label [dict get $entry state]] [femto [dict get $entry settled]] [femto [dict get $entry ac]] \
                [femto [expr {[dict get $entry ac] - [dict get $entry settled]}]] [femto [dict get $entry allowed]] \
                [expr {[dict get $entry pass] ? "yes" : "no"}]]]
        }
    }

    lappend lines "" "## Miller part" "" \
        "The Miller part of the capacitance report (settled switching less settled held) against the settled switching\
         figure less the AC charge of the held state behind it, within 0.2 fF or 3 %. Figures within the bound of\
         zero have no resolved sign. An edge written from its largest held figure has no Miller part." "" \
        [$row {Cell Pin Edge {Held state} {From charge} {From AC} Allowed {Sign resolved} Agrees}] \
        [$row [lrepeat 9 ---]]
    foreach result $results {
        foreach entry [dict get $result miller] {
            lappend lines [$row [list [dict get $result cell] [dict get $result pin] [dict get $entry edge] \
                [state_label [dict get $entry state]] [femto [dict get $entry charge]] [femto [dict get $entry ac]] \
                [femto [dict get $entry allowed]] [expr {[dict get $entry resolved] ? "yes" : "no"}] \
                [expr {[dict get $entry pass] ? "yes" : "no"}]]]
        }
    }

    set path [file join $::twinpin::home reports admittance_${kit}_$corner.md]
    ::twinpin::write_file $path [join $lines \n]\n
    return $path
}
