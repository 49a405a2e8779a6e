// ==============================================================================
// rx_sync.sv  two-flop synchroniser for every crossing
// ==============================================================================
`timescale 1ns / 1ps

module rx_sync #(
    parameter int              WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // Each bit is synchronised on its own, so a bus through here must be a
    // Gray code or a set of unrelated flags.
    logic [WIDTH-1:0] capture;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture <= RESET;
            q       <= RESET;
        end else begin
            capture <= d;
            q       <= capture;
        end
    end

endmodule
