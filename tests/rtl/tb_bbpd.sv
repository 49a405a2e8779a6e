// ==============================================================================
// tb_bbpd.sv  phase detector votes on known words
// ==============================================================================
`timescale 1ns / 1ps

module tb_bbpd;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] q = '0;
    logic        early;
    logic        late;
    int          passed = 0;
    int          failed = 0;

    rx_bbpd dut (.clk(clk), .rst_n(rst_n), .q(q), .early(early), .late(late));

    always #3.2 clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input string name, input logic want_early, input logic want_late);
        if (early === want_early && late === want_late) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: early %b late %b, expected %b %b", name, early, late,
                     want_early, want_late);
        end
    endtask

    // Each word goes on q 3.6 ns after a rise, as from the deserialiser, and
    // its decision is read 1 ns after the next rise, which stores its
    // boundary bits. The loop filter samples the decision 2.2 ns later.
    string pending_name;
    logic  pending = 1'b0;
    logic  pending_early;
    logic  pending_late;

    task automatic expect_next(input string name, input logic want_early, input logic want_late);
        pending       = 1'b1;
        pending_name  = name;
        pending_early = want_early;
        pending_late  = want_late;
    endtask

    task automatic flush();
        @(posedge clk);
        #1.0;
        if (pending) check(pending_name, pending_early, pending_late);
        pending = 1'b0;
    endtask

    task automatic apply(input string name, input logic [7:0] edges, input logic [7:0] data,
                         input logic want_early, input logic want_late);
        flush();
        #2.6;
        q = {edges, data};
        expect_next(name, want_early, want_late);
    endtask

    // ------------------------------------------------------------------------
    // Reference votes
    // ------------------------------------------------------------------------
    function automatic logic [1:0] reference(input logic [15:0] word, input logic [15:0] previous,
                                             input logic previous_valid);
        int votes_early = 0;
        int votes_late  = 0;
        logic a, b, e;
        for (int j = -1; j < 7; j++) begin
            if (j < 0) begin
                if (!previous_valid) continue;
                a = previous[7];
                e = previous[15];
                b = word[0];
            end else begin
                a = word[j];
                e = word[8 + j];
                b = word[j + 1];
            end
            if (a != b) begin
                if (e == a) votes_early++;
                else        votes_late++;
            end
        end
        return {votes_early > votes_late, votes_late > votes_early};
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [15:0] previous;
    logic [15:0] word;
    logic [1:0]  expected;
    int          seed = 20251;

    initial begin
        repeat (2) @(posedge clk);
        #0.5;
        check("reset", 1'b0, 1'b0);

        // no transitions, and no boundary vote for the word on q at release
        q = {8'h00, 8'hFF};
        expect_next("first word after reset", 1'b0, 1'b0);
        rst_n = 1'b1;
        apply("steady ones",               8'h00, 8'hFF, 1'b0, 1'b0);
        apply("steady ones, edges high",   8'hFF, 8'hFF, 1'b0, 1'b0);

        // boundary vote only
        apply("boundary early",            8'h5A, 8'h00, 1'b1, 1'b0);
        apply("no transition, edges junk", 8'hA5, 8'h00, 1'b0, 1'b0);
        apply("single inner early",        8'h00, 8'h80, 1'b1, 1'b0);
        apply("boundary late",             8'h00, 8'h00, 1'b0, 1'b1);

        // every transition one way
        apply("all early, 7 inner",        8'hAA, 8'hAA, 1'b1, 1'b0);
        apply("all early, 8 votes",        8'hAA, 8'hAA, 1'b1, 1'b0);
        apply("late 7 against early 1",    8'h55, 8'hAA, 1'b0, 1'b1);
        apply("all late, 8 votes",         8'h55, 8'hAA, 1'b0, 1'b1);

        // ties and narrow majorities
        apply("tie 4 to 4",                8'h2D, 8'hAA, 1'b0, 1'b0);
        apply("early 2 against late 1",    8'h04, 8'h06, 1'b1, 1'b0);
        apply("tie 1 to 1",                8'h05, 8'h06, 1'b0, 1'b0);
        apply("late 2 against 0",          8'h01, 8'h06, 1'b0, 1'b1);
        apply("late 5 against early 2",    8'hB5, 8'hAA, 1'b0, 1'b1);
        apply("early 6 against late 2",    8'h29, 8'hAA, 1'b1, 1'b0);

        // random words against the reference
        previous = {8'h29, 8'hAA};
        for (int n = 0; n < 500; n++) begin
            word     = 16'($urandom(seed));
            seed     = seed + 1;
            expected = reference(word, previous, 1'b1);
            apply($sformatf("random word %0d (%h)", n, word), word[15:8], word[7:0],
                  expected[1], expected[0]);
            previous = word;
        end

        // asynchronous reset with the clock high clears the stored boundary
        expected = reference({8'h00, 8'h80}, previous, 1'b1);
        apply("boundary setup",             8'h00, 8'h80, expected[1], expected[0]);
        apply("boundary late before reset", 8'h00, 8'h00, 1'b0, 1'b1);
        flush();
        rst_n = 1'b0;
        #0.1;
        check("async reset", 1'b0, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_bbpd failed");
        $finish(0);
    end

endmodule
