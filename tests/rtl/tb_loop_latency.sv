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
    localparam real         PERIOD     = 6.4;
    localparam real         Q_DELAY    = 3.6;   // deserialiser, 3.5 to 3.7 ns after a ck156 rise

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
    real         worst  = -1.0;

    rx_loop dut (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (rst_n),
        .q               (q),
        .fine_init       (7'd64),
        .band_init       (5'd16),
        .band_step       (7'd0),
        .acq_length      (12'd25),
        .kp_acq          (2'd3),
        .kp_track        (2'd1),
        .threshold_acq   (8'd8),
        .threshold_track (8'd32),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (),
        .tracking        (tracking),
        .voted           ()
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // ck78 toggles 150 ps after each ck156 rise, as from the ripple divider
    always #(PERIOD / 2) ck156 = ~ck156;
    always @(posedge ck156) ck78 <= #0.15 ~ck78;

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
    // outputs are read just after every ck156 edge and again late in each
    // half cycle, after q has changed, so a change away from a clock edge
    // fails. The votes reach pup and pdn combinationally from q, so both must
    // also hold until the capturing rise.
    task automatic measure(input string name, input logic [15:0] word, input logic want_late);
        real  capture;
        real  latency    = -1.0;
        int   half_width = 0;
        logic value;
        logic settled;

        present(word);
        #(PERIOD - Q_DELAY - 0.2);
        check({name, ": outputs held until the capturing edge"}, pup === 1'b0 && pdn === 1'b0);
        @(posedge ck156);
        capture = $realtime;

        for (int half = 0; half < 20; half++) begin
            #(capture + half * PERIOD / 2 + 0.01 - $realtime);
            value = want_late ? pup : pdn;
            if (value === 1'b1) begin
                if (latency < 0.0) latency = half / 2.0;
                half_width++;
            end
            check({name, ": opposite output low"}, (want_late ? pdn : pup) === 1'b0);
            check({name, ": outputs known"}, (pup === 1'b0 || pup === 1'b1) && (pdn === 1'b0 || pdn === 1'b1));

            if (half % 2 == 1) begin
                #(capture + (half - 1) * PERIOD / 2 + Q_DELAY - $realtime);
                if (half / 2 + 1 >= RUN_LENGTH) q = WORD_QUIET;
            end
            #(capture + (half + 1) * PERIOD / 2 - 0.2 - $realtime);
            settled = want_late ? pup : pdn;
            check({name, ": output changes only at a clock edge"}, settled === value);
        end

        check({name, ": output changed"}, latency >= 0.0);
        check({name, ": within the limit"}, latency >= 0.0 && latency <= LIMIT);
        check({name, ": one cycle a word"}, half_width == 2 * RUN_LENGTH);
        if (latency >= 0.0) begin
            $display("%s: %.1f ck156 cycles, %.1f wide", name, latency, half_width / 2.0);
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

        if (worst >= 0.0) $display("loop_latency_ck156 = %.1f", worst);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_loop_latency failed");
        $finish(0);
    end

endmodule
