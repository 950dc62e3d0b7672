// ======================================================================
// two_clocks.v  reset flops, register paths and crossings of two clocks
// ======================================================================

module two_clocks (wclk, rclk, wrst_n, rrst_n, wd, rd);

    input wclk, rclk, wrst_n, rrst_n, wd, rd;
    wire  wqa, wdelay1_x, wdelay2_x, wqb, wqs, wqs_late;
    wire  rqa, rdelay1_x, rdelay2_x, rqb, rqs, rqs_late;

    // write side
    sky130_fd_sc_hd__dfrtp_1       wreg_a     (.CLK(wclk), .D(wd), .RESET_B(wrst_n), .Q(wqa));
    sky130_fd_sc_hd__dlygate4sd3_1 wdelay1    (.A(wqa), .X(wdelay1_x));
    sky130_fd_sc_hd__dlygate4sd3_1 wdelay2    (.A(wdelay1_x), .X(wdelay2_x));
    sky130_fd_sc_hd__dfxtp_1       wreg_b     (.CLK(wclk), .D(wdelay2_x), .Q(wqb));

    // read side
    sky130_fd_sc_hd__dfrtp_1       rreg_a     (.CLK(rclk), .D(rd), .RESET_B(rrst_n), .Q(rqa));
    sky130_fd_sc_hd__dlygate4sd3_1 rdelay1    (.A(rqa), .X(rdelay1_x));
    sky130_fd_sc_hd__dlygate4sd3_1 rdelay2    (.A(rdelay1_x), .X(rdelay2_x));
    sky130_fd_sc_hd__dfxtp_1       rreg_b     (.CLK(rclk), .D(rdelay2_x), .Q(rqb));

    // crossings, one straight from a flop and one after a delay gate
    sky130_fd_sc_hd__dfxtp_1       wsync      (.CLK(wclk), .D(rqb), .Q(wqs));
    sky130_fd_sc_hd__dfxtp_1       wsync_late (.CLK(wclk), .D(rdelay1_x), .Q(wqs_late));
    sky130_fd_sc_hd__dfxtp_1       rsync      (.CLK(rclk), .D(wqb), .Q(rqs));
    sky130_fd_sc_hd__dfxtp_1       rsync_late (.CLK(rclk), .D(wdelay1_x), .Q(rqs_late));

endmodule
