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

    // ------------------------------------------------------------------------
    // Boundary bits of the previous word
    // ------------------------------------------------------------------------
    // q is not registered here, so the vote tree has the whole time from q's
    // change to the clk fall on which the loop filter samples the decision.
    // d[7] and e[7] are taken on that same fall, before q changes, so the
    // vote tree's paths all run a whole cycle from fall to fall. The valid
    // flag takes two falls, so the word on q at release and the one after it
    // cast no boundary vote.
    logic last_data;
    logic last_edge;
    logic held_valid;
    logic last_valid;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            held_valid <= 1'b0;
            last_valid <= 1'b0;
        end else begin
            last_data  <= q[7];
            last_edge  <= q[15];
            held_valid <= 1'b1;
            last_valid <= held_valid;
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

    assign data  = {q[7:0], last_data};
    assign edges = {q[14:8], last_edge};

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
    // Each slot counts +1 late or -1 early. Slots 1 to 7 come straight from
    // q and are summed as a balanced tree. Slot 0 joins at the decision
    // itself, because its boundary bits leave registers after the clock tree
    // while q is at the port early in the cycle.
    logic signed [1:0] slot [8];
    logic signed [2:0] pair [3];
    logic signed [3:0] quad [2];
    logic signed [3:0] inner;

    always_comb begin
        for (int i = 0; i < 8; i++)
            slot[i] = vote_late[i] ? 2'sd1 : (vote_early[i] ? -2'sd1 : 2'sd0);
        for (int i = 0; i < 3; i++)
            pair[i] = 3'(slot[2*i+1]) + 3'(slot[2*i+2]);
        quad[0] = 4'(pair[0]) + 4'(pair[1]);
        quad[1] = 4'(pair[2]) + 4'(slot[7]);
        inner   = quad[0] + quad[1];
    end

    assign late  = (inner > 1) || (inner == 1 && !vote_early[0]) || (inner == 0 && vote_late[0]);
    assign early = (inner < -1) || (inner == -1 && !vote_late[0]) || (inner == 0 && vote_early[0]);

endmodule
