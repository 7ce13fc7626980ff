read_liberty {@LIBRARY@}

# the first library sets the command units, so they are overridden only after it is read
set_cmd_units -time ps -capacitance fF

read_verilog {@VERILOG@}
link_design @TOP@

@DISABLES@
@CLOCK@
set_load @LOAD@ [get_ports path_out]

# every stage output's edge is named, so a path of the wrong parity gives no report; a path that
# a flip-flop heads starts at its clock pin, and its edge is that of Q
@REPORTS@

puts "twinpin units"
report_units
