namespace eval ::twinpin::synth {
    variable design adder_mux.v
    variable top adder_mux

    # the sequential design, its reset input and the depth of its proof in steps of clk2fflogic
    variable counter counter.v
    variable counter_top counter
    variable reset reset_n
    variable steps 40

    # rows of the stat header that carry no cell
    variable stat_labels {wires {wire bits} {public wires} {public wire bits} ports {port bits} memories
        {memory bits} processes}

    # scorr in the ABC script prints this for every network without latches
    variable abc_notes {{ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}}

    # read_verilog prints this for every 'z in the RTL, and the proof models the buffers itself
    variable warning_notes {{^\S+:\d+: Warning: Yosys has only limited support for tri-state logic at the moment\.$}}
}

proc ::twinpin::synth::folder {kit corner design} {
    return [file join $::twinpin::home build synth $kit $corner $design]
}

proc ::twinpin::synth::library_cells {path {tree {}}} {
    if {$tree eq ""} {
        set tree [::twinpin::liberty::read_library $path]
    }
    set names {}
    foreach cell [::twinpin::liberty::children $tree cell] {
        lappend names [cell_name $cell]
    }
    if {[llength $names] == 0} {
        ::twinpin::fail $path "the library holds no cell"
    }
    return $names
}

proc ::twinpin::synth::cell_name {group} {
    return [::twinpin::liberty::unquote [lindex [dict get $group names] 0]]
}

# cells of the counter design, all of them named when missing
proc ::twinpin::synth::require_cells {path library_cells names} {
    set missing {}
    foreach name $names {
        if {$name ni $library_cells} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        ::twinpin::fail $path "the library holds no [join $missing { and no }], which the counter design needs"
    }
}

proc ::twinpin::synth::pins {cell} {
    set pins {}
    foreach pin [::twinpin::liberty::children $cell pin] {
        foreach name [dict get $pin names] {
            dict set pins [::twinpin::liberty::unquote $name] $pin
        }
    }
    return $pins
}

proc ::twinpin::synth::direction {pin} {
    return [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $pin direction ""]]
}

# the three-state map connects A, TE and Z by name
proc ::twinpin::synth::check_driver {tree path name} {
    set pins [pins [::twinpin::liberty::child $tree cell $name]]
    foreach {pin wanted} {A input TE input Z output} {
        if {![dict exists $pins $pin] || [direction [dict get $pins $pin]] ne $wanted} {
            ::twinpin::fail $path "$name has no $wanted pin $pin"
        }
    }
    if {[::twinpin::liberty::attribute_or [dict get $pins Z] three_state ""] eq ""} {
        ::twinpin::fail $path "pin Z of $name has no three_state"
    }
}

# the smallest cell whose one output is the inverse of its one input; ties go by name
proc ::twinpin::synth::inverter {tree path} {
    set found {}
    foreach cell [::twinpin::liberty::children $tree cell] {
        set name [cell_name $cell]
        if {[llength [concat [::twinpin::liberty::children $cell ff] [::twinpin::liberty::children $cell latch] \
                [::twinpin::liberty::children $cell statetable]]]} {
            continue
        }
        set inputs {}
        set outputs {}
        dict for {pin group} [pins $cell] {
            switch -- [direction $group] {
                input {lappend inputs $pin}
                output {lappend outputs $pin}
            }
        }
        if {[llength $inputs] != 1 || [llength $outputs] != 1} {
            continue
        }
        set output [dict get [pins $cell] [lindex $outputs 0]]
        set function [::twinpin::liberty::unquote [::twinpin::liberty::attribute_or $output function ""]]
        if {$function eq "" || [::twinpin::liberty::attribute_or $output three_state ""] ne ""} {
            continue
        }
        set input [lindex $inputs 0]
        if {[catch {list [::twinpin::logic::evaluate $function [dict create $input 0]] \
                [::twinpin::logic::evaluate $function [dict create $input 1]]} values]} {
            ::twinpin::fail $path "function \"$function\" of $name cannot be read: $values"
        }
        if {$values ne {1 0}} {
            continue
        }
        set area [::twinpin::liberty::attribute_or $cell area ""]
        if {![::twinpin::finite $area]} {
            ::twinpin::fail $path "inverter $name has no area to choose by"
        }
        lappend found [list $area $name $input [lindex $outputs 0]]
    }
    if {[llength $found] == 0} {
        ::twinpin::fail $path "the library holds no inverter, which the three-state map needs"
    }
    return [lindex [lsort -real -index 0 [lsort -index 1 $found]] 0]
}

proc ::twinpin::synth::script {library design top mapped} {
    plain_paths $library $design $mapped
    set map [list @LIBRARY@ $library @DESIGN@ $design @TOP@ $top @MAPPED@ $mapped]
    return [::twinpin::fill_template [file join $::twinpin::home synth synth.ys] $map]
}

proc ::twinpin::synth::counter_script {library design top mapped tristate} {
    variable reset
    variable steps
    set floating [file join $::twinpin::home synth floating.v]
    plain_paths $library $design $mapped $tristate $floating
    set map [list @LIBRARY@ $library @DESIGN@ $design @TOP@ $top @MAPPED@ $mapped \
        @TRISTATE@ $tristate @FLOATING@ $floating @RESET@ $reset @STEPS@ $steps]
    return [::twinpin::fill_template [file join $::twinpin::home synth counter.ys] $map]
}

proc ::twinpin::synth::plain_paths {args} {
    foreach path $args {
        if {[regexp {\s} $path]} {
            ::twinpin::fail $path "a path with a blank cannot be passed to Yosys"
        }
    }
}

proc ::twinpin::synth::yosys_command {} {
    return [::twinpin::tool_command yosys YOSYS synth Yosys]
}

# runs the script in FOLDER and returns the path of its log; a failed run is named by the
# first error line of the log, or by the last line Yosys printed
proc ::twinpin::synth::run {folder script} {
    set command [yosys_command]
    set file [file join $folder synth.ys]
    set log [file join $folder yosys.log]
    set console [file join $folder console.txt]
    ::twinpin::write_file $file $script
    file delete $log $console

    # Yosys keeps the ABC form of a Liberty file under TMPDIR, found again by its path and
    # a modification time in whole seconds, so a library rewritten within that second would
    # be mapped from the old copy; every run therefore gets an empty TMPDIR of its own
    set temporary [file join $folder tmp]
    file delete -force $temporary
    file mkdir $temporary
    set saved [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    set ::env(TMPDIR) $temporary
    set failed [catch {exec {*}$command -q -l $log -s $file >& $console}]
    if {[llength $saved]} {
        set ::env(TMPDIR) [lindex $saved 0]
    } else {
        unset ::env(TMPDIR)
    }
    file delete -force $temporary
    if {!$failed} {
        return $log
    }

    # ABC prints some causes, such as a library too small to map onto, to the console only
    set printed [split [string trim [::twinpin::read_file $console]] \n]
    set logged {}
    if {[file readable $log]} {
        set logged [split [::twinpin::read_file $log] \n]
    }
    set cause ""
    foreach line $printed {
        if {[string trim $line] ne "" && $line ni $logged} {
            set cause " ($line)"
            break
        }
    }
    set number 0
    foreach line $logged {
        incr number
        if {[regexp {^(ERROR:|ABC: Error)} $line]} {
            ::twinpin::fail $log:$number "Yosys failed: [string trim $line]$cause"
        }
    }
    set last [expr {[llength $printed] ? [lindex $printed end] : "no output"}]
    ::twinpin::fail $log "Yosys failed without an error line in its log: $last"
}

# log reader

# the log must end normally, hold no error or warning, and hold each marker of SECTIONS once
# and in order; returns the lines and a dict of section name to the line of its marker
proc ::twinpin::synth::scan_log {text source sections} {
    variable abc_notes
    variable warning_notes
    if {[string trim $text] eq ""} {
        ::twinpin::fail $source "the Yosys log is empty"
    }
    set lines [split [string trimright $text] \n]
    set markers {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^(?:\S+:\d+: )?(ERROR|Warning):} $line]} {
            set known 0
            foreach pattern $warning_notes {
                if {[regexp $pattern $line]} {
                    set known 1
                }
            }
            if {!$known} {
                ::twinpin::fail $source:$number "Yosys: [string trim $line]"
            }
        }
        if {[regexp -nocase {^ABC:.*\m(error|warning)\M} $line] && $line ni $abc_notes} {
            ::twinpin::fail $source:$number "Yosys: [string trim $line]"
        }
        if {[regexp {^twinpin (\S+)$} $line - name]} {
            lappend markers $name $number
        }
    }
    if {[lsearch -regexp $lines {^End of script\.}] < 0} {
        ::twinpin::fail $source:$number "the Yosys log ends before the end of its script"
    }
    set names [lmap {name at} $markers {set name}]
    if {$names ne $sections} {
        set found [expr {[llength $names] ? [join $names {, }] : "none"}]
        set expected "[join [lrange $sections 0 end-1] {, }] and [lindex $sections end]"
        ::twinpin::fail $source "expected the sections $expected once each, found $found"
    }
    return [list $lines $markers]
}

# returns check problems, mapped cells, output bits and the equivalence
proc ::twinpin::synth::parse_log {text source} {
    lassign [scan_log $text $source {mapped outputs equivalence}] lines markers
    set ends [list [dict get $markers outputs] [dict get $markers equivalence] [llength $lines]]
    set result [parse_mapped $lines [dict get $markers mapped] [lindex $ends 0] $source]
    dict set result outputs [parse_outputs $lines [dict get $markers outputs] [lindex $ends 1] $source]
    dict set result equivalence [parse_equivalence $lines [dict get $markers equivalence] [lindex $ends 2] $source]
    return $result
}

# returns check problems, mapped cells and the two proofs of the sequential design
proc ::twinpin::synth::parse_counter_log {text source} {
    lassign [scan_log $text $source {mapped floating-0 floating-1}] lines markers
    set ends [list [dict get $markers floating-0] [dict get $markers floating-1] [llength $lines]]
    set result [parse_mapped $lines [dict get $markers mapped] [lindex $ends 0] $source]
    set proofs {}
    foreach level {0 1} end [lrange $ends 1 2] {
        dict set proofs $level [parse_proof $lines [dict get $markers floating-$level] $end $source]
    }
    dict set result proofs $proofs
    return $result
}

# lines FIRST to LAST (numbered from 1) of one section, with their numbers
proc ::twinpin::synth::section {lines first last} {
    set rows {}
    for {set number [expr {$first + 1}]} {$number <= $last} {incr number} {
        lappend rows $number [lindex $lines [expr {$number - 1}]]
    }
    return $rows
}

# check -assert, then the stat -liberty block of the one flattened module
proc ::twinpin::synth::parse_mapped {lines first last source} {
    variable stat_labels
    set problems {}
    set module {}
    set total {}
    set cells {}
    set state before
    foreach {number line} [section $lines $first $last] {
        if {$state eq "after"} {
            break
        }
        if {[regexp {^Found and reported (\d+) problems\.$} $line - count]} {
            if {$problems ne ""} {
                ::twinpin::fail $source:$number "a second check report in the mapped section"
            }
            set problems $count
            continue
        }
        if {[regexp {^=== (.*) ===$} $line - name]} {
            if {$module ne ""} {
                ::twinpin::fail $source:$number "a second module $name in the statistics, the mapped netlist must be flat"
            }
            set module $name
            set state header
            continue
        }
        switch -- $state {
            before {}
            header {
                if {[regexp {^\s+(\d+)\s+\S+\s+cells$} $line - count]} {
                    set total $count
                    set state cells
                } elseif {[regexp {^\d+(\.\d+)*\. } $line]} {
                    set state after
                } elseif {[regexp {^\s+\d+(?:\s+[-0-9.eE+]+)?\s+([a-z][a-z ]*)$} $line - label]} {
                    if {$label ni $stat_labels} {
                        ::twinpin::fail $source:$number "unexpected line in the statistics: [string trim $line]"
                    }
                } elseif {![regexp {^(\s+[|+].*|)$} $line]} {
                    ::twinpin::fail $source:$number "unexpected line in the statistics: [string trim $line]"
                }
            }
            cells {
                if {[regexp {^\s+(\d+)\s+(?:[-0-9.eE+]+)\s+(\S+)$} $line - count name]} {
                    if {[dict exists $cells $name]} {
                        ::twinpin::fail $source:$number "cell $name is counted twice in the statistics"
                    }
                    dict set cells $name $count
                } elseif {[string trim $line] eq ""} {
                    set state after
                } else {
                    ::twinpin::fail $source:$number "unexpected line in the cell counts: [string trim $line]"
                }
            }
        }
    }
    if {$problems eq ""} {
        ::twinpin::fail $source:$first "the mapped section has no report of check -assert"
    }
    if {$module eq ""} {
        ::twinpin::fail $source:$first "the mapped section has no statistics"
    }
    if {$state eq "cells"} {
        ::twinpin::fail $source:$last "the cell counts of the statistics are cut off"
    }
    if {$total eq ""} {
        set total 0
    }
    set sum 0
    foreach count [dict values $cells] {
        incr sum $count
    }
    if {$sum != $total} {
        ::twinpin::fail $source:$first "the cell counts add up to $sum, not to the $total cells of the statistics"
    }
    return [dict create problems $problems module $module total $total cells $cells]
}

proc ::twinpin::synth::parse_outputs {lines first last source} {
    foreach {number line} [section $lines $first $last] {
        if {[string trim $line] eq "" || [regexp {^\d+(\.\d+)*\. } $line]} {
            continue
        }
        if {![regexp {^(\d+) objects\.$} $line - count]} {
            ::twinpin::fail $source:$number "expected the count of output bits, found: [string trim $line]"
        }
        return $count
    }
    ::twinpin::fail $source:$first "the outputs section has no count of output bits"
}

proc ::twinpin::synth::parse_equivalence {lines first last source} {
    set found {}
    set proven {}
    set unproven {}
    set success 0
    foreach {number line} [section $lines $first $last] {
        if {[regexp {^Found (\d+) \$equiv cells in \S+:$} $line - count]} {
            set found $count
        } elseif {[regexp {^\s+Of those cells (\d+) are proven and (\d+) are unproven\.$} $line - yes no]} {
            set proven $yes
            set unproven $no
        } elseif {[regexp {^\s+Equivalence successfully proven!$} $line]} {
            set success 1
        }
    }
    if {$found eq "" || $proven eq ""} {
        ::twinpin::fail $source:$first "the equivalence section has no equiv_status report"
    }
    if {$proven + $unproven != $found} {
        ::twinpin::fail $source:$first "$proven proven and $unproven unproven do not make the $found \$equiv cells"
    }
    return [dict create found $found proven $proven unproven $unproven success $success]
}

# one sat run: the last time step set up, the verdict and, for a failed proof, the first step
# at which the miter's trigger is set with the inputs and outputs of that step
proc ::twinpin::synth::parse_proof {lines first last source} {
    set steps 0
    set verdict ""
    set table 0
    set rows {}
    foreach {number line} [section $lines $first $last] {
        if {[regexp {^Setting up time step (\d+):$} $line - step]} {
            set steps $step
        } elseif {[regexp {^SAT proof finished - (no model found: SUCCESS|model found: FAIL)!$} $line - text]} {
            if {$verdict ne ""} {
                ::twinpin::fail $source:$number "a second verdict of sat in one proof section"
            }
            set verdict [expr {$text eq "model found: FAIL" ? "failed" : "proven"}]
        } elseif {[regexp {^\s+Time Signal Name\s+Dec\s+Hex\s+Bin$} $line]} {
            set table 1
        } elseif {$table} {
            if {[regexp {^\s+-+ -+ -+ -+ -+$} $line] || [regexp {^\s+init \S+ } $line]} {
                continue
            }
            if {[string trim $line] eq ""} {
                set table 0
                continue
            }
            if {![regexp {^\s+(\d+) \\(\S+)\s+\d+\s+[0-9a-f]+\s+([01]+)$} $line - step signal bits]} {
                ::twinpin::fail $source:$number "unexpected line in the counterexample: [string trim $line]"
            }
            dict set rows $step $signal $bits
        }
    }
    if {$verdict eq ""} {
        ::twinpin::fail $source:$first "the proof section has no verdict of sat"
    }
    set proof [dict create steps $steps verdict $verdict]
    if {$verdict eq "failed"} {
        foreach step [lsort -integer [dict keys $rows]] {
            if {[dict exists $rows $step trigger] && [dict get $rows $step trigger] == 1} {
                dict set proof step $step
                dict set proof signals [dict get $rows $step]
                return $proof
            }
        }
        ::twinpin::fail $source:$first "the failed proof has no counterexample step with the trigger set"
    }
    return $proof
}

# verdict

proc ::twinpin::synth::judge {result library_cells source} {
    judge_mapping $result $library_cells $source
    set equivalence [dict get $result equivalence]
    set outputs [dict get $result outputs]
    if {$outputs == 0} {
        ::twinpin::fail $source "the design has no output bit to compare"
    }
    if {[dict get $equivalence found] != $outputs} {
        ::twinpin::fail $source "[dict get $equivalence found] \$equiv cells for $outputs output bits of the design"
    }
    if {[dict get $equivalence unproven] > 0 || ![dict get $equivalence success]} {
        ::twinpin::fail $source "equivalence not proven: [dict get $equivalence unproven] of $outputs output bits unproven"
    }
}

proc ::twinpin::synth::judge_mapping {result library_cells source} {
    if {[dict get $result problems] != 0} {
        ::twinpin::fail $source "check -assert found [dict get $result problems] problems in the mapped netlist"
    }
    if {[dict get $result total] == 0} {
        ::twinpin::fail $source "the mapped netlist holds no cell"
    }
    set unknown {}
    dict for {name count} [dict get $result cells] {
        if {$name ni $library_cells} {
            lappend unknown "$name ($count)"
        }
    }
    if {[llength $unknown]} {
        ::twinpin::fail $source "cells that are not in the written library: [join [lsort $unknown] {, }]"
    }
}

# REQUIRED must be placed, and both proofs must reach the last step
proc ::twinpin::synth::judge_counter {result library_cells required source} {
    variable steps
    judge_mapping $result $library_cells $source
    foreach name $required {
        if {![dict exists $result cells $name]} {
            ::twinpin::fail $source "the mapped netlist holds no $name"
        }
    }
    dict for {level proof} [dict get $result proofs] {
        if {[dict get $proof verdict] eq "failed"} {
            set inputs {}
            set outputs {}
            foreach {signal bits} [dict get $proof signals] {
                if {[regexp {^in_(.+)$} $signal - name]} {
                    lappend inputs "$name $bits"
                } elseif {[regexp {^gold_(.+)$} $signal - name]} {
                    set gate none
                    if {[dict exists $proof signals gate_$name]} {
                        set gate [dict get $proof signals gate_$name]
                    }
                    lappend outputs "$name $bits in the RTL and $gate in the netlist"
                }
            }
            ::twinpin::fail $source "the netlist differs from the RTL with high impedance read as $level, at step\
                [dict get $proof step] with [join [lsort $inputs] {, }]: [join $outputs {, }]"
        }
        if {[dict get $proof steps] != $steps} {
            ::twinpin::fail $source "the proof with high impedance read as $level ran [dict get $proof steps] of $steps steps"
        }
    }
}

proc ::twinpin::synth::summary {result library} {
    set lines [list "[dict get $result module] mapped onto [file tail $library]: [dict get $result total] cells"]
    foreach name [lsort [dict keys [dict get $result cells]]] {
        lappend lines [format "  %-32s %5d" $name [dict get $result cells $name]]
    }
    set outputs [dict get $result outputs]
    lappend lines "equivalence with the RTL: $outputs of $outputs output bits proven"
    return [join $lines \n]
}

proc ::twinpin::synth::counter_summary {result library} {
    variable steps
    set lines [list "[dict get $result module] mapped onto [file tail $library]: [dict get $result total] cells"]
    foreach name [lsort [dict keys [dict get $result cells]]] {
        lappend lines [format "  %-32s %5d" $name [dict get $result cells $name]]
    }
    lappend lines "equivalence with the RTL: every input sequence of $steps steps from reset,\
        high impedance read as 0 and as 1, proven"
    return [join $lines \n]
}

# the whole check on one written library and design
proc ::twinpin::synth::map {library design top folder} {
    file mkdir $folder
    set mapped [file join $folder mapped.v]
    file delete $mapped
    set log [run $folder [script $library $design $top $mapped]]
    set result [parse_log [::twinpin::read_file $log] $log]
    judge $result [library_cells $library] $log
    return "[summary $result $library]\nlog: [::twinpin::jobs::relative $log]"
}

# the sequential check; TRISTATE is the techmap template of $_TBUF_, DRIVER the three-state
# inverter and FLOP the flip-flop with asynchronous reset that must be placed
proc ::twinpin::synth::map_counter {library design top tristate folder driver flop} {
    set tree [::twinpin::liberty::read_library $library]
    set cells [library_cells $library $tree]
    require_cells $library $cells [list $driver $flop]
    check_driver $tree $library $driver
    lassign [inverter $tree $library] - inverter input output

    file mkdir $folder
    set techmap [file join $folder tristate.v]
    ::twinpin::write_file $techmap [::twinpin::fill_template $tristate [list @INVERTER@ $inverter \
        @INVERTER_INPUT@ $input @INVERTER_OUTPUT@ $output @DRIVER@ $driver]]
    set mapped [file join $folder mapped.v]
    file delete $mapped
    set log [run $folder [counter_script $library $design $top $mapped $techmap]]
    set result [parse_counter_log [::twinpin::read_file $log] $log]
    judge_counter $result $cells [list $driver $flop] $log
    return "[counter_summary $result $library]\nlog: [::twinpin::jobs::relative $log]"
}

# the combinational result is printed before the counter runs, because the counter fails
# on a library that does not hold its cells yet
proc ::twinpin::synth::check {kit corner} {
    variable design
    variable top
    variable counter
    variable counter_top
    set library [::twinpin::write::library_path $kit $corner]
    puts [map $library [file join $::twinpin::home synth $design] $top [folder $kit $corner $top]]
    flush stdout
    set skip [left_out $library [list ${kit}__einvp_1 ${kit}__dfrtp_1] $corner \
        [file join $::twinpin::home signoff pending]]
    if {$skip ne ""} {
        return $skip
    }
    return [map_counter $library [file join $::twinpin::home synth $counter] $counter_top \
        [file join $::twinpin::home synth tristate.v] [folder $kit $corner $counter_top] \
        ${kit}__einvp_1 ${kit}__dfrtp_1]
}

# the counter is a listed skip only where every cell it lacks stands in the pending list as
# left out of the written library; any other missing cell fails the check when it maps
proc ::twinpin::synth::left_out {library cells corner pending} {
    set names [library_cells $library]
    set missing {}
    foreach cell $cells {
        if {$cell ni $names} {
            lappend missing $cell
        }
    }
    if {[llength $missing] == 0} {
        return ""
    }
    set listed {}
    foreach row [::twinpin::pending::rows $pending] {
        lappend listed [lindex $row 1]
    }
    foreach cell $missing {
        if {[lsearch -glob $listed "*:liberty:$cell/$corner/present"] < 0} {
            return ""
        }
    }
    return "counter not mapped: [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] left out of the written library and listed in [::twinpin::jobs::relative $pending]"
}
