// ==============================================================================
// lane_loop.sv  rx_loop with one vector each way for the lane
// ==============================================================================
`timescale 1ns / 1ps

// The vectors are listed MSB first on the instance:
//
//   in_vector   [25] ck156   [24] ck78   [23] rst_n   [22:7] q15..q0
//               [6:0] fine_init6..0
//   out_vector  [12] pup   [11] pdn   [10:9] kp1 kp0   [8:2] fine6..0
//               [1] tracking   [0] window
//
// The host's registers are tied through parameters, which the lane sets.
// The lane's band is fixed in the deck, so a band step of 0 keeps the loop
// from moving it.

module lane_loop #(
    parameter logic [7:0] ACQ_CYCLES      = 8'd25,
    parameter logic [7:0] WINDOW_CYCLE    = 8'd25,
    parameter logic [1:0] KP_ACQ          = 2'd3,
    parameter logic [1:0] KP_TRACK        = 2'd1,
    parameter logic [7:0] THRESHOLD_ACQ   = 8'd8,
    parameter logic [7:0] THRESHOLD_TRACK = 8'd32
) (
    input  logic [25:0] in_vector,
    output logic [12:0] out_vector
);

    logic       ck156;
    logic       rst_n;
    logic       pup;
    logic       pdn;
    logic [1:0] kp;
    logic [6:0] fine;
    logic       tracking;

    assign ck156 = in_vector[25];
    assign rst_n = in_vector[23];

    // ------------------------------------------------------------------------
    // Compare window
    // ------------------------------------------------------------------------
    // Counted as the loop counts its acquisition, so window rises
    // WINDOW_CYCLE - ACQ_CYCLES ck156 cycles after tracking.
    logic       rst156_n;
    logic [7:0] cycle;
    logic       window;

    rx_sync reset156 (.clk(ck156), .rst_n(rst_n), .d(1'b1), .q(rst156_n));

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            cycle  <= 8'd1;
            window <= 1'b0;
        end else if (!window) begin
            cycle <= cycle + 8'd1;
            if (cycle == WINDOW_CYCLE)
                window <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------
    rx_loop loop (
        .ck156           (ck156),
        .ck78            (in_vector[24]),
        .rst_n           (rst_n),
        .q               (in_vector[22:7]),
        .fine_init       (in_vector[6:0]),
        .band_init       (5'd0),
        .band_step       (7'd0),
        .acq_length      ({4'd0, ACQ_CYCLES}),
        .kp_acq          (KP_ACQ),
        .kp_track        (KP_TRACK),
        .threshold_acq   (THRESHOLD_ACQ),
        .threshold_track (THRESHOLD_TRACK),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (),
        .tracking        (tracking),
        .voted           ()
    );

    assign out_vector = {pup, pdn, kp, fine, tracking, window};

endmodule
