// ==============================================================================
// tb_search.sv  closed-loop search and sequence on a behavioural ring
// ==============================================================================
`timescale 1ns / 1fs

module tb_search;

    localparam real REF_PERIOD = 12.8;
    localparam real RATE       = 625.0e6;
    localparam real BAND_ZERO  = 899.0e6;
    localparam real BAND_STEP  = 13.4e6;
    localparam real FINE_STEP  = 0.35e6;
    localparam real CARRY_STEP = 0.12e6;

    logic        refclk = 1'b0;
    logic        rst_n;
    logic        ck312  = 1'b0;
    logic        ck156  = 1'b0;
    logic        ck78   = 1'b0;
    logic [15:0] q      = '0;
    logic [3:0]  addr   = '0;
    logic        wr     = 1'b0;
    logic [31:0] wdata  = '0;
    logic [31:0] rdata;
    logic        en;
    logic [4:0]  band;
    logic [6:0]  fine;
    logic        pup;
    logic        pdn;
    logic [1:0]  kp;
    logic [15:0] data;
    logic        lock;
    logic        timeout;
    int          passed = 0;
    int          failed = 0;

    rx_logic dut (.*);

    always #(REF_PERIOD / 2) refclk = ~refclk;

    // ------------------------------------------------------------------------
    // Behavioural ring
    // ------------------------------------------------------------------------
    // Band up slows the ring and fine up speeds it, with a small extra step at
    // the 63 to 64 carry. offset_hz moves the whole table, and hold keeps the
    // ring at held_hz whatever its codes. The ring starts 10 ns after en
    // rises unless dead is set.
    real  offset_hz = 0.0;
    logic hold      = 1'b0;
    real  held_hz   = 0.0;
    logic dead      = 1'b0;
    logic running   = 1'b0;
    real  frequency;

    function automatic real ring_hz(input logic [4:0] b, input logic [6:0] f);
        return BAND_ZERO - BAND_STEP * real'(b) + FINE_STEP * (real'(f) - 64.0)
               + ((f >= 7'd64) ? CARRY_STEP : 0.0) + offset_hz;
    endfunction

    always @(posedge en) if (!dead) running <= #10 1'b1;
    always @(negedge en) running = 1'b0;

    always begin
        if (running) begin
            frequency = hold ? held_hz : ring_hz(band, fine)
                      + (pup ? 1.0 : 0.0) * FINE_STEP * (1.0 + 2.0 * real'(kp))
                      - (pdn ? 1.0 : 0.0) * FINE_STEP * (1.0 + 2.0 * real'(kp));
            #(1.0e9 / frequency);
            ck312 = ~ck312;
        end else begin
            #1;
        end
    end

    always @(posedge ck312) ck156 <= #0.15 ~ck156;
    always @(posedge ck156) ck78  <= #0.15 ~ck78;

    // ------------------------------------------------------------------------
    // Data at the ring's own rate
    // ------------------------------------------------------------------------
    // The samples are ideal, so the words carry the PRBS unchanged. Each edge
    // bit votes early or late in turn, so the votes cancel, unless bias_late
    // makes every vote late.
    logic        long_sequence = 1'b0;
    logic        bias_late     = 1'b0;
    logic [30:0] history       = '1;
    logic        turn          = 1'b0;
    logic [8:0]  bits;

    function automatic logic next_bit();
        logic value;
        value   = long_sequence ? (history[30] ^ history[27]) : (history[6] ^ history[5]);
        history = {history[29:0], value};
        return value;
    endfunction

    initial bits = '0;

    always @(posedge ck156) begin
        logic [15:0] word;
        bits[0] = bits[8];
        for (int i = 1; i < 9; i++) bits[i] = next_bit();
        word[7:0] = bits[7:0];
        for (int j = 0; j < 8; j++) begin
            if (bits[j] != bits[j + 1]) begin
                word[8 + j] = (bias_late || turn) ? bits[j + 1] : bits[j];
                turn        = ~turn;
            end else begin
                word[8 + j] = bits[j];
            end
        end
        q <= #3.3 word;
    end

    // ------------------------------------------------------------------------
    // Host and checks
    // ------------------------------------------------------------------------
    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic host_write(input logic [3:0] where, input logic [31:0] value);
        @(negedge refclk);
        addr  = where;
        wdata = value;
        wr    = 1'b1;
        @(negedge refclk);
        wr   = 1'b0;
        addr = 4'd5;
    endtask

    task automatic read_status(output logic [31:0] value);
        @(negedge refclk);
        addr = 4'd5;
        #0.1;
        value = rdata;
    endtask

    // Waits for lock or the flag, at most limit_us. The first rises let a
    // start just written clear the old flag.
    task automatic run_until(input real limit_us, output real elapsed_us);
        real started;
        started = $realtime;
        repeat (3) @(posedge refclk);
        while (!lock && !timeout && ($realtime - started) < limit_us * 1000.0)
            @(posedge refclk);
        elapsed_us = ($realtime - started) / 1000.0;
    endtask

    // Error of the codes the search handed over, in fine steps
    real handover_steps;

    always @(posedge dut.search_done)
        if (dut.state_code == 4'd3 || dut.state_code == 4'd4)
            handover_steps = (ring_hz(dut.band, dut.search_fine) - RATE) / FINE_STEP;

    task automatic restart();
        host_write(4'd0, 32'h0008_4080);
        repeat (8) @(posedge refclk);
    endtask

    // Short windows for the cases that only check the sequence
    localparam logic [31:0] SHORT_TARGET  = {4'd0, 12'd4, 16'd1024};
    localparam logic [31:0] SHORT_WINDOWS = {12'd0, 4'd6, 4'd3, 4'd8, 4'd6, 4'd4};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real         elapsed;
    logic [31:0] status;
    int          en_rises;
    int          searches_seen;

    always @(posedge en) en_rises++;

    initial begin
        #1;
        rst_n = 1'b0;
        repeat (4) @(posedge refclk);
        rst_n = 1'b1;
        repeat (4) @(posedge refclk);

        // start alone, register defaults
        check("band held at start_band before the search", band == 5'd16);
        host_write(4'd0, 32'h0008_4081);
        run_until(80.0, elapsed);
        $display("default registers: lock after %.1f us, band %0d, fine %0d, hand-over %.2f fine steps",
                 elapsed, band, dut.search_fine, handover_steps);
        check("locks with start alone", lock === 1'b1 && timeout === 1'b0);
        check("lock within 60 us", elapsed < 60.0);
        check("hand-over within one fine step", handover_steps < 1.0 && handover_steps > -1.0);
        read_status(status);
        check("STATUS in tracking with lock", status[3:0] == 4'd7 && status[4] && !status[5]);
        check("loop drives fine", dut.loop_drives_fine === 1'b1);

        // a few tracking counts, lock held
        repeat (2200) @(posedge refclk);
        check("lock held through tracking counts", lock === 1'b1);
        read_status(status);
        check("one search so far", status[24:21] == 4'd1);

        // Short windows, target swept across bands and fine codes. One count
        // of a 2^8 window is 1.74 fine steps, so the hand-over is held to
        // that plus half a step.
        host_write(4'd1, SHORT_TARGET);
        host_write(4'd2, SHORT_WINDOWS);
        for (int k = 0; k < 7; k++) begin
            restart();
            case (k)
                0: offset_hz = 0.5 * BAND_STEP;
                1: offset_hz = -0.5 * BAND_STEP;
                2: offset_hz = 0.49 * BAND_STEP + 0.3 * FINE_STEP;
                3: offset_hz = 9.0 * BAND_STEP + 0.5 * FINE_STEP;
                4: offset_hz = -5.2 * BAND_STEP;
                5: offset_hz = 0.2 * BAND_STEP - 0.5 * FINE_STEP;
                default: offset_hz = 0.37 * BAND_STEP;
            endcase
            host_write(4'd0, 32'h0008_4081);
            run_until(40.0, elapsed);
            $display("offset %.2f MHz: lock %b after %.1f us, band %0d, fine %0d, hand-over %.2f fine steps",
                     offset_hz / 1.0e6, lock, elapsed, band, dut.search_fine, handover_steps);
            check($sformatf("offset %0d locks", k), lock === 1'b1 && timeout === 1'b0);
            check($sformatf("offset %0d hand-over within 2.3 fine steps", k),
                  handover_steps < 2.3 && handover_steps > -2.3);
            check($sformatf("offset %0d fine away from its ends", k),
                  dut.search_fine > 7'd10 && dut.search_fine < 7'd117);
        end

        // PRBS31
        restart();
        offset_hz     = 0.0;
        long_sequence = 1'b1;
        host_write(4'd0, 32'h0008_4083);
        run_until(40.0, elapsed);
        check("PRBS31 locks", lock === 1'b1);
        long_sequence = 1'b0;

        // manual codes skip the searches
        restart();
        offset_hz = 0.0;
        host_write(4'd0, {12'd0, 5'd16, 7'd47, 5'd20, 1'b1, 1'b0, 1'b1});
        repeat (60) @(posedge refclk);
        check("manual codes after the ring start", band == 5'd20 && fine == 7'd47);
        run_until(40.0, elapsed);
        check("manual codes lock", lock === 1'b1 && band == 5'd20);
        read_status(status);
        check("manual, STATUS band and fine", status[13:9] == 5'd20 && status[20:14] == 7'd47);

        // a count out of tolerance in tracking starts a new search
        restart();
        host_write(4'd0, 32'h0008_4081);
        run_until(40.0, elapsed);
        check("locked before the jump", lock === 1'b1);
        offset_hz = 4.0e6;
        wait (!lock);
        check("jump clears lock", lock === 1'b0);
        run_until(40.0, elapsed);
        read_status(status);
        check("locks again after the jump", lock === 1'b1 && status[24:21] == 4'd2);

        // every lock broken at once: repeated searches end in the flag
        restart();
        offset_hz = 0.0;
        host_write(4'd0, 32'h0008_4081);
        searches_seen = 0;
        while (!timeout && searches_seen < 8) begin
            run_until(40.0, elapsed);
            if (lock) begin
                searches_seen++;
                offset_hz = (searches_seen % 2) ? 4.0e6 : 0.0;
                wait (!lock);
            end
        end
        read_status(status);
        check("repeats end in the flag, step 6", timeout === 1'b1 && status[8:6] == 3'd6);
        check("repeats: three searches", status[24:21] == 4'd3 && lock === 1'b0);

        // fine code run to its end in tracking starts a new search, with the
        // ring held so that the count stays in tolerance
        restart();
        offset_hz = 0.0;
        host_write(4'd3, {8'd8, 8'd8, 2'd1, 2'd3, 12'd625});
        host_write(4'd0, 32'h0008_4081);
        run_until(40.0, elapsed);
        check("locked before the bias", lock === 1'b1);
        held_hz   = ring_hz(band, fine);
        hold      = 1'b1;
        bias_late = 1'b1;
        wait (!lock || timeout);
        check("fine end clears lock", lock === 1'b0 && dut.status_at_end === 1'b1);
        bias_late = 1'b0;
        hold      = 1'b0;
        host_write(4'd3, 32'h2008_7271);

        // unreachable references, 400 ppm past each end of the range
        restart();
        offset_hz = RATE * 0.9996 - ring_hz(5'd0, 7'd127) + offset_hz;
        host_write(4'd0, 32'h0008_4081);
        run_until(60.0, elapsed);
        read_status(status);
        $display("400 ppm above the range: timeout %b step %0d, band %0d, fine %0d",
                 timeout, status[8:6], band, fine);
        check("400 ppm above the range: flag at the final check",
              timeout === 1'b1 && status[8:6] == 3'd4 && lock === 1'b0);

        restart();
        offset_hz = 0.0;
        offset_hz = RATE * 1.0004 - ring_hz(5'd31, 7'd0);
        host_write(4'd0, 32'h0008_4081);
        run_until(60.0, elapsed);
        read_status(status);
        $display("400 ppm below the range: timeout %b step %0d, band %0d, fine %0d",
                 timeout, status[8:6], band, fine);
        check("400 ppm below the range: flag at the final check",
              timeout === 1'b1 && status[8:6] == 3'd4 && lock === 1'b0);

        restart();
        offset_hz = 0.0;
        offset_hz = RATE * 0.9 - ring_hz(5'd0, 7'd127);
        host_write(4'd0, 32'h0008_4081);
        run_until(60.0, elapsed);
        read_status(status);
        check("10% above the range: flag, never lock", timeout === 1'b1 && lock === 1'b0);

        // ring that never starts: en pulsed twice, then the flag
        restart();
        offset_hz = 0.0;
        dead      = 1'b1;
        en_rises  = 0;
        host_write(4'd0, 32'h0008_4081);
        run_until(10.0, elapsed);
        read_status(status);
        check("dead ring: flag at ring start", timeout === 1'b1 && status[8:6] == 3'd1);
        check("dead ring: en raised twice", en_rises == 2);
        dead = 1'b0;

        // ring stopping in the band search, then in the fine search
        restart();
        host_write(4'd0, 32'h0008_4081);
        wait (dut.state_code == 4'd3);
        repeat (20) @(posedge refclk);
        dead    = 1'b1;
        running = 1'b0;
        run_until(40.0, elapsed);
        read_status(status);
        check("ring lost in the band search: step 2", timeout === 1'b1 && status[8:6] == 3'd2);

        restart();
        dead = 1'b0;
        host_write(4'd0, 32'h0008_4081);
        wait (dut.state_code == 4'd4);
        repeat (20) @(posedge refclk);
        dead    = 1'b1;
        running = 1'b0;
        run_until(40.0, elapsed);
        read_status(status);
        check("ring lost in the fine search: step 3", timeout === 1'b1 && status[8:6] == 3'd3);

        // start low returns to idle
        host_write(4'd0, 32'h0008_4080);
        repeat (4) @(posedge refclk);
        read_status(status);
        check("idle with en low", en === 1'b0 && status[3:0] == 4'd0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_search failed");
        $finish(0);
    end

endmodule
