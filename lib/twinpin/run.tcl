namespace eval ::twinpin::run {}

proc ::twinpin::run::folder {kit corner cell job} {
    return [file join $::twinpin::home build run $kit $corner $cell $job]
}

proc ::twinpin::run::spice_command {} {
    global env
    if {[info exists env(SPICE)] && [string trim $env(SPICE)] ne ""} {
        return $env(SPICE)
    }
    return ngspice
}

# ngspice lines that void a run
variable ::twinpin::run::error_patterns {
    {^\s*error\b}
    {\merror:}
    {^\s*fatal}
    {timestep too small}
    {simulation\(s\) aborted}
    {no such vector}
    {singular matrix}
    {gmin stepping failed}
    {source stepping failed}
    {unknown (model|subcircuit|parameter)}
    {could not find}
    {can't find}
    {not (found|parsed|available)}
    {\mfailed\M}
}

proc ::twinpin::run::check_log {folder log} {
    variable error_patterns
    set number 0
    foreach line [split [::twinpin::read_file $log] "\n"] {
        incr number

        # the echoed title is the deck's own text
        if {[string match "Circuit: *" $line]} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp -nocase $pattern $line]} {
                ::twinpin::fail $folder "ngspice: [string trim $line] (run.log line $number)"
            }
        }
    }
}

proc ::twinpin::run::ngspice {folder deck} {
    global env
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.raw run.log] {
        file delete $old
    }

    # the kit's spinit sets the compatibility mode, so it is copied in at run time
    set spinit [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
    set init [::twinpin::read_file $spinit]
    ::twinpin::write_file [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    ::twinpin::write_file [file join $folder deck.sp] $deck

    set started [clock milliseconds]
    set command [concat [spice_command] -b deck.sp -o run.log]
    set status [catch {
        set here [pwd]
        cd $folder
        try {
            exec {*}$command </dev/null 2>@1
        } finally {
            cd $here
        }
    } message]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    ::twinpin::write_file [file join $folder seconds] "$elapsed\n"
    if {![file exists [file join $folder run.log]]} {
        ::twinpin::fail $folder "ngspice left no log: $message"
    }
    check_log $folder [file join $folder run.log]
    if {$status} {
        ::twinpin::fail $folder "ngspice failed: [string range $message 0 300]"
    }
    return $elapsed
}

proc ::twinpin::run::plots {folder name count} {
    set path [file join $folder $name]
    if {![file exists $path]} {
        ::twinpin::fail $folder "no raw file $name"
    }
    set plots [::twinpin::raw::read $path]
    if {[llength $plots] != $count} {
        ::twinpin::fail $folder "$name holds [llength $plots] plots, expected $count"
    }
    return $plots
}

proc ::twinpin::run::workers {} {
    global env
    if {[info exists env(TWINPIN_JOBS)] && [string is integer -strict $env(TWINPIN_JOBS)] && $env(TWINPIN_JOBS) > 0} {
        return $env(TWINPIN_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 2
    }
    return $count
}

# run command lines side by side, at most WORKERS at a time; any failure is an error
proc ::twinpin::run::parallel {commands workers} {
    variable finished
    variable outputs
    set queue $commands
    set running 0
    set failures {}
    array unset outputs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set command [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set outputs($channel) ""
            fileevent $channel readable [list ::twinpin::run::collect $channel $command]
            incr running
        }
        vwait ::twinpin::run::finished
        lassign $finished channel command status
        incr running -1
        if {$status ne ""} {
            lappend failures "[join $command { }]: [string trim $outputs($channel)] $status"
        }
        unset outputs($channel)
    }
    if {[llength $failures] > 0} {
        ::twinpin::fail parallel "[llength $failures] of [llength $commands] jobs failed\n[join $failures \n]"
    }
}

proc ::twinpin::run::collect {channel command} {
    variable outputs
    append outputs($channel) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status ""
        if {[catch {close $channel} message]} {
            set status $message
        }
        set ::twinpin::run::finished [list $channel $command $status]
    }
}
