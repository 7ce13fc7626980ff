library ("twinpin_sky130_fd_sc_hd_tt") {
    time_unit : "1ns" ;
    capacitive_load_unit (1.0, "pf") ;
    cell ("sky130_fd_sc_hd__inv_8") {
        pin ("A") {
            direction : input ;
            capacitance : 0.0155 ;
            rise_capacitance : 0.016 ;
            fall_capacitance : 0.015 ;
            rise_capacitance_range (0.0139, 0.016) ;
            fall_capacitance_range (0.0134, 0.015) ;
        }
