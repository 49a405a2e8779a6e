// ==============================================================================
// tb_reset.sv  known outputs after reset, clocks running or still
// ==============================================================================
`timescale 1ns / 1ps

module tb_reset;

    localparam logic [6:0] FINE_START = 7'd93;
    localparam logic [4:0] BAND_START = 5'd11;

    int passed  = 0;
    int failed  = 0;
    int unknown = 0;

    // Counts the bits of a value that are neither 0 nor 1. Each bit is tested
    // on its own, because Icarus 13 gives a wrong $isunknown on a
    // concatenation.
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // ========================================================================
    // Phase loop alone
    // ========================================================================
    logic        ck156 = 1'b0;
    logic        ck78  = 1'b0;
    logic        rst_n;
    logic        running = 1'b0;
    logic [15:0] q = 'x;
    logic        pup;
    logic        pdn;
    logic [1:0]  kp;
    logic [6:0]  fine;
    logic [4:0]  loop_band;
    logic        tracking;
    logic        voted;

    rx_loop dut (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (rst_n),
        .q               (q),
        .fine_init       (FINE_START),
        .band_init       (BAND_START),
        .band_step       (7'd20),
        .acq_length      (12'd25),
        .kp_acq          (2'd3),
        .kp_track        (2'd1),
        .threshold_acq   (8'd8),
        .threshold_track (8'd32),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (loop_band),
        .tracking        (tracking),
        .voted           (voted)
    );

    always #3.2 if (running) ck156 = ~ck156;
    always @(posedge ck156) ck78 <= #0.15 ~ck78;

    task automatic loop_known(input string name);
        int count;
        count = unknown_bits({46'd0, pup, pdn, kp, fine, loop_band, tracking, voted}, 18);
        unknown += count;
        if (count == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d unknown (pup %b pdn %b kp %b fine %b band %b tracking %b voted %b)",
                     name, count, pup, pdn, kp, fine, loop_band, tracking, voted);
        end
    endtask

    task automatic loop_reset_values(input string name);
        loop_known(name);
        check({name, ": reset values"}, pup === 1'b0 && pdn === 1'b0 && kp === 2'd3
                                        && fine === FINE_START && loop_band === BAND_START
                                        && tracking === 1'b0 && voted === 1'b0);
    endtask

    task automatic loop_sequence();
        // reset from power-up, no clock edge at all, samples unknown
        #1;
        rst_n = 1'b0;
        #10;
        loop_reset_values("loop: power-up, clocks low");

        // run, then stop both clocks high and assert reset
        q       = 16'h55AA;
        running = 1'b1;
        #1;
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge ck156);
            #1;
            loop_known("loop: running");
        end
        wait (ck156 === 1'b1 && ck78 === 1'b1);
        running = 1'b0;
        #2;
        rst_n = 1'b0;
        #0.1;
        loop_reset_values("loop: clocks stopped high");

        // stop low with an unknown sample word
        rst_n   = 1'b1;
        running = 1'b1;
        repeat (6) @(posedge ck156);
        wait (ck156 === 1'b0 && ck78 === 1'b0);
        running = 1'b0;
        q       = 'x;
        #2;
        rst_n = 1'b0;
        #0.1;
        loop_reset_values("loop: clocks stopped low");

        // release with clocks running
        #20;
        q       = 16'hFFFF;
        running = 1'b1;
        repeat (3) @(posedge ck156);
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge ck156);
            #0.5;
            loop_reset_values("loop: release, synchroniser stages");
        end
        repeat (40) begin
            @(posedge ck156);
            #1;
            loop_known("loop: after release");
        end
        running = 1'b0;
    endtask

    // ========================================================================
    // Whole logic
    // ========================================================================
    logic        refclk       = 1'b0;
    logic        ref_running  = 1'b0;
    logic        ring_running = 1'b0;
    logic        ck312        = 1'b0;
    logic        lane_ck156   = 1'b0;
    logic        lane_ck78    = 1'b0;
    logic        lane_rst_n;
    logic [15:0] lane_q       = 'x;
    logic [3:0]  addr         = '0;
    logic        wr           = 1'b0;
    logic [31:0] wdata        = '0;
    logic [31:0] rdata;
    logic        en;
    logic [4:0]  band;
    logic [6:0]  lane_fine;
    logic        lane_pup;
    logic        lane_pdn;
    logic [1:0]  lane_kp;
    logic [15:0] data;
    logic        lock;
    logic        timeout;

    rx_logic lane (
        .refclk  (refclk),
        .rst_n   (lane_rst_n),
        .ck312   (ck312),
        .ck156   (lane_ck156),
        .ck78    (lane_ck78),
        .q       (lane_q),
        .addr    (addr),
        .wr      (wr),
        .wdata   (wdata),
        .rdata   (rdata),
        .en      (en),
        .band    (band),
        .fine    (lane_fine),
        .pup     (lane_pup),
        .pdn     (lane_pdn),
        .kp      (lane_kp),
        .data    (data),
        .lock    (lock),
        .timeout (timeout)
    );

    // Reference 78.125 MHz, ring clocks from a ripple divider at 625 MHz
    always #6.4 if (ref_running) refclk = ~refclk;
    always #1.6 if (ring_running) ck312 = ~ck312;
    always @(posedge ck312)    lane_ck156 <= #0.15 ~lane_ck156;
    always @(posedge lane_ck156) lane_ck78 <= #0.15 ~lane_ck78;

    // Every output, with rdata read at each of the eight addresses
    task automatic lane_known(input string name);
        int          count;
        logic [3:0]  saved;
        saved = addr;
        count = unknown_bits({22'd0, en, band, lane_fine, lane_pup, lane_pdn, lane_kp, data, lock,
                              timeout}, 34);
        for (int a = 0; a < 8; a++) begin
            addr = 4'(a);
            #0.01;
            count += unknown_bits({32'd0, rdata}, 32);
        end
        addr = saved;
        unknown += count;
        if (count == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d unknown (en %b band %b fine %b pup %b pdn %b kp %b data %b lock %b timeout %b)",
                     name, count, en, band, lane_fine, lane_pup, lane_pdn, lane_kp, data, lock, timeout);
        end
    endtask

    task automatic lane_reset_values(input string name);
        logic [31:0] words [8];
        lane_known(name);
        for (int a = 0; a < 8; a++) begin
            addr = 4'(a);
            #0.01;
            words[a] = rdata;
        end
        addr = '0;
        check({name, ": ring controls"}, en === 1'b0 && lane_pup === 1'b0 && lane_pdn === 1'b0
                                         && lane_kp === 2'd3 && band === 5'd16
                                         && lane_fine === 7'd64);
        check({name, ": flags and word"}, lock === 1'b0 && timeout === 1'b0 && data === 16'd0);
        check({name, ": CONTROL"},  words[0] === 32'h0008_4080);
        check({name, ": TARGET"},   words[1] === 32'h0008_1000);
        check({name, ": WINDOWS"},  words[2] === 32'h0008_3A86);
        check({name, ": LOOP"},     words[3] === 32'h2008_7271);
        check({name, ": TIMEOUTS"}, words[4] === 32'h0800_5004);
        check({name, ": COUNT"},    words[6] === 32'h0000_0000);
        check({name, ": ERRORS"},   words[7] === 32'h0000_0000);
    endtask

    task automatic host_write(input logic [3:0] where, input logic [31:0] value);
        @(negedge refclk);
        addr  = where;
        wdata = value;
        wr    = 1'b1;
        @(negedge refclk);
        wr   = 1'b0;
        addr = '0;
    endtask

    task automatic lane_sequence();
        // power-up with every clock still
        lane_rst_n = 1'b0;
        #10;
        lane_reset_values("logic: power-up, every clock still");

        // reference only, ring clocks still, bring-up started
        ref_running = 1'b1;
        #30;
        lane_reset_values("logic: reference running, ring still, in reset");
        lane_rst_n = 1'b1;
        repeat (4) @(posedge refclk);
        #1;
        lane_reset_values("logic: released, ring still");
        host_write(4'd0, 32'h0008_4081);
        repeat (200) begin
            @(posedge refclk);
            #1;
            lane_known("logic: start with the ring still");
        end

        // ring running, a known word, then stopped high and reset
        host_write(4'd0, 32'h0008_4080);
        repeat (4) @(posedge refclk);
        lane_q       = 16'h55AA;
        ring_running = 1'b1;
        host_write(4'd0, 32'h0008_4081);
        repeat (100) begin
            @(posedge refclk);
            #1;
            lane_known("logic: running");
        end
        wait (ck312 === 1'b1 && lane_ck156 === 1'b1 && lane_ck78 === 1'b1);
        ring_running = 1'b0;
        #2;
        repeat (20) begin
            @(posedge refclk);
            #1;
            lane_known("logic: ring stopped high, not in reset");
        end
        lane_rst_n = 1'b0;
        #0.1;
        lane_reset_values("logic: ring stopped high");

        // ring stopped low with an unknown word
        lane_rst_n   = 1'b1;
        ring_running = 1'b1;
        host_write(4'd0, 32'h0008_4081);
        repeat (30) @(posedge refclk);
        wait (ck312 === 1'b0 && lane_ck156 === 1'b0 && lane_ck78 === 1'b0);
        ring_running = 1'b0;
        lane_q       = 'x;
        #2;
        lane_rst_n = 1'b0;
        #0.1;
        lane_reset_values("logic: ring stopped low");

        // release with every clock running
        #20;
        lane_q       = 16'hFFFF;
        ring_running = 1'b1;
        repeat (3) @(posedge refclk);
        lane_rst_n = 1'b1;
        #1;
        lane_reset_values("logic: release with clocks running");
        host_write(4'd0, 32'h0008_4081);
        repeat (100) begin
            @(posedge refclk);
            #1;
            lane_known("logic: after release");
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        loop_sequence();
        lane_sequence();

        $display("reset_unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_reset failed");
        $finish(0);
    end

endmodule
