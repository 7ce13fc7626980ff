library ("twinpin_bad") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.12, 1.5");
                    index_2("0.0005, 0.0227, 0.29");
                    values("0.0275, 0.0455, 0.3147", \
                        "0.0461, 0.06x1, 0.3310", \
                        "0.2927, 0.3813, 0.9721");
                }
            }
        }
    }
}
