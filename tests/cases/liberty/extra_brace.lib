library ("twinpin_bad") {
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        }
    }
    time_unit : "1ns";
}
