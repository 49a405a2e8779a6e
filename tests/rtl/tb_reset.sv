// ==============================================================================
// tb_reset.sv  known outputs after reset, clocks running or still
// ==============================================================================
`timescale 1ns / 1ps

module tb_reset;

    localparam logic [6:0] FINE_START = 7'd93;

    logic        ck156 = 1'b0;
    logic        ck78  = 1'b0;
    logic        rst_n;
    logic        running = 1'b0;
    logic [15:0] q = 'x;
    logic        pup;
    logic        pdn;
    logic [1:0]  kp;
    logic [6:0]  fine;
    logic        tracking;
    int          passed  = 0;
    int          failed  = 0;
    int          unknown = 0;

    rx_loop dut (
        .ck156      (ck156),
        .ck78       (ck78),
        .rst_n      (rst_n),
        .q          (q),
        .fine_init  (FINE_START),
        .acq_cycles (8'd25),
        .pup        (pup),
        .pdn        (pdn),
        .kp         (kp),
        .fine       (fine),
        .tracking   (tracking)
    );

    // ------------------------------------------------------------------------
    // Clocks, stopped while running is low
    // ------------------------------------------------------------------------
    always #3.2 if (running) ck156 = ~ck156;
    always @(posedge ck156) ck78 <= #0.15 ~ck78;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic int unknown_bits(input logic [11:0] value);
        int count = 0;
        for (int i = 0; i < 12; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check_known(input string name);
        int count;
        count = unknown_bits({pup, pdn, kp, fine, tracking});
        unknown += count;
        if (count == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d unknown (pup %b pdn %b kp %b fine %b tracking %b)",
                     name, count, pup, pdn, kp, fine, tracking);
        end
    endtask

    task automatic check_reset_values(input string name);
        check_known(name);
        if (pup === 1'b0 && pdn === 1'b0 && kp === 2'd3 && fine === FINE_START
                && tracking === 1'b0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: reset values pup %b pdn %b kp %b fine %0d tracking %b",
                     name, pup, pdn, kp, fine, tracking);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // reset from power-up, no clock edge at all, samples unknown
        #1;
        rst_n = 1'b0;
        #10;
        check_reset_values("power-up, clocks low");

        // run, then stop both clocks high and assert reset
        q       = 16'h55AA;
        running = 1'b1;
        #1;
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge ck156);
            #1;
            check_known("running");
        end
        wait (ck156 === 1'b1 && ck78 === 1'b1);
        running = 1'b0;
        #2;
        rst_n = 1'b0;
        #0.1;
        check_reset_values("clocks stopped high");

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
        check_reset_values("clocks stopped low");

        // release with clocks running
        #20;
        q       = 16'hFFFF;
        running = 1'b1;
        repeat (3) @(posedge ck156);
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge ck156);
            #0.5;
            check_reset_values("release, synchroniser stages");
        end
        repeat (40) begin
            @(posedge ck156);
            #1;
            check_known("after release");
        end

        $display("reset_unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_reset failed");
        $finish(0);
    end

endmodule
