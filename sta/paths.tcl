read_liberty {@LIBRARY@}

# the first library sets the command units, so they are overridden only after it is read
set_cmd_units -time ps -capacitance fF

read_verilog {@VERILOG@}
link_design @TOP@

@CASES@
@CLOCK@
set_load @LOAD@ [get_ports path_out]

# the output edge is named too, so a path of the wrong parity gives no report; a path that a
# flip-flop heads starts at its clock pin, and its edge is that of Q
foreach {label slew} {@SLEWS@} {
    set_input_transition $slew [get_ports path_in]
    foreach {edge out} {@EDGES@} {
        puts "twinpin path @TOP@ $label $edge $out"
        report_checks -unconstrained @FROM@ -${out}_to [get_ports path_out] \
            -format full -fields {slew cap input_pins} -digits 4
    }
}

puts "twinpin units"
report_units
