// ==============================================================================
// rx_loop_filter.sv  proportional and integral paths of the phase loop
// ==============================================================================
`timescale 1ns / 1ps

module rx_loop_filter (
    input  logic        ck156,
    input  logic        ck78,
    input  logic        rst156_n,
    input  logic        rst78_n,
    input  logic        early,
    input  logic        late,
    input  logic [6:0]  fine_init,
    input  logic [11:0] acq_length,
    input  logic [1:0]  kp_acq,
    input  logic [1:0]  kp_track,
    input  logic [7:0]  threshold_acq,
    input  logic [7:0]  threshold_track,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [6:0]  fine,
    output logic        tracking
);

    // ------------------------------------------------------------------------
    // Proportional path (ck156 fall)
    // ------------------------------------------------------------------------
    // The votes come straight from the deserialiser's word, which is valid
    // from 3.7 ns after a ck156 rise to 3.4 ns after the next. The next rise
    // would leave the vote tree under 2.7 ns, too little at the slow corner,
    // so pup and pdn are taken on the fall after it. q may change 0.2 ns after
    // that fall, so hold rests on the vote tree's minimum delay.
    logic pup_last;
    logic pdn_last;

    always_ff @(negedge ck156 or negedge rst156_n) begin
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
    // acq_count starts at 1, so it equals the cycles counted including the
    // present one, and tracking starts where it equals acq_length. An equality
    // holds timing at the fastest band where a magnitude comparison did not,
    // and acq_length holds still while the loop runs.
    logic [11:0] acq_count;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            acq_count <= 12'd1;
            tracking  <= 1'b0;
        end else if (!tracking) begin
            acq_count <= acq_count + 12'd1;
            if (acq_count == acq_length || acq_length == '0)
                tracking <= 1'b1;
        end
    end

    assign kp = tracking ? kp_track : kp_acq;

    // ------------------------------------------------------------------------
    // Integral path (ck78)
    // ------------------------------------------------------------------------
    // ck78 is ck156 divided by two in the same ripple divider, so the two
    // domains are treated as related clocks and timed together. The last two
    // votes (pup, pdn and their copies one cycle older) change on ck156 falls
    // and are summed on the rise after, and each ck78 rise takes that sum into
    // votes, so every vote is counted exactly once. tracking and the static
    // inputs cross on ck156 rises, and the fixed skew decides only which cycle
    // they land in. Only registers meet across the crossing, so the
    // accumulator's arithmetic has a whole ck78 cycle.
    logic signed [2:0] vote_pair;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) vote_pair <= '0;
        else           vote_pair <= 3'(pup) + 3'(pup_last) - 3'(pdn) - 3'(pdn_last);
    end

    logic signed [2:0] votes;
    logic signed [9:0] accumulator;
    logic signed [9:0] accumulator_next;
    logic signed [9:0] threshold;
    logic        [7:0] threshold_code;
    logic        [6:0] fine_code;
    logic              loaded;

    // A threshold of 0 would step on every rise, so it acts as 1
    assign threshold_code   = tracking ? threshold_track : threshold_acq;
    assign accumulator_next = accumulator + 10'(votes);

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            votes       <= '0;
            threshold   <= 10'sd1;
            accumulator <= '0;
            fine_code   <= '0;
            loaded      <= 1'b0;
        end else begin
            votes     <= vote_pair;
            threshold <= (threshold_code == 8'd0) ? 10'sd1 : 10'(threshold_code);
            if (!loaded) begin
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
    end

    // fine_init is passed straight through until the first ck78 rise after
    // reset, so the ring holds the trained code even while ck78 is stopped.
    assign fine = loaded ? fine_code : fine_init;

endmodule
