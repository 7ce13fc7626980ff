namespace eval ::twinpin::second {
    variable t0 1e-10
    variable t0_width 1e-12
    variable extensions 4
}

# pin capacitance from a constant-current drive: C = I dt / dV over the whole swing, which is the
# quantity the ramp-window charge figure measures, and between the slew thresholds for the report
proc ::twinpin::second::job {kit corner cell pin} {
    variable t0
    variable t0_width
    variable extensions
    set context [::twinpin::deck::context $kit $corner $cell]
    set name [dict get $context cell]
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    lassign [::twinpin::deck::function_output $context] output function
    set others [lsearch -all -inline -not -exact [dict get $context inputs] $pin]

    # same fourth slew, load and side vector as the written figure
    set slew [expr {[lindex [dict get $context info index_1] 3] * [dict get $context time_unit]}]
    set load [expr {[lindex [dict get $context info index_2] 3] * [dict get $context capacitance_unit]}]
    set source [::twinpin::records::path $kit $corner $name capacitance_$pin]
    lassign [::twinpin::records::load $source] meta records
    set summary [::twinpin::capacitance::summary $records $pin $slew]
    set ramp [::twinpin::deck::ramp $header $slew]

    # the drive charges the mean capacitance over the ramp time, so both edges see one current
    set mean [expr {([dict get $summary rise] + [dict get $summary fall]) / 2.0}]
    set magnitude [expr {$mean * $vdd / $ramp}]
    set runs {}
    foreach edge {rise fall} {
        set rising [expr {$edge eq "rise"}]
        lappend runs [dict create edge $edge side [dict get $summary ${edge}_side] \
            start [expr {$rising ? 0.0 : $vdd}] \
            current [expr {$rising ? $magnitude : -$magnitude}]]
    }

    set vectors [list \
        [::twinpin::deck::compose run_start [lmap run $runs {dict get $run start}]] \
        [::twinpin::deck::compose run_current [lmap run $runs {dict get $run current}]]]
    foreach other $others {
        lappend vectors [::twinpin::deck::compose run_side_$other [lmap run $runs {expr {[dict get $run side $other] * $vdd}}]]
    }
    set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 100.0}]
    set map [concat [::twinpin::deck::common_map $context] [list \
        @PIN@ $pin @OUTPUT@ $output \
        @LOAD@ [::twinpin::deck::number $load] \
        @SIDES@ [::twinpin::deck::side_sources $others] \
        @SIDE_ALTERS@ [::twinpin::deck::side_alters $others] \
        @VECTORS@ [join $vectors "\n"] \
        @T0@ [::twinpin::deck::number $t0] \
        @T0_END@ [::twinpin::deck::number [expr {$t0 + $t0_width}]] \
        @SPAN@ [::twinpin::deck::number [expr {1.5 * $ramp}]] \
        @PIN_HIGH@ [::twinpin::deck::number [expr {1.05 * $vdd}]] \
        @PIN_LOW@ [::twinpin::deck::number [expr {-0.05 * $vdd}]] \
        @EXTENSIONS@ $extensions \
        @RAW@ second.raw]]
    set folder [::twinpin::run::folder $kit $corner $name second_$pin]
    set try [::twinpin::run::attempt $folder]
    set seconds [::twinpin::run::ngspice $try [::twinpin::deck::fill second $map]]
    set plots [::twinpin::run::plots $try second.raw [llength $runs]]

    set results {}
    set index 0
    foreach run $runs plot $plots {
        set edge [dict get $run edge]
        set time [::twinpin::raw::vector $plot time]
        set voltage [::twinpin::raw::vector $plot v([string tolower $pin])]
        set low_level [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        set high_level [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        set far [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {[catch {
            set t_low [::twinpin::num::crossing $time $voltage $low_level $edge $t0]
            set t_high [::twinpin::num::crossing $time $voltage $high_level $edge $t0]
            set t_far [::twinpin::num::crossing $time $voltage $far $edge $t0]
        } message]} {
            ::twinpin::fail "$try (run $index)" "pin did not reach the far rail: $message"
        }

        # the current ramps up over t0_width, so half of that time carries no charge
        set magnitude [expr {abs([dict get $run current])}]
        set value [expr {$magnitude * ($t_far - $t0 - $t0_width / 2.0) / $vdd}]
        set middle [expr {$magnitude * abs($t_high - $t_low) / ($high_level - $low_level)}]
        lappend results [dict create quantity capacitance method constant_current cell $name pin $pin \
            edge $edge side [dict get $run side] value $value threshold_figure $middle unit F current [dict get $run current] \
            slew $slew load $load charge_figure [dict get $summary $edge] run $try index $index]
        incr index
    }
    set results [::twinpin::run::keep $try $folder $results]
    lappend results {*}[ramp_slews $context $pin $records $summary $slew]
    set path [file join $::twinpin::home build check $kit $corner $name second_$pin.tcl]
    ::twinpin::records::save $path $results [list sessions 1 transients [llength $runs] seconds $seconds]
    return $path
}

# the input ramp of the capacitance run behind each written figure, measured between the
# slew thresholds and divided by slew_derate_from_library, as Liberty reads a slew; it must
# give back the table slew at which the figure was taken
proc ::twinpin::second::ramp_slews {context pin records summary slew} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set derate [dict get $header slew_derate_from_library]
    set results {}
    foreach edge {rise fall} {
        set chosen {}
        foreach record [::twinpin::records::select $records quantity capacitance pin $pin edge $edge \
                kind switching window ramp] {
            if {[::twinpin::capacitance::same_slew [dict get $record slew] $slew]
                    && [dict get $record side] eq [dict get $summary ${edge}_side]} {
                set chosen $record
            }
        }
        if {$chosen eq ""} {
            ::twinpin::fail $pin "no switching $edge capacitance record at slew $slew s"
        }
        set run [dict get $chosen run]
        set index [dict get $chosen index]
        set where "$run (run $index)"
        set plots [::twinpin::raw::read [file join $run capacitance.raw]]
        if {$index >= [llength $plots]} {
            ::twinpin::fail $where "capacitance.raw holds [llength $plots] plots"
        }
        set plot [lindex $plots $index]
        set time [::twinpin::raw::vector $plot time]
        set voltage [::twinpin::raw::vector $plot v([string tolower $pin])]
        set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        if {[catch {
            set t_lower [::twinpin::num::crossing $time $voltage $lower $edge]
            set t_upper [::twinpin::num::crossing $time $voltage $upper $edge]
        } message]} {
            ::twinpin::fail $where "the pin ramp does not cross the slew thresholds: $message"
        }
        lappend results [dict create quantity slew method ramp_thresholds cell [dict get $context cell] pin $pin \
            edge $edge value [expr {abs($t_upper - $t_lower) / $derate}] table_slew $slew derate $derate \
            unit s run $run index $index]
    }
    return $results
}
