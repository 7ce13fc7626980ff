read_liberty {@LIBRARY@}

# the stimulus is given in fixed units, so that both copies see the same slews and loads
set_cmd_units -time ps -capacitance fF

read_verilog {@VERILOG@}
link_design @TOP@

foreach {point slew load} {@POINTS@} {
    set_input_transition $slew [all_inputs]
    set_load $load [all_outputs]
    foreach {instance from to analysis} {@REPORTS@} {
        puts "twinpin arc $point $instance $from $to $analysis"
        report_dcalc -from $instance/$from -to $instance/$to -$analysis -digits @DIGITS@
    }
}

puts "twinpin end"
