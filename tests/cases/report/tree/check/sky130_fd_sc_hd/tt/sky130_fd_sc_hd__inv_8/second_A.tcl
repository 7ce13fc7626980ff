meta {sessions 1}
record {quantity capacitance method constant_current edge rise value 1.62e-14 unit F current 2e-06 slew 1.22474e-10 load 2.27538e-14 run hand}
record {quantity capacitance method constant_current edge fall value 1.53e-14 unit F current 2e-06 slew 1.22474e-10 load 2.27538e-14 run hand}
record {quantity slew method ramp_thresholds cell sky130_fd_sc_hd__inv_8 pin A edge rise value 1.22e-10 table_slew 1.22474e-10 derate 1.0 unit s run hand index 3}
record {quantity slew method ramp_thresholds cell sky130_fd_sc_hd__inv_8 pin A edge fall value 1.23e-10 table_slew 1.22474e-10 derate 1.0 unit s run hand index 10}
