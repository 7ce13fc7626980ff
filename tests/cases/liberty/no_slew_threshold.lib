/* hand-written library for the parser round trip */
library ("twinpin_no_slew") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    comment : "a \"quoted\" word";  // escaped quotes stay as written
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    default_wire_load_mode : top
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023860000;
            direction : "input";
            fall_capacitance : 0.0022640000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025080000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0227538000, 0.2900300000");
                    values("0.0154135000, 0.0230701000, 0.1402316000", \
                        "0.0258394000, 0.0373346000, \
0.1556234000", \
                        "-0.0378239000, 0.0310945000, 0.4688840000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0227538000, 0.2900300000");
                    values("0.0275017000, 0.0455936000, 0.3147736000", \
                        "0.0461477000, 0.0631958000, 0.3310772000", \
                        "0.2927534000, 0.3813830000, 0.9721643000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0021380000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
}
