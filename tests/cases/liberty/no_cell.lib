library ("sosy_dfxmh_1__tt_025C_1v80") {
    time_unit : "1ns";
}
