// ==============================================================================
// rx_bbpd.sv  Alexander phase detector on the half-word
// ==============================================================================
`timescale 1ns / 1ps

module rx_bbpd (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic        early,
    output logic        late
);

    logic [15:0] word;
    logic        last_data;
    logic        last_edge;
    logic        word_valid;
    logic        last_valid;

    // ------------------------------------------------------------------------
    // Input register
    // ------------------------------------------------------------------------
    // The edge bit e[7] of a word lies between its d[7] and the next word's
    // d[0]. It is voted one word later, against the stored d[7] and e[7], so
    // that no cycle is spent waiting for the next word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word       <= '0;
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            word_valid <= 1'b0;
            last_valid <= 1'b0;
        end else begin
            word       <= q;
            last_data  <= word[7];
            last_edge  <= word[15];
            word_valid <= 1'b1;
            last_valid <= word_valid;
        end
    end

    // ------------------------------------------------------------------------
    // Votes per transition
    // ------------------------------------------------------------------------
    logic [8:0] data;
    logic [7:0] edges;
    logic [7:0] transition;
    logic [7:0] vote_early;
    logic [7:0] vote_late;

    assign data  = {word[7:0], last_data};
    assign edges = {word[14:8], last_edge};

    // Slot 0 is the boundary from the previous word, slots 1..7 are e[0]..e[6]
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            transition[i] = data[i] ^ data[i+1];
            vote_early[i] = transition[i] && (edges[i] == data[i]);
            vote_late[i]  = transition[i] && (edges[i] == data[i+1]);
        end
        if (!last_valid) begin
            vote_early[0] = 1'b0;
            vote_late[0]  = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Majority
    // ------------------------------------------------------------------------
    logic [3:0] count_early;
    logic [3:0] count_late;

    always_comb begin
        count_early = '0;
        count_late  = '0;
        for (int i = 0; i < 8; i++) begin
            count_early = count_early + 4'(vote_early[i]);
            count_late  = count_late  + 4'(vote_late[i]);
        end
    end

    assign early = count_early > count_late;
    assign late  = count_late  > count_early;

endmodule
