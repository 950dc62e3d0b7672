// ======================================================================
// tb_cdc_gray_ptr.v  random traffic testbench for cdc_gray_ptr
// ======================================================================

`timescale 1ns / 1ps
`default_nettype none

module tb_cdc_gray_ptr;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------
    localparam real    WCLK_PERIOD  = 5.0;
    localparam real    RCLK_PERIOD  = 7.3;
    localparam real    RCLK_START   = 0.37;
    localparam integer RESET_CYCLES = 6;
    localparam integer DEPTH        = 8;
    localparam integer PHASE_CYCLES = 250;

    integer seed;
    integer cycles;
    integer write_seed;
    integer read_seed;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 4000;
        write_seed = seed;
        read_seed  = ~seed;
    end

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------
    // Every wclk edge falls on a multiple of 0.1 ns. rclk starts 0.37 ns in
    // with a half period of 3.65 ns, so its edges fall 0.02 or 0.07 ns off
    // that grid. Edges of the two clocks never coincide, which fixes the
    // order of the checks below.
    reg wclk = 1'b0;
    reg rclk = 1'b0;

    always #(WCLK_PERIOD / 2.0) wclk = ~wclk;

    initial begin
        #(RCLK_START);
        forever #(RCLK_PERIOD / 2.0) rclk = ~rclk;
    end

    // ------------------------------------------------------------------
    // Block
    // ------------------------------------------------------------------
    reg        wrst_n;
    reg        winc;
    wire       wfull;
    wire [2:0] waddr;
    wire [3:0] wq2_rptr;
    reg        rrst_n;
    reg        rinc;
    wire       rempty;
    wire [2:0] raddr;
    wire [3:0] rq2_wptr;
    wire       rq2_wfull;

    cdc_gray_ptr dut (
        .wclk     (wclk),
        .wrst_n   (wrst_n),
        .winc     (winc),
        .wfull    (wfull),
        .waddr    (waddr),
        .wq2_rptr (wq2_rptr),
        .rclk     (rclk),
        .rrst_n   (rrst_n),
        .rinc     (rinc),
        .rempty   (rempty),
        .raddr    (raddr),
        .rq2_wptr (rq2_wptr),
        .rq2_wfull(rq2_wfull)
    );

    wire write = winc & ~wfull;
    wire read  = rinc & ~rempty;

    // ------------------------------------------------------------------
    // Pointer monitors
    // ------------------------------------------------------------------
    tb_pointer_monitor #(.NAME("rq2_wptr"), .PERIOD(RCLK_PERIOD)) write_monitor (
        .source_clk       (wclk),
        .source_live      (wrst_n),
        .step             (write),
        .destination_clk  (rclk),
        .destination_live (rrst_n),
        .word             (rq2_wptr)
    );

    tb_pointer_monitor #(.NAME("wq2_rptr"), .PERIOD(WCLK_PERIOD)) read_monitor (
        .source_clk       (rclk),
        .source_live      (rrst_n),
        .step             (read),
        .destination_clk  (wclk),
        .destination_live (wrst_n),
        .word             (wq2_rptr)
    );

    tb_flag_monitor #(.NAME("rq2_wfull"), .PERIOD(RCLK_PERIOD)) full_monitor (
        .source_live      (wrst_n),
        .flag             (wfull),
        .destination_clk  (rclk),
        .destination_live (rrst_n),
        .seen             (rq2_wfull)
    );

    // ------------------------------------------------------------------
    // Failure
    // ------------------------------------------------------------------
    reg [8*100:1] reason;

    task fail;
        begin
            $display("FAIL: %0s", reason);
            $fatal(1);
        end
    endtask

    // ------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------
    integer fill          = 0;
    integer writes        = 0;
    integer reads         = 0;
    integer full_cycles   = 0;
    integer empty_cycles  = 0;

    always @(posedge wclk)
        if (wrst_n) begin
            if (^{wfull, waddr} === 1'bx) begin
                $sformat(reason, "wfull or waddr unknown at %0.3f ns", $realtime);
                fail;
            end
            if (waddr !== write_monitor.pointer[2:0]) begin
                $sformat(reason, "waddr %0d after %0d writes at %0.3f ns", waddr, writes, $realtime);
                fail;
            end
            if (wfull)
                full_cycles = full_cycles + 1;
            if (write) begin
                writes = writes + 1;
                fill   = fill + 1;
            end
            if (fill > DEPTH) begin
                $sformat(reason, "write into a full FIFO (fill %0d) at %0.3f ns", fill, $realtime);
                fail;
            end
        end

    always @(posedge rclk)
        if (rrst_n) begin
            if (^{rempty, raddr} === 1'bx) begin
                $sformat(reason, "rempty or raddr unknown at %0.3f ns", $realtime);
                fail;
            end
            if (raddr !== read_monitor.pointer[2:0]) begin
                $sformat(reason, "raddr %0d after %0d reads at %0.3f ns", raddr, reads, $realtime);
                fail;
            end
            if (rempty && reads > 0)
                empty_cycles = empty_cycles + 1;
            if (read) begin
                reads = reads + 1;
                fill  = fill - 1;
            end
            if (fill < 0) begin
                $sformat(reason, "read from an empty FIFO at %0.3f ns", $realtime);
                fail;
            end
        end

    // ------------------------------------------------------------------
    // Traffic
    // ------------------------------------------------------------------
    // The load cycles through filling, draining, balanced and saturated
    // phases, so that wfull and rempty are both reached.
    integer cycle   = 0;
    reg     running = 1'b0;

    function integer write_percent;
        input integer rclk_cycle;
        case ((rclk_cycle / PHASE_CYCLES) % 4)
            0:       write_percent = 90;
            1:       write_percent = 20;
            2:       write_percent = 50;
            default: write_percent = 100;
        endcase
    endfunction

    function integer read_percent;
        input integer rclk_cycle;
        case ((rclk_cycle / PHASE_CYCLES) % 4)
            0:       read_percent = 30;
            1:       read_percent = 90;
            2:       read_percent = 50;
            default: read_percent = 100;
        endcase
    endfunction

    always @(negedge wclk)
        if (running)
            winc = $urandom(write_seed) % 100 < write_percent(cycle);

    always @(negedge rclk)
        if (running)
            rinc = $urandom(read_seed) % 100 < read_percent(cycle);

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    // The synchroniser flops have no reset, so both resets are held for
    // several cycles of both clocks to flush them.
    initial begin
        wrst_n = 1'b0;
        rrst_n = 1'b0;
        winc   = 1'b0;
        rinc   = 1'b0;

        repeat (RESET_CYCLES) @(posedge rclk);
        @(negedge wclk) wrst_n = 1'b1;
        @(negedge rclk) rrst_n = 1'b1;
        running = 1'b1;

        while (cycle < cycles) begin
            @(posedge rclk);
            cycle = cycle + 1;
        end
        running = 1'b0;
        winc    = 1'b0;
        rinc    = 1'b0;

        $display("seed = %0d, rclk cycles = %0d", seed, cycles);
        $display("writes = %0d, reads = %0d, wfull cycles = %0d, rempty cycles = %0d",
                 writes, reads, full_cycles, empty_cycles);
        $display("wptr words arrived = %0d", write_monitor.arrived);
        $display("rptr words arrived = %0d", read_monitor.arrived);
        $display("wfull changes arrived = %0d", full_monitor.arrived);

        if (full_cycles == 0) begin
            reason = "wfull was never asserted";
            fail;
        end
        if (empty_cycles == 0) begin
            reason = "rempty was never asserted after a read";
            fail;
        end
        if (full_monitor.arrived < 2) begin
            reason = "rq2_wfull never rose and fell";
            fail;
        end
        $display("PASS");
        $finish(0);
    end

endmodule

// ----------------------------------------------------------------------
// Pointer monitor
// ----------------------------------------------------------------------
// Models the source pointer from the handshake at the ports and checks
// the synchronised word at every destination edge.
module tb_pointer_monitor #(
    parameter      NAME   = "rq2_wptr",
    parameter real PERIOD = 7.3
) (
    input wire       source_clk,
    input wire       source_live,
    input wire       step,
    input wire       destination_clk,
    input wire       destination_live,
    input wire [3:0] word
);

    localparam integer HISTORY = 16;

    reg     [3:0] pointer = 4'd0;
    real          pointer_from = 0.0;
    reg     [3:0] history [0:HISTORY - 1];
    real          from    [0:HISTORY - 1];
    real          until   [0:HISTORY - 1];
    integer       slot    = 0;
    integer       arrived = 0;
    reg     [3:0] last;
    reg           started = 1'b0;
    reg [8*100:1] reason;
    integer       index;
    real          latest;
    real          earliest;

    initial
        for (index = 0; index < HISTORY; index = index + 1) begin
            history[index] = 4'd0;
            from[index]    = -1.0e9;
            until[index]   = -1.0e9;
        end

    function [3:0] to_gray;
        input [3:0] binary;
        to_gray = binary ^ (binary >> 1);
    endfunction

    function [3:0] from_gray;
        input [3:0] gray;
        integer position;
        begin
            from_gray[3] = gray[3];
            for (position = 2; position >= 0; position = position - 1)
                from_gray[position] = from_gray[position + 1] ^ gray[position];
        end
    endfunction

    // true if the source held the word at some time in [start, stop]
    function held;
        input [3:0] gray;
        input real  start;
        input real  stop;
        integer entry;
        begin
            held = gray == to_gray(pointer) && pointer_from <= stop;
            for (entry = 0; entry < HISTORY; entry = entry + 1)
                if (history[entry] == gray && from[entry] <= stop && until[entry] >= start)
                    held = 1'b1;
        end
    endfunction

    task fail;
        begin
            $display("FAIL: %0s", reason);
            $fatal(1);
        end
    endtask

    // source side
    always @(posedge source_clk)
        if (source_live && step) begin
            history[slot] <= to_gray(pointer);
            from[slot]    <= pointer_from;
            until[slot]   <= $realtime;
            slot          <= (slot + 1) % HISTORY;
            pointer       <= pointer + 4'd1;
            pointer_from  <= $realtime;
        end

    // destination side
    // The first stage samples a word two destination edges before it is
    // seen here. A gate-level flop changes one unit delay after its edge,
    // so the source may have moved on up to a period before that sample.
    always @(posedge destination_clk)
        if (destination_live) begin
            latest   = $realtime - 2.0 * PERIOD;
            earliest = $realtime - 3.0 * PERIOD;
            if (^word === 1'bx) begin
                $sformat(reason, "%0s unknown at %0.3f ns", NAME, $realtime);
                fail;
            end
            if (!held(word, earliest, latest)) begin
                $sformat(reason, "%0s = %b at %0.3f ns, a word the source did not hold from %0.3f to %0.3f ns",
                         NAME, word, $realtime, earliest, latest);
                fail;
            end
            if (started && ((from_gray(word) - from_gray(last)) & 4'hf) >= 8) begin
                $sformat(reason, "%0s went back from %b to %b at %0.3f ns", NAME, last, word, $realtime);
                fail;
            end
            if (started && word != last)
                arrived = arrived + 1;
            last    = word;
            started = 1'b1;
        end

endmodule

// ----------------------------------------------------------------------
// Flag monitor
// ----------------------------------------------------------------------
// Keeps the times at which the source flag changed, as the pointer
// monitor keeps its words, and checks the synchronised flag at every destination edge against the value that the
// flag held two to three destination periods earlier.
module tb_flag_monitor #(
    parameter      NAME   = "rq2_wfull",
    parameter real PERIOD = 7.3
) (
    input wire source_live,
    input wire flag,
    input wire destination_clk,
    input wire destination_live,
    input wire seen
);

    localparam integer HISTORY = 16;

    real          changed [0:HISTORY - 1];
    reg           value   [0:HISTORY - 1];
    integer       slot    = 0;
    integer       arrived = 0;
    reg           last;
    reg           started = 1'b0;
    reg [8*100:1] reason;
    integer       index;
    real          latest;
    real          earliest;

    initial
        for (index = 0; index < HISTORY; index = index + 1) begin
            changed[index] = -1.0e9;
            value[index]   = 1'b0;
        end

    // true if the flag held the value at some time in [start, stop]
    function held;
        input      level;
        input real start;
        input real stop;
        integer entry;
        integer next;
        real    end_time;
        begin
            held = 1'b0;
            for (entry = 0; entry < HISTORY; entry = entry + 1) begin
                next     = (entry + 1) % HISTORY;
                end_time = entry == (slot + HISTORY - 1) % HISTORY ? 1.0e18 : changed[next];
                if (value[entry] == level && changed[entry] <= stop && end_time >= start)
                    held = 1'b1;
            end
        end
    endfunction

    task fail;
        begin
            $display("FAIL: %0s", reason);
            $fatal(1);
        end
    endtask

    // source side, at the time the flag moves
    always @(flag)
        if (source_live && (flag === 1'b0 || flag === 1'b1) && flag !== value[(slot + HISTORY - 1) % HISTORY]) begin
            changed[slot] = $realtime;
            value[slot]   = flag;
            slot          = (slot + 1) % HISTORY;
        end

    // destination side
    always @(posedge destination_clk)
        if (destination_live) begin
            latest   = $realtime - 2.0 * PERIOD;
            earliest = $realtime - 3.0 * PERIOD;
            if (seen === 1'bx || seen === 1'bz) begin
                $sformat(reason, "%0s unknown at %0.3f ns", NAME, $realtime);
                fail;
            end
            if (!held(seen, earliest, latest)) begin
                $sformat(reason, "%0s = %b at %0.3f ns, a value the source did not hold from %0.3f to %0.3f ns",
                         NAME, seen, $realtime, earliest, latest);
                fail;
            end
            if (started && seen != last)
                arrived = arrived + 1;
            last    = seen;
            started = 1'b1;
        end

endmodule

`default_nettype wire
