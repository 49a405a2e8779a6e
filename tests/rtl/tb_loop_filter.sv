// ==============================================================================
// tb_loop_filter.sv  integral path, gains and saturation
// ==============================================================================
`timescale 1ns / 1ps

module tb_loop_filter;

    localparam logic [15:0] WORD_QUIET = 16'hFFFF;
    localparam logic [15:0] WORD_LATE  = 16'h55AA;
    localparam logic [15:0] WORD_EARLY = 16'hAAAA;

    logic        ck156 = 1'b0;
    logic        ck78  = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] q     = WORD_QUIET;
    logic [6:0]  fine_init;
    logic [11:0] acq_length;
    logic [1:0]  kp_acq          = 2'd3;
    logic [1:0]  kp_track        = 2'd1;
    logic [7:0]  threshold_acq   = 8'd8;
    logic [7:0]  threshold_track = 8'd32;
    logic        pup;
    logic        pdn;
    logic [1:0]  kp;
    logic [6:0]  fine;
    logic        tracking;
    real         skew   = 0.15;
    int          passed = 0;
    int          failed = 0;

    rx_loop dut (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (rst_n),
        .q               (q),
        .fine_init       (fine_init),
        .band_init       (5'd16),
        .band_step       (7'd0),
        .acq_length      (acq_length),
        .kp_acq          (kp_acq),
        .kp_track        (kp_track),
        .threshold_acq   (threshold_acq),
        .threshold_track (threshold_track),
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
    // A skew of 6.25 ns puts each ck78 rise 150 ps ahead of a ck156 rise
    always #3.2 ck156 = ~ck156;
    always @(posedge ck156) ck78 <= #(skew) ~ck78;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (fine %0d kp %0d tracking %b)", name, fine, kp, tracking);
        end
    endtask

    task automatic present(input logic [15:0] word, input int count);
        repeat (count) begin
            @(posedge ck156);
            #1;
            q = word;
        end
    endtask

    // Quiet words long enough to flush the pipeline and the ck78 reads
    task automatic settle();
        present(WORD_QUIET, 8);
    endtask

    task automatic restart(input logic [6:0] start, input logic [11:0] cycles);
        @(posedge ck156);
        #1;
        rst_n      = 1'b0;
        q          = WORD_QUIET;
        fine_init  = start;
        acq_length = cycles;
        #1;
        check("fine_init passes through in reset", fine == start);
        present(WORD_QUIET, 2);
        rst_n = 1'b1;
        settle();
    endtask

    // ------------------------------------------------------------------------
    // Vote counting at one ck78 skew
    // ------------------------------------------------------------------------
    // Every late word adds one vote, and each step takes exactly one threshold
    // from the accumulator, so the step count exposes a vote lost or counted
    // twice across the crossing.
    task automatic count_votes(input string tag);
        restart(7'd64, 12'd0);
        check({tag, ": tracking gain"}, tracking === 1'b1 && kp == 2'd1);
        check({tag, ": no votes, no step"}, fine == 7'd64);

        present(WORD_LATE, 64);
        settle();
        check({tag, ": 64 late votes, two steps up"}, fine == 7'd66);

        present(WORD_LATE, 31);
        settle();
        check({tag, ": 31 more, no step"}, fine == 7'd66);

        present(WORD_LATE, 1);
        settle();
        check({tag, ": one more, third step"}, fine == 7'd67);

        present(WORD_EARLY, 32);
        settle();
        check({tag, ": 32 early votes, one step down"}, fine == 7'd66);

        present(WORD_LATE, 3);
        present(WORD_QUIET, 1);
        present(WORD_LATE, 5);
        present(WORD_QUIET, 3);
        present(WORD_LATE, 24);
        settle();
        check({tag, ": 32 votes in bursts, one step"}, fine == 7'd67);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int rises;

    initial begin
        fine_init  = 7'd64;
        acq_length = 12'd25;

        // related-clock crossing, both sides of the ck156 edge
        skew = 0.15;
        count_votes("ck78 after ck156");
        skew = 6.25;
        count_votes("ck78 before ck156");
        skew = 0.15;

        // acquisition threshold and gain
        restart(7'd40, 12'd255);
        check("acquisition gain", tracking === 1'b0 && kp == 2'd3);
        present(WORD_LATE, 7);
        settle();
        check("7 late votes in acquisition, no step", fine == 7'd40);
        present(WORD_LATE, 1);
        settle();
        check("8th vote, one step up", fine == 7'd41);
        present(WORD_EARLY, 16);
        settle();
        check("16 early votes in acquisition, two steps down", fine == 7'd39);

        // acquisition length
        @(posedge ck156);
        #1;
        rst_n      = 1'b0;
        acq_length = 12'd25;
        present(WORD_QUIET, 2);
        rst_n = 1'b1;
        rises = 0;
        while (tracking !== 1'b1 && rises < 100) begin
            @(posedge ck156);
            #0.5;
            rises++;
        end
        $display("acq_length 25: tracking after %0d ck156 rises", rises);
        check("tracking after acq_length plus the reset synchroniser", rises == 27);

        // saturation
        restart(7'd125, 12'd0);
        present(WORD_LATE, 32 * 6);
        settle();
        check("saturates at 127", fine == 7'd127);
        present(WORD_EARLY, 63);
        settle();
        check("63 early votes leave 127 by one step", fine == 7'd126);

        restart(7'd2, 12'd0);
        present(WORD_EARLY, 32 * 5);
        settle();
        check("saturates at 0", fine == 7'd0);
        present(WORD_LATE, 63);
        settle();
        check("63 late votes leave 0 by one step", fine == 7'd1);

        // gains and thresholds from the register ports
        kp_acq          = 2'd2;
        kp_track        = 2'd0;
        threshold_track = 8'd200;
        restart(7'd64, 12'd255);
        check("kp_acq from its port", tracking === 1'b0 && kp == 2'd2);
        restart(7'd64, 12'd0);
        check("kp_track from its port", tracking === 1'b1 && kp == 2'd0);
        present(WORD_LATE, 199);
        settle();
        check("199 late votes under a threshold of 200, no step", fine == 7'd64);
        present(WORD_LATE, 1);
        settle();
        check("200th vote, one step up", fine == 7'd65);
        present(WORD_EARLY, 400);
        settle();
        check("400 early votes, two steps down", fine == 7'd63);

        threshold_track = 8'd0;
        restart(7'd64, 12'd0);
        present(WORD_LATE, 5);
        settle();
        check("threshold 0 acts as 1", fine == 7'd69);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_loop_filter failed");
        $finish(0);
    end

endmodule
