# make lib from clean records, timed against the ngspice time it spent
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require twinpin

lassign $argv kit corner
set cells [lrange $argv 2 end]
if {$kit eq "" || $corner eq "" || [llength $cells] == 0} {
    puts stderr "usage: tclsh bench/lib.tcl KIT CORNER CELL..."
    exit 2
}
set cores [::twinpin::run::workers]
cd $home
file delete -force [file join build records $kit $corner] [file join build lib $kit $corner]

set started [clock milliseconds]
if {[catch {exec make -j$cores lib KIT=$kit CORNER=$corner CELLS=$cells >@stdout 2>@stderr} message]} {
    puts stderr "bench: make lib failed: $message"
    exit 1
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

set sessions 0
set transients 0
set seconds 0.0
foreach path [glob -directory [file join build records $kit $corner] */*.tcl] {
    if {[file tail $path] eq "admittance.tcl"} {
        continue
    }
    lassign [::twinpin::records::load $path] meta records
    foreach key {sessions transients seconds} {
        if {![dict exists $meta $key]} {
            puts stderr "bench: $path has no $key"
            exit 1
        }
    }
    incr sessions [dict get $meta sessions]
    incr transients [dict get $meta transients]
    set seconds [expr {$seconds + [dict get $meta seconds]}]
}
set ideal [expr {$seconds / $cores}]
puts [format "make lib on %s %s (%s), %d cores" $kit $corner $cells $cores]
puts [format "  wall time            %8.1f s" $wall]
puts [format "  ngspice sessions     %8d" $sessions]
puts [format "  transients           %8d" $transients]
puts [format "  summed ngspice time  %8.1f s" $seconds]
puts [format "  ngspice time / cores %8.1f s" $ideal]
puts [format "  wall / (ngspice / cores) %5.2f" [expr {$wall / $ideal}]]

# admittance: one AC session a cell, and the fits of its pins
set targets {}
set names {}
foreach cell $cells {
    set name [expr {[string match ${kit}__* $cell] ? $cell : "${kit}__$cell"}]
    lappend names $name
    lappend targets [::twinpin::jobs::relative [::twinpin::admittance::path $kit $corner $name]]
}
file delete {*}$targets
set started [clock milliseconds]
if {[catch {exec make -j$cores KIT=$kit CORNER=$corner CELLS=$cells {*}$targets >@stdout 2>@stderr} message]} {
    puts stderr "bench: the admittance jobs failed: $message"
    exit 1
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "admittance on %s %s, %d cores, wall time %.1f s" $kit $corner $cores $wall]
puts [format "  %-28s %6s %6s %12s %14s" cell pins states "AC time (s)" "fit a pin (s)"]
foreach name $names target $targets {
    lassign [::twinpin::records::load $target] meta records
    foreach key {states seconds fit_seconds} {
        if {![dict exists $meta $key]} {
            puts stderr "bench: $target has no $key"
            exit 1
        }
    }
    set pins [llength [lsort -unique [lmap record $records {dict get $record pin}]]]
    puts [format "  %-28s %6d %6d %12.1f %14.3f" $name $pins [dict get $meta states] [dict get $meta seconds] \
        [expr {[dict get $meta fit_seconds] / $pins}]]
}
