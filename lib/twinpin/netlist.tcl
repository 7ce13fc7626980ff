namespace eval ::twinpin::netlist {}

proc ::twinpin::netlist::source_path {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        ::twinpin::fail $kit "PDK_ROOT is not set"
    }
    switch -- $kit {
        sky130_fd_sc_hd {
            return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        }
        default {
            ::twinpin::fail $kit "no netlist source is known for this kit"
        }
    }
}

# subcircuit text of one cell, continuation lines joined
proc ::twinpin::netlist::extract {path cell} {
    set text [::twinpin::read_file $path]
    set start [string first "\n.subckt $cell " "\n$text"]
    if {$start < 0} {
        ::twinpin::fail $path "no subcircuit $cell"
    }
    set line [expr {[llength [split [string range $text 0 $start] "\n"]]}]
    set finish [string first "\n.ends" $text $start]
    if {$finish < 0} {
        ::twinpin::fail "$path:$line" "subcircuit $cell has no .ends"
    }
    set body [string range $text $start [expr {$finish + 5}]]
    regsub -all {\n\+} $body " " body
    return [string trim $body]\n
}

proc ::twinpin::netlist::ports {subckt} {
    set first [lsearch -inline -regexp [split $subckt "\n"] {^\.subckt }]
    if {[lindex $first 0] ne ".subckt"} {
        ::twinpin::fail netlist "not a subcircuit: $first"
    }
    return [lrange $first 2 end]
}

proc ::twinpin::netlist::devices {subckt} {
    set rows {}
    foreach line [lrange [split $subckt "\n"] 1 end] {
        if {[regexp -nocase {^x} $line]} {
            lappend rows $line
        }
    }
    return $rows
}

# write build/netlist/KIT/CELL.spice and return its path
proc ::twinpin::netlist::build {kit cell out} {
    set subckt [extract [source_path $kit] $cell]
    if {[llength [devices $subckt]] == 0} {
        ::twinpin::fail [source_path $kit] "subcircuit $cell has no devices"
    }
    set path [file join $out $kit $cell.spice]
    set text "* $cell from [source_path $kit]\n$subckt"

    # written only when its text changes, because the cell's records depend on its time
    if {![file exists $path] || [::twinpin::read_file $path] ne $text} {
        ::twinpin::write_file $path $text
    }
    return $path
}

# copy one cell of a netlist that signoff extract wrote, so that a run folder names a fixed file
proc ::twinpin::netlist::take {source cell path} {
    if {![file exists $source]} {
        ::twinpin::fail $source "no extracted netlist of $cell; signoff extract writes it"
    }
    set subckt [extract $source $cell]
    if {[llength [devices $subckt]] == 0} {
        ::twinpin::fail $source "subcircuit $cell has no devices"
    }
    ::twinpin::write_file $path "* $cell from $source\n$subckt"
    return $path
}
