// ==============================================================================
// tb_crossings.sv  crossings under a random extra capture cycle
// ==============================================================================
`timescale 1ns / 1fs

// Built with tests/rtl/rx_sync_random.sv in place of rtl/rx_sync.sv.
module tb_crossings;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // ========================================================================
    // Snapshots across carries
    // ========================================================================
    // The source word is {fine, errors}. fine walks 60 to 67 and back, through
    // the 63 to 64 carry, and errors climbs through 0x7F to 0x80 and 0x7FFF to
    // 0x8000 in steps of 1 and 16. Every captured word must be one the source
    // has held, no older than the last capture, and still for a whole target
    // cycle before it was taken.
    localparam int WIDTH = 23;

    logic             rst_n = 1'b0;
    logic             slow_clk = 1'b0;
    logic             fast_clk = 1'b0;
    logic             ref_clk  = 1'b0;
    logic [WIDTH-1:0] slow_word = '0;
    logic [WIDTH-1:0] fast_word = '0;
    logic [WIDTH-1:0] slow_seen;
    logic [WIDTH-1:0] fast_seen;

    // ck78 at -300 ppm into refclk, ck312 into refclk
    always #(12.8 / 2 * 1.0003)  slow_clk = ~slow_clk;
    always #(3.2 / 2 * 0.99971) fast_clk = ~fast_clk;
    always #(12.8 / 2)           ref_clk  = ~ref_clk;

    rx_snapshot #(.WIDTH(WIDTH)) slow_crossing (
        .source_clk   (slow_clk),
        .source_rst_n (rst_n),
        .source_data  (slow_word),
        .target_clk   (ref_clk),
        .target_rst_n (rst_n),
        .target_data  (slow_seen)
    );

    rx_snapshot #(.WIDTH(WIDTH)) fast_crossing (
        .source_clk   (fast_clk),
        .source_rst_n (rst_n),
        .source_data  (fast_word),
        .target_clk   (ref_clk),
        .target_rst_n (rst_n),
        .target_data  (fast_seen)
    );

    // Source walk, one value a source rise
    function automatic logic [WIDTH-1:0] walk(input int n);
        logic [6:0]  fine;
        logic [15:0] errors;
        int          phase;
        phase  = n % 16;
        fine   = 7'((phase < 8) ? 60 + phase : 75 - phase);
        errors = (n < 400) ? 16'(16'h0070 + n) : 16'(16'h7F00 + 16 * (n - 400));
        return {fine, errors};
    endfunction

    int slow_index = 0;
    int fast_index = 0;

    always @(posedge slow_clk) if (rst_n) begin
        slow_index <= slow_index + 1;
        slow_word  <= walk(slow_index);
    end

    always @(posedge fast_clk) if (rst_n) begin
        fast_index <= fast_index + 1;
        fast_word  <= walk(fast_index);
    end

    // Index of a word in the walk, or -1
    function automatic int find(input logic [WIDTH-1:0] word, input int last);
        for (int n = last + 1; n >= 0 && n > last - 4000; n--)
            if (walk(n) == word) return n;
        return -1;
    endfunction

    int   slow_captures = 0;
    int   fast_captures = 0;
    int   slow_bad      = 0;
    int   fast_bad      = 0;
    int   slow_last     = -1;
    int   fast_last     = -1;
    int   slow_unsteady = 0;
    int   fast_unsteady = 0;
    real  slow_changed  = 0.0;
    real  fast_changed  = 0.0;
    logic started       = 1'b0;

    always @(slow_crossing.held) slow_changed = $realtime;
    always @(fast_crossing.held) fast_changed = $realtime;

    always @(posedge ref_clk) if (rst_n && started) begin
        if (slow_crossing.request_seen != slow_crossing.acknowledge
                && $realtime - slow_changed < 12.8)
            slow_unsteady++;
        if (fast_crossing.request_seen != fast_crossing.acknowledge
                && $realtime - fast_changed < 12.8)
            fast_unsteady++;
    end

    always @(slow_seen) if (rst_n && started) begin
        int n;
        n = find(slow_seen, slow_index);
        slow_captures++;
        if (n < 0 || n < slow_last) slow_bad++;
        if (n >= 0) slow_last = n;
    end

    always @(fast_seen) if (rst_n && started) begin
        int n;
        n = find(fast_seen, fast_index);
        fast_captures++;
        if (n < 0 || n < fast_last) fast_bad++;
        if (n >= 0) fast_last = n;
    end

    // ========================================================================
    // Plain synchronisers on a binary and a Gray count
    // ========================================================================
    // The model must break a binary count at the 63 to 64 carry, and must
    // leave a Gray count on one of the two values either side of a step.
    logic [6:0] binary      = 7'd63;
    logic [6:0] gray;
    logic [6:0] binary_seen;
    logic [6:0] gray_seen;
    int         binary_bad  = 0;
    int         gray_bad    = 0;

    assign gray = binary ^ (binary >> 1);

    rx_sync #(.WIDTH(7)) binary_sync (.clk(ref_clk), .rst_n(rst_n), .d(binary), .q(binary_seen));
    rx_sync #(.WIDTH(7)) gray_sync   (.clk(ref_clk), .rst_n(rst_n), .d(gray),   .q(gray_seen));

    function automatic logic [6:0] from_gray(input logic [6:0] code);
        logic [6:0] value;
        value[6] = code[6];
        for (int i = 5; i >= 0; i--) value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    always @(posedge slow_clk) if (rst_n) binary <= (binary == 7'd63) ? 7'd64 : 7'd63;

    always @(posedge ref_clk) if (rst_n && started) begin
        if (binary_seen != 7'd63 && binary_seen != 7'd64) binary_bad++;
        if (from_gray(gray_seen) != 7'd63 && from_gray(gray_seen) != 7'd64) gray_bad++;
    end

    // ========================================================================
    // Frequency count with random capture of both gate edges
    // ========================================================================
    logic        count_clk = 1'b0;
    logic        count_rst_n;
    logic        start     = 1'b0;
    logic        busy;
    logic        done;
    logic [17:0] count;
    real         ratio     = 4.0;

    always #(12.8 / ratio / 2) count_clk = ~count_clk;

    rx_sync reset312 (.clk(count_clk), .rst_n(rst_n), .d(1'b1), .q(count_rst_n));

    rx_freq_detect frequency (
        .refclk   (ref_clk),
        .rst_n    (rst_n),
        .enable   (1'b1),
        .cancel   (1'b0),
        .start    (start),
        .log2     (4'd10),
        .busy     (busy),
        .done     (done),
        .count    (count),
        .ck312    (count_clk),
        .rst312_n (count_rst_n)
    );

    task automatic window(output int result);
        @(negedge ref_clk);
        while (busy) @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        @(posedge done);
        #0.1;
        result = int'(count);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int  result;
    int  above;
    int  below;
    real worst;

    initial begin
        #1;
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        #200;
        started = 1'b1;

        // counts either side of 8 x refclk, and at exactly 8 x refclk
        above = 1 << 30;
        below = 0;
        worst = 0.0;
        for (int k = 0; k < 6; k++) begin
            ratio = 4.0 * (1.0 + 560.0e-6);
            window(result);
            if (result < above) above = result;
            if ($abs(real'(result) - 4096.0 * ratio / 4.0) > worst) worst = $abs(real'(result) - 4096.0 * ratio / 4.0);
            ratio = 4.0 * (1.0 - 560.0e-6);
            window(result);
            if (result > below) below = result;
            if ($abs(real'(result) - 4096.0 * ratio / 4.0) > worst) worst = $abs(real'(result) - 4096.0 * ratio / 4.0);
            ratio = 4.0;
            window(result);
            if ($abs(real'(result) - 4096.0) > worst) worst = $abs(real'(result) - 4096.0);
        end
        $display("random capture: least count at +560 ppm %0d, largest at -560 ppm %0d, worst error %.2f counts",
                 above, below, worst);
        check("random capture: +560 ppm always above 4096", above > 4096);
        check("random capture: -560 ppm always below 4096", below < 4096);
        check("random capture: count error below 2", worst < 2.0);

        // snapshots, run on
        #20000;
        $display("snapshots: %0d slow and %0d fast captures", slow_captures, fast_captures);
        check("slow snapshot: every word one the source held, in order", slow_bad == 0);
        check("fast snapshot: every word one the source held, in order", fast_bad == 0);
        check("slow snapshot: word still a whole cycle before capture", slow_unsteady == 0);
        check("fast snapshot: word still a whole cycle before capture", fast_unsteady == 0);
        check("slow snapshot: keeps updating", slow_captures > 400);
        check("fast snapshot: keeps updating", fast_captures > 400);
        check("the walks crossed 0x7FFF", slow_index > 2500 && fast_index > 2500);

        // the model itself
        $display("binary count misread %0d times, Gray count %0d times", binary_bad, gray_bad);
        check("model breaks a binary count at a carry", binary_bad > 0);
        check("model leaves a Gray count whole", gray_bad == 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_crossings failed");
        $finish(0);
    end

endmodule
