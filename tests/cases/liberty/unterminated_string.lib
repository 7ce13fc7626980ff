library ("twinpin_bad") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            function : "(!A) ;
            direction : "output";
        }
    }
}
