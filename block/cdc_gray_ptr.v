// ======================================================================
// cdc_gray_ptr.v  Gray-coded FIFO pointers between two clocks
// ======================================================================

`timescale 1ns / 1ps
`default_nettype none

// ----------------------------------------------------------------------
// Two hardened flip-flops in series
// ----------------------------------------------------------------------
module flop_sync2 (
    input  wire clk,
    input  wire d,
    output wire q
);

    wire meta;

    sosy_dfxmh_1 stage1 (.CLK(clk), .D(d), .Q(meta));
    sosy_dfxmh_1 stage2 (.CLK(clk), .D(meta), .Q(q));

endmodule

// ----------------------------------------------------------------------
// Pointer pair
// ----------------------------------------------------------------------
module cdc_gray_ptr (
    input  wire       wclk,
    input  wire       wrst_n,
    input  wire       winc,
    output reg        wfull,
    output wire [2:0] waddr,
    output wire [3:0] wq2_rptr,
    input  wire       rclk,
    input  wire       rrst_n,
    input  wire       rinc,
    output reg        rempty,
    output wire [2:0] raddr,
    output wire [3:0] rq2_wptr,
    output wire       rq2_wfull
);

    reg  [3:0] wbin;
    reg  [3:0] wptr;
    reg  [3:0] rbin;
    reg  [3:0] rptr;

    // write pointer
    wire [3:0] wbin_next  = wbin + {3'b000, winc & ~wfull};
    wire [3:0] wgray_next = (wbin_next >> 1) ^ wbin_next;
    wire       wfull_next = wgray_next == {~wq2_rptr[3:2], wq2_rptr[1:0]};

    always @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            wbin  <= 4'b0000;
            wptr  <= 4'b0000;
            wfull <= 1'b0;
        end else begin
            wbin  <= wbin_next;
            wptr  <= wgray_next;
            wfull <= wfull_next;
        end

    assign waddr = wbin[2:0];

    // read pointer
    wire [3:0] rbin_next   = rbin + {3'b000, rinc & ~rempty};
    wire [3:0] rgray_next  = (rbin_next >> 1) ^ rbin_next;
    wire       rempty_next = rgray_next == rq2_wptr;

    always @(posedge rclk or negedge rrst_n)
        if (!rrst_n) begin
            rbin   <= 4'b0000;
            rptr   <= 4'b0000;
            rempty <= 1'b1;
        end else begin
            rbin   <= rbin_next;
            rptr   <= rgray_next;
            rempty <= rempty_next;
        end

    assign raddr = rbin[2:0];

    // Only the registered Gray pointers cross. One bit changes per step,
    // so a late-resolving first stage yields the old word or the new one.
    // That holds while the skew across each bus stays well under a source
    // clock period, which the max-delay bound in the SDC keeps.

    // write pointer into rclk
    sosy_sync2_1 wptr_sync0 (.CLK(rclk), .D(wptr[0]), .Q(rq2_wptr[0]));
    sosy_sync2_1 wptr_sync1 (.CLK(rclk), .D(wptr[1]), .Q(rq2_wptr[1]));
    sosy_sync2_1 wptr_sync2 (.CLK(rclk), .D(wptr[2]), .Q(rq2_wptr[2]));
    sosy_sync2_1 wptr_sync3 (.CLK(rclk), .D(wptr[3]), .Q(rq2_wptr[3]));

    // read pointer into wclk
    sosy_sync2_1 rptr_sync0 (.CLK(wclk), .D(rptr[0]), .Q(wq2_rptr[0]));
    sosy_sync2_1 rptr_sync1 (.CLK(wclk), .D(rptr[1]), .Q(wq2_rptr[1]));
    sosy_sync2_1 rptr_sync2 (.CLK(wclk), .D(rptr[2]), .Q(wq2_rptr[2]));
    sosy_sync2_1 rptr_sync3 (.CLK(wclk), .D(rptr[3]), .Q(wq2_rptr[3]));

    // full flag into rclk, for status on the read side
    flop_sync2 wfull_sync (.clk(rclk), .d(wfull), .q(rq2_wfull));

endmodule

`default_nettype wire
