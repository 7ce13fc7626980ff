/* a library of two cells whose arcs of A carry when conditions with tables 1, 2 and 1.5 times apart, for the check-paths tests */
library ("when_case") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0, "pf") ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VGND", 0.0) ;
    default_operating_conditions : "typical" ;
    operating_conditions ("typical") {
        voltage : 1.8 ;
        process : 1.0 ;
        temperature : 25.0 ;
        tree_type : "balanced_tree" ;
    }
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    input_threshold_pct_fall : 50.0 ;
    input_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    slew_derate_from_library : 1.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    lu_table_template ("twinpin_delay_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    cell ("buf") {
        area : 1.0 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("X") {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1000, 0.4000", \
                        "0.3000, 0.8000") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0500, 0.3500", \
                        "0.2500, 0.7500") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0800, 0.3800", \
                        "0.2800, 0.7800") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0400, 0.3400", \
                        "0.2400, 0.7400") ;
                }
            }
        }
    }
    cell ("ao") {
        area : 2.0 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("B") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("C") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "(A&(B|C))" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "!B&C" ;
                sdf_cond : "B == 1'b0 && C == 1'b1" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1000, 0.4000", \
                        "0.3000, 0.8000") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0500, 0.3500", \
                        "0.2500, 0.7500") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0800, 0.3800", \
                        "0.2800, 0.7800") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0400, 0.3400", \
                        "0.2400, 0.7400") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "B&!C" ;
                sdf_cond : "B == 1'b1 && C == 1'b0" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.2000, 0.5000", \
                        "0.4000, 0.9000") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1000, 0.4000", \
                        "0.3000, 0.8000") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1600, 0.4600", \
                        "0.3600, 0.8600") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0800, 0.3800", \
                        "0.2800, 0.7800") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "B&C" ;
                sdf_cond : "B == 1'b1 && C == 1'b1" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1500, 0.4500", \
                        "0.3500, 0.8500") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0750, 0.3750", \
                        "0.2750, 0.7750") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1200, 0.4200", \
                        "0.3200, 0.8200") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0600, 0.3600", \
                        "0.2600, 0.7600") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "A&!C" ;
                sdf_cond : "A == 1'b1 && C == 1'b0" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1200, 0.4200", \
                        "0.3200, 0.8200") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0600, 0.3600", \
                        "0.2600, 0.7600") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0960, 0.3960", \
                        "0.2960, 0.7960") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0480, 0.3480", \
                        "0.2480, 0.7480") ;
                }
            }
            timing () {
                related_pin : "C" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "A&!B" ;
                sdf_cond : "A == 1'b1 && B == 1'b0" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1300, 0.4300", \
                        "0.3300, 0.8300") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0650, 0.3650", \
                        "0.2650, 0.7650") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1040, 0.4040", \
                        "0.3040, 0.8040") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0520, 0.3520", \
                        "0.2520, 0.7520") ;
                }
            }
        }
    }
}
