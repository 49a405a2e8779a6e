// ==============================================================================
// tb_track.sv  tracking on any data, band moves and line activity
// ==============================================================================
`timescale 1ns / 1fs

module tb_track;

    localparam real REF_PERIOD = 12.8;
    localparam real RATE       = 625.0e6;
    localparam real BAND_ZERO  = 899.0e6;
    localparam real BAND_STEP  = 13.4e6;
    localparam real FINE_STEP  = 0.35e6;
    localparam real STEP_CODES = BAND_STEP / FINE_STEP;

    logic        refclk = 1'b0;
    logic        rst_n;
    logic        ck312  = 1'b0;
    logic        ck156  = 1'b0;
    logic        ck78   = 1'b0;
    logic [15:0] q      = '0;
    logic [3:0]  addr   = 4'd5;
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
    // Band up slows the ring and fine up speeds it. offset_hz moves the whole
    // table, and hold keeps the ring at held_hz whatever its codes.
    real  offset_hz = 0.0;
    logic hold      = 1'b0;
    real  held_hz   = 0.0;
    logic running   = 1'b0;
    real  frequency = RATE;

    function automatic real ring_hz(input logic [4:0] b, input logic [6:0] f);
        return BAND_ZERO - BAND_STEP * real'(b) + FINE_STEP * (real'(f) - 64.0) + offset_hz;
    endfunction

    always @(posedge en) running <= #10 1'b1;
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
    // Far end and samplers
    // ------------------------------------------------------------------------
    // The far end sends at RATE and the ring samples 8 bits a ck156 cycle, so
    // the sampling phase (UI, positive when late) moves by 8 (RATE / f - 1)
    // each half-word. An edge sample takes the bit after a transition when
    // the phase is late and the bit before it when early. The phase wraps at
    // half a UI, where a bit slips, and worst_ui keeps its largest size in
    // lock before the wrap.
    typedef enum int {PRBS7, RANDOM, IDLE, STILL, CHATTER} mode_t;

    mode_t       mode      = PRBS7;
    real         phase_ui  = 0.0;
    real         worst_ui  = 0.0;
    logic [6:0]  history   = '1;
    int unsigned position  = 0;
    int unsigned random    = 32'd20251;
    logic [8:0]  bits;

    function automatic logic next_bit();
        logic value;
        case (mode)
            PRBS7: begin
                value   = history[6] ^ history[5];
                history = {history[5:0], value};
            end
            RANDOM:  value = $urandom(random) % 2;
            IDLE:    value = (position % 16) < 8;
            default: value = 1'b0;
        endcase
        position++;
        return value;
    endfunction

    initial bits = '0;

    always @(posedge ck156) begin
        logic [15:0] word;
        phase_ui = phase_ui + 8.0 * (RATE / frequency - 1.0);
        if (lock && (phase_ui > worst_ui || -phase_ui > worst_ui))
            worst_ui = (phase_ui > 0.0) ? phase_ui : -phase_ui;
        phase_ui = phase_ui - $floor(phase_ui + 0.5);

        bits[0] = bits[8];
        for (int i = 1; i < 9; i++) bits[i] = next_bit();

        // A stopped far end leaves each sampler on its own offset: the data
        // samplers read 0 and the edge samplers 1, with crosstalk blips in
        // CHATTER.
        if (mode == STILL || mode == CHATTER) begin
            for (int j = 0; j < 8; j++) begin
                word[j]     = (mode == CHATTER) && ($urandom(random) % 8 == 0);
                word[8 + j] = !((mode == CHATTER) && ($urandom(random) % 8 == 0));
            end
            bits[8] = 1'b0;
        end else begin
            word[7:0] = bits[7:0];
            for (int j = 0; j < 8; j++)
                word[8 + j] = (bits[j] != bits[j + 1] && phase_ui > 0.0) ? bits[j + 1] : bits[j];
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

    task automatic read(input logic [3:0] where, output logic [31:0] value);
        @(negedge refclk);
        addr = where;
        #0.1;
        value = rdata;
        addr  = 4'd5;
    endtask

    task automatic run_until(input real limit_us, output real elapsed_us);
        real started;
        started = $realtime;
        repeat (3) @(posedge refclk);
        while (!lock && !timeout && ($realtime - started) < limit_us * 1000.0)
            @(posedge refclk);
        elapsed_us = ($realtime - started) / 1000.0;
    endtask

    task automatic wait_us(input real us);
        #(us * 1000.0);
    endtask

    // Lock falls counted from a mark
    int lock_falls = 0;

    always @(negedge lock) lock_falls++;

    task automatic restart();
        host_write(4'd0, 32'h0008_4080);
        repeat (8) @(posedge refclk);
        mode      = PRBS7;
        hold      = 1'b0;
        offset_hz = 0.0;
        phase_ui  = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real         elapsed;
    logic [31:0] status;
    logic [31:0] count_word;
    logic [31:0] errors_word;
    int          falls;
    logic [4:0]  band_before;
    int          step_read;

    initial begin
        #1;
        rst_n = 1'b0;
        repeat (4) @(posedge refclk);
        rst_n = 1'b1;
        repeat (4) @(posedge refclk);

        // first lock on PRBS7, register defaults
        host_write(4'd0, 32'h0008_4081);
        run_until(80.0, elapsed);
        check("locks on PRBS7", lock === 1'b1 && timeout === 1'b0);
        read(4'd6, count_word);
        step_read = int'(count_word[26:20]);
        $display("lock after %.1f us, band %0d, fine %0d, band step %0d codes (ring %.1f)",
                 elapsed, band, fine, step_read, STEP_CODES);
        check("band step measured within 4 codes",
              real'(step_read) > STEP_CODES - 4.0 && real'(step_read) < STEP_CODES + 4.0);
        wait_us(30.0);
        read(4'd5, status);
        check("activity set on PRBS7", status[26] === 1'b1);

        // other data with the checker on PRBS7: no exit from tracking
        falls = lock_falls;
        mode  = RANDOM;
        wait_us(40.0);
        read(4'd5, status);
        read(4'd7, errors_word);
        check("random data: checker out of sync", errors_word[16] === 1'b0);
        check("random data: lock held in tracking",
              falls == lock_falls && lock === 1'b1 && status[3:0] == 4'd7 && status[24:21] == 4'd1);
        check("random data: activity set", status[26] === 1'b1);
        mode = IDLE;
        wait_us(40.0);
        read(4'd5, status);
        check("idle words: lock held in tracking",
              falls == lock_falls && lock === 1'b1 && status[3:0] == 4'd7 && status[24:21] == 4'd1);
        check("idle words: activity set", status[26] === 1'b1);

        // ring slowing under random data: fine reaches its top, the band moves
        // down by one and fine comes back by the measured step
        mode        = RANDOM;
        band_before = band;
        worst_ui    = 0.0;
        for (int i = 0; i < 150; i++) begin
            offset_hz = offset_hz - 0.2e6;
            wait_us(0.5);
        end
        wait_us(10.0);
        read(4'd5, status);
        $display("ring slowed by %.1f MHz: band %0d to %0d, fine %0d, worst phase %.3f UI",
                 -offset_hz / 1.0e6, band_before, band, fine, worst_ui);
        check("slowing ring: band moved down", band < band_before);
        check("slowing ring: lock held, no new search",
              falls == lock_falls && lock === 1'b1 && status[3:0] == 4'd7 && status[24:21] == 4'd1
              && timeout === 1'b0);
        check("slowing ring: fine away from its ends", fine > 7'd8 && fine < 7'd119);
        check("slowing ring: phase within 0.25 UI", worst_ui < 0.25);

        // far end stopped: activity falls, lock stays, and comes back with data
        mode = STILL;
        wait_us(30.0);
        read(4'd5, status);
        check("still line: activity clear", status[26] === 1'b0);
        check("still line: lock held", falls == lock_falls && lock === 1'b1 && timeout === 1'b0);
        mode = CHATTER;
        wait_us(30.0);
        read(4'd5, status);
        check("crosstalk on a still line: activity clear", status[26] === 1'b0);
        mode     = PRBS7;
        phase_ui = 0.0;
        wait_us(30.0);
        read(4'd5, status);
        check("data again: activity set", status[26] === 1'b1);

        // a count out of tolerance under random data searches again and
        // locks from the count and the loop, without the checker
        mode    = RANDOM;
        held_hz = frequency + 4.0e6;
        hold    = 1'b1;
        wait (!lock || timeout);
        check("count out of tolerance clears lock", lock === 1'b0 && timeout === 1'b0);
        hold     = 1'b0;
        phase_ui = 0.0;
        run_until(60.0, elapsed);
        read(4'd5, status);
        read(4'd7, errors_word);
        $display("relock on random data after %.1f us, band %0d, fine %0d, searches %0d",
                 elapsed, band, fine, status[24:21]);
        check("relock on random data", lock === 1'b1 && timeout === 1'b0 && status[24:21] == 4'd2);
        check("relock with the checker out of sync", errors_word[16] === 1'b0);

        // the first lock after start still needs the checker
        restart();
        mode = RANDOM;
        host_write(4'd0, 32'h0008_4081);
        run_until(80.0, elapsed);
        read(4'd5, status);
        check("first lock on random data: lock time-out, step 5",
              lock === 1'b0 && timeout === 1'b1 && status[8:6] == 3'd5);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_track failed");
        $finish(0);
    end

endmodule
