namespace eval ::twinpin::pending {
    variable accuracy {
        {^[^:]+:reference(:|$)}
        {^[^:]+:arcs:.*/(delay|slew)/}
        {^[^:]+:(unseen|paths)(:|$)}
        {^[^:]+:capacitance:median}
    }
}

# rows of the list of unmet figures: key, then a plain reason
proc ::twinpin::pending::rows {path} {
    set rows {}
    set number 0
    foreach line [split [::twinpin::read_file $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::twinpin::fail "$path:$number" "a row needs a key and a reason"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*-]+(:\S+)?$} $key]} {
            ::twinpin::fail "$path:$number" "key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $number $key $reason]
    }
    return $rows
}

# an accuracy gate is never pending
proc ::twinpin::pending::check {path} {
    variable accuracy
    set found {}
    foreach row [rows $path] {
        lassign $row number key
        foreach pattern $accuracy {
            if {[regexp $pattern $key]} {
                lappend found "$path:$number: $key"
            }
        }
    }
    if {[llength $found]} {
        ::twinpin::fail $path "accuracy gates stand on the list of unmet figures: [join $found {; }]"
    }
    puts "pending: [llength [rows $path]] rows, no accuracy gate among them"
}
