/* Synthetic: a whs_sync2r_1 typed as text, not by the Liberty writer, for the datasheet tests. See NOTE.md. */
library ("whetsync__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.80;
    nom_temperature : 25.0;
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
            capacitance : 0.00162000;
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00513000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.12500000");
                }
                fall_constraint ("scalar") {
                    values ("0.02700000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.17200000");
                }
                fall_constraint ("scalar") {
                    values ("0.03900000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.00172000;
            min_pulse_width_low : 0.31000000;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("scalar") {
                    values ("0.08300000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("scalar") {
                    values ("0.35200000");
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
                    values("0.47630000, 0.48950000, 0.54230000, 0.73590000, 1.52790000", \
                           "0.48200000, 0.49520000, 0.54800000, 0.74160000, 1.53360000", \
                           "0.50290000, 0.51610000, 0.56890000, 0.76250000, 1.55450000", \
                           "0.56940000, 0.58260000, 0.63540000, 0.82900000, 1.62100000", \
                           "0.75940000, 0.77260000, 0.82540000, 1.01900000, 1.81100000");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
                    index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
                    values("0.37375000, 0.37930000, 0.40150000, 0.48290000, 0.81590000", \
                           "0.37945000, 0.38500000, 0.40720000, 0.48860000, 0.82160000", \
                           "0.40035000, 0.40590000, 0.42810000, 0.50950000, 0.84250000", \
                           "0.46685000, 0.47240000, 0.49460000, 0.57600000, 0.90900000", \
                           "0.65685000, 0.66240000, 0.68460000, 0.76600000, 1.09900000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_5x5") {
                    index_1("0.01000000, 0.04000000, 0.15000000, 0.50000000, 1.50000000");
                    index_2("0.00050000, 0.00200000, 0.00800000, 0.03000000, 0.12000000");
                    values("0.24390000, 0.24930000, 0.27090000, 0.35010000, 0.67410000", \
                           "0.25020000, 0.25560000, 0.27720000, 0.35640000, 0.68040000", \
                           "0.27330000, 0.27870000, 0.30030000, 0.37950000, 0.70350000", \
                           "0.34680000, 0.35220000, 0.37380000, 0.45300000, 0.77700000", \
                           "0.55680000, 0.56220000, 0.58380000, 0.66300000, 0.98700000");
                }
            }
        }
    }
}
