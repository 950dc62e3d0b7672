library ("sosy_dfxmh_1__tt_025C_1v80") {
    delay_model : "table_lookup";
    /* units of the characterisation
    time_unit : "1ns";
}
