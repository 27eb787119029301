library ("results_constraints") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_clock_first") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_data_first") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("flop_clock_first") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_clock_first") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.1000000000, 0.1300000000, 0.1900000000", \
                        "0.2100000000, 0.2500000000, 0.3400000000", \
                        "0.4000000000, 0.4700000000, 0.6200000000");
                }
            }
        }
    }
    cell ("flop_data_first") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_data_first") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.1000000000, 0.1300000000, 0.1900000000", \
                        "0.2100000000, 0.2500000000, 0.3400000000", \
                        "0.4000000000, 0.4700000000, 0.6200000000");
                }
            }
        }
    }
}
