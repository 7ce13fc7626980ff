meta {sessions 1 transients 3 seconds 4.2}
record {quantity constraint timing_type setup_rising pin D related CLK table rise_constraint related_slew 0.5 related_output_pin {} value 8.06e-11 unit s run x index 0}
