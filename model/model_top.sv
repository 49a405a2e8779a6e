// ==============================================================================
// model_top.sv  receive lane model around the real logic
// ==============================================================================
module model_top
    import model_pkg::*;
(
    // reset and host port
    input  logic            rst_n,
    input  logic [3:0]      addr,
    input  logic            wr,
    input  logic [31:0]     wdata,
    output logic [31:0]     rdata,

    // bench settings
    input  logic            prbs31,
    input  real             data_ppm,
    input  real             ref_ppm,
    input  real             ref_first_rise_s,
    input  real             sj_uipp,
    input  real             sj_hz,
    input  real             aggressor1_ui,
    input  real             aggressor2_ui,
    input  real             temp_c,
    input  real             ring_drift_ppm,
    input  logic [63:0]     seed,
    input  logic [1:0]      record,

    // observation
    output logic            refclk,
    output logic            lock,
    output logic            timeout,
    output logic            en,
    output logic [4:0]      band,
    output logic [6:0]      fine,
    output logic            pup,
    output logic            pdn,
    output logic [1:0]      kp,
    output logic [15:0]     data,
    output logic            loop_running,
    output real             phase_ui,
    output real             ring_hz,
    output longint          cycle,
    output longint          decisions,
    output longint          decision_errors
);
    timeunit 1ns;
    timeprecision 1fs;

    logic        ck0;
    logic        ck90;
    logic        ck180;
    logic        ck270;
    logic        ck312;
    logic        ck156;
    logic        ck78;
    longint      origin;
    logic [15:0] q;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    model_refclk reference (
        .ppm          (ref_ppm),
        .first_rise_s (ref_first_rise_s),
        .refclk       (refclk)
    );

    model_ring ring (
        .en           (en),
        .band         (band),
        .fine         (fine),
        .pup          (pup),
        .pdn          (pdn),
        .kp           (kp),
        .temp_c       (temp_c),
        .drift_ppm    (ring_drift_ppm),
        .seed         (seed),
        .ck0          (ck0),
        .ck90         (ck90),
        .ck180        (ck180),
        .ck270        (ck270),
        .cycle        (cycle),
        .frequency_hz (ring_hz)
    );

    model_divider divider (
        .ck0    (ck0),
        .cycle  (cycle),
        .seed   (seed),
        .ck312  (ck312),
        .ck156  (ck156),
        .ck78   (ck78),
        .origin (origin)
    );

    // ------------------------------------------------------------------------
    // Data path
    // ------------------------------------------------------------------------
    model_receiver receiver (
        .ck0             (ck0),
        .ck90            (ck90),
        .ck180           (ck180),
        .ck270           (ck270),
        .cycle           (cycle),
        .ck156           (ck156),
        .origin          (origin),
        .prbs31          (prbs31),
        .ppm             (data_ppm),
        .sj_uipp         (sj_uipp),
        .sj_hz           (sj_hz),
        .aggressor1_ui   (aggressor1_ui),
        .aggressor2_ui   (aggressor2_ui),
        .start_s         (0.0),
        .seed            (seed),
        .record          (record),
        .q               (q),
        .phase_ui        (phase_ui),
        .decisions       (decisions),
        .decision_errors (decision_errors)
    );

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    rx_logic logic_top (
        .refclk  (refclk),
        .rst_n   (rst_n),
        .ck312   (ck312),
        .ck156   (ck156),
        .ck78    (ck78),
        .q       (q),
        .addr    (addr),
        .wr      (wr),
        .wdata   (wdata),
        .rdata   (rdata),
        .en      (en),
        .band    (band),
        .fine    (fine),
        .pup     (pup),
        .pdn     (pdn),
        .kp      (kp),
        .data    (data),
        .lock    (lock),
        .timeout (timeout)
    );

    assign loop_running = logic_top.run;

endmodule
