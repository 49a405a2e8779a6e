// ==============================================================================
// rx_loop_filter.sv  proportional and integral paths of the phase loop
// ==============================================================================
`timescale 1ns / 1ps

module rx_loop_filter #(
    parameter int ACQ_THRESHOLD   = 8,
    parameter int TRACK_THRESHOLD = 32
) (
    input  logic       ck156,
    input  logic       ck78,
    input  logic       rst156_n,
    input  logic       rst78_n,
    input  logic       early,
    input  logic       late,
    input  logic [6:0] fine_init,
    input  logic [7:0] acq_cycles,
    output logic       pup,
    output logic       pdn,
    output logic [1:0] kp,
    output logic [6:0] fine,
    output logic       tracking
);

    // ------------------------------------------------------------------------
    // Proportional path (ck156)
    // ------------------------------------------------------------------------
    logic pup_last;
    logic pdn_last;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            pup      <= 1'b0;
            pdn      <= 1'b0;
            pup_last <= 1'b0;
            pdn_last <= 1'b0;
        end else begin
            pup      <= late;
            pdn      <= early;
            pup_last <= pup;
            pdn_last <= pdn;
        end
    end

    // ------------------------------------------------------------------------
    // Acquisition, then tracking (ck156)
    // ------------------------------------------------------------------------
    logic [7:0] acq_count;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            acq_count <= '0;
            tracking  <= 1'b0;
        end else if (!tracking) begin
            acq_count <= acq_count + 8'd1;
            if ({1'b0, acq_count} + 9'd1 >= {1'b0, acq_cycles})
                tracking <= 1'b1;
        end
    end

    assign kp = tracking ? 2'd1 : 2'd3;

    // ------------------------------------------------------------------------
    // Integral path (ck78)
    // ------------------------------------------------------------------------
    // ck78 is ck156 divided by two in the same ripple divider, so the two
    // domains are treated as related clocks and timed together. Each ck78 rise
    // reads the last two ck156 votes (pup, pdn and their copies one cycle
    // older). Whether the fixed skew lets it see the values just before or
    // just after the coincident ck156 rise, every vote is counted exactly once.
    // tracking crosses the same way.
    logic signed [7:0] accumulator;
    logic signed [7:0] accumulator_next;
    logic signed [7:0] threshold;
    logic        [6:0] fine_code;
    logic              loaded;

    always_comb begin
        accumulator_next = accumulator
                         + 8'(pup) + 8'(pup_last)
                         - 8'(pdn) - 8'(pdn_last);
        threshold = tracking ? 8'(TRACK_THRESHOLD) : 8'(ACQ_THRESHOLD);
    end

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            accumulator <= '0;
            fine_code   <= '0;
            loaded      <= 1'b0;
        end else if (!loaded) begin
            fine_code <= fine_init;
            loaded    <= 1'b1;
        end else if (accumulator_next >= threshold) begin
            accumulator <= accumulator_next - threshold;
            if (fine_code != 7'd127)
                fine_code <= fine_code + 7'd1;
        end else if (accumulator_next <= -threshold) begin
            accumulator <= accumulator_next + threshold;
            if (fine_code != 7'd0)
                fine_code <= fine_code - 7'd1;
        end else begin
            accumulator <= accumulator_next;
        end
    end

    // fine_init is passed straight through until the first ck78 rise after
    // reset, so the ring holds the trained code even while ck78 is stopped.
    assign fine = loaded ? fine_code : fine_init;

endmodule
