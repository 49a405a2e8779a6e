// ==============================================================================
// rx_loop.sv  phase loop top for the lane
// ==============================================================================
`timescale 1ns / 1ps

module rx_loop #(
    parameter int ACQ_THRESHOLD   = 8,
    parameter int TRACK_THRESHOLD = 32
) (
    input  logic        ck156,
    input  logic        ck78,
    input  logic        rst_n,
    input  logic [15:0] q,
    input  logic [6:0]  fine_init,
    input  logic [7:0]  acq_cycles,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [6:0]  fine,
    output logic        tracking
);

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    // Assert at once, release on the second rise of each clock, so that a
    // stopped ring still leaves every output known.
    logic [1:0] sync156;
    logic [1:0] sync78;

    always_ff @(posedge ck156 or negedge rst_n) begin
        if (!rst_n) sync156 <= 2'b00;
        else        sync156 <= {sync156[0], 1'b1};
    end

    always_ff @(posedge ck78 or negedge rst_n) begin
        if (!rst_n) sync78 <= 2'b00;
        else        sync78 <= {sync78[0], 1'b1};
    end

    // ------------------------------------------------------------------------
    // Phase detector and filter
    // ------------------------------------------------------------------------
    logic early;
    logic late;

    rx_bbpd bbpd (
        .clk   (ck156),
        .rst_n (sync156[1]),
        .q     (q),
        .early (early),
        .late  (late)
    );

    rx_loop_filter #(
        .ACQ_THRESHOLD   (ACQ_THRESHOLD),
        .TRACK_THRESHOLD (TRACK_THRESHOLD)
    ) filter (
        .ck156      (ck156),
        .ck78       (ck78),
        .rst156_n   (sync156[1]),
        .rst78_n    (sync78[1]),
        .early      (early),
        .late       (late),
        .fine_init  (fine_init),
        .acq_cycles (acq_cycles),
        .pup        (pup),
        .pdn        (pdn),
        .kp         (kp),
        .fine       (fine),
        .tracking   (tracking)
    );

endmodule
