/* Synthetic: a whs_sync2r_1 typed as text, not by the Liberty writer, for the datasheet tests. See NOTE.md. */
library ("whetsync__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.60;
    nom_temperature : 100.0;
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
        index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
    }
    cell ("whs_sync2r_1") {
        area : 50.048;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00157140;
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00513000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.21250000");
                }
                fall_constraint ("scalar") {
                    values ("0.04590000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.29240000");
                }
                fall_constraint ("scalar") {
                    values ("0.06630000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.00172000;
            min_pulse_width_low : 0.52700000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("scalar") {
                    values ("0.14110000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("scalar") {
                    values ("0.59840000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_5x5") {
                    index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
                    index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
                    values("0.80530000, 0.81850000, 0.87130000, 1.06490000, 1.85690000", \
                           "0.81100000, 0.82420000, 0.87700000, 1.07060000, 1.86260000", \
                           "0.83190000, 0.84510000, 0.89790000, 1.09150000, 1.88350000", \
                           "0.89840000, 0.91160000, 0.96440000, 1.15800000, 1.95000000", \
                           "1.08840000, 1.10160000, 1.15440000, 1.34800000, 2.14000000");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
                    index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
                    values("0.63275000, 0.63830000, 0.66050000, 0.74190000, 1.07490000", \
                           "0.63845000, 0.64400000, 0.66620000, 0.74760000, 1.08060000", \
                           "0.65935000, 0.66490000, 0.68710000, 0.76850000, 1.10150000", \
                           "0.72585000, 0.73140000, 0.75360000, 0.83500000, 1.16800000", \
                           "0.91585000, 0.92140000, 0.94360000, 1.02500000, 1.35800000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
                    index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
                    values("0.41190000, 0.41730000, 0.43890000, 0.51810000, 0.84210000", \
                           "0.41820000, 0.42360000, 0.44520000, 0.52440000, 0.84840000", \
                           "0.44130000, 0.44670000, 0.46830000, 0.54750000, 0.87150000", \
                           "0.51480000, 0.52020000, 0.54180000, 0.62100000, 0.94500000", \
                           "0.72480000, 0.73020000, 0.75180000, 0.83100000, 1.15500000");
                }
            }
        }
    }
}
