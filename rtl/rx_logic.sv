// ==============================================================================
// rx_logic.sv  receive lane logic top
// ==============================================================================
`timescale 1ns / 1ps

module rx_logic (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        ck312,
    input  logic        ck156,
    input  logic        ck78,
    input  logic [15:0] q,
    input  logic [3:0]  addr,
    input  logic        wr,
    input  logic [31:0] wdata,
    output logic [31:0] rdata,
    output logic        en,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [15:0] data,
    output logic        lock,
    output logic        timeout
);

    // Port-only placeholder while the blocks are brought in
    assign rdata   = '0;
    assign en      = 1'b0;
    assign band    = 5'd16;
    assign fine    = 7'd64;
    assign pup     = 1'b0;
    assign pdn     = 1'b0;
    assign kp      = 2'd3;
    assign data    = '0;
    assign lock    = 1'b0;
    assign timeout = 1'b0;

    logic unused;
    assign unused = ^{refclk, rst_n, ck312, ck156, ck78, q, addr, wr, wdata};

endmodule
