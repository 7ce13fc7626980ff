library (case) {
    cell ("sky130_fd_sc_hd__einvp_1") {
        pin ("Z") {
            direction : output ;
            function : "(!A)" ;
            three_state : "(TE')" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                when : "TE" ;
                sdf_cond : "TE == 1'b1" ;
                cell_rise (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.011, 0.012", "0.013, 0.014") ; }
                rise_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.021, 0.022", "0.023, 0.024") ; }
                cell_fall (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.031, 0.032", "0.033, 0.034") ; }
                fall_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.041, 0.042", "0.043, 0.044") ; }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.051, 0.052", "0.053, 0.054") ; }
                rise_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.061, 0.062", "0.063, 0.064") ; }
                cell_fall (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.071, 0.072", "0.073, 0.074") ; }
                fall_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.081, 0.082", "0.083, 0.084") ; }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.091, 0.092", "0.093, 0.094") ; }
                rise_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.101, 0.102", "0.103, 0.104") ; }
                cell_fall (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.111, 0.112", "0.113, 0.114") ; }
                fall_transition (t) { index_1 ("0.01, 0.5") ; index_2 ("0.001, 0.01") ; values ("0.121, 0.122", "0.123, 0.124") ; }
            }
        }
    }
}
