/* New tables of dfxtp_1 at tt_1v80 for tests/test_sample_agreement.py */
library ("flop_slack__tt_025C_1v80__dfxtp_1") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001774;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    index_1 ("0.01, 0.3, 0.6");
                    values ("0.2, 0.26, 0.41");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001746;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.3, 0.6");
                    index_2 ("0.05, 0.4, 0.8");
                    values ("0.1, 0.14, 0.23", \
                        "0.06, 0.11, 0.19", \
                        "0.02, 0.08, 0.17");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.05;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.3, 0.42", \
                        "0.35, 0.6");
                }
            }
        }
    }
}
