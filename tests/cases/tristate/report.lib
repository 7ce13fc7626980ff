library (twinpin_sky130_fd_sc_hd_tt) {
    capacitive_load_unit (1, pf) ;
    cell ("sky130_fd_sc_hd__einvp_1") {
        pin ("A") {
            direction : input ;
        }
        pin ("Z") {
            direction : output ;
            function : "(!A)" ;
            three_state : "(TE')" ;
            capacitance : 0.0015 ;
            rise_capacitance : 0.0015 ;
            fall_capacitance : 0.0014 ;
        }
    }
}
