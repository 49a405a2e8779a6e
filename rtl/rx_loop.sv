// ==============================================================================
// rx_loop.sv  phase loop top for the lane
// ==============================================================================
`timescale 1ns / 1ps

module rx_loop (
    input  logic        ck156,
    input  logic        ck78,
    input  logic        rst_n,
    input  logic [15:0] q,
    input  logic [6:0]  fine_init,
    input  logic [4:0]  band_init,
    input  logic [6:0]  band_step,
    input  logic [11:0] acq_length,
    input  logic [1:0]  kp_acq,
    input  logic [1:0]  kp_track,
    input  logic [7:0]  threshold_acq,
    input  logic [7:0]  threshold_track,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [6:0]  fine,
    output logic [4:0]  band,
    output logic        tracking,
    output logic        voted
);

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    // Assert at once, release on the second rise of each clock, so that a
    // stopped ring still leaves every output known.
    logic rst156_n;
    logic rst78_n;

    rx_sync reset156 (.clk(ck156), .rst_n(rst_n), .d(1'b1), .q(rst156_n));
    rx_sync reset78  (.clk(ck78),  .rst_n(rst_n), .d(1'b1), .q(rst78_n));

    // ------------------------------------------------------------------------
    // Phase detector and filter
    // ------------------------------------------------------------------------
    logic early;
    logic late;

    rx_bbpd bbpd (
        .clk   (ck156),
        .rst_n (rst156_n),
        .q     (q),
        .early (early),
        .late  (late)
    );

    rx_loop_filter filter (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst156_n        (rst156_n),
        .rst78_n         (rst78_n),
        .early           (early),
        .late            (late),
        .fine_init       (fine_init),
        .band_init       (band_init),
        .band_step       (band_step),
        .acq_length      (acq_length),
        .kp_acq          (kp_acq),
        .kp_track        (kp_track),
        .threshold_acq   (threshold_acq),
        .threshold_track (threshold_track),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (band),
        .tracking        (tracking),
        .voted           (voted)
    );

endmodule
