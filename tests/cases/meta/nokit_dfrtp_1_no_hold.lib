library ("nokit") {
    cell ("sky130_fd_sc_hd__dfrtp_12") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000", "0.500000, 0.500000, 0.500000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.041500, 0.066000, 0.116000", "0.090500, 0.115000, 0.165000", "0.190500, 0.215000, 0.265000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.091500, 0.116000, 0.166000", "0.140500, 0.165000, 0.215000", "0.240500, 0.265000, 0.315000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
}
