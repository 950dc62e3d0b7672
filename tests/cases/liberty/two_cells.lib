library ("sosy_dfxmh_1__tt_025C_1v80") {
    time_unit : "1ns";

    cell ("sosy_dfxmh_1") {
        area : 23.772800000;
    }

    cell ("sosy_dfxmh_2") {
        area : 26.275200000;
    }
}
