namespace eval ::twinpin::netlist {
    # CDL instance parameters: kept as written, or dropped because ngspice's models take no such parameter
    variable cdl_kept {w l m mult sa sb sd}
    variable cdl_dropped {topography area perim}

    # the core MOS devices of sky130_fd_pr that the combined models define as subcircuits
    variable cdl_models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}

    # nfet_01v8 has no bin below 0.42 um in the combined models, so a narrower one (the 0.36 um
    # pass devices of hdll dfrtp_1) takes special_nfet_01v8, as the hd SPICE netlist writes them
    variable cdl_narrow {nfet_01v8 {0.42 special_nfet_01v8}}
}

proc ::twinpin::netlist::source_path {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        ::twinpin::fail $kit "PDK_ROOT is not set"
    }
    switch -- $kit {
        sky130_fd_sc_hd {
            return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        }
        sky130_fd_sc_hdll {
            return [file join $env(PDK_ROOT) sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl]
        }
        default {
            ::twinpin::fail $kit "no netlist source is known for this kit"
        }
    }
}

# subcircuit text of one cell in ngspice's form, from a SPICE or a CDL file
proc ::twinpin::netlist::subcircuit {path cell} {
    if {[string match -nocase *.cdl $path]} {
        return [from_cdl $path $cell]
    }
    return [extract $path $cell]
}

# one CDL subcircuit as ngspice text: each M line becomes an X line on the sky130_fd_pr__ model
# of the same name, w, l, m, mult, sa, sb and sd kept as written, topography, area and perim dropped
proc ::twinpin::netlist::from_cdl {path cell} {
    variable cdl_kept
    variable cdl_dropped
    variable cdl_models
    variable cdl_narrow

    # the lines from the cell's .SUBCKT on, physical lines joined into logical ones, each with
    # the number of its first line
    set text "\n[::twinpin::read_file $path]"
    set name [string map {. \\.} $cell]
    if {![regexp -nocase -indices "\n\[ \t\]*\\.subckt\[ \t\]+$name\[ \t\r\n\]" $text found]} {
        ::twinpin::fail $path "no subcircuit $cell"
    }
    set offset [lindex $found 0]
    set number [expr {[::twinpin::kit::line_of $text $offset] - 1}]
    set logical {}
    foreach line [split [string range $text [expr {$offset + 1}] end] "\n"] {
        incr number
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }

    set out {}
    set inside 0
    foreach item $logical {
        lassign $item number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set start $where
                lappend out [join [concat .subckt [lrange $words 1 end]]]
            }
            continue
        }
        if {[llength $words] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            lappend out .ends
            return "[join $out \n]\n"
        }
        if {[string index $first 0] ne "m"} {
            ::twinpin::fail $where "device '[lindex $words 0]' is not a MOS transistor, which is all the conversion takes"
        }
        if {[llength $words] < 6} {
            ::twinpin::fail $where "MOS device [lindex $words 0] needs four nodes and a model"
        }
        set model [lindex $words 5]
        if {$model ni $cdl_models} {
            ::twinpin::fail $where "device [lindex $words 0] is on model '$model', expected one of [join $cdl_models {, }]"
        }
        set row [concat X[lindex $words 0] [lrange $words 1 4] sky130_fd_pr__$model]
        set width ""
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
                ::twinpin::fail $where "device [lindex $words 0] has '$word', which is not a parameter NAME=VALUE"
            }
            set name [string tolower $name]
            if {$name in $cdl_kept} {
                lappend row $name=$value
            } elseif {$name ni $cdl_dropped} {
                ::twinpin::fail $where "device [lindex $words 0] has parameter '$name', expected one of [join [concat $cdl_kept $cdl_dropped] {, }]"
            }
            if {$name eq "w"} {
                set width $value
            }
        }
        if {[dict exists $cdl_narrow $model]} {
            lassign [dict get $cdl_narrow $model] narrowest other
            if {![string is double -strict $width]} {
                ::twinpin::fail $where "device [lindex $words 0] has no width in microns (w=$width)"
            }
            if {$width < $narrowest} {
                lset row 5 sky130_fd_pr__$other
            }
        }
        lappend out [join $row]
    }
    if {$inside} {
        ::twinpin::fail $start "subcircuit $cell has no .ENDS"
    }
    ::twinpin::fail $path "no subcircuit $cell"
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

# write build/netlist/KIT/CELL.spice, from the kit's SPICE or converted from its CDL, and return its path
proc ::twinpin::netlist::build {kit cell out} {
    set subckt [subcircuit [source_path $kit] $cell]
    if {[llength [devices $subckt]] == 0} {
        ::twinpin::fail [source_path $kit] "subcircuit $cell has no devices"
    }
    set path [file join $out $kit $cell.spice]
    set source [source_path $kit]
    set text "* $cell [expr {[string match -nocase *.cdl $source] ? "converted from" : "from"}] $source\n$subckt"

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
