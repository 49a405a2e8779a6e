// ==============================================================================
// rx_logic.sv  receive lane logic top
// ==============================================================================
`timescale 1ns / 1ps

module rx_logic (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        ck312,
    input  logic        ck156,
    input  logic        ck78,
    input  logic [15:0] q,
    input  logic [3:0]  addr,
    input  logic        wr,
    input  logic [31:0] wdata,
    output logic [31:0] rdata,
    output logic        en,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [15:0] data,
    output logic        lock,
    output logic        timeout
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // Every domain's reset asserts at once and is released on its own clock.
    // The ring domains are also held while en is low, so a ring that stops
    // and restarts comes back from a known state.
    logic ref_rst_n;
    logic ring_rst_n;
    logic rst312_n;
    logic rst156_n;
    logic rst78_n;

    assign ring_rst_n = rst_n & en;

    rx_sync reset_ref (.clk(refclk), .rst_n(rst_n),      .d(1'b1), .q(ref_rst_n));
    rx_sync reset312  (.clk(ck312),  .rst_n(ring_rst_n), .d(1'b1), .q(rst312_n));
    rx_sync reset156  (.clk(ck156),  .rst_n(ring_rst_n), .d(1'b1), .q(rst156_n));
    rx_sync reset78   (.clk(ck78),   .rst_n(ring_rst_n), .d(1'b1), .q(rst78_n));

    // ------------------------------------------------------------------------
    // Registers (refclk)
    // ------------------------------------------------------------------------
    logic        start;
    logic        prbs31;
    logic        manual;
    logic [4:0]  manual_band;
    logic [6:0]  manual_fine;
    logic [4:0]  start_band;
    logic [15:0] target;
    logic [11:0] tolerance;
    logic [3:0]  band_log2;
    logic [3:0]  fine_log2;
    logic [3:0]  final_log2;
    logic [3:0]  repeats;
    logic [3:0]  lock_log2;
    logic [11:0] acq_length;
    logic [1:0]  kp_acq;
    logic [1:0]  kp_track;
    logic [7:0]  threshold_acq;
    logic [7:0]  threshold_track;
    logic [7:0]  ring_start_timeout;
    logic [11:0] step_timeout;
    logic [11:0] lock_timeout;

    logic [3:0]  state_code;
    logic [2:0]  timeout_step;
    logic [3:0]  searches;
    logic [17:0] last_count;
    logic [3:0]  last_log2;
    logic [6:0]  fine_status;
    logic [4:0]  band_status;
    logic [6:0]  band_step;

    logic        status_active;
    logic        status_tracking;
    logic        status_at_end;
    logic        status_voting;
    logic [4:0]  status_band;
    logic [6:0]  status_fine;
    logic        status_in_sync;
    logic [15:0] status_errors;

    rx_regs regs (
        .clk                (refclk),
        .rst_n              (ref_rst_n),
        .addr               (addr),
        .wr                 (wr),
        .wdata              (wdata),
        .rdata              (rdata),
        .start              (start),
        .prbs31             (prbs31),
        .manual             (manual),
        .manual_band        (manual_band),
        .manual_fine        (manual_fine),
        .start_band         (start_band),
        .target             (target),
        .tolerance          (tolerance),
        .band_log2          (band_log2),
        .fine_log2          (fine_log2),
        .final_log2         (final_log2),
        .repeats            (repeats),
        .lock_log2          (lock_log2),
        .acq_length         (acq_length),
        .kp_acq             (kp_acq),
        .kp_track           (kp_track),
        .threshold_acq      (threshold_acq),
        .threshold_track    (threshold_track),
        .ring_start_timeout (ring_start_timeout),
        .step_timeout       (step_timeout),
        .lock_timeout       (lock_timeout),
        .state              (state_code),
        .lock               (lock),
        .timeout            (timeout),
        .timeout_step       (timeout_step),
        .band               (band_status),
        .fine               (fine_status),
        .searches           (searches),
        .tracking           (status_tracking),
        .voting             (status_voting),
        .band_step          (band_step),
        .count              (last_count),
        .count_log2         (last_log2),
        .errors             (status_errors),
        .in_sync            (status_in_sync)
    );

    // ------------------------------------------------------------------------
    // Sequencer, search and frequency count (refclk, ck312)
    // ------------------------------------------------------------------------
    logic        search_clear;
    logic        search_go;
    logic [1:0]  search_command;
    logic        search_step;
    logic [1:0]  search_phase;
    logic        search_done;
    logic        search_pass;
    logic [4:0]  search_band;
    logic [6:0]  search_fine;
    logic        run;
    logic        loop_drives_fine;

    logic        measure_start;
    logic [3:0]  measure_log2;
    logic        measure_busy;
    logic        measure_done;
    logic [17:0] measure_count;

    rx_sequencer sequencer (
        .clk                (refclk),
        .rst_n              (ref_rst_n),
        .start              (start),
        .repeats            (repeats),
        .lock_log2          (lock_log2),
        .ring_start_timeout (ring_start_timeout),
        .step_timeout       (step_timeout),
        .lock_timeout       (lock_timeout),
        .search_clear       (search_clear),
        .search_go          (search_go),
        .search_command     (search_command),
        .search_step        (search_step),
        .search_phase       (search_phase),
        .search_done        (search_done),
        .search_pass        (search_pass),
        .loop_active        (status_active),
        .loop_tracking      (status_tracking),
        .fine_at_end        (status_at_end),
        .prbs_in_sync       (status_in_sync),
        .prbs_errors        (status_errors),
        .en                 (en),
        .run                (run),
        .loop_drives_fine   (loop_drives_fine),
        .lock               (lock),
        .timeout            (timeout),
        .timeout_step       (timeout_step),
        .state_code         (state_code),
        .searches           (searches)
    );

    rx_band_search search (
        .clk           (refclk),
        .rst_n         (ref_rst_n),
        .clear         (search_clear),
        .go            (search_go),
        .command       (search_command),
        .manual        (manual),
        .start_band    (start_band),
        .manual_band   (manual_band),
        .manual_fine   (manual_fine),
        .target        (target),
        .tolerance     (tolerance),
        .band_log2     (band_log2),
        .fine_log2     (fine_log2),
        .final_log2    (final_log2),
        .measure_start (measure_start),
        .measure_log2  (measure_log2),
        .measure_busy  (measure_busy),
        .measure_done  (measure_done),
        .measure_count (measure_count),
        .band          (search_band),
        .fine          (search_fine),
        .band_step     (band_step),
        .step          (search_step),
        .phase         (search_phase),
        .done          (search_done),
        .pass          (search_pass),
        .last_count    (last_count),
        .last_log2     (last_log2)
    );

    rx_freq_detect frequency (
        .refclk   (refclk),
        .rst_n    (ref_rst_n),
        .enable   (en),
        .cancel   (search_clear),
        .start    (measure_start),
        .log2     (measure_log2),
        .busy     (measure_busy),
        .done     (measure_done),
        .count    (measure_count),
        .ck312    (ck312),
        .rst312_n (rst312_n)
    );

    // ------------------------------------------------------------------------
    // Loop settings to ck156
    // ------------------------------------------------------------------------
    // run and the search's codes travel in one snapshot, so the loop never
    // starts on a stale code. The ck78 side reads these ck156 registers as a
    // related clock.
    localparam int SETTINGS_WIDTH = 53;

    logic [SETTINGS_WIDTH-1:0] settings_ref;
    logic [SETTINGS_WIDTH-1:0] settings;
    logic                      run156;
    logic [6:0]                fine_init;
    logic [4:0]                band_init;
    logic [6:0]                band_step156;
    logic [11:0]               acq_length156;
    logic [1:0]                kp_acq156;
    logic [1:0]                kp_track156;
    logic [7:0]                threshold_acq156;
    logic [7:0]                threshold_track156;
    logic                      prbs31_156;

    assign settings_ref = {run, search_fine, search_band, band_step, acq_length, kp_acq, kp_track,
                           threshold_acq, threshold_track, prbs31};

    rx_snapshot #(
        .WIDTH (SETTINGS_WIDTH),
        .RESET ({1'b0, 7'd64, 5'd16, 7'd0, 12'd625, 2'd3, 2'd1, 8'd8, 8'd32, 1'b0})
    ) settings_crossing (
        .source_clk   (refclk),
        .source_rst_n (ref_rst_n),
        .source_data  (settings_ref),
        .target_clk   (ck156),
        .target_rst_n (rst156_n),
        .target_data  (settings)
    );

    assign {run156, fine_init, band_init, band_step156, acq_length156, kp_acq156, kp_track156,
            threshold_acq156, threshold_track156, prbs31_156} = settings;

    // ------------------------------------------------------------------------
    // Phase loop (ck156, ck78)
    // ------------------------------------------------------------------------
    logic [6:0] loop_fine;
    logic [4:0] loop_band;
    logic       loop_tracking;
    logic       loop_voted;
    logic       loop_rst_n;

    // A flop of its own, so that the reset net drives no data input
    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) loop_rst_n <= 1'b0;
        else           loop_rst_n <= run156;
    end

    rx_loop loop (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (loop_rst_n),
        .q               (q),
        .fine_init       (fine_init),
        .band_init       (band_init),
        .band_step       (band_step156),
        .acq_length      (acq_length156),
        .kp_acq          (kp_acq156),
        .kp_track        (kp_track156),
        .threshold_acq   (threshold_acq156),
        .threshold_track (threshold_track156),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (loop_fine),
        .band            (loop_band),
        .tracking        (loop_tracking),
        .voted           (loop_voted)
    );

    // The ring takes the loop's codes once the sequencer has seen the loop
    // start from the same codes, so the switch leaves them unchanged.
    assign fine        = loop_drives_fine ? loop_fine : search_fine;
    assign band        = loop_drives_fine ? loop_band : search_band;
    assign fine_status = loop_drives_fine ? status_fine : search_fine;
    assign band_status = loop_drives_fine ? status_band : search_band;

    // ------------------------------------------------------------------------
    // Words and PRBS checker (ck78)
    // ------------------------------------------------------------------------
    logic [15:0] edges;
    logic [15:0] pattern;
    logic [15:0] errors;
    logic        in_sync;
    logic        run78;
    logic        run78_last;
    logic        prbs31_78;
    logic        tracking78;
    logic        at_end;

    rx_deser8to16 deser (
        .ck156    (ck156),
        .ck78     (ck78),
        .rst156_n (rst156_n),
        .rst78_n  (rst78_n),
        .q        (q),
        .data     (data),
        .edges    (edges)
    );

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            run78      <= 1'b0;
            run78_last <= 1'b0;
            prbs31_78  <= 1'b0;
            tracking78 <= 1'b0;
            at_end     <= 1'b0;
        end else begin
            run78      <= run156;
            run78_last <= run78;
            prbs31_78  <= prbs31_156;
            tracking78 <= loop_tracking;
            if (!run78)
                at_end <= 1'b0;
            else if (tracking78 && (loop_fine == 7'd0 || loop_fine == 7'd127))
                at_end <= 1'b1;
        end
    end

    rx_prbs prbs (
        .clk     (ck78),
        .rst_n   (rst78_n),
        .prbs31  (prbs31_78),
        .clear   (run78 && !run78_last),
        .data    (data),
        .pattern (pattern),
        .errors  (errors),
        .in_sync (in_sync)
    );

    // The generator is kept for benches that probe it. The last edge sample
    // of a word lies against the next word and is left out of the activity.
    logic unused;
    assign unused = ^{edges[15], pattern};

    // ------------------------------------------------------------------------
    // Line activity (ck78)
    // ------------------------------------------------------------------------
    // The line counts as active over a window of 1024 words when the phase
    // detector voted in it and fewer than DISAGREE_LIMIT words held an edge
    // sample that differs from the equal data bits either side. A stopped far
    // end still shows its neighbours' crosstalk, and the samplers, each on its
    // own offset, then toggle and vote. Live data leaves such an edge sample
    // only where a bit is in error.
    localparam logic [5:0] DISAGREE_LIMIT = 6'd32;

    logic        disagree;
    logic [9:0]  window_words;
    logic        window_voted;
    logic [5:0]  disagree_words;
    logic        line_active;

    assign disagree = |(~(data[14:0] ^ data[15:1]) & (edges[14:0] ^ data[14:0]));

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            window_words   <= '0;
            window_voted   <= 1'b0;
            disagree_words <= '0;
            line_active    <= 1'b0;
        end else begin
            window_words <= window_words + 10'd1;
            if (window_words == '1) begin
                line_active    <= (window_voted || loop_voted)
                                  && (disagree_words + 6'(disagree)) < DISAGREE_LIMIT;
                window_voted   <= 1'b0;
                disagree_words <= '0;
            end else begin
                window_voted <= window_voted || loop_voted;
                if (disagree && disagree_words != DISAGREE_LIMIT)
                    disagree_words <= disagree_words + 6'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Status to refclk
    // ------------------------------------------------------------------------
    localparam int STATUS_WIDTH = 33;

    logic [STATUS_WIDTH-1:0] status78;
    logic [STATUS_WIDTH-1:0] status;

    assign status78 = {run78, tracking78, at_end, line_active, loop_band, loop_fine, in_sync, errors};

    rx_snapshot #(
        .WIDTH (STATUS_WIDTH),
        .RESET ({1'b0, 1'b0, 1'b0, 1'b0, 5'd16, 7'd64, 1'b0, 16'd0})
    ) status_crossing (
        .source_clk   (ck78),
        .source_rst_n (rst78_n),
        .source_data  (status78),
        .target_clk   (refclk),
        .target_rst_n (ref_rst_n),
        .target_data  (status)
    );

    assign {status_active, status_tracking, status_at_end, status_voting, status_band, status_fine,
            status_in_sync, status_errors} = status;

endmodule
