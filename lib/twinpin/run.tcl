namespace eval ::twinpin::run {}

proc ::twinpin::run::folder {kit corner cell job} {
    return [file join $::twinpin::home build run $kit $corner $cell $job]
}

# a job simulates in FOLDER.try and renames it to FOLDER once its records are measured, so a
# failed or stopped try leaves the last good run folder that the old records name
proc ::twinpin::run::attempt {folder} {
    set try $folder.try
    file delete -force $try
    file mkdir $try
    return $try
}

proc ::twinpin::run::keep {try folder {records {}}} {
    file delete -force $folder
    file rename $try $folder
    set kept {}
    foreach record $records {
        if {[dict exists $record run] && [dict get $record run] eq $try} {
            dict set record run $folder
        }
        lappend kept $record
    }
    return $kept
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

# first line of a log that matches an error pattern: {number line}, or empty
proc ::twinpin::run::first_error {log} {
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
                return [list $number [string trim $line]]
            }
        }
    }
    return {}
}

proc ::twinpin::run::check_log {folder log} {
    set found [first_error $log]
    if {[llength $found]} {
        lassign $found number line
        ::twinpin::fail $folder "ngspice: $line ([file tail $log] line $number)"
    }
}

# last lines of a log without ngspice's banner, for a failure that matched no pattern
proc ::twinpin::run::last_lines {log count} {
    set lines {}
    foreach line [split [::twinpin::read_file $log] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match {\*\**} $line]} {
            lappend lines $line
        }
    }
    return [join [lrange $lines end-[expr {$count - 1}] end] " | "]
}

proc ::twinpin::run::ngspice {folder deck} {
    global env
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.raw run.log ngspice.out] {
        file delete $old
    }

    # the kit's spinit sets the compatibility mode, so it is copied in at run time
    set spinit [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
    set init [::twinpin::read_file $spinit]
    ::twinpin::write_file [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    ::twinpin::write_file [file join $folder deck.sp] $deck

    # ngspice is killed with the job that started it, so a stopped build leaves no writer behind
    set started [clock milliseconds]
    set command [concat setpriv --pdeathsig KILL [spice_command] -b deck.sp -o run.log]
    set status [catch {
        set here [pwd]
        cd $folder
        try {
            exec {*}$command </dev/null >ngspice.out 2>@1
        } finally {
            cd $here
        }
    } message options]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    ::twinpin::write_file [file join $folder seconds] "$elapsed\n"
    set log [file join $folder run.log]
    if {![file exists $log]} {
        set output [file join $folder ngspice.out]
        if {[file exists $output]} {
            append message " ([last_lines $output 3])"
        }
        ::twinpin::fail $folder "ngspice left no log: $message"
    }
    check_log $folder $log
    if {$status} {
        set code [dict get $options -errorcode]
        set how [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]"
            : [lindex $code 0] eq "CHILDKILLED" ? "was killed by [lindex $code 2]" : $message}]
        ::twinpin::fail $folder "ngspice $how; run.log ends: [last_lines $log 3]"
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
