/* Test input: a header with a broken capacitive_load_unit and a missing semicolon. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V"
    capacitive_load_unit (1.0, "pf";
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        pin ("CLK") {
            direction : "input";
        }
    }
}
