// ==============================================================================
// rx_deser8to16.sv  half-words on ck156 to words on ck78
// ==============================================================================
`timescale 1ns / 1ps

module rx_deser8to16 (
    input  logic        ck156,
    input  logic        ck78,
    input  logic        rst156_n,
    input  logic        rst78_n,
    input  logic [15:0] q,
    output logic [15:0] data,
    output logic [15:0] edges
);

    // ------------------------------------------------------------------------
    // Half-words (ck156)
    // ------------------------------------------------------------------------
    logic [15:0] newer;
    logic [15:0] older;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            newer <= '0;
            older <= '0;
        end else begin
            newer <= q;
            older <= newer;
        end
    end

    // ------------------------------------------------------------------------
    // Words (ck78)
    // ------------------------------------------------------------------------
    // ck78 is ck156 divided by two in the same ripple divider and is timed
    // with it as a related clock. Whichever side of the coincident ck156 rise
    // the ck78 rise reads, it takes two consecutive half-words, and the
    // pairing stays fixed while the divider runs.
    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            data  <= '0;
            edges <= '0;
        end else begin
            data  <= {newer[7:0],  older[7:0]};
            edges <= {newer[15:8], older[15:8]};
        end
    end

endmodule
