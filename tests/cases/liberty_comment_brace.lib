/* Test input: cells whose comments hold an unmatched brace and an unmatched quote. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            /* edge pin, see "clocked_on */
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            /* dropped: max_transition : 1.5; } */
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 21.3952;
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
