namespace eval ::twinpin::synth {
    variable design adder_mux.v
    variable top adder_mux

    # rows of the stat header that carry no cell
    variable stat_labels {wires {wire bits} {public wires} {public wire bits} ports {port bits} memories
        {memory bits} processes}

    # scorr in the ABC script prints this for every network without latches
    variable abc_notes {{ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}}
}

proc ::twinpin::synth::folder {kit corner} {
    return [file join $::twinpin::home build synth $kit $corner]
}

proc ::twinpin::synth::library_cells {path} {
    set names {}
    foreach cell [::twinpin::liberty::children [::twinpin::liberty::read_library $path] cell] {
        lappend names [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
    }
    if {[llength $names] == 0} {
        ::twinpin::fail $path "the library holds no cell"
    }
    return $names
}

proc ::twinpin::synth::script {library design top mapped} {
    foreach path [list $library $design $mapped] {
        if {[regexp {\s} $path]} {
            ::twinpin::fail $path "a path with a blank cannot be passed to Yosys"
        }
    }
    set map [list @LIBRARY@ $library @DESIGN@ $design @TOP@ $top @MAPPED@ $mapped]
    return [::twinpin::fill_template [file join $::twinpin::home synth synth.ys] $map]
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

# the log must end normally, hold no error or warning, and hold each marker of the script
# once and in order; returns check problems, mapped cells, output bits and the equivalence
proc ::twinpin::synth::parse_log {text source} {
    variable abc_notes
    if {[string trim $text] eq ""} {
        ::twinpin::fail $source "the Yosys log is empty"
    }
    set lines [split [string trimright $text] \n]
    set markers {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^(ERROR|Warning):} $line]} {
            ::twinpin::fail $source:$number "Yosys: [string trim $line]"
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
    if {$names ne {mapped outputs equivalence}} {
        set found [expr {[llength $names] ? [join $names {, }] : "none"}]
        ::twinpin::fail $source "expected the sections mapped, outputs and equivalence once each, found $found"
    }

    set ends [list [dict get $markers outputs] [dict get $markers equivalence] [llength $lines]]
    set result [parse_mapped $lines [dict get $markers mapped] [lindex $ends 0] $source]
    dict set result outputs [parse_outputs $lines [dict get $markers outputs] [lindex $ends 1] $source]
    dict set result equivalence [parse_equivalence $lines [dict get $markers equivalence] [lindex $ends 2] $source]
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

# verdict

proc ::twinpin::synth::judge {result library_cells source} {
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

proc ::twinpin::synth::summary {result library} {
    set lines [list "[dict get $result module] mapped onto [file tail $library]: [dict get $result total] cells"]
    foreach name [lsort [dict keys [dict get $result cells]]] {
        lappend lines [format "  %-32s %5d" $name [dict get $result cells $name]]
    }
    set outputs [dict get $result outputs]
    lappend lines "equivalence with the RTL: $outputs of $outputs output bits proven"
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

proc ::twinpin::synth::check {kit corner} {
    variable design
    variable top
    return [map [::twinpin::write::library_path $kit $corner] [file join $::twinpin::home synth $design] $top [folder $kit $corner]]
}
