namespace eval ::twinpin {}

# error with a location prefix, so that bad input names its file, line or run folder
proc ::twinpin::fail {where message} {
    return -code error -errorcode [list TWINPIN $where] "$where: $message"
}

# write through a temporary name so that an interrupted run leaves no half file
proc ::twinpin::write_file {path text {encoding {}}} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    if {$encoding ne ""} {
        fconfigure $channel -encoding $encoding
    }
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::twinpin::read_file {path} {
    if {![file readable $path]} {
        ::twinpin::fail $path "cannot read file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::twinpin::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} result]} {
        return 0
    }
    return $result
}

# a template with @NAME@ placeholders, every one of which must be filled
proc ::twinpin::fill_template {path map} {
    set text [string map $map [::twinpin::read_file $path]]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text placeholder]} {
        ::twinpin::fail $path "placeholder $placeholder is not filled"
    }
    return $text
}

# a tool's command line: the environment variable where it is set, else the tool on PATH
proc ::twinpin::tool_command {tool variable where label} {
    global env
    set command $tool
    if {[info exists env($variable)] && [string trim $env($variable)] ne ""} {
        set command $env($variable)
    }
    if {[auto_execok [lindex $command 0]] eq ""} {
        ::twinpin::fail $where "$label ([lindex $command 0]) is not on PATH"
    }
    return $command
}
