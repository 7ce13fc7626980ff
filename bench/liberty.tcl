# Liberty round trip timed against OpenSTA's read_liberty of the same file
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require twinpin

if {![llength $argv]} {
    puts stderr "usage: tclsh bench/liberty.tcl LIBERTY..."
    exit 2
}
set repeats 5
set folder [file join $home build bench liberty]
file mkdir $folder

proc seconds {script} {
    set started [clock microseconds]
    uplevel 1 $script
    return [expr {([clock microseconds] - $started) / 1e6}]
}

# read_liberty alone, timed inside sta so that its start-up is left out
proc sta_read {folder path} {
    set script [file join $folder read.tcl]
    ::twinpin::write_file $script [join [list \
        "set started \[clock microseconds\]" \
        "read_liberty {$path}" \
        "puts \"twinpin read \[expr {(\[clock microseconds\] - \$started) / 1e6}\]\""] \n]\n
    set output [exec {*}[::twinpin::paths::sta_command] -no_init -no_splash -exit $script 2>@1]
    if {![regexp -line {^twinpin read ([0-9.eE+-]+)$} $output - value]} {
        error "bench: no read time from OpenSTA for $path:\n$output"
    }
    if {[regexp -line {^(Warning|Error).*$} $output line]} {
        error "bench: OpenSTA on $path: $line"
    }
    return $value
}

# best of a few runs of each step, because other work on the machine only ever adds time
proc best {values} {
    return [lindex [lsort -real $values] 0]
}

puts [format "%-36s %8s %8s %8s %8s %8s %8s %8s %6s" file read parse write reparse compare "round" OpenSTA ratio]
foreach path $argv {
    set copy [file join $folder [file rootname [file tail $path]].copy]
    set steps {read parse write reparse compare total sta}
    foreach step $steps {
        set times($step) {}
    }
    for {set run 0} {$run < $repeats} {incr run} {
        set read [seconds {set text [::twinpin::liberty::read_text $path]}]
        set parse [seconds {set tree [lindex [::twinpin::liberty::parse_text $text $path] 0]}]
        set write [seconds {::twinpin::liberty::write_path $tree $copy}]
        set reparse [seconds {set again [lindex [::twinpin::liberty::parse_file $copy] 0]}]
        set compare [seconds {set difference [::twinpin::liberty::compare $tree $again]}]
        if {$difference ne ""} {
            puts stderr "bench: $path does not survive the round trip: $difference"
            exit 1
        }
        unset text tree again
        foreach step {read parse write reparse compare} {
            lappend times($step) [set $step]
        }
        lappend times(total) [expr {$read + $parse + $write + $reparse + $compare}]
        lappend times(sta) [sta_read $folder $path]
    }
    set total [best $times(total)]
    set sta [best $times(sta)]
    puts [format "%-36s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %6.2f" [file tail $path] \
        [best $times(read)] [best $times(parse)] [best $times(write)] [best $times(reparse)] \
        [best $times(compare)] $total $sta [expr {$total / $sta}]]
}
puts "times in seconds, best of $repeats on both sides, each OpenSTA read in a fresh process;"
puts "round is read, parse, write to disk, parse again from disk and compare"
