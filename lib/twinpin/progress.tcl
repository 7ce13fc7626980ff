namespace eval ::twinpin::progress {
    variable long 60.0

    # the slowest rate of the timing jobs of make -j2 lib on commit 45057b2 (28.0 s for 72 transients)
    variable seconds_per_transient 0.4
}

# the progress file holds the job count and start time, then one line a finished job
proc ::twinpin::progress::start {path total} {
    if {![string is integer -strict $total] || $total < 0} {
        ::twinpin::fail $path "job count '$total' is not a count"
    }
    ::twinpin::write_file $path "total $total started [clock milliseconds]\n"
}

proc ::twinpin::progress::header {path} {
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {[llength $first] != 4 || [lindex $first 0] ne "total" || [lindex $first 2] ne "started"
            || ![string is integer -strict [lindex $first 1]] || ![string is wide -strict [lindex $first 3]]} {
        ::twinpin::fail $path "line 1 is not a progress header: $first"
    }
    return [list [lindex $first 1] [lindex $first 3]]
}

# line of a finished job; its number is the place of its own line in the file, so that
# jobs finishing together each get their own number without a lock
proc ::twinpin::progress::done {path label seconds} {
    set line [format "%s  %.1f s" $label $seconds]
    if {$path eq ""} {
        return $line
    }
    lassign [header $path] total
    set mark "[pid] [clock microseconds]"
    set channel [open $path a]
    puts $channel [list $mark $line]
    close $channel

    set number 0
    set channel [open $path r]
    gets $channel
    while {[gets $channel entry] >= 0} {
        incr number
        if {[lindex $entry 0] eq $mark} {
            break
        }
    }
    close $channel
    return "\[$number/$total\] $line"
}

# notice for a timing job expected to run over a minute: the last run's time, else a
# figure from its transient count
proc ::twinpin::progress::notice {label transients record} {
    variable long
    variable seconds_per_transient
    set seconds [expr {$transients * $seconds_per_transient}]
    set basis "$transients transients"
    if {[file exists $record] && ![catch {::twinpin::records::load $record} loaded]} {
        set meta [lindex $loaded 0]
        if {[dict exists $meta seconds]} {
            set seconds [dict get $meta seconds]
            set basis "the last run"
        }
    }
    if {$seconds <= $long} {
        return ""
    }
    return [format "%s started, about %.0f s from %s" $label $seconds $basis]
}

proc ::twinpin::progress::end {path library kit corner} {
    lassign [header $path] total started
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set cells {}
    foreach cell [::twinpin::liberty::children [lindex [::twinpin::liberty::parse_file $library] 0] cell] {
        lappend cells [::twinpin::liberty::unquote [lindex [dict get $cell names] 0]]
    }
    file delete $path
    set jobs [expr {$total == 1 ? "1 ngspice job" : "$total ngspice jobs"}]
    set count [expr {[llength $cells] == 1 ? "1 cell" : "[llength $cells] cells"}]
    return [format "wrote %s: %s of %s at %s (%s), %s, %.1f s" \
        $library $count $kit $corner [string map [list ${kit}__ ""] [join $cells " "]] $jobs $seconds]
}
