read_liberty {@LIBRARY@}

# the stimulus is given in fixed units, so that both copies see the same slews and loads
set_cmd_units -time ps -capacitance fF

read_verilog {@VERILOG@}
link_design @TOP@

set clocks {@CLOCKS@}

foreach {point slew clock_slew loads} {
    @POINTS@
} {
    set_input_transition $slew [all_inputs]
    if {[llength $clocks]} {
        set_input_transition $clock_slew [get_ports $clocks]
    }
    foreach {port load} $loads {
        set_load $load [get_ports $port]
    }
    foreach {instance from to analysis} {@REPORTS@} {
        puts "twinpin arc $point $instance $from $to $analysis"
        report_dcalc -from $instance/$from -to $instance/$to -$analysis -digits @DIGITS@
    }
}

# each pin of a copy is the whole load of its driver, rise and fall apart
foreach {probe cell pin driver from to} {@LOADS@} {
    puts "twinpin load $probe $cell $pin $driver $from $to"
    report_dcalc -from $driver/$from -to $driver/$to -max -digits @DIGITS@
}

puts "twinpin end"
