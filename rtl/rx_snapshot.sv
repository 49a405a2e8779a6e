// ==============================================================================
// rx_snapshot.sv  bus crossing by request and acknowledge
// ==============================================================================
`timescale 1ns / 1ps

module rx_snapshot #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data
);

    // ------------------------------------------------------------------------
    // Source side
    // ------------------------------------------------------------------------
    // The held word only changes while request equals the returned
    // acknowledge, so the target never captures it in motion.
    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge_seen;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held    <= RESET;
            request <= 1'b0;
        end else if (request == acknowledge_seen) begin
            held    <= source_data;
            request <= ~request;
        end
    end

    // ------------------------------------------------------------------------
    // Target side
    // ------------------------------------------------------------------------
    logic request_seen;
    logic acknowledge;

    rx_sync request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            target_data <= RESET;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            target_data <= held;
            acknowledge <= request_seen;
        end
    end

    rx_sync acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

endmodule
