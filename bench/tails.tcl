# every timing point of the cells swept with two first tails, and the largest change they make
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require twinpin

# one part of one job, run by the workers below
if {[lindex $argv 0] eq "part"} {
    lassign [lrange $argv 1 end] kit corner cell job part parts tail folder
    set ::twinpin::timing::tail $tail
    set context [::twinpin::deck::context $kit $corner $cell]
    set arc [::twinpin::timing::job_arc $context $job]
    set grid [::twinpin::timing::grid $context]
    set slews [::twinpin::timing::part_rows [dict get $grid index_1] $part $parts]
    set points [::twinpin::timing::points [dict replace $grid index_1 $slews]]
    lassign [::twinpin::timing::sweep $context $arc $points [file join $folder run]] records seconds transients
    ::twinpin::records::save [file join $folder records.tcl] $records \
        [list sessions 1 transients $transients seconds $seconds]
    exit 0
}

lassign $argv kit corner first second
set cells [lrange $argv 4 end]
if {$kit eq "" || ![::twinpin::finite $first] || ![::twinpin::finite $second] || [llength $cells] == 0} {
    puts stderr "usage: tclsh bench/tails.tcl KIT CORNER TAIL TAIL CELL..."
    exit 2
}
set base [file join $home build tails $kit $corner]
file delete -force $base

set commands {}
set folders {}
foreach cell $cells {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set parts [::twinpin::timing::parts $context]
    foreach arc [::twinpin::timing::arcs $context] {
        for {set part 1} {$part <= $parts} {incr part} {
            foreach tail [list $first $second] {
                set folder [file join $base $tail $name [dict get $arc job]_$part]
                lappend commands [list [info nameofexecutable] [info script] part $kit $corner $name \
                    [dict get $arc job] $part $parts $tail $folder]
                dict lappend folders $tail $name $folder
            }
        }
    }
}
::twinpin::run::parallel $commands [::twinpin::run::workers]

# records of each tail by cell, with the summed cost
set found [dict create]
foreach tail [list $first $second] {
    set seconds 0.0
    set transients 0
    foreach {name folder} [dict get $folders $tail] {
        lassign [::twinpin::records::load [file join $folder records.tcl]] meta records
        set seconds [expr {$seconds + [dict get $meta seconds]}]
        incr transients [dict get $meta transients]
        set cell_records [expr {[dict exists $found $tail $name] ? [dict get $found $tail $name] : {}}]
        dict set found $tail $name [concat $cell_records $records]
    }
    puts [format "first tail %s s, %d transients, %.1f s of ngspice" $tail $transients $seconds]
}

# every table entry, the slowest side vector at each point
foreach cell $cells {
    set name [dict get [::twinpin::deck::context $kit $corner $cell] cell]
    set before [::twinpin::timing::index [dict get $found $first $name]]
    set after [::twinpin::timing::index [dict get $found $second $name]]
    foreach position {0 1} quantity {delay transition} {
        set worst 0.0
        set where {}
        dict for {key figures} $before {
            if {![dict exists $after $key]} {
                puts stderr "bench: $name has no entry $key at tail $second"
                exit 1
            }
            set one [lindex $figures $position]
            set other [lindex [dict get $after $key] $position]
            set change [expr {abs($other - $one) / abs($one)}]
            if {$change > $worst || $where eq ""} {
                set worst $change
                set where [format "%s, %.6g and %.6g ps" $key [expr {$one * 1e12}] [expr {$other * 1e12}]]
            }
        }
        puts [format "%s %-10s %4d entries, largest change %.4f %% (%s)" $name $quantity [dict size $before] \
            [expr {100.0 * $worst}] $where]
    }
}
