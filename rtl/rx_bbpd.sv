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
    // Each slot counts +1 late or -1 early, and the decision is the sign of
    // the sum over all eight: late where the late votes outnumber the early
    // ones, early where the early ones outnumber the late ones. Each kind is
    // counted by a tree of full adders, and the two counts are compared.
    // Slots 1 to 7 come straight from q and enter at the tree's first level.
    // Slot 0 enters at its third, because its boundary bits leave registers
    // after the clock tree while q is at the port early in the cycle.
    function automatic logic [3:0] count8(input logic [7:0] v);
        logic s1, c1, s2, c2, s3, c3, s4, c4, c5, c6;
        s1 = v[1] ^ v[2] ^ v[3];
        c1 = (v[1] & v[2]) | (v[3] & (v[1] ^ v[2]));
        s2 = v[4] ^ v[5] ^ v[6];
        c2 = (v[4] & v[5]) | (v[6] & (v[4] ^ v[5]));
        s3 = s1 ^ s2 ^ v[7];
        c3 = (s1 & s2) | (v[7] & (s1 ^ s2));
        s4 = c1 ^ c2 ^ c3;
        c4 = (c1 & c2) | (c3 & (c1 ^ c2));
        c5 = s3 & v[0];
        c6 = s4 & c5;
        return {c4 & c6, c4 ^ c6, s4 ^ c5, s3 ^ v[0]};
    endfunction

    logic [3:0] late_count;
    logic [3:0] early_count;

    assign late_count  = count8(vote_late);
    assign early_count = count8(vote_early);
    assign late        = late_count > early_count;
    assign early       = late_count < early_count;

endmodule
