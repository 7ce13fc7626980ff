library ("twinpin_bad") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
        }
    }
}
