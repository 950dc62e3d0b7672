// ======================================================================
// cdc_gray_ptr.v  Gray-coded FIFO pointers between two clocks
// ======================================================================

`timescale 1ns / 1ps
`default_nettype none

// ----------------------------------------------------------------------
// Two-stage synchroniser
// ----------------------------------------------------------------------
module sync2 (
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
    output wire [3:0] rq2_wptr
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
    sync2 wptr_sync0 (.clk(rclk), .d(wptr[0]), .q(rq2_wptr[0]));
    sync2 wptr_sync1 (.clk(rclk), .d(wptr[1]), .q(rq2_wptr[1]));
    sync2 wptr_sync2 (.clk(rclk), .d(wptr[2]), .q(rq2_wptr[2]));
    sync2 wptr_sync3 (.clk(rclk), .d(wptr[3]), .q(rq2_wptr[3]));

    // read pointer into wclk
    sync2 rptr_sync0 (.clk(wclk), .d(rptr[0]), .q(wq2_rptr[0]));
    sync2 rptr_sync1 (.clk(wclk), .d(rptr[1]), .q(wq2_rptr[1]));
    sync2 rptr_sync2 (.clk(wclk), .d(rptr[2]), .q(wq2_rptr[2]));
    sync2 rptr_sync3 (.clk(wclk), .d(rptr[3]), .q(wq2_rptr[3]));

endmodule

`default_nettype wire
