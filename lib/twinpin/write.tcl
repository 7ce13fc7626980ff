namespace eval ::twinpin::write {
    variable header_attributes {
        technology delay_model time_unit voltage_unit leakage_power_unit current_unit
        pulling_resistance_unit capacitive_load_unit nom_process nom_temperature nom_voltage
        default_operating_conditions voltage_map input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
}

proc ::twinpin::write::number {value} {
    if {![::twinpin::finite $value]} {
        ::twinpin::fail write "not a finite number: $value"
    }
    set text [format %.7g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::twinpin::write::simple_number {name value} {
    return [::twinpin::liberty::simple $name [number $value]]
}

proc ::twinpin::write::row {values} {
    set texts {}
    foreach value $values {
        lappend texts [number $value]
    }
    return [::twinpin::liberty::quote [join $texts ", "]]
}

proc ::twinpin::write::library_name {kit corner} {
    return twinpin_${kit}_$corner
}

# the merged library of a build, which every check reads
proc ::twinpin::write::library_path {kit corner} {
    set path [file join $::twinpin::home build lib $kit $corner [library_name $kit $corner].lib]
    if {![file readable $path]} {
        ::twinpin::fail $path "the written library is missing, run make lib"
    }
    return $path
}

# units, thresholds and conditions as the kit's header states them
proc ::twinpin::write::header {context} {
    variable header_attributes
    set tree [dict get $context header tree]
    set items {}
    foreach item [dict get $tree items] {
        lassign $item kind name
        if {$kind eq "group" && [dict get $name type] eq "operating_conditions"} {
            lappend items $item
        } elseif {$kind in {simple complex} && $name in $header_attributes} {
            lappend items $item
        }
    }
    return $items
}

proc ::twinpin::write::template {rows columns} {
    set name twinpin_delay_${rows}x$columns
    set first {}
    for {set i 1} {$i <= $rows} {incr i} {
        lappend first $i
    }
    set second {}
    for {set i 1} {$i <= $columns} {incr i} {
        lappend second $i
    }
    return [::twinpin::liberty::group lu_table_template [list $name] [list \
        [::twinpin::liberty::simple variable_1 input_net_transition] \
        [::twinpin::liberty::simple variable_2 total_output_net_capacitance] \
        [::twinpin::liberty::complex index_1 [list [::twinpin::liberty::quote [join $first ", "]]]] \
        [::twinpin::liberty::complex index_2 [list [::twinpin::liberty::quote [join $second ", "]]]]]]
}

proc ::twinpin::write::table {type template grid values scale} {
    set rows {}
    foreach row $values {
        set scaled {}
        foreach value $row {
            lappend scaled [expr {$value / $scale}]
        }
        lappend rows [row $scaled]
    }
    return [::twinpin::liberty::group $type [list $template] [list \
        [::twinpin::liberty::complex index_1 [list [row [dict get $grid index_1]]]] \
        [::twinpin::liberty::complex index_2 [list [row [dict get $grid index_2]]]] \
        [::twinpin::liberty::complex values $rows]]]
}

proc ::twinpin::write::pin_capacitance {context records pin} {
    set unit [dict get $context capacitance_unit]
    set fourth [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
    set summary [::twinpin::capacitance::summary $records $pin $fourth]
    set figures {}
    foreach edge {rise fall} {
        dict set figures $edge [expr {[dict get $summary $edge] / $unit}]
        dict set figures ${edge}_range [lmap value [dict get $summary ${edge}_range] {expr {$value / $unit}}]
    }
    return $figures
}

proc ::twinpin::write::cell {context records grid area} {
    set info [dict get $context info]
    set unit_time [dict get $context time_unit]
    set unit_cap [dict get $context capacitance_unit]
    set template [lindex [dict get [template [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]] names] 0]
    set slew_limit [simple_number max_transition [tcl::mathfunc::max {*}[dict get $grid index_1]]]

    set items [list [::twinpin::liberty::simple area [number $area]]]
    if {[dict get $info kind] eq "flip_flop"} {
        lappend items [list group [flip_flop [dict get $info storage]]]
    }
    dict for {name pg} [dict get $info pg_pins] {
        lappend items [list group [::twinpin::liberty::group pg_pin [list [::twinpin::liberty::quote $name]] [list \
            [::twinpin::liberty::simple pg_type [dict get $pg pg_type]] \
            [::twinpin::liberty::simple voltage_name [::twinpin::liberty::quote [dict get $pg voltage_name]]]]]]
    }

    dict for {pin pinfo} [dict get $info pins] {
        set pin_items [list [::twinpin::liberty::simple direction [dict get $pinfo direction]]]
        if {[dict exists $pinfo clock] && [::twinpin::liberty::unquote [dict get $pinfo clock]] eq "true"} {
            lappend pin_items [::twinpin::liberty::simple clock true]
        }
        if {[dict get $pinfo direction] eq "input"} {
            set figures [pin_capacitance $context $records $pin]
            set rise [dict get $figures rise]
            set fall [dict get $figures fall]
            lappend pin_items \
                [::twinpin::liberty::simple capacitance [number [expr {($rise + $fall) / 2.0}]]] \
                [::twinpin::liberty::simple rise_capacitance [number $rise]] \
                [::twinpin::liberty::simple fall_capacitance [number $fall]] \
                [::twinpin::liberty::complex rise_capacitance_range [lmap value [dict get $figures rise_range] {number $value}]] \
                [::twinpin::liberty::complex fall_capacitance_range [lmap value [dict get $figures fall_range] {number $value}]] \
                $slew_limit
        } else {
            lappend pin_items [::twinpin::liberty::simple function [::twinpin::liberty::quote [::twinpin::liberty::unquote [dict get $pinfo function]]]]
            if {[dict exists $pinfo three_state]} {
                set figures [::twinpin::tristate::output_figures $context $records $pin]
                lappend pin_items \
                    [::twinpin::liberty::simple three_state [::twinpin::liberty::quote [::twinpin::liberty::unquote [dict get $pinfo three_state]]]] \
                    [simple_number capacitance [dict get $figures capacitance]] \
                    [simple_number rise_capacitance [dict get $figures rise]] \
                    [simple_number fall_capacitance [dict get $figures fall]]
            }
            lappend pin_items [simple_number max_capacitance [tcl::mathfunc::max {*}[dict get $grid index_2]]]
            lappend pin_items $slew_limit
        }
        foreach key {related_power_pin related_ground_pin} {
            if {[dict exists $pinfo $key]} {
                lappend pin_items [::twinpin::liberty::simple $key [::twinpin::liberty::quote [::twinpin::liberty::unquote [dict get $pinfo $key]]]]
            }
        }
        if {[dict get $pinfo direction] eq "input" && [dict get $info kind] eq "flip_flop"} {
            lappend pin_items {*}[::twinpin::constraints::pin_groups $context $records $pin]
        }
        if {[dict get $pinfo direction] eq "output"} {
            set index [::twinpin::timing::index $records]
            foreach arc [arcs_of $records $pin] {
                lassign $arc related sense timing_type condition edges
                set tables [::twinpin::timing::tables $records $related $sense $grid $index $timing_type $edges $condition]
                set timing_items [list \
                    [::twinpin::liberty::simple related_pin [::twinpin::liberty::quote $related]] \
                    [::twinpin::liberty::simple timing_sense $sense] \
                    [::twinpin::liberty::simple timing_type $timing_type]]
                if {$condition ne ""} {
                    lappend timing_items \
                        [::twinpin::liberty::simple when [::twinpin::liberty::quote $condition]] \
                        [::twinpin::liberty::simple sdf_cond [::twinpin::liberty::quote [::twinpin::timing::sdf_condition $condition]]]
                }
                foreach out $edges {
                    foreach type [list cell_$out ${out}_transition] {
                        lappend timing_items [list group [table $type $template $grid [dict get $tables $type] $unit_time]]
                    }
                }
                lappend pin_items [list group [::twinpin::liberty::group timing {} $timing_items]]
            }
        }
        lappend items [list group [::twinpin::liberty::group pin [list [::twinpin::liberty::quote $pin]] $pin_items]]
    }
    return [::twinpin::liberty::group cell [list [::twinpin::liberty::quote [dict get $context cell]]] $items]
}

# ff group as the kit states it
proc ::twinpin::write::flip_flop {storage} {
    set items {}
    foreach attribute {clear preset clear_preset_var1 clear_preset_var2 clocked_on next_state} {
        if {[dict exists $storage $attribute]} {
            lappend items [::twinpin::liberty::simple $attribute [::twinpin::liberty::quote [dict get $storage $attribute]]]
        }
    }
    return [::twinpin::liberty::group ff [list [::twinpin::liberty::quote [dict get $storage state]] \
        [::twinpin::liberty::quote [dict get $storage inverted]]] $items]
}

# arcs present in the records, by pin name, negative sense first, then side vectors with the
# first side input most significant: related pin, sense, timing type, when condition and the output edges that
# have tables
proc ::twinpin::write::arcs_of {records output} {
    set arcs {}
    set edges [dict create]
    foreach record [::twinpin::records::select $records quantity delay output $output] {
        if {![dict exists $record timing_type]} {
            ::twinpin::fail [dict get $record run] "delay record [dict get $record index] has no timing_type; the records are older than the writer, run make lib"
        }
        set arc [list [dict get $record pin] [dict get $record sense] [dict get $record timing_type] \
            [::twinpin::timing::condition $record]]
        if {$arc ni $arcs} {
            lappend arcs $arc
        }
        dict lappend edges $arc [dict get $record output_edge]
    }
    set keyed {}
    foreach arc $arcs {
        set levels [join [dict values [::twinpin::timing::side_of [lindex $arc 3] $output]] ""]
        lappend keyed [list $levels $arc]
    }
    set arcs [lmap entry [lsort -index 0 $keyed] {lindex $entry 1}]
    set found {}
    foreach arc [lsort -index 1 [lsort -index 0 $arcs]] {
        set kept {}
        foreach out {rise fall} {
            if {$out in [dict get $edges $arc]} {
                lappend kept $out
            }
        }
        lappend found [concat $arc [list $kept]]
    }
    return $found
}

# default_max_transition is the least pin limit, so that it holds for every cell
proc ::twinpin::write::library {context cells templates} {
    set name [library_name [dict get $context kit] [dict get $context corner]]
    set items [header $context]
    set limits {}
    foreach cell $cells {
        foreach pin [::twinpin::liberty::children $cell pin] {
            set limit [::twinpin::liberty::attribute_or $pin max_transition {}]
            if {$limit ne ""} {
                lappend limits $limit
            }
        }
    }
    if {![llength $limits]} {
        ::twinpin::fail $name "no pin has a max_transition"
    }
    lappend items [simple_number default_max_transition [tcl::mathfunc::min {*}$limits]]
    foreach template $templates {
        lappend items [list group $template]
    }
    foreach cell $cells {
        lappend items [list group $cell]
    }
    return [::twinpin::liberty::group library [list $name] $items]
}

# the record files are named, so that files left by an older grid are never read
proc ::twinpin::write::cell_file {kit corner cell files} {
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set records {}
    if {[llength $files] == 0} {
        ::twinpin::fail $name "no record files"
    }
    foreach path $files {
        if {[string match *.lib $path]} {
            ::twinpin::samples::check_stamp $context $path
            lappend records {*}[::twinpin::samples::timing_records $context $path]
        } else {
            lassign [::twinpin::records::load $path] meta found
            lappend records {*}$found
        }
    }
    set path [file join $::twinpin::home build lib $kit $corner $name.lib]

    # the cell and its record files go in front of any error
    try {
        set grid [::twinpin::timing::grid $context]
        set area [::twinpin::kit::area [dict get [::twinpin::kit::paths $kit $corner] lef] $name]
        set template [template [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
        set templates [list $template {*}[::twinpin::constraints::templates $records]]
        set library [library $context [list [cell $context $records $grid $area]] $templates]
        ::twinpin::liberty::check_tables $library $path
    } trap TWINPIN {message} {
        ::twinpin::fail "$name from [join $files {, }]" $message
    }
    ::twinpin::write_file $path [::twinpin::liberty::write_text $library]
    return $path
}
