// ==============================================================================
// lane_loop.sv  rx_loop with one vector each way for d_cosim
// ==============================================================================
`timescale 1ns / 1ps

// The vectors are listed MSB first on the d_cosim instance:
//
//   in_vector   [25] ck156   [24] ck78   [23] rst_n   [22:7] q15..q0
//               [6:0] fine_init6..0
//   out_vector  [11] pup   [10] pdn   [9:8] kp1 kp0   [7:1] fine6..0
//               [0] tracking
//
// The acquisition length is a parameter because ivlng passes at most 32 bits
// on a port. Gains and thresholds are tied to the lane's values. The lane's
// band is fixed in the deck, so a band step of 0 keeps the loop from moving it.

module lane_loop #(
    parameter logic [7:0] ACQ_CYCLES = 8'd25
) (
    input  logic [25:0] in_vector,
    output logic [11:0] out_vector
);

    logic       pup;
    logic       pdn;
    logic [1:0] kp;
    logic [6:0] fine;
    logic       tracking;

    rx_loop loop (
        .ck156           (in_vector[25]),
        .ck78            (in_vector[24]),
        .rst_n           (in_vector[23]),
        .q               (in_vector[22:7]),
        .fine_init       (in_vector[6:0]),
        .band_init       (5'd0),
        .band_step       (7'd0),
        .acq_length      ({4'd0, ACQ_CYCLES}),
        .kp_acq          (2'd3),
        .kp_track        (2'd1),
        .threshold_acq   (8'd8),
        .threshold_track (8'd32),
        .pup             (pup),
        .pdn             (pdn),
        .kp              (kp),
        .fine            (fine),
        .band            (),
        .tracking        (tracking),
        .voted           ()
    );

    assign out_vector = {pup, pdn, kp, fine, tracking};

endmodule
