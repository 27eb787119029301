/* A hand-written test library for tests/test_states_check.py: two groups, no real data. */
library (states_case) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__a21oi_1") {
        pin ("B1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "B1";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.03");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        pin ("SCE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.5, 0.6", \
                            "0.7, 0.8");
                }
            }
        }
    }
}
