/* a library of a buffer and a cell xo whose pin A has three groups of one sense, whose least delay comes with the largest transition, and one group of the other sense with the least transition, for the check-paths tests */
library ("xo_case") {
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
    cell ("xo") {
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
            function : "(A^(B&C))" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "!B&!C" ;
                sdf_cond : "B == 1'b0 && C == 1'b0" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1000, 0.4000", \
                        "0.3000, 0.8000") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.3000, 0.6000", \
                        "0.5000, 1.0000") ;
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
                    values ("0.2400, 0.5400", \
                        "0.4400, 0.9400") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "!B&C" ;
                sdf_cond : "B == 1'b0 && C == 1'b1" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.2000, 0.5000", \
                        "0.4000, 0.9000") ;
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
                    values ("0.1600, 0.4600", \
                        "0.3600, 0.8600") ;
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
                    values ("0.1500, 0.4500", \
                        "0.3500, 0.8500") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1500, 0.4500", \
                        "0.3500, 0.8500") ;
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
                    values ("0.1200, 0.4200", \
                        "0.3200, 0.8200") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                when : "B&C" ;
                sdf_cond : "B == 1'b1 && C == 1'b1" ;
                cell_rise ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1200, 0.4200", \
                        "0.3200, 0.8200") ;
                }
                rise_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0200, 0.3200", \
                        "0.2200, 0.7200") ;
                }
                cell_fall ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.1000, 0.4000", \
                        "0.3000, 0.8000") ;
                }
                fall_transition ("twinpin_delay_2x2") {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.1") ;
                    values ("0.0200, 0.3200", \
                        "0.2200, 0.7200") ;
                }
            }
        }
    }
}
