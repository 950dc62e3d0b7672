library ("sosy_dfxmh_1__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sosy_dfxmh_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000");
                    index_2("0.0005000000, 0.0013104500");
                    values("0.2000000000, 0.3000000000", \
