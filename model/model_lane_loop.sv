// ==============================================================================
// model_lane_loop.sv  the transistor lane's loop wrapper around rx_loop
// ==============================================================================
module model_lane_loop (
    input  logic        ck156,
    input  logic        ck78,
    input  logic        rst_n,
    input  logic [15:0] q,
    input  logic [6:0]  fine_init,
    input  logic [11:0] acq_length,
    input  logic [11:0] switch_cycle,      // 0: thresholds change with tracking
    input  logic [1:0]  kp_acq,
    input  logic [1:0]  kp_track,
    input  logic [7:0]  threshold_acq,
    input  logic [7:0]  threshold_track,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [6:0]  fine,
    output logic        tracking
);
    timeunit 1ns;
    timeprecision 1fs;

    // ------------------------------------------------------------------------
    // Threshold switch
    // ------------------------------------------------------------------------
    // Counted as rx_loop_filter counts acq_count, from its own copy of the
    // loop's reset synchroniser, so switch_cycle = acq_length switches on the
    // same ck156 rise as tracking.
    logic        rst156_n;
    logic [11:0] count;
    logic        switched;

    rx_sync reset156 (.clk(ck156), .rst_n(rst_n), .d(1'b1), .q(rst156_n));

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            count    <= 12'd1;
            switched <= 1'b0;
        end else if (!switched) begin
            count <= count + 12'd1;
            if (count == switch_cycle)
                switched <= 1'b1;
        end
    end

    logic [7:0] threshold_first;
    logic [7:0] threshold_then;

    always_comb begin
        if (switch_cycle == '0) begin
            threshold_first = threshold_acq;
            threshold_then  = threshold_track;
        end else begin
            threshold_first = switched ? threshold_track : threshold_acq;
            threshold_then  = threshold_first;
        end
    end

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------
    // The lane holds its band, so a band step of 0 keeps the loop from moving it
    rx_loop loop (
        .ck156           (ck156),
        .ck78            (ck78),
        .rst_n           (rst_n),
        .q               (q),
        .fine_init       (fine_init),
        .band_init       (5'd0),
        .band_step       (7'd0),
        .acq_length      (acq_length),
        .kp_acq          (kp_acq),
        .kp_track        (kp_track),
        .threshold_acq   (threshold_first),
        .threshold_track (threshold_then),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (),
        .tracking        (tracking),
        .voted           ()
    );

endmodule
