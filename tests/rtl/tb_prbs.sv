// ==============================================================================
// tb_prbs.sv  PRBS generator, checker sync and error count
// ==============================================================================
`timescale 1ns / 1ps

module tb_prbs;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        prbs31 = 1'b0;
    logic        clear  = 1'b0;
    logic [15:0] data   = '0;
    logic [15:0] pattern;
    logic [15:0] errors;
    logic        in_sync;
    logic [7:0]  short_errors;
    logic        short_in_sync;
    logic [15:0] short_pattern;
    int          passed = 0;
    int          failed = 0;

    rx_prbs dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .prbs31  (prbs31),
        .clear   (clear),
        .data    (data),
        .pattern (pattern),
        .errors  (errors),
        .in_sync (in_sync)
    );

    // The same checker with an 8-bit count, so saturation is reached quickly
    rx_prbs #(.COUNT_BITS(8)) short_count (
        .clk     (clk),
        .rst_n   (rst_n),
        .prbs31  (prbs31),
        .clear   (clear),
        .data    (data),
        .pattern (short_pattern),
        .errors  (short_errors),
        .in_sync (short_in_sync)
    );

    always #6.4 clk = ~clk;

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (errors %0d, in_sync %b)", name, errors, in_sync);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference sequence, bit by bit: b[n] = b[n-order] ^ b[n-tap]
    // ------------------------------------------------------------------------
    // history[0] is the newest bit
    logic [63:0] history;
    int          order;
    int          tap;

    task automatic reference_start(input logic long, input int seed_phase);
        order   = long ? 31 : 7;
        tap     = long ? 28 : 6;
        history = '1;
        for (int i = 0; i < seed_phase; i++) reference_bit();
    endtask

    task automatic reference_bit();
        history = {history[62:0], history[order - 1] ^ history[tap - 1]};
    endtask

    function automatic logic [15:0] reference_word();
        logic [15:0] word;
        for (int i = 0; i < 16; i++) begin
            reference_bit();
            word[i] = history[0];
        end
        return word;
    endfunction

    // Word presented after a falling edge, taken on the next rise
    task automatic send(input logic [15:0] word);
        @(negedge clk);
        data = word;
        @(posedge clk);
        #0.5;
    endtask

    // ------------------------------------------------------------------------
    // Cases for one polynomial
    // ------------------------------------------------------------------------
    task automatic polynomial(input logic long, input string name);
        int          words;
        logic [15:0] word;
        logic [15:0] expected_pattern;
        logic [15:0] errors_before;

        // generator against the recurrence, from 31 ones
        prbs31 = long;
        rst_n  = 1'b0;
        #20;
        rst_n = 1'b1;
        reference_start(long, 0);
        for (int i = 0; i < 200; i++) begin
            @(posedge clk);
            #0.5;
            expected_pattern = reference_word();
            if (pattern !== expected_pattern) begin
                check($sformatf("%s generator word %0d: %h, expected %h", name, i, pattern,
                                expected_pattern), 1'b0);
                break;
            end
        end
        check({name, " generator follows the recurrence for 200 words"}, 1'b1);

        // checker sync from an arbitrary point of the sequence
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        reference_start(long, 123);
        words = 0;
        while (!in_sync && words < 10) begin
            send(reference_word());
            words++;
        end
        check({name, " in sync within 4 words"}, in_sync === 1'b1 && words <= 4);
        repeat (300) send(reference_word());
        check({name, " 300 clean words, no error"}, in_sync === 1'b1 && errors == 16'd0);

        // single errors, each counted once
        for (int i = 0; i < 20; i++) begin
            word       = reference_word();
            word[i % 16] = ~word[i % 16];
            send(word);
            repeat (3) send(reference_word());
        end
        check({name, " 20 single-bit errors counted once each"}, errors == 16'd20 && in_sync === 1'b1);

        // a burst of four errors in one word
        word = reference_word() ^ 16'h8421;
        send(word);
        repeat (3) send(reference_word());
        check({name, " four errors in one word"}, errors == 16'd24 && in_sync === 1'b1);

        // clear
        @(negedge clk);
        clear = 1'b1;
        data  = reference_word();
        @(posedge clk);
        #0.5;
        clear = 1'b0;
        check({name, " clear"}, errors == 16'd0);

        // inverted data: out of sync after four bad words, no resync
        for (int i = 0; i < 12; i++) send(~reference_word());
        check({name, " lost sync on inverted data"}, in_sync === 1'b0);
        errors_before = errors;
        repeat (20) send(~reference_word());
        check({name, " no sync and no count on inverted data"}, in_sync === 1'b0 && errors == errors_before);

        // back on the sequence
        words = 0;
        while (!in_sync && words < 10) begin
            send(reference_word());
            words++;
        end
        check({name, " resync"}, in_sync === 1'b1 && words <= 4);

        // one slipped bit in the stream
        reference_bit();
        for (int i = 0; i < 12; i++) send(reference_word());
        check({name, " slip resynchronised"}, in_sync === 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [15:0] word;
    int          words;

    initial begin
        polynomial(1'b0, "PRBS7");
        polynomial(1'b1, "PRBS31");

        // PRBS7 data under the PRBS31 checker, and the reverse
        prbs31 = 1'b1;
        rst_n  = 1'b0;
        #20;
        rst_n = 1'b1;
        reference_start(1'b0, 5);
        repeat (64) send(reference_word());
        check("PRBS7 data never syncs the PRBS31 checker", in_sync === 1'b0);
        prbs31 = 1'b0;
        rst_n  = 1'b0;
        #20;
        rst_n = 1'b1;
        reference_start(1'b1, 5);
        repeat (64) send(reference_word());
        check("PRBS31 data never syncs the PRBS7 checker", in_sync === 1'b0);

        // stuck data
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        repeat (20) send(16'h0000);
        check("all zeros never sync", in_sync === 1'b0);
        repeat (20) send(16'hFFFF);
        check("all ones never sync", in_sync === 1'b0);

        // saturation, with four errors a word keeping sync
        reference_start(1'b0, 0);
        words = 0;
        while (!in_sync && words < 10) begin
            send(reference_word());
            words++;
        end
        for (int i = 0; i < 63; i++) send(reference_word() ^ 16'h1111);
        check("four errors a word keep sync", errors == 16'd252 && in_sync === 1'b1);
        check("8-bit count at 252", short_errors == 8'd252 && short_in_sync === 1'b1);
        send(reference_word() ^ 16'h1111);
        check("8-bit count saturates at 255", short_errors == 8'd255 && errors == 16'd256);
        send(reference_word() ^ 16'h0001);
        check("saturated count holds", short_errors == 8'd255 && errors == 16'd257);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_prbs failed");
        $finish(0);
    end

endmodule
