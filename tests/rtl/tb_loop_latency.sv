// ==============================================================================
// tb_loop_latency.sv  cycles from a forced vote to pup or pdn
// ==============================================================================
`timescale 1ns / 1ps

module tb_loop_latency;

    localparam logic [15:0] WORD_QUIET = 16'hFFFF;
    localparam logic [15:0] WORD_LATE  = 16'h55AA;
    localparam logic [15:0] WORD_EARLY = 16'hAAAA;
    localparam int          LIMIT      = 2;
    localparam int          RUN_LENGTH = 3;

    logic        ck156 = 1'b0;
    logic        ck78  = 1'b0;
    logic        rst_n;
    logic [15:0] q     = WORD_QUIET;
    logic        pup;
    logic        pdn;
    logic [1:0]  kp;
    logic [6:0]  fine;
    logic        tracking;
    int          passed = 0;
    int          failed = 0;
    int          worst  = -1;

    rx_loop dut (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (rst_n),
        .q               (q),
        .fine_init       (7'd64),
        .acq_length      (12'd25),
        .kp_acq          (2'd3),
        .kp_track        (2'd1),
        .threshold_acq   (8'd8),
        .threshold_track (8'd32),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .tracking        (tracking)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // ck78 toggles 150 ps after each ck156 rise, as from the ripple divider
    always #3.2 ck156 = ~ck156;
    always @(posedge ck156) ck78 <= #0.15 ~ck78;

    // The deserialiser changes q 3.3 ns after each ck156 rise
    localparam real Q_DELAY = 3.3;

    task automatic present(input logic [15:0] word);
        @(posedge ck156);
        #(Q_DELAY);
        q = word;
    endtask

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // ------------------------------------------------------------------------
    // One forced vote
    // ------------------------------------------------------------------------
    // Cycle 0 is the ck156 rise that captures the first word of the run. The
    // latency is the number of later rises until the output is seen changed.
    task automatic measure(input string name, input logic [15:0] word, input logic want_late);
        int   latency = -1;
        int   width   = 0;
        logic seen    = 1'b0;

        present(word);
        for (int cycle = 0; cycle < 10; cycle++) begin
            @(posedge ck156);
            #0.5;
            if (want_late ? pup : pdn) begin
                if (!seen) latency = cycle;
                seen = 1'b1;
                width++;
            end
            check({name, ": opposite output low"}, (want_late ? pdn : pup) === 1'b0);
            check({name, ": outputs known"}, (pup === 1'b0 || pup === 1'b1) && (pdn === 1'b0 || pdn === 1'b1));
            #(Q_DELAY - 0.5);
            q = (cycle + 1 < RUN_LENGTH) ? word : WORD_QUIET;
        end

        check({name, ": output changed"}, seen);
        check({name, ": within the limit"}, seen && latency <= LIMIT);
        check({name, ": one cycle a word"}, width == RUN_LENGTH);
        if (seen) begin
            $display("%s: %0d ck156 cycles, %0d wide", name, latency, width);
            if (latency > worst) worst = latency;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #1;
        rst_n = 1'b0;
        repeat (3) @(posedge ck156);
        #1;
        rst_n = 1'b1;
        repeat (4) present(WORD_QUIET);

        check("acquisition gain", kp == 2'd3 && tracking == 1'b0);
        measure("late in acquisition", WORD_LATE, 1'b1);
        measure("early in acquisition", WORD_EARLY, 1'b0);

        wait (tracking === 1'b1);
        repeat (2) present(WORD_QUIET);
        check("tracking gain", kp == 2'd1);
        measure("late in tracking", WORD_LATE, 1'b1);
        measure("early in tracking", WORD_EARLY, 1'b0);

        if (worst >= 0) $display("loop_latency_ck156 = %0d", worst);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_loop_latency failed");
        $finish(0);
    end

endmodule
