library ("arcs_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    operating_conditions ("tt") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt";
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.05");
    }
    lu_table_template ("check_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    lu_table_template ("width_2") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5");
    }
    cell ("arcs_dfbbp") {
        area : 26.0;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "L";
            clear_preset_var2 : "H";
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0021;
            direction : "input";
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                rise_constraint ("check_2_2") {
                    values ("0.142, 0.268", \
                        "0.087, 0.203");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_hold_rising";
                rise_constraint ("check_2_2") {
                    values ("-0.106, -0.019", \
                        "-0.173, -0.088");
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_2_2") {
                    values ("0.352, 0.627", \
                        "0.409, 0.684");
                }
                cell_rise ("delay_2_2") {
                    values ("0.311, 0.596", \
                        "0.362, 0.645");
                }
                fall_transition ("delay_2_2") {
                    values ("0.039, 0.298", \
                        "0.042, 0.303");
                }
                rise_transition ("delay_2_2") {
                    values ("0.047, 0.454", \
                        "0.050, 0.457");
                }
            }
        }
    }
    cell ("arcs_dfrtp") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("width_2") {
                    index_1 ("0.01, 0.5");
                    values ("0.151, 0.402");
                }
                rise_constraint ("width_2") {
                    index_1 ("0.01, 0.5");
                    values ("0.212, 0.463");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0017;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("check_2_2") {
                    values ("0.101, 0.313", \
                        "0.042, 0.224");
                }
                rise_constraint ("check_2_2") {
                    values ("0.061, 0.172", \
                        "-0.013, 0.087");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("check_2_2") {
                    values ("-0.052, -0.163", \
                        "0.041, -0.071");
                }
                rise_constraint ("check_2_2") {
                    values ("-0.036, -0.128", \
                        "0.053, -0.046");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0016;
            direction : "input";
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_2") {
                    index_1 ("0.01, 0.5");
                    values ("0.281, 0.534");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("check_2_2") {
                    values ("-0.228, -0.104", \
                        "-0.377, -0.262");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("check_2_2") {
                    values ("0.302, 0.437", \
                        "0.433, 0.569");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_2_2") {
                    values ("0.341, 0.612", \
                        "0.398, 0.671");
                }
                cell_rise ("delay_2_2") {
                    values ("0.303, 0.587", \
                        "0.352, 0.633");
                }
                fall_transition ("delay_2_2") {
                    values ("0.038, 0.297", \
                        "0.041, 0.301");
                }
                rise_transition ("delay_2_2") {
                    values ("0.046, 0.452", \
                        "0.049, 0.456");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_2_2") {
                    values ("0.187, 0.462", \
                        "0.263, 0.538");
                }
                fall_transition ("delay_2_2") {
                    values ("0.043, 0.302", \
                        "0.052, 0.309");
                }
            }
        }
    }
    cell ("arcs_dfsbn") {
        area : 22.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK_N") {
            capacitance : 0.0019;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017;
            direction : "input";
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                fall_constraint ("check_2_2") {
                    values ("0.118, 0.331", \
                        "0.057, 0.246");
                }
                rise_constraint ("check_2_2") {
                    values ("0.072, 0.189", \
                        "-0.008, 0.096");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                fall_constraint ("check_2_2") {
                    values ("-0.064, -0.177", \
                        "0.032, -0.083");
                }
                rise_constraint ("check_2_2") {
                    values ("-0.041, -0.139", \
                        "0.047, -0.052");
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.0018;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_fall ("delay_2_2") {
                    values ("0.366, 0.641", \
                        "0.421, 0.697");
                }
                cell_rise ("delay_2_2") {
                    values ("0.318, 0.604", \
                        "0.371, 0.652");
                }
                fall_transition ("delay_2_2") {
                    values ("0.039, 0.299", \
                        "0.043, 0.304");
                }
                rise_transition ("delay_2_2") {
                    values ("0.048, 0.455", \
                        "0.051, 0.459");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_2_2") {
                    values ("0.214, 0.497", \
                        "0.289, 0.571");
                }
                rise_transition ("delay_2_2") {
                    values ("0.047, 0.451", \
                        "0.055, 0.458");
                }
            }
        }
    }
    cell ("arcs_ebufn") {
        area : 10.0;
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            max_capacitance : 0.2;
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_2_2") {
                    values ("0.112, 0.231", \
                        "0.164, 0.286");
                }
                cell_rise ("delay_2_2") {
                    values ("0.127, 0.298", \
                        "0.181, 0.352");
                }
                fall_transition ("delay_2_2") {
                    values ("0.036, 0.214", \
                        "0.042, 0.219");
                }
                rise_transition ("delay_2_2") {
                    values ("0.051, 0.388", \
                        "0.056, 0.391");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("delay_2_2") {
                    values ("0.089, 0.203", \
                        "0.137, 0.252");
                }
                cell_rise ("delay_2_2") {
                    values ("0.098, 0.271", \
                        "0.149, 0.323");
                }
                fall_transition ("delay_2_2") {
                    values ("0.037, 0.215", \
                        "0.043, 0.221");
                }
                rise_transition ("delay_2_2") {
                    values ("0.052, 0.389", \
                        "0.057, 0.393");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("delay_2_2") {
                    values ("0.041, 0.043", \
                        "0.052, 0.054");
                }
                cell_rise ("delay_2_2") {
                    values ("0.027, 0.028", \
                        "0.033, 0.034");
                }
                fall_transition ("delay_2_2") {
                    values ("0.000, 0.000", \
                        "0.000, 0.000");
                }
                rise_transition ("delay_2_2") {
                    values ("0.000, 0.000", \
                        "0.000, 0.000");
                }
            }
        }
    }
    cell ("arcs_inv") {
        area : 4.0;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            fall_capacitance : 0.0022;
            rise_capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("delay_2_2") {
                    values ("0.021, 0.157", \
                        "0.068, 0.239");
                }
                cell_rise ("delay_2_2") {
                    values ("0.029, 0.243", \
                        "0.083, 0.331");
                }
                fall_transition ("delay_2_2") {
                    values ("0.013, 0.171", \
                        "0.047, 0.183");
                }
                rise_transition ("delay_2_2") {
                    values ("0.019, 0.284", \
                        "0.052, 0.297");
                }
            }
        }
    }
}
