// ==============================================================================
// tb_freq_detect.sv  ring counts against the reference
// ==============================================================================
`timescale 1ns / 1fs

module tb_freq_detect;

    localparam real REF_PERIOD = 12.8;

    logic        refclk   = 1'b0;
    logic        ck312    = 1'b0;
    logic        rst_n    = 1'b0;
    logic        enable   = 1'b0;
    logic        cancel   = 1'b0;
    logic        start    = 1'b0;
    logic [3:0]  log2     = '0;
    logic        busy;
    logic        done;
    logic [17:0] count;
    logic        rst312_n;
    logic        ring_on  = 1'b1;
    real         ratio    = 4.0;
    real         shift    = 0.0;
    int          passed   = 0;
    int          failed   = 0;

    rx_sync reset312 (.clk(ck312), .rst_n(rst_n && enable), .d(1'b1), .q(rst312_n));

    rx_freq_detect dut (
        .refclk   (refclk),
        .rst_n    (rst_n),
        .enable   (enable),
        .cancel   (cancel),
        .start    (start),
        .log2     (log2),
        .busy     (busy),
        .done     (done),
        .count    (count),
        .ck312    (ck312),
        .rst312_n (rst312_n)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // ck312 runs at ratio times the reference. shift delays its next edge
    // once, which moves its phase against the reference.
    always #(REF_PERIOD / 2) refclk = ~refclk;

    always begin
        #(REF_PERIOD / ratio / 2 + shift);
        shift = 0.0;
        if (ring_on) ck312 = ~ck312;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // One window once the detector is free, or -1 when no count comes within
    // twice the window
    task automatic measure(input logic [3:0] n, output int result);
        int waited = 0;
        @(negedge refclk);
        while (busy) @(negedge refclk);
        log2  = n;
        start = 1'b1;
        @(negedge refclk);
        start = 1'b0;
        while (!done && waited < (2 << n) + 64) begin
            @(posedge refclk);
            #0.1;
            waited++;
        end
        result = done ? int'(count) : -1;
    endtask

    // Count of a window against the ring's own cycles in it
    task automatic window_error(input string name, input logic [3:0] n, input real limit,
                                output real error);
        int   result;
        real  expected;
        measure(n, result);
        expected = ratio * real'(1 << n);
        error    = real'(result) - expected;
        if (result < 0) error = 1.0e9;
        check($sformatf("%s: count %0d against %.3f", name, result, expected),
              error < limit && error > -limit);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real error;
    real error_fast;
    real error_slow;
    int  result;
    int  first;

    initial begin
        repeat (3) @(posedge refclk);
        rst_n  = 1'b1;
        enable = 1'b1;
        repeat (4) @(posedge refclk);

        // one fine step either side of 8 x refclk, final window
        ratio = 4.0 * (1.0 + 560.0e-6);
        window_error("+560 ppm", 4'd10, 1.0, error_fast);
        ratio = 4.0 * (1.0 - 560.0e-6);
        window_error("-560 ppm", 4'd10, 1.0, error_slow);
        $display("count minus 4096 at +560 ppm %0d, at -560 ppm %0d (window 2^10)",
                 int'(error_fast + 4096.0 * (1.0 + 560.0e-6) - 4096.0),
                 int'(error_slow + 4096.0 * (1.0 - 560.0e-6) - 4096.0));
        ratio = 4.0 * (1.0 + 560.0e-6);
        measure(4'd10, result);
        first = result;
        ratio = 4.0 * (1.0 - 560.0e-6);
        measure(4'd10, result);
        check("+560 ppm counts above 4096", first > 4096);
        check("-560 ppm counts below 4096", result < 4096);

        // reference phase swept across a ck312 period, counts ending on
        // powers of two (16, 1024 and 4096), where a carry runs through many
        // bits
        for (int k = 0; k < 24; k++) begin
            ratio = 4.0;
            shift = REF_PERIOD / 4.0 / 24.0 * 1.37;
            window_error($sformatf("exact, phase step %0d, 2^10", k), 4'd10, 1.0, error);
            shift = REF_PERIOD / 4.0 / 24.0 * 0.61;
            window_error($sformatf("exact, phase step %0d, 2^2", k), 4'd2, 1.0, error);
            ratio = 4.0 * (1.0 + 0.5 / 4096.0);
            window_error($sformatf("half a count over, phase step %0d", k), 4'd10, 1.0, error);
            ratio = 4.0 * (1.0 - 1.0 / 1024.0);
            window_error($sformatf("one count under at 2^8, phase step %0d", k), 4'd8, 1.0, error);
        end

        // window lengths from one reference cycle to the register's longest
        ratio = 4.0;
        for (int n = 0; n < 16; n++)
            window_error($sformatf("window 2^%0d", n), 4'(n), 1.0, error);
        ratio = 6.4;
        window_error("fastest ring, 2^15", 4'd15, 1.0, error);
        ratio = 2.6;
        window_error("slowest ring, 2^6", 4'd6, 1.0, error);

        // cancel, then a clean window
        ratio = 4.0;
        @(negedge refclk);
        log2  = 4'd8;
        start = 1'b1;
        @(negedge refclk);
        start = 1'b0;
        repeat (100) @(negedge refclk);
        cancel = 1'b1;
        @(negedge refclk);
        cancel = 1'b0;
        check("busy while flushing", busy === 1'b1);
        window_error("after a cancel", 4'd8, 1.0, error);

        // ring stopped: no count, then enable cycled and a clean window
        ring_on = 1'b0;
        measure(4'd4, result);
        check("no count with the ring stopped", result == -1);
        ring_on = 1'b1;
        @(negedge refclk);
        enable = 1'b0;
        repeat (4) @(negedge refclk);
        enable = 1'b1;
        check("idle after enable falls", busy === 1'b0);
        window_error("after the ring restarts", 4'd6, 1.0, error);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_freq_detect failed");
        $finish(0);
    end

endmodule
