namespace eval ::twinpin::num {}

apply {{} {
    set library [file join $::twinpin::home build twinpin_numeric.so]
    if {![file exists $library]} {
        return -code error -errorcode {TWINPIN NUMERIC} "$library is not built: run make"
    }
    load $library Twinpin_numeric
}}
