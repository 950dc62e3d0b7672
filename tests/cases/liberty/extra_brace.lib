library ("sosy_dfxmh_1__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sosy_dfxmh_1") {
        area : 23.772800000;
    }
    }
}
