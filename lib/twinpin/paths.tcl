namespace eval ::twinpin::paths {
    variable bound 0.10

    # early rows timed fast that switch a pin whose held state is lighter than its switching one;
    # see held_class
    variable class_bound 0.20
    variable stage_tolerance 0.005
    variable delay 1e-10
    variable tail 1e-9
    variable step 5e-12
    variable extensions 5
    variable sequential {ff latch ff_bank latch_bank statetable bus bundle}
    variable analyses {max min}
    variable trees {}

    # seconds an OpenSTA run of the check may take, hundreds of times the longest measured
    # (0.21 s, the kit's library on buf_nand_fanout, hdll)
    variable sta_time_limit 120
}

proc ::twinpin::paths::folder {} {
    return [file join $::twinpin::home build paths]
}

# path selection

# cells a path can pass: combinational, one output with a function, a first input that switches
# it; every other cell goes into the variable LEFTNAME as {cell reason}, so that it is named
proc ::twinpin::paths::cells {tree {leftName {}}} {
    variable sequential
    if {$leftName ne ""} {
        upvar 1 $leftName left
    }
    set left {}
    set found {}
    foreach cell [::twinpin::liberty::children $tree cell] {
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        set reasons {}
        foreach type $sequential {
            if {[llength [::twinpin::liberty::children $cell $type]]} {
                lappend reasons "it has a $type group, and no path is timed through a stored state"
            }
        }
        set inputs {}
        set outputs {}
        foreach pin [::twinpin::liberty::children $cell pin] {
            set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
            set direction [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin direction {}]]
            set function [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin function {}]]
            set clock [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin clock false]]
            if {$clock eq "true"} {
                lappend reasons "$pin_name is a clock pin"
            }
            switch -- $direction {
                input {lappend inputs $pin_name}
                output {
                    if {$function ne ""} {
                        lappend outputs [list $pin_name $function $pin]
                    }
                }
                default {lappend reasons "$pin_name has direction [expr {$direction eq "" ? "none" : $direction}]"}
            }
        }
        if {[llength $inputs] == 0} {
            lappend reasons "it has no input"
        }
        if {[llength $outputs] != 1} {
            lappend reasons "it has [llength $outputs] outputs with a function, not one"
        }
        if {[llength $reasons]} {
            lappend left [list $name [join $reasons {; }]]
            continue
        }
        lassign [lindex $outputs 0] output function group
        set first [lindex $inputs 0]
        set timed 0
        foreach timing [::twinpin::liberty::children $group timing] {
            if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]] eq $first} {
                set timed 1
            }
        }

        # a three-state output is timed with its driver on
        set enable [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $group three_state {}]]
        if {$enable eq ""} {
            set switching [dict get [::twinpin::logic::sides $function $inputs $first] switching]
        } else {
            set switching [dict get [::twinpin::tristate::driven_sides $function $enable $inputs $first] switching]
        }
        if {!$timed} {
            lappend left [list $name "its first input $first has no timing group to $output"]
            continue
        }
        if {[llength $switching] == 0} {
            lappend left [list $name "its first input $first never switches $output"]
            continue
        }

        # OpenSTA adds an output's written capacitance to the load of the arcs that drive it, while
        # the tables were simulated with that capacitance inside the cell, so such a stage times
        # slow against ngspice by its own output capacitance
        if {[::twinpin::liberty::attribute_or $group capacitance {}] ne ""} {
            lappend left [list $name "OpenSTA adds the capacitance written on $output to the load of\
                $output's own arcs, which the tables already hold inside the simulated cell"]
            continue
        }
        lappend found [dict create name $name inputs $inputs first $first output $output \
            function $function switching $switching]
    }
    return $found
}

# flip-flops that can start a path: an ff group, one clock pin with a rising_edge group to the
# one output with a function
proc ::twinpin::paths::heads {tree} {
    set found {}
    foreach cell [::twinpin::liberty::children $tree cell] {
        if {[llength [::twinpin::liberty::children $cell ff]] != 1} {
            continue
        }
        set name [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
        set clocks {}
        set inputs {}
        set outputs {}
        foreach pin [::twinpin::liberty::children $cell pin] {
            set pin_name [::twinpin::liberty::unquote [lindex [dict get $pin names] 0]]
            set direction [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin direction {}]]
            if {$direction eq "input"} {
                lappend inputs $pin_name
                if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin clock false]] eq "true"} {
                    lappend clocks $pin_name
                }
            } elseif {$direction eq "output" && [::twinpin::liberty::attribute_or $pin function {}] ne ""} {
                lappend outputs [list $pin_name $pin]
            }
        }
        if {[llength $clocks] != 1 || [llength $outputs] != 1} {
            continue
        }
        lassign [lindex $outputs 0] output group
        foreach timing [::twinpin::liberty::children $group timing] {
            if {[::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]] eq [lindex $clocks 0]
                    && [::twinpin::liberty::attribute_or $timing timing_type {}] eq "rising_edge"} {
                lappend found [dict create name $name clock [lindex $clocks 0] output $output inputs $inputs]
                break
            }
        }
    }
    return $found
}

# one path a flip-flop, from its clock through Q and three combinational stages; the edge of
# such a path is Q's edge after the rising clock, and its head's other inputs are set by the
# preamble of its state, so they are never held by case analysis
proc ::twinpin::paths::head_paths {heads cells} {
    if {[llength $heads] && [llength $cells] == 0} {
        ::twinpin::fail paths "no combinational cell can follow a flip-flop in a path"
    }
    set byname [dict create]
    foreach cell $cells {
        dict set byname [dict get $cell name] $cell
    }
    set names [lsort -dictionary [dict keys $byname]]
    set paths {}
    set index 0
    foreach head $heads {
        set side {}
        foreach pin [dict get $head inputs] {
            if {$pin ne [dict get $head clock]} {
                dict set side $pin 0
            }
        }
        set stages [list [dict create instance u0 cell [dict get $head name] pin [dict get $head clock] \
            output [dict get $head output] side $side sense non_unate head 1]]
        for {set position 1} {$position <= 3} {incr position} {
            set cell [dict get $byname [lindex $names [expr {($index + $position - 1) % [llength $names]}]]]
            set choice [lindex [dict get $cell switching] 0]
            lappend stages [dict create instance u$position cell [dict get $cell name] \
                pin [dict get $cell first] output [dict get $cell output] \
                side [dict get $choice side] sense [dict get $choice sense]]
        }
        lappend paths [dict create name clock$index stages $stages head 1]
        incr index
    }
    return $paths
}

# chains of 3 to 6 stages, one path per cell but three at least; cells are taken in name
# order and rotated by one per path, and every further use of a cell takes its next
# switching side vector, so that a non-unate cell is timed in both senses
proc ::twinpin::paths::plan {cells} {
    if {[llength $cells] == 0} {
        ::twinpin::fail paths "no cell of the library can carry a path"
    }
    set byname [dict create]
    foreach cell $cells {
        dict set byname [dict get $cell name] $cell
    }
    set names [lsort -dictionary [dict keys $byname]]
    set count [llength $names]

    set paths {}
    set uses [dict create]
    for {set index 0} {$index < max(3, $count)} {incr index} {
        set stages {}
        for {set position 0} {$position < 3 + $index % 4} {incr position} {
            set cell [dict get $byname [lindex $names [expr {($index + $position) % $count}]]]
            set switching [dict get $cell switching]
            dict incr uses [dict get $cell name]
            set choice [lindex $switching [expr {([dict get $uses [dict get $cell name]] - 1) % [llength $switching]}]]
            lappend stages [dict create instance u$position cell [dict get $cell name] \
                pin [dict get $cell first] output [dict get $cell output] \
                side [dict get $choice side] sense [dict get $choice sense]]
        }
        lappend paths [dict create name path$index stages $stages]
    }

    # one path at least must invert, so turn a non-unate stage round when none does
    foreach path $paths {
        if {[inversions $path] % 2} {
            return $paths
        }
    }
    for {set index 0} {$index < [llength $paths]} {incr index} {
        set stages [dict get [lindex $paths $index] stages]
        for {set position 0} {$position < [llength $stages]} {incr position} {
            set stage [lindex $stages $position]
            foreach choice [dict get $byname [dict get $stage cell] switching] {
                if {[dict get $choice sense] ne [dict get $stage sense]} {
                    dict set stage side [dict get $choice side]
                    dict set stage sense [dict get $choice sense]
                    lset stages $position $stage
                    lset paths $index [dict replace [lindex $paths $index] stages $stages]
                    return $paths
                }
            }
        }
    }
    ::twinpin::fail paths "no path inverts an odd number of times and no stage can be turned round"
}

# paths named in sta/paths.list, each a line of a name and keys: slews (ns), stages
# (CELL:PIN or CELL:PIN:SENSE, where the pin switches the output in both senses), and optionally
# end (CELL:PIN placed on the last net), fanout (CELL:PIN placed on every net between stages,
# followed by a count of such inputs a net, 1 by default) and load (fF on the last net, 0 by
# default)
proc ::twinpin::paths::named {file kit cells {left_out {}} {skippedName {}}} {
    if {$skippedName ne ""} {
        upvar 1 $skippedName skipped
    }
    set skipped {}
    set byname [dict create]
    foreach cell $cells {
        dict set byname [dict get $cell name] $cell
    }
    set paths {}
    set number 0
    foreach line [split [::twinpin::read_file $file] \n] {
        incr number
        set where $file:$number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text} count] || $count % 2 != 1} {
            ::twinpin::fail $where "expected a name and key value pairs"
        }
        set name [lindex $text 0]

        # a path through a cell left out of the library is named and not timed, unless another
        # of its cells is missing too, which fails below
        set absent {}
        set unknown 0
        foreach {key value} [lrange $text 1 end] {
            if {$key ni {stages end fanout}} {
                continue
            }
            if {$key eq "fanout"} {
                set value [lrange $value 0 0]
            }
            foreach part $value {
                set short [lindex [split $part :] 0]
                if {![dict exists $byname ${kit}__$short]} {
                    if {$short ni $left_out} {
                        set unknown 1
                    } elseif {$short ni $absent} {
                        lappend absent $short
                    }
                }
            }
        }
        if {[llength $absent] && !$unknown} {
            lappend skipped [list $name "[join [lmap short $absent {string cat ${kit}__ $short}] {, }] left out of the written library"]
            continue
        }
        set entry [dict create load 0 end {} fanout {}]
        foreach {key value} [lrange $text 1 end] {
            if {$key ni {slews stages end fanout load}} {
                ::twinpin::fail $where "unknown key $key"
            }
            dict set entry $key $value
        }
        foreach key {slews stages} {
            if {![dict exists $entry $key] || [llength [dict get $entry $key]] == 0} {
                ::twinpin::fail $where "no $key"
            }
        }
        set slews {}
        set position 0
        foreach value [dict get $entry slews] {
            if {![string is double -strict $value] || $value <= 0.0} {
                ::twinpin::fail $where "slew '$value' is not a positive number of ns"
            }
            lappend slews slew$position [expr {$value * 1e-9}]
            incr position
        }
        set load [dict get $entry load]
        if {![string is double -strict $load] || $load < 0.0} {
            ::twinpin::fail $where "load '$load' is not a number of fF"
        }
        set stages {}
        set position 0
        foreach item [dict get $entry stages] {
            lassign [split $item :] short pin sense
            set cell [named_cell $where $kit $byname $short]
            if {$sense ni {"" positive negative}} {
                ::twinpin::fail $where "$item: sense '$sense' is neither positive nor negative"
            }
            set choices [pin_choices $where $cell $pin $sense]
            set senses [lsort -unique [lmap choice $choices {dict get $choice sense}]]
            if {[llength $senses] != 1} {
                ::twinpin::fail $where "$item: [dict get $cell name] $pin switches [dict get $cell output] in [llength $senses] senses; name one as CELL:PIN:positive or CELL:PIN:negative"
            }
            lappend stages [dict create instance u$position cell [dict get $cell name] pin $pin \
                output [dict get $cell output] side [dict get [lindex $choices 0] side] sense [lindex $senses 0]]
            incr position
        }
        set loads {}
        foreach key {fanout end} {
            if {[dict get $entry $key] eq ""} {
                continue
            }
            set count 1
            if {$key eq "fanout"} {
                if {[llength [dict get $entry $key]] > 2} {
                    ::twinpin::fail $where "fanout [dict get $entry $key]: expected CELL:PIN and a count"
                }
                lassign [dict get $entry $key] spec count
                if {$count eq ""} {
                    set count 1
                }
                if {![string is digit -strict $count] || $count < 1} {
                    ::twinpin::fail $where "fanout [dict get $entry $key]: count '$count' is not a whole number from 1"
                }
                set count [scan $count %d]
            } else {
                set spec [dict get $entry $key]
            }
            lassign [split $spec :] short pin
            set cell [named_cell $where $kit $byname $short]
            if {$pin ni [dict get $cell inputs]} {
                ::twinpin::fail $where "$key $spec: [dict get $cell name] has no input $pin"
            }
            set nets [expr {$key eq "end" ? [list [llength $stages]] : [lrange [net_positions [llength $stages]] 0 end-1]}]
            foreach net $nets {
                for {set copy 0} {$copy < $count} {incr copy} {
                    set instance [expr {$key eq "end" ? "uend" : "ufan$net"}]
                    if {$copy > 0} {
                        append instance _$copy
                    }
                    lappend loads [dict create instance $instance net $net \
                        cell [dict get $cell name] pin $pin output [dict get $cell output] \
                        inputs [dict get $cell inputs] function [dict get $cell function]]
                }
            }
        }
        lappend paths [dict create name $name stages $stages slews $slews load [expr {$load * 1e-15}] loads $loads]
    }
    return $paths
}

# positions of the nets after each stage, 1 to COUNT
proc ::twinpin::paths::net_positions {count} {
    set nets {}
    for {set net 1} {$net <= $count} {incr net} {
        lappend nets $net
    }
    return $nets
}

proc ::twinpin::paths::named_cell {where kit byname short} {
    set name ${kit}__$short
    if {![dict exists $byname $name]} {
        ::twinpin::fail $where "the library holds no $name that a path can pass"
    }
    return [dict get $byname $name]
}

# switching side vectors of a pin other than the cell's first input
proc ::twinpin::paths::pin_choices {where cell pin sense} {
    if {$pin ni [dict get $cell inputs]} {
        ::twinpin::fail $where "[dict get $cell name] has no input $pin"
    }
    set choices {}
    foreach choice [dict get [::twinpin::logic::sides [dict get $cell function] [dict get $cell inputs] $pin] switching] {
        if {$sense eq "" || [dict get $choice sense] eq "${sense}_unate"} {
            lappend choices $choice
        }
    }
    return $choices
}

proc ::twinpin::paths::inversions {path} {
    set count 0
    foreach stage [dict get $path stages] {
        if {[dict get $stage sense] eq "negative_unate"} {
            incr count
        }
    }
    return $count
}

proc ::twinpin::paths::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# output edge of every stage for an input edge, or for Q's edge where a flip-flop heads the path
proc ::twinpin::paths::stage_edges {path edge} {
    set edges {}
    foreach stage [dict get $path stages] {
        if {[dict exists $stage head]} {
            lappend edges $edge
            continue
        }
        if {[dict get $stage sense] eq "negative_unate"} {
            set edge [opposite $edge]
        }
        lappend edges $edge
    }
    return $edges
}

proc ::twinpin::paths::output_edge {path edge} {
    return [lindex [stage_edges $path $edge] end]
}

proc ::twinpin::paths::cell_names {path} {
    set names {}
    foreach stage [dict get $path stages] {
        lappend names [dict get $stage cell]
    }
    return $names
}

proc ::twinpin::paths::net {path position} {
    set last [llength [dict get $path stages]]
    if {$position == 0} {
        return path_in
    }
    if {$position == $last} {
        return path_out
    }
    return n$position
}

proc ::twinpin::paths::side_port {stage pin} {
    return [dict get $stage instance]_$pin
}

# cells placed on the last net as its load, none for a planned path
proc ::twinpin::paths::loads {path} {
    if {[dict exists $path loads]} {
        return [dict get $path loads]
    }
    return {}
}

# the OpenSTA side

proc ::twinpin::paths::verilog {path} {
    set ports {path_in path_out}
    set declarations {"  input path_in;" "  output path_out;"}
    set wires {}
    set instances {}
    set position 0
    foreach stage [dict get $path stages] {
        set connections [list ".[dict get $stage pin]([net $path $position])"]
        dict for {pin level} [dict get $stage side] {
            set port [side_port $stage $pin]
            lappend ports $port
            lappend declarations "  input $port;"
            lappend connections ".$pin\($port\)"
        }
        incr position
        lappend connections ".[dict get $stage output]([net $path $position])"
        if {$position < [llength [dict get $path stages]]} {
            lappend wires "  wire [net $path $position];"
        }
        lappend instances "  [dict get $stage cell] [dict get $stage instance] ([join $connections {, }]);"
    }
    foreach load [loads $path] {
        set connections [list ".[dict get $load pin]([net $path [dict get $load net]])"]
        foreach pin [dict get $load inputs] {
            if {$pin ne [dict get $load pin]} {
                set port [side_port $load $pin]
                lappend ports $port
                lappend declarations "  input $port;"
                lappend connections ".$pin\($port\)"
            }
        }
        set wire [dict get $load instance]_[dict get $load output]
        lappend wires "  wire $wire;"
        lappend connections ".[dict get $load output]($wire)"
        lappend instances "  [dict get $load cell] [dict get $load instance] ([join $connections {, }]);"
    }
    return "module [dict get $path name] ([join $ports {, }]);\n[join [concat $declarations $wires] \n]\n\n[join $instances \n]\nendmodule\n"
}

# slews are {label seconds ...}, the load is in farads. Side inputs are left free, so that a
# late path takes the slowest when condition of each arc and an early path the fastest; their
# own arcs are disabled, because a side port's arrival would set the slew at the output, and the
# edge at every stage output is named, which picks the sense of a stage that has both
proc ::twinpin::paths::sta_script {path library verilog slews load} {
    variable analyses
    set disables {}
    set clock ""
    set from {-$edge_from [get_ports path_in]}
    set stages [dict get $path stages]
    foreach stage [concat $stages [loads $path]] {
        set instance [dict get $stage instance]
        set pins [expr {[dict exists $stage inputs] ? [dict get $stage inputs] : [dict keys [dict get $stage side]]}]
        foreach pin $pins {
            if {$pin ne [dict get $stage pin]} {
                lappend disables "set_disable_timing -from $pin -to [dict get $stage output] \[get_cells $instance\]"
            }
        }
    }
    set head [lindex $stages 0]
    if {[dict exists $head head]} {
        set clock "create_clock -name clock -period 1000000 \[get_ports path_in\]\nset_propagated_clock \[all_clocks\]"
        set from "-rise_from \[get_pins [dict get $head instance]/[dict get $head pin]\]"
    }
    set reports {}
    foreach {label seconds} $slews {
        lappend reports "set_input_transition [::twinpin::deck::number [expr {$seconds * 1e12}]] \[get_ports path_in\]"
        foreach analysis $analyses {
            foreach edge {rise fall} {
                set route [string map [list {$edge} $edge] $from]
                set outs [stage_edges $path $edge]
                foreach stage [lrange $stages 0 end-1] out [lrange $outs 0 end-1] {
                    append route " -${out}_through \[get_pins [dict get $stage instance]/[dict get $stage output]\]"
                }
                set out [lindex $outs end]
                lappend reports "puts \"twinpin path [dict get $path name] $analysis $label $edge $out\"" \
                    "report_checks -unconstrained -path_delay $analysis $route -${out}_to \[get_ports path_out\] -format full -fields {slew cap input_pins} -digits 4"
            }
        }
    }
    set map [list @LIBRARY@ $library @VERILOG@ $verilog @TOP@ [dict get $path name] \
        @DISABLES@ [join $disables \n] @CLOCK@ $clock @LOAD@ [::twinpin::deck::number [expr {$load * 1e15}]] \
        @REPORTS@ [join $reports \n]]
    return [::twinpin::fill_template [file join $::twinpin::home sta paths.tcl] $map]
}

proc ::twinpin::paths::sta_command {} {
    return [::twinpin::tool_command sta STA paths OpenSTA]
}

# runs the script in FOLDER and returns the path of its log
proc ::twinpin::paths::run_sta {folder script} {
    return [lindex [run_scripts [list $folder $script]] 0]
}

# runs every script of {FOLDER SCRIPT ...} in its folder at once and returns their logs;
# the first failed run stops the check, a run past the time limit by name and any other with
# its first error or warning line
proc ::twinpin::paths::run_scripts {runs} {
    variable sta_time_limit
    set command [concat timeout --kill-after=10 $sta_time_limit [sta_command]]
    set started {}
    foreach {folder script} $runs {
        set file [file join $folder sta.tcl]
        set log [file join $folder sta.log]
        ::twinpin::write_file $file $script
        file delete $log
        lappend started $log [open |[list {*}$command -no_init -no_splash -exit $file >$log 2>@1] w]
    }
    set failed {}
    set late {}
    foreach {log channel} $started {
        if {[catch {close $channel} message options]} {
            lappend failed $log
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
                lappend late $log
            }
        }
    }
    set logs {}
    foreach {log channel} $started {
        if {$log in $late} {
            ::twinpin::fail $log "OpenSTA passed its time limit of $sta_time_limit s"
        }
        if {$log in $failed} {
            set lines [split [string trim [::twinpin::read_file $log]] \n]
            set first [lsearch -inline -regexp $lines {^(Error|Warning)}]
            if {$first eq ""} {
                set first [lindex $lines end]
            }
            ::twinpin::fail $log "OpenSTA failed: $first"
        }
        lappend logs $log
    }
    return $logs
}

# strict reader of the log of sta/paths.tcl: every line must be known, so a warning, an
# error, "No paths found." or a cut report all stop the check; times and loads come back
# in seconds and farads, scaled by the units block at the end of the log
proc ::twinpin::paths::parse_report {text source} {
    set lines [split [string trimright $text] \n]
    set count [llength $lines]
    set number 0
    set reports {}
    set units {}
    while {$number < $count} {
        set line [lindex $lines $number]
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        check_line $source $number $line
        if {[regexp {^twinpin path (\S+) (max|min) (\S+) (rise|fall) (rise|fall)$} $line - top analysis label edge out]} {
            set report [parse_path $lines number $source $analysis]
            lappend reports [dict merge [dict create top $top analysis $analysis label $label edge $edge out $out line $number] $report]
        } elseif {$line eq "twinpin units"} {
            set units [parse_units $lines number $source]
        } else {
            ::twinpin::fail $source:$number "unexpected line in the OpenSTA log: [string trim $line]"
        }
    }
    if {![dict exists $units time] || ![dict exists $units capacitance]} {
        ::twinpin::fail $source:$count "the OpenSTA log ends without its time and capacitance units"
    }
    set scaled {}
    foreach report $reports {
        dict set report delay [expr {[dict get $report delay] * [dict get $units time]}]
        set stages {}
        foreach stage [dict get $report stages] {
            foreach key {slew delay out_slew} {
                dict set stage $key [expr {[dict get $stage $key] * [dict get $units time]}]
            }
            dict set stage load [expr {[dict get $stage load] * [dict get $units capacitance]}]
            lappend stages $stage
        }
        dict set report stages $stages
        lappend scaled $report
    }
    return $scaled
}

proc ::twinpin::paths::check_line {source number line} {
    if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
        ::twinpin::fail $source:$number "OpenSTA: [string trim $line]"
    }
}

proc ::twinpin::paths::next_line {lines numberName source what} {
    upvar 1 $numberName number
    if {$number >= [llength $lines]} {
        ::twinpin::fail $source:$number "the OpenSTA log ends where $what was expected"
    }
    set line [lindex $lines $number]
    incr number
    check_line $source $number $line
    return $line
}

proc ::twinpin::paths::expect {lines numberName source pattern what} {
    upvar 1 $numberName number
    set line [next_line $lines number $source $what]
    if {![regexp $pattern $line]} {
        ::twinpin::fail $source:$number "expected $what, found: [string trim $line]"
    }
    return $line
}

proc ::twinpin::paths::parse_path {lines numberName source analysis} {
    upvar 1 $numberName number
    set line [expect $lines number $source {^Startpoint: \S+ \((input port|rising edge-triggered flip-flop clocked by \S+)\)$} "the start point"]
    regexp {^Startpoint: (\S+)} $line - start
    set line [expect $lines number $source {^Endpoint: \S+ \(output port\)$} "the end point"]
    regexp {^Endpoint: (\S+)} $line - end
    expect $lines number $source {^Path Group: unconstrained$} "the unconstrained path group"
    expect $lines number $source "^Path Type: $analysis\$" "the $analysis path type"
    expect $lines number $source {^\s*$} "a blank line"
    expect $lines number $source {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} "the column titles"
    expect $lines number $source {^-+$} "a rule"

    set rows {}
    set arrival {}
    while {$arrival eq ""} {
        set line [next_line $lines number $source "a path row"]
        if {[regexp {^\s+(-?[0-9]+\.[0-9]+)\s+data arrival time$} $line - arrival]} {
            break
        }
        if {![regexp {^((?:\s+-?[0-9]+\.[0-9]+){2,4})\s+([v^])\s+(\S.*)$} $line - numbers mark description]} {
            ::twinpin::fail $source:$number "unparsed path row: [string trim $line]"
        }
        set values [regexp -all -inline {\S+} $numbers]
        set row [dict create line $number edge [expr {$mark eq "^" ? "rise" : "fall"}] \
            description $description decimals [string length [lindex [split [lindex $values end] .] 1]]]
        foreach key [lrange {cap slew delay time} end-[expr {[llength $values] - 1}] end] value $values {
            dict set row $key $value
        }
        lappend rows $row
    }
    expect $lines number $source {^-+$} "a rule"
    expect $lines number $source {^\(Path is unconstrained\)$} "the unconstrained path note"

    # running times must add up, which also catches a garbled number
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set allowed [expr {2.0 * 10.0 ** -[dict get $row decimals]}]
            if {abs($previous + [dict get $row delay] - [dict get $row time]) > $allowed} {
                ::twinpin::fail $source:[dict get $row line] "time [dict get $row time] is not [dict get $row delay] after $previous"
            }
        }
        set previous [dict get $row time]
    }
    if {![llength $rows] || abs($previous - $arrival) > 1e-9} {
        ::twinpin::fail $source:$number "arrival time $arrival is not the time of the last row"
    }

    lassign [stages $rows $start $end $source] begin stages
    return [dict create start $start end $end delay [expr {$arrival - $begin}] stages $stages]
}

# rows to {start time, stages}: an input pin row and an output pin row per instance
proc ::twinpin::paths::stages {rows start end source} {
    set begin {}
    set stages {}
    set stage {}
    set finished 0
    foreach row $rows {
        set where $source:[dict get $row line]
        set description [dict get $row description]
        if {$description eq "input external delay"} {
            continue
        }
        if {![regexp {^(\S+) \((\S+)\)$} $description - name reference] || ![dict exists $row slew]} {
            ::twinpin::fail $where "unparsed pin in a path row: $description"
        }
        if {$finished} {
            ::twinpin::fail $where "row after the end point $end"
        }
        if {$name eq $start && $begin eq ""} {
            set begin [dict get $row time]
            continue
        }

        # a flip-flop start point is an instance, whose clock pin row also opens its stage
        if {$begin eq "" && [string match $start/* $name]} {
            set begin [dict get $row time]
        }
        if {$begin eq ""} {
            ::twinpin::fail $where "path row before the start point $start"
        }
        if {$name eq $end} {
            if {$stage ne ""} {
                ::twinpin::fail $where "instance [dict get $stage instance] has no output row"
            }
            set finished 1
            continue
        }
        if {![regexp {^(.+)/([^/]+)$} $name - instance pin]} {
            ::twinpin::fail $where "pin $name belongs to no instance"
        }
        if {$stage eq ""} {
            if {[dict exists $row cap]} {
                ::twinpin::fail $where "instance $instance starts with an output row"
            }
            set stage [dict create instance $instance cell $reference pin $pin \
                in_edge [dict get $row edge] slew [dict get $row slew]]
        } else {
            if {![dict exists $row cap] || $instance ne [dict get $stage instance]} {
                ::twinpin::fail $where "instance [dict get $stage instance] has no output row"
            }
            dict set stage output $pin
            dict set stage out_edge [dict get $row edge]
            dict set stage load [dict get $row cap]
            dict set stage delay [dict get $row delay]
            dict set stage out_slew [dict get $row slew]
            lappend stages $stage
            set stage {}
        }
    }
    if {$begin eq "" || !$finished} {
        ::twinpin::fail $source "path from $start to $end is incomplete"
    }
    return [list $begin $stages]
}

proc ::twinpin::paths::parse_units {lines numberName source} {
    upvar 1 $numberName number
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    set units {}
    while {$number < [llength $lines]} {
        set line [next_line $lines number $source "a unit"]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+([0-9.]+)([fpnum]?)([A-Za-z]+)\s*$} $line - quantity factor prefix base]} {
            ::twinpin::fail $source:$number "unparsed unit line: [string trim $line]"
        }
        if {$quantity eq "time" && $base eq "s" || $quantity eq "capacitance" && [string tolower $base] eq "f"} {
            dict set units $quantity [expr {$factor * [dict get $scales $prefix]}]
        }
    }
    return $units
}

proc ::twinpin::paths::tree {library} {
    variable trees
    if {![dict exists $trees $library]} {
        dict set trees $library [lindex [::twinpin::liberty::parse_file $library] 0]
    }
    return [dict get $trees $library]
}

# a library's own tables for one stage, in seconds: of the groups of the stage's sense, the one
# of the largest delay for a late (max) path and of the least for an early (min) one, as OpenSTA
# takes them where the side inputs are free, the first on a tie. A flip-flop heading the path
# takes those of its clock pin's rising_edge groups that hold a table of the stage's output edge,
# whatever sense they state, since the kit's hdll dfrtp_1 splits CLK to Q into a positive_unate
# group of rising tables and a negative_unate one of falling tables, where the written libraries
# give one non_unate group. Returns the delay and that group's own output transition.
proc ::twinpin::paths::stage_arc {library stage slew load {analysis max}} {
    set header [::twinpin::kit::header $library]
    set cell [::twinpin::liberty::child [tree $library] cell [dict get $stage cell]]
    set output [::twinpin::liberty::child $cell pin [dict get $stage output]]
    set found {}
    foreach timing [::twinpin::liberty::children $output timing] {
        set related [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing related_pin {}]]
        set sense [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_sense {}]]
        set type [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $timing timing_type {}]]
        if {$related ne [dict get $stage pin]} {
            continue
        }
        if {[dict exists $stage head] ? $type eq "rising_edge" && [llength [::twinpin::liberty::children $timing cell_[dict get $stage out_edge]]]
                : $sense in [list [dict get $stage sense] non_unate]} {
            lappend found $timing
        }
    }
    set where "$library [dict get $stage cell] [dict get $stage pin] to [dict get $stage output]"
    if {[llength $found] == 0} {
        ::twinpin::fail $where "no [expr {[dict exists $stage head] ? "rising_edge timing group with a cell_[dict get $stage out_edge] table" : "[dict get $stage sense] timing group"}]"
    }
    if {$analysis ni {max min}} {
        ::twinpin::fail $where "analysis $analysis is neither max nor min"
    }
    set time [dict get $header time_unit]
    set x [expr {$slew / $time}]
    set y [expr {$load / [dict get $header capacitance_unit]}]
    set edge [dict get $stage out_edge]
    set chosen {}
    foreach timing $found {
        set delay [group_value $where $timing cell_$edge $x $y]
        if {$chosen eq "" || ($analysis eq "max" ? $delay > [lindex $chosen 0] : $delay < [lindex $chosen 0])} {
            set chosen [list $delay $timing]
        }
    }
    lassign $chosen delay timing
    return [list [expr {$delay * $time}] [expr {[group_value $where $timing ${edge}_transition $x $y] * $time}]]
}

# one table of a timing group at a point in library units
proc ::twinpin::paths::group_value {where timing name x y} {
    set table [lindex [::twinpin::liberty::children $timing $name] 0]
    if {$table eq ""} {
        ::twinpin::fail $where "no $name table"
    }
    set rows {}
    foreach text [lindex [::twinpin::liberty::complexes $table values] 0] {
        lappend rows [::twinpin::liberty::numbers $text]
    }
    set index_1 [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_1] 0 0]]
    set index_2 [::twinpin::liberty::numbers [lindex [::twinpin::liberty::complexes $table index_2] 0 0]]
    return [::twinpin::num::interpolate $index_1 $index_2 $rows $x $y]
}

proc ::twinpin::paths::table_delay {library stage slew load {analysis max}} {
    return [lindex [stage_arc $library $stage $slew $load $analysis] 0]
}

# a path timed along its own arcs: every stage takes the group of stage_arc at the transition
# that the previous stage's group gave, the first the input slew, on the net loads of OpenSTA's
# report. OpenSTA itself merges the slew at an output over every arc into it, so its figure
# differs from this one wherever those arcs give different transitions. CONDITIONS are OpenSTA's
# stages of one report, each with its load and output edge. Returns seconds.
proc ::twinpin::paths::along {library path analysis slew conditions} {
    set stages [dict get $path stages]
    if {[llength $conditions] != [llength $stages]} {
        ::twinpin::fail [dict get $path name] "[llength $conditions] stage conditions for [llength $stages] stages"
    }
    set total 0.0
    foreach stage $stages condition $conditions {
        lassign [stage_arc $library [dict replace $stage out_edge [dict get $condition out_edge]] \
            $slew [dict get $condition load] $analysis] delay slew
        set total [expr {$total + $delay}]
    }
    return $total
}

# the ngspice side

proc ::twinpin::paths::runs {context slews edges_out} {
    set vdd [dict get $context vdd]
    set runs {}
    foreach {label seconds} $slews {
        foreach {edge out} $edges_out {
            set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
            lappend runs [dict create label $label slew $seconds edge $edge out $out \
                ramp [::twinpin::deck::ramp [dict get $context header] $seconds] \
                start $start end [expr {$vdd - $start}]]
        }
    }
    return $runs
}

# runs of a path that a flip-flop heads: the clock rises after the preamble of the state in
# which Q takes the edge, D at the other level; Q waits as for the cell's largest load
proc ::twinpin::paths::head_runs {context slews edges_out} {
    set roles [::twinpin::sequential::roles $context]
    set vdd [dict get $context vdd]
    set clock [dict get $roles clock]
    set active [dict get $roles clock_active]
    set load [expr {[lindex [dict get $context info index_2] end] * [dict get $context capacitance_unit]}]
    set runs {}
    foreach {label seconds} $slews {
        foreach {edge out} $edges_out {
            set stored [expr {$edge eq "fall"}]
            set levels [dict create $clock [expr {1 - $active}] [dict get $roles data] [expr {1 - $stored}]]
            if {[dict get $roles clear] ne ""} {
                dict set levels [dict get $roles clear] [expr {1 - [dict get $roles clear_active]}]
            }
            set preamble [::twinpin::sequential::preamble $context $roles $levels $stored $clock $load]
            lappend runs [dict create label $label slew $seconds edge $edge out $out \
                ramp [::twinpin::deck::ramp [dict get $context header] $seconds] \
                start [expr {(1 - $active) * $vdd}] end [expr {$active * $vdd}] \
                pin $clock input_edge [expr {$active ? "rise" : "fall"}] output [dict get $roles output] state_net n1 \
                out_before [::twinpin::sequential::output_level $roles $stored] \
                side [::twinpin::sequential::side $roles $levels $stored $clock] \
                phases [dict get $preamble phases] times [dict get $preamble times] t0 [dict get $preamble t0]]
        }
    }
    return $runs
}

# contexts is a dict cell -> deck context
proc ::twinpin::paths::deck {path contexts load runs} {
    variable delay
    variable tail
    variable step
    variable extensions
    set context [dict get $contexts [dict get [lindex [dict get $path stages] 0] cell]]
    set header [dict get $context header]
    set vdd [dict get $context vdd]

    set includes {}
    set supplies [dict create]
    set sides {}
    set head_nodes {}
    set instances {}
    set saves [list v(path_in)]
    set position 0
    foreach stage [dict get $path stages] {
        set cell [dict get $stage cell]
        set own [dict get $contexts $cell]
        place_cell $path $own $header includes supplies
        set nodes {}
        foreach port [dict get $own ports] {
            if {$port eq [dict get $stage pin]} {
                lappend nodes [net $path $position]
            } elseif {$port eq [dict get $stage output]} {
                lappend nodes [net $path [expr {$position + 1}]]
            } elseif {[dict exists $own info pg_pins $port]} {
                lappend nodes $port
            } else {
                set node [side_port $stage $port]
                if {[dict exists $stage head]} {
                    dict set head_nodes $port [list vside_$node $node]
                } elseif {[dict exists $stage side $port]} {
                    set level [expr {[dict get $stage side $port] * $vdd}]
                    lappend sides "vside_$node $node 0 dc [::twinpin::deck::number $level]"
                }
                lappend nodes $node
            }
        }
        if {[dict exists $stage head]} {
            dict set head_nodes [dict get $stage pin] {vin path_in}
        }
        lappend instances "x[dict get $stage instance] [join $nodes { }] $cell"
        incr position
        lappend saves v([net $path $position])
    }

    # load cells on their nets, each side input at the level of the load's state
    foreach cell_load [loads $path] {
        set cell [dict get $cell_load cell]
        set own [dict get $contexts $cell]
        place_cell $path $own $header includes supplies
        set nodes {}
        foreach port [dict get $own ports] {
            if {$port eq [dict get $cell_load pin]} {
                lappend nodes [net $path [dict get $cell_load net]]
            } elseif {$port eq [dict get $cell_load output]} {
                lappend nodes [dict get $cell_load instance]_$port
            } elseif {[dict exists $own info pg_pins $port]} {
                lappend nodes $port
            } else {
                if {![dict exists $cell_load side $port]} {
                    ::twinpin::fail [dict get $path name] "load [dict get $cell_load instance] has no level for $port"
                }
                set node [side_port $cell_load $port]
                lappend sides "vside_$node $node 0 dc [::twinpin::deck::number [expr {[dict get $cell_load side $port] * $vdd}]]"
                lappend nodes $node
            }
        }
        lappend instances "x[dict get $cell_load instance] [join $nodes { }] $cell"
    }

    # compose makes a scalar of a single value, which cannot be indexed, so one run is given twice
    set padded $runs
    if {[llength $runs] == 1} {
        lappend padded [lindex $runs 0]
    }
    set vectors [::twinpin::deck::run_vectors $padded {run_start start run_end end run_ramp ramp}]
    lappend vectors [::twinpin::deck::compose run_out_rise [lmap run $padded {expr {[dict get $run out] eq "rise"}}]]

    # runs of several states set the side levels of each run
    set alters {}
    if {[dict exists [lindex $runs 0] levels]} {
        foreach node [dict keys [dict get [lindex $runs 0] levels]] {
            lappend vectors [::twinpin::deck::compose run_level_$node [lmap run $padded {expr {[dict get $run levels $node] * $vdd}}]]
            lappend alters "  alter vside_$node dc = run_level_$node\[k\]"
        }
    }

    # a flip-flop at the head takes the preamble of its state on every input, path_in included
    if {[dict size $head_nodes]} {
        set pin [dict get [lindex [dict get $path stages] 0] pin]
        lassign [::twinpin::sequential::sources $context $pin $padded $head_nodes] sources more waveforms
        foreach line [split $sources \n] {
            if {[lindex $line 0] ne "vin"} {
                lappend sides $line
            }
        }
        lappend vectors {*}$more
    } else {
        set waveforms [join [list \
            "  let v0 = run_start\[k\]" \
            "  let v1 = run_end\[k\]" \
            "  let t0 = [::twinpin::deck::number $delay]" \
            "  let t1 = t0 + run_ramp\[k\]" \
            "  alter @vin\[pwl\] = \[ 0 \$&v0 \$&t0 \$&v0 \$&t1 \$&v1 1 \$&v1 \]"] \n]
    }
    set high [expr {$vdd * ([dict get $header slew_upper_threshold_pct_rise] + 100.0) / 200.0}]
    set low [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 200.0}]

    set map [list \
        @PATH@ [dict get $path name] \
        @CELLS@ [join [cell_names $path] " "] \
        @CORNER@ [dict get $context corner] \
        @MODELS@ [dict get $context models] \
        @SECTION@ [dict get $context section] \
        @INCLUDES@ [join $includes \n] \
        @TEMP@ [::twinpin::deck::number [dict get $context temperature]] \
        @SUPPLIES@ [join [dict values $supplies] \n] \
        @INPUT@ path_in \
        @SIDES@ [join $sides \n] \
        @INSTANCES@ [join $instances \n] \
        @OUTPUT@ path_out \
        @LOAD@ [::twinpin::deck::number $load] \
        @SAVES@ [join $saves " "] \
        @VECTORS@ [join $vectors \n] \
        @WAVEFORMS@ [join [concat $alters [list $waveforms]] \n] \
        @TAIL@ [::twinpin::deck::number $tail] \
        @STEP@ [::twinpin::deck::number $step] \
        @EXTENSIONS@ $extensions \
        @OUT_HIGH@ [::twinpin::deck::number $high] \
        @OUT_LOW@ [::twinpin::deck::number $low] \
        @RUNS@ [llength $runs] \
        @RAW@ path.raw]
    return [::twinpin::deck::fill path $map]
}

# the netlist and supplies of one cell of a path deck, each included once; supplies of one
# name must agree
proc ::twinpin::paths::place_cell {path own header includesName suppliesName} {
    upvar 1 $includesName includes $suppliesName supplies
    set include ".include \"[dict get $own netlist]\""
    if {$include ni $includes} {
        lappend includes $include
    }
    foreach line [split [::twinpin::deck::supplies [dict get $own info] $header] \n] {
        set name [lindex $line 0]
        if {[dict exists $supplies $name] && [dict get $supplies $name] ne $line} {
            ::twinpin::fail [dict get $path name] "[dict get $own cell] needs '$line' but another cell has '[dict get $supplies $name]'"
        }
        dict set supplies $name $line
    }
}

proc ::twinpin::paths::measure {context folder index run plot} {
    variable delay
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set where "$folder (run $index)"
    set time [::twinpin::raw::vector $plot time]
    set input [::twinpin::raw::vector $plot v(path_in)]
    set output [::twinpin::raw::vector $plot v(path_out)]
    set edge [dict get $run edge]
    set out [dict get $run out]
    set after [lindex $time 0]
    set start $delay

    # behind a flip-flop the input is its clock, and the preamble's own edges come before t0
    if {[dict exists $run state_net]} {
        ::twinpin::sequential::check_state $where [dict replace $run edge [dict get $run input_edge]] $time \
            [::twinpin::raw::vector $plot v([dict get $run state_net])] $vdd
        set edge [dict get $run input_edge]
        set after [dict get $run t0]
        set start $after
    }
    set in_level [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
    set out_level [expr {$vdd * [dict get $header output_threshold_pct_$out] / 100.0}]
    if {[catch {
        set t_in [::twinpin::num::crossing $time $input $in_level $edge $after]
        set t_out [::twinpin::num::crossing $time $output $out_level $out $start]
    } message]} {
        ::twinpin::fail $where "path output did not complete its $out edge: $message"
    }
    set seconds [expr {$t_out - $t_in}]
    if {!($seconds > 0.0 && $seconds < 1e-7)} {
        ::twinpin::fail $where "path delay $seconds s is out of range"
    }
    return $seconds
}

# comparison

proc ::twinpin::paths::relative_error {delay spice} {
    if {![::twinpin::finite $delay] || ![::twinpin::finite $spice] || $spice <= 0.0} {
        ::twinpin::fail paths "cannot compare delay $delay with ngspice delay $spice"
    }
    return [expr {($delay - $spice) / $spice}]
}

# the row of the largest error magnitude, the first one on a tie
proc ::twinpin::paths::worst {rows} {
    if {[llength $rows] == 0} {
        ::twinpin::fail paths "no path was timed"
    }
    set worst {}
    foreach row $rows {
        set error [dict get $row error]
        if {![::twinpin::finite $error]} {
            ::twinpin::fail paths "error of [dict get $row path] is not a number: $error"
        }
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst $row
        }
    }
    return $worst
}

proc ::twinpin::paths::describe {row} {
    set analysis [expr {[dict exists $row analysis] ? " [dict get $row analysis]" : ""}]
    return [format "%s%s %s at slew %.1f ps" [dict get $row path] $analysis [dict get $row edge] [expr {[dict get $row slew] * 1e12}]]
}

# the bound of a row: its own where it has one, else the path bound
proc ::twinpin::paths::row_bound {row} {
    variable bound
    if {[dict exists $row bound]} {
        return [dict get $row bound]
    }
    return $bound
}

# fails on the row whose error is the largest share of its bound, the first on a tie, where
# that share passes 1; LIMIT, where given, is every row's bound. Returns the row of the largest
# error magnitude.
proc ::twinpin::paths::judge {rows {limit {}}} {
    set worst [worst $rows]
    set chosen {}
    set share 0.0
    foreach row $rows {
        set own [expr {$limit eq "" ? [row_bound $row] : $limit}]
        if {![string is double -strict $own] || $own <= 0.0} {
            ::twinpin::fail [describe $row] "bound '$own' is not a positive number"
        }
        set part [expr {abs([dict get $row error]) / $own}]
        if {$chosen eq "" || $part > $share} {
            set chosen [dict replace $row bound $own]
            set share $part
        }
    }
    if {$share > 1.0} {
        ::twinpin::fail [describe $chosen] [format "the library timed along the path is off ngspice by %+.2f %%, more than %g %%, on the path %s" \
            [expr {100.0 * [dict get $chosen error]}] [expr {100.0 * [dict get $chosen bound]}] [dict get $chosen cells]]
    }
    return $worst
}

# 1 where a pin's range bottom for an input edge lies more than the path bound below its written
# capacitance of that edge, that is where a state held by the side inputs draws that much less
# charge than the switching one that is written; 0 where it does not or the pin has no range
proc ::twinpin::paths::held_light {library cell pin edge} {
    variable bound
    set where "$library $cell $pin"
    set group [::twinpin::liberty::child [::twinpin::liberty::child [tree $library] cell $cell] pin $pin]
    set ranges [::twinpin::liberty::complexes $group ${edge}_capacitance_range]
    if {[llength $ranges] == 0} {
        return 0
    }
    set range [lindex $ranges 0]
    set written [::twinpin::liberty::attribute_or $group ${edge}_capacitance {}]
    if {[llength $ranges] != 1 || [llength $range] != 2 || $written eq ""} {
        ::twinpin::fail $where "${edge}_capacitance_range needs two numbers and a ${edge}_capacitance beside it"
    }
    lassign [lmap value [concat [list $written] $range] {::twinpin::liberty::unquote $value}] written bottom top
    foreach value [list $written $bottom $top] {
        if {![string is double -strict $value] || $value <= 0.0} {
            ::twinpin::fail $where "${edge}_capacitance or its range holds '$value', not a positive number"
        }
    }
    return [expr {$bottom < (1.0 - $bound) * $written}]
}

# 1 for an early row where a pin that the path switches after its input is held_light for the
# edge it takes, since OpenSTA loads that pin's net with the held bottom on every early path
# through it, and 0 otherwise
proc ::twinpin::paths::held_class {library path analysis edge} {
    if {$analysis ne "min"} {
        return 0
    }
    set stages [dict get $path stages]
    foreach stage [lrange $stages 1 end] in [lrange [stage_edges $path $edge] 0 end-1] {
        if {[held_light $library [dict get $stage cell] [dict get $stage pin] $in]} {
            return 1
        }
    }
    return 0
}

# the bound of a row: the class bound where the row is in the class and timed fast, which is the
# side that held bottoms err to; the path bound where it is slow or outside the class
proc ::twinpin::paths::bound_of {class error} {
    variable bound
    variable class_bound
    if {![::twinpin::finite $error]} {
        ::twinpin::fail paths "error '$error' is not a number"
    }
    return [expr {$class && $error < 0.0 ? $class_bound : $bound}]
}

proc ::twinpin::paths::line {row} {
    return [format "%-16s %-3s %-4s slew %7.1f ps   along %8.2f ps   ngspice %8.2f ps   error %+6.2f %% of %2g %%   OpenSTA %8.2f ps %+6.2f %%   kit %8.2f ps %+6.2f %%" \
        [dict get $row path] [dict get $row analysis] [dict get $row edge] [expr {[dict get $row slew] * 1e12}] \
        [expr {[dict get $row along] * 1e12}] [expr {[dict get $row spice] * 1e12}] \
        [expr {100.0 * [dict get $row error]}] [expr {100.0 * [row_bound $row]}] [expr {[dict get $row sta] * 1e12}] \
        [expr {100.0 * [dict get $row sta_error]}] [expr {[dict get $row kit] * 1e12}] [expr {100.0 * [dict get $row kit_error]}]]
}

# the report of check: COMMAND is the command line that made it
proc ::twinpin::paths::markdown {kit corner library rows worst command} {
    variable bound
    variable class_bound
    set lines [list \
        "Generated by `make check-paths` (`$command`) [::twinpin::report::revision]." "" \
        "# Timed paths, $kit $corner" "" \
        "Whole paths through the written library [file tail $library] are timed late (max) and early\
        (min) and compared with a transistor-level ngspice simulation of the same chain of kit\
        subcircuits, every stage and load cell in its slowest side state for a late path and its\
        fastest for an early one. \"Along the path\" times each stage from the library's own arc on\
        the path: of the groups of its sense, the one of the largest delay (late) or the least\
        (early), at the transition that the previous stage's group gave, on the net loads of\
        OpenSTA's report. The error is (along the path - ngspice) / ngspice, and its magnitude must\
        not exceed the row's bound: [format %g [expr {100.0 * $class_bound}]] % for an early row that\
        switches, after the path's input, a pin whose capacitance range starts more than\
        [format %g [expr {100.0 * $bound}]] % below its written capacitance for that edge, and\
        [format %g [expr {100.0 * $bound}]] % for every other row. OpenSTA loads a net with the\
        bottoms of its pins' ranges on every early path through it, so such a pin, which switches on\
        this path, is timed with the charge of a state in which its side inputs hold its output.\
        The kit's own library is timed along the same paths in the same way, on the loads of\
        OpenSTA's report from that library, and is not held to a bound.\
        OpenSTA's own arrival is given beside it and is not held to the bound: OpenSTA merges the\
        slew at each pin over every arc into it, whatever arc the arrival came through, so its early\
        arrival can lie more than [format %g [expr {100.0 * $bound}]] % early where a stage has arcs of\
        both senses into one output edge. Each OpenSTA stage delay equals its library table at\
        OpenSTA's own slew and load within 0.5 %." "" \
        "| Path | Analysis | Cells | Input edge | Output edge | Input slew (ps) | Along the path (ps) | ngspice (ps) | Error (%) | Bound (%) | OpenSTA (ps) | OpenSTA error (%) | Kit's library (ps) | Kit's error (%) |" \
        "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    set verdict passes
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %s | %.1f | %.2f | %.2f | %+.2f | %g | %.2f | %+.2f | %.2f | %+.2f |" \
            [dict get $row path] [dict get $row analysis] [dict get $row cells] [dict get $row edge] [dict get $row out] \
            [expr {[dict get $row slew] * 1e12}] [expr {[dict get $row along] * 1e12}] \
            [expr {[dict get $row spice] * 1e12}] [expr {100.0 * [dict get $row error]}] [expr {100.0 * [row_bound $row]}] \
            [expr {[dict get $row sta] * 1e12}] [expr {100.0 * [dict get $row sta_error]}] \
            [expr {[dict get $row kit] * 1e12}] [expr {100.0 * [dict get $row kit_error]}]]
        if {abs([dict get $row error]) > [row_bound $row]} {
            set verdict fails
        }
    }
    set timer [worst_sta $rows]
    lappend lines "" [format "The largest error along the path is %+.2f %% (%s), so the check %s.\
        OpenSTA's largest is %+.2f %% (%s)." \
        [expr {100.0 * [dict get $worst error]}] [describe $worst] $verdict \
        [expr {100.0 * [dict get $timer sta_error]}] [describe $timer]]
    return [join $lines \n]\n
}

# the row of OpenSTA's largest error magnitude, for the report
proc ::twinpin::paths::worst_sta {rows} {
    return [worst [lmap row $rows {dict replace $row error [dict get $row sta_error]}]]
}

# the gate

# a stage delay of OpenSTA against the library table, with 1 fs for rounding
proc ::twinpin::paths::stage_check {where instance delay expected} {
    variable stage_tolerance
    if {abs($delay - $expected) > $stage_tolerance * abs($expected) + 1e-15} {
        ::twinpin::fail $where [format "stage %s delay %.4f ps is not the library table value %.4f ps" \
            $instance [expr {$delay * 1e12}] [expr {$expected * 1e12}]]
    }
}

# delays of one path from OpenSTA: {analysis label edge} -> seconds, every stage held to the
# library tables
proc ::twinpin::paths::sta_delays {path library folder slews load {conditionsName {}}} {
    variable analyses
    if {$conditionsName ne ""} {
        upvar 1 $conditionsName conditions
    }
    set conditions [dict create]
    set verilog [file join $folder [dict get $path name].v]
    ::twinpin::write_file $verilog [verilog $path]
    set log [run_sta $folder [sta_script $path $library $verilog $slews $load]]
    set reports [parse_report [::twinpin::read_file $log] $log]

    set delays [dict create]
    foreach report $reports {
        set where $log:[dict get $report line]
        set key [list [dict get $report analysis] [dict get $report label] [dict get $report edge]]
        if {[dict exists $delays $key] || [dict get $report top] ne [dict get $path name]
                || [dict get $report out] ne [output_edge $path [dict get $report edge]]} {
            ::twinpin::fail $where "report of $key is not one the script asked for"
        }
        set stages [dict get $path stages]
        set found [dict get $report stages]
        if {[llength $found] != [llength $stages]} {
            ::twinpin::fail $where "path has [llength $found] stages, expected [llength $stages]"
        }
        foreach stage $stages timed $found out [stage_edges $path [dict get $report edge]] {
            foreach field {instance cell pin output} {
                if {[dict get $timed $field] ne [dict get $stage $field]} {
                    ::twinpin::fail $where "stage [dict get $stage instance] has $field [dict get $timed $field], expected [dict get $stage $field]"
                }
            }
            if {[dict get $timed out_edge] ne $out} {
                ::twinpin::fail $where "stage [dict get $stage instance] output edge is [dict get $timed out_edge], expected $out"
            }
            dict set stage out_edge $out
            stage_check $where [dict get $stage instance] [dict get $timed delay] \
                [table_delay $library $stage [dict get $timed slew] [dict get $timed load] [dict get $report analysis]]
            dict lappend conditions $key [dict create slew [dict get $timed slew] load [dict get $timed load] out_edge $out]
        }
        dict set delays $key [dict get $report delay]
    }
    foreach {label seconds} $slews {
        foreach analysis $analyses {
            foreach edge {rise fall} {
                if {![dict exists $delays [list $analysis $label $edge]]} {
                    ::twinpin::fail $log "no $analysis report of the $label slew $edge edge"
                }
            }
        }
    }
    return $delays
}

# side levels of one state of a path, node -> 0 or 1, for every side input of its stages and
# load cells; a flip-flop at the head takes its preamble instead
proc ::twinpin::paths::levels {path} {
    set levels [dict create]
    foreach stage [concat [dict get $path stages] [loads $path]] {
        if {[dict exists $stage head]} {
            continue
        }
        dict for {pin level} [dict get $stage side] {
            dict set levels [side_port $stage $pin] $level
        }
    }
    return $levels
}

# every state of a path in one ngspice session: VARIANTS is a list of {stages loads keys}, each
# the stages and load cells with their sides and the {slew edge} keys wanted in that state;
# returns one dict of key -> seconds a variant
proc ::twinpin::paths::spice_delays {path contexts folder slews load variants} {
    set context [dict get $contexts [dict get [lindex [dict get $path stages] 0] cell]]
    set edges {}
    foreach edge {rise fall} {
        lappend edges $edge [output_edge $path $edge]
    }
    set planned [expr {[dict exists $path head] ? [head_runs $context $slews $edges] : [runs $context $slews $edges]}]
    set runs {}
    set number 0
    foreach variant $variants {
        lassign $variant stages state keys
        set levels [levels [dict replace $path stages $stages loads $state]]
        foreach run $planned {
            if {[list [dict get $run label] [dict get $run edge]] in $keys} {
                lappend runs [dict merge $run [dict create variant $number levels $levels]]
            }
        }
        incr number
    }
    if {[llength $runs] == 0} {
        ::twinpin::fail [dict get $path name] "no run is wanted"
    }
    lassign [lindex $variants 0] stages state
    set first [dict replace $path stages $stages loads $state]
    set try [::twinpin::run::attempt $folder]
    ::twinpin::run::ngspice $try [deck $first $contexts $load $runs]
    set plots [::twinpin::run::plots $try path.raw [llength $runs]]
    set found [lrepeat [llength $variants] {}]
    set index 0
    foreach run $runs plot $plots {
        set variant [dict get $run variant]
        set delays [lindex $found $variant]
        dict set delays [list [dict get $run label] [dict get $run edge]] [measure $context $try $index $run $plot]
        lset found $variant $delays
        incr index
    }
    ::twinpin::run::keep $try $folder
    return $found
}

# the path simulations of check, from FOLDER/job.tcl to FOLDER/delays.tcl
proc ::twinpin::paths::job {kit corner folder} {
    set job [::twinpin::read_file [file join $folder job.tcl]]
    foreach key {path slews load variants} {
        if {[catch {dict exists $job $key} present] || !$present} {
            ::twinpin::fail [file join $folder job.tcl] "no $key"
        }
    }
    set path [dict get $job path]
    set contexts [dict create]
    foreach cell [concat [cell_names $path] [lmap load [loads $path] {dict get $load cell}]] {
        if {![dict exists $contexts $cell]} {
            dict set contexts $cell [::twinpin::deck::context $kit $corner $cell]
        }
    }
    set found [spice_delays $path $contexts [file join $folder run] [dict get $job slews] [dict get $job load] [dict get $job variants]]
    ::twinpin::write_file [file join $folder delays.tcl] $found\n
}

# input slews are the second and the second-to-last kit index_1 entries of the first cell,
# the output load is the fourth kit index_2 entry of the last cell, where a named path does not
# give its own
proc ::twinpin::paths::stimulus {path contexts} {
    if {[dict exists $path slews]} {
        return [list [dict get $path slews] [dict get $path load]]
    }
    set names [cell_names $path]
    set first [dict get $contexts [lindex $names 0]]
    set last [dict get $contexts [lindex $names end]]
    set index_1 [dict get $first info index_1]
    set index_2 [dict get $last info index_2]
    if {[llength $index_1] < 4} {
        ::twinpin::fail [dict get $path name] "kit index_1 of [lindex $names 0] has [llength $index_1] entries, four at least are needed"
    }
    if {[llength $index_2] < 4} {
        ::twinpin::fail [dict get $path name] "kit index_2 of [lindex $names end] has [llength $index_2] entries, four at least are needed"
    }
    set time [dict get $first time_unit]
    set slews [list small [expr {[lindex $index_1 1] * $time}] large [expr {[lindex $index_1 end-1] * $time}]]
    return [list $slews [expr {[lindex $index_2 3] * [dict get $last capacitance_unit]}]]
}

proc ::twinpin::paths::named_file {} {
    return [file join $::twinpin::home sta paths.list]
}

proc ::twinpin::paths::check {kit corner {left_out {}}} {
    variable analyses
    set written [::twinpin::write::library_path $kit $corner]

    # OpenSTA and the stage checks read one copy, since make lib can rewrite the library meanwhile
    set library [file join [folder] [file tail $written]]
    ::twinpin::write_file $library [::twinpin::read_file $written]
    set cells [cells [tree $library] left]
    set heads [heads [tree $library]]
    set paths [concat [plan $cells] [head_paths $heads $cells] [named [named_file] $kit $cells $left_out skipped]]
    set heading [lmap head $heads {dict get $head name}]
    foreach entry $left {
        if {[lindex $entry 0] ni $heading} {
            puts "check-paths: [lindex $entry 0] is left out of the paths: [lindex $entry 1]"
        }
    }
    foreach entry $skipped {
        puts "check-paths: named path [lindex $entry 0] is not timed: [lindex $entry 1]"
    }
    set contexts [dict create]
    foreach path $paths {
        foreach cell [concat [cell_names $path] [lmap load [loads $path] {dict get $load cell}]] {
            if {![dict exists $contexts $cell]} {
                dict set contexts $cell [::twinpin::deck::context $kit $corner $cell]
            }
        }
    }

    # OpenSTA first, for the conditions at every stage
    set timed [dict create]
    foreach path $paths {
        set name [dict get $path name]
        lassign [stimulus $path $contexts] slews load
        set sta [sta_delays $path $library [file join [folder] $name] $slews $load conditions]
        dict set timed $name [list $sta $conditions]
    }
    set choices [side_choices $kit $corner $paths $contexts $timed]

    # the kit's own library on the same paths, for the report: its cells, OpenSTA's loads and
    # conditions from that library, timed along the path in the same way
    set kit_library [file join [folder] ${kit}__kit_$corner.lib]
    ::twinpin::write_file $kit_library [::twinpin::kit::subset [dict get [::twinpin::kit::paths $kit $corner] liberty] [dict keys $contexts]]
    set kit_timed [dict create]
    foreach path $paths {
        set name [dict get $path name]
        lassign [stimulus $path $contexts] slews load
        sta_delays $path $kit_library [file join [folder] $name kit] $slews $load kit_conditions
        dict set kit_timed $name $kit_conditions
    }

    # ngspice with every stage and load cell in its slowest side state for a late path and its
    # fastest for an early one, one job a path
    set commands {}
    set work {}
    foreach path $paths {
        set name [dict get $path name]
        lassign [stimulus $path $contexts] slews load
        set grouped [dict create]
        dict for {sides keys} [dict get $choices $name] {
            foreach key $keys {
                lassign $key analysis label edge
                dict lappend grouped [list $sides [load_choice $kit $corner $path $contexts $analysis $edge]] $key
            }
        }
        set variants {}
        set wanted {}
        dict for {state keys} $grouped {
            lassign $state sides loads
            set stages {}
            foreach stage [dict get $path stages] side $sides {
                lappend stages [dict replace $stage side $side]
            }
            lappend variants [list $stages $loads [lsort -unique [lmap key $keys {lrange $key 1 2}]]]
            lappend wanted $keys
        }
        set folder [file join [folder] $name spice]
        file delete -force $folder
        ::twinpin::write_file [file join $folder job.tcl] [dict create path $path slews $slews load $load variants $variants]\n
        lappend commands [list [info nameofexecutable] [file join $::twinpin::home bin twinpin] path $kit $corner $folder]
        lappend work $name $folder $wanted
    }
    puts "check-paths: [llength $commands] ngspice jobs for the paths"
    ::twinpin::run::parallel $commands [::twinpin::run::workers]
    set found [dict create]
    foreach {name folder wanted} $work {
        foreach delays [::twinpin::read_file [file join $folder delays.tcl]] keys $wanted {
            foreach key $keys {
                dict lappend found $name $key [dict get $delays [lrange $key 1 2]]
            }
        }
    }

    set rows {}
    foreach path $paths {
        set name [dict get $path name]
        lassign [stimulus $path $contexts] slews load
        lassign [dict get $timed $name] sta conditions
        set spice [dict create]
        foreach {key delay} [dict get $found $name] {
            dict lappend spice $key $delay
        }
        foreach analysis $analyses {
            foreach {label seconds} $slews {
                foreach edge {rise fall} {
                    set key [list $analysis $label $edge]
                    set row [dict create path $name analysis $analysis cells [join [cell_names $path] " "] edge $edge \
                        out [output_edge $path $edge] slew $seconds sta [dict get $sta $key] \
                        along [along $library $path $analysis $seconds [dict get $conditions $key]] \
                        spice [lindex [dict get $spice $key] 0]]
                    dict set row error [relative_error [dict get $row along] [dict get $row spice]]
                    dict set row sta_error [relative_error [dict get $row sta] [dict get $row spice]]
                    dict set row class [held_class $library $path $analysis $edge]
                    dict set row bound [bound_of [dict get $row class] [dict get $row error]]
                    dict set row kit [along $kit_library $path $analysis $seconds [dict get $kit_timed $name $key]]
                    dict set row kit_error [relative_error [dict get $row kit] [dict get $row spice]]
                    lappend rows $row
                    puts [line $row]
                }
            }
        }
    }

    puts "check-paths: [llength $paths] paths through [dict size $contexts] cells, late and early"
    set worst [worst $rows]
    set report [markdown $kit $corner $written $rows $worst [join [concat bin/twinpin paths $kit $corner $left_out] " "]]
    ::twinpin::write_file [file join [folder] report.md] $report
    ::twinpin::write_file [file join $::twinpin::home reports paths_${kit}_$corner.md] $report
    set timer [worst_sta $rows]
    puts [format "check-paths: OpenSTA's own arrival, not held to the bound, is at worst %+.2f %% (%s)" \
        [expr {100.0 * [dict get $timer sta_error]}] [describe $timer]]
    judge $rows
    puts [format "check-paths: worst along the path %s, %+.2f %% on %s" [describe $worst] [expr {100.0 * [dict get $worst error]}] [dict get $worst cells]]
    puts "check-paths: pass"
}

# load cells of a path in their states for one analysis and input edge: each takes, of its pin's
# switching vectors and the vectors whose side inputs hold its output, the one whose settled
# charge for the edge its net makes is least for an early path and largest for a late one
proc ::twinpin::paths::load_choice {kit corner path contexts analysis edge} {
    set edges [stage_edges $path $edge]
    set chosen {}
    foreach load [loads $path] {
        set cell [dict get $load cell]
        set context [dict get $contexts $cell]
        set file [::twinpin::records::path $kit $corner $cell capacitance_[dict get $load pin]]
        if {![file exists $file]} {
            ::twinpin::fail $file "no capacitance records of load [dict get $load instance]; run make lib"
        }
        set records [lindex [::twinpin::records::load $file] 1]
        set slew [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
        set side [load_state $records [lindex $edges [dict get $load net]-1] $slew $analysis $file]
        lappend chosen [dict replace $load side $side]
    }
    return $chosen
}

proc ::twinpin::paths::load_state {records edge slew analysis where} {
    set candidates {}
    foreach record [::twinpin::records::select $records quantity capacitance edge $edge window settled] {
        if {[dict get $record method] in {output side} && [::twinpin::capacitance::same_slew [dict get $record slew] $slew]} {
            lappend candidates [dict get $record side] [dict get $record value]
        }
    }
    if {[llength $candidates] == 0} {
        ::twinpin::fail $where "no settled $edge capacitance of a circuit state at slew $slew s"
    }
    return [pick $candidates $analysis]
}

# switching side vectors of a stage's pin in the stage's sense
proc ::twinpin::paths::candidates {context stage} {
    set found {}
    foreach arc [::twinpin::timing::arcs $context] {
        if {[dict get $arc pin] eq [dict get $stage pin] && [dict get $arc sense] eq [dict get $stage sense]} {
            lappend found $arc
        }
    }
    if {[llength $found] == 0} {
        ::twinpin::fail [dict get $stage cell] "no [dict get $stage sense] side vector of [dict get $stage pin]"
    }
    return $found
}

# OpenSTA takes the slowest when condition of an arc for a late path and the fastest for an
# early one, so a stage with several side vectors of its sense is timed in ngspice alone in each
# of them at the conditions OpenSTA gave it, and the path is simulated in the slowest or the
# fastest. Returns path -> sides of every stage -> the {analysis slew edge} keys simulated in
# that state.
proc ::twinpin::paths::side_choices {kit corner paths contexts timed} {
    set base [file join [folder] sides]
    file delete -force $base

    # points of every candidate vector, in library units
    set points [dict create]
    foreach path $paths {
        lassign [dict get $timed [dict get $path name]] sta conditions
        dict for {key stage_conditions} $conditions {
            foreach stage [dict get $path stages] condition $stage_conditions {
                set context [dict get $contexts [dict get $stage cell]]
                set arcs [candidates $context $stage]
                if {[llength $arcs] < 2 || [dict exists $stage head]} {
                    continue
                }
                set point [list [format %.6g [expr {[dict get $condition slew] / [dict get $context time_unit]}]] \
                    [format %.6g [expr {[dict get $condition load] / [dict get $context capacitance_unit]}]]]
                foreach arc $arcs {
                    set job [list [dict get $stage cell] [dict get $arc job]]
                    if {![dict exists $points $job] || $point ni [dict get $points $job]} {
                        dict lappend points $job $point
                    }
                }
            }
        }
    }

    set commands {}
    dict for {job list} $points {
        lassign $job cell name
        set folder [file join $base $cell $name]
        ::twinpin::write_file [file join $folder points.tcl] $list\n
        lappend commands [list [info nameofexecutable] [file join $::twinpin::home bin twinpin] points $kit $corner $cell $name $folder]
    }
    if {[llength $commands]} {
        puts "check-paths: [llength $commands] ngspice jobs for the slowest and fastest side vectors"
        ::twinpin::run::parallel $commands [::twinpin::run::workers]
    }
    set indices [dict create]
    dict for {job list} $points {
        lassign $job cell name
        lassign [::twinpin::records::load [file join $base $cell $name records.tcl]] meta records
        dict set indices $job [::twinpin::timing::index $records]
    }

    set choices [dict create]
    foreach path $paths {
        lassign [dict get $timed [dict get $path name]] sta conditions
        set sets [dict create]
        dict for {key stage_conditions} $conditions {
            set analysis [lindex $key 0]
            set sides {}
            foreach stage [dict get $path stages] condition $stage_conditions {
                set context [dict get $contexts [dict get $stage cell]]
                set arcs [candidates $context $stage]
                if {[dict exists $stage head]} {
                    lappend sides [head_side $arcs [dict get $condition out_edge]]
                    continue
                }
                if {[llength $arcs] < 2} {
                    lappend sides [dict get [lindex $arcs 0] side]
                    continue
                }
                set slew [format %.6g [expr {[dict get $condition slew] / [dict get $context time_unit]}]]
                set load [format %.6g [expr {[dict get $condition load] / [dict get $context capacitance_unit]}]]
                set timed_sides {}
                foreach arc $arcs {
                    set index [dict get $indices [list [dict get $stage cell] [dict get $arc job]]]
                    lappend timed_sides [dict get $arc side] [lindex [::twinpin::timing::lookup $index [dict get $stage pin] \
                        [dict get $stage sense] [dict get $condition out_edge] $slew $load combinational \
                        [::twinpin::timing::condition $arc]] 0]
                }
                lappend sides [pick $timed_sides $analysis]
            }
            dict lappend sets $sides $key
        }
        dict set choices [dict get $path name] $sets
    }
    return $choices
}

# state of a flip-flop heading a path: the one clock arc that moves Q to the edge asked for
proc ::twinpin::paths::head_side {arcs out} {
    set found {}
    foreach arc $arcs {
        if {[dict get $arc out_edges] eq $out} {
            lappend found [dict get $arc side]
        }
    }
    if {[llength $found] != 1} {
        ::twinpin::fail paths "[llength $found] states of the clock arc move Q to $out, expected one"
    }
    return [lindex $found 0]
}

# side vector of the largest (max) or least (min) delay from a list of side and delay pairs;
# the first wins a tie
proc ::twinpin::paths::pick {timed_sides analysis} {
    if {[llength $timed_sides] == 0 || [llength $timed_sides] % 2} {
        ::twinpin::fail paths "no side vectors with their delays to choose from"
    }
    if {$analysis ni {max min}} {
        ::twinpin::fail paths "analysis $analysis is neither max nor min"
    }
    set chosen {}
    set kept {}
    foreach {side delay} $timed_sides {
        if {![string is double -strict $delay]} {
            ::twinpin::fail paths "delay '$delay' of side vector {$side} is not a number"
        }
        if {$kept eq "" || ($analysis eq "max" ? $delay > $kept : $delay < $kept)} {
            set kept $delay
            set chosen $side
        }
    }
    return $chosen
}
