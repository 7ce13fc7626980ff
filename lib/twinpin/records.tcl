namespace eval ::twinpin::records {}

proc ::twinpin::records::path {kit corner cell job} {
    return [file join $::twinpin::home build records $kit $corner $cell $job.tcl]
}

proc ::twinpin::records::save {path records meta} {
    set lines [list [list meta $meta]]
    foreach record $records {
        check $path $record
        lappend lines [list record $record]
    }
    ::twinpin::write_file $path [join $lines "\n"]\n
}

proc ::twinpin::records::check {where record} {
    if {[catch {dict size $record}]} {
        ::twinpin::fail $where "record is not a dictionary"
    }
    foreach key {quantity value unit run} {
        if {![dict exists $record $key]} {
            ::twinpin::fail $where "record lacks $key"
        }
    }
    set value [dict get $record value]
    if {![::twinpin::finite $value]} {
        ::twinpin::fail $where "record value '$value' is not a finite number"
    }
}

# returns {meta records}
proc ::twinpin::records::load {path} {
    set meta {}
    set records {}
    set number 0
    foreach line [split [::twinpin::read_file $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} word] || [llength $line] != 2} {
            ::twinpin::fail "$path:$number" "not a record line"
        }
        switch -- $word {
            meta {set meta [lindex $line 1]}
            record {
                check "$path:$number" [lindex $line 1]
                lappend records [lindex $line 1]
            }
            default {::twinpin::fail "$path:$number" "unknown line kind '$word'"}
        }
    }
    if {[llength $records] == 0} {
        ::twinpin::fail $path "no records"
    }
    return [list $meta $records]
}

proc ::twinpin::records::select {records args} {
    set chosen {}
    foreach record $records {
        set keep 1
        foreach {key value} $args {
            if {![dict exists $record $key] || [dict get $record $key] ne $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend chosen $record
        }
    }
    return $chosen
}
