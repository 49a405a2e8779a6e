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
    // and are copied on the rise after, and each ck78 rise takes their sum
    // into votes, so every vote is counted exactly once. The copy holds the
    // four bits as they are, because half a ck156 cycle leaves no time for
    // the sum at the fastest band; the sum has the whole cycle to the ck78
    // rise. tracking and the static inputs cross on ck156 rises, and the
    // fixed skew decides only which cycle they land in. Only registers meet
    // across the crossing, so the accumulator's arithmetic has a whole ck78
    // cycle.
    logic [3:0] vote_bits;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) vote_bits <= '0;
        else           vote_bits <= {pup, pup_last, pdn, pdn_last};
    end

    logic signed [2:0] vote_pair;

    assign vote_pair = 3'(vote_bits[3]) + 3'(vote_bits[2]) - 3'(vote_bits[1]) - 3'(vote_bits[0]);

    logic signed [2:0] votes;
    logic signed [9:0] accumulator;
    logic signed [9:0] threshold;
    logic        [7:0] threshold_code;
    logic        [6:0] fine_code;
    logic              loaded;

    // The accumulator and the threshold stay within +-256 and the votes
    // within +-2, so the sums never reach the 11-bit range's ends. above and
    // below are the accumulator after a step up or down, each taken in one
    // three-input sum, and their signs decide the step, so that no compare
    // waits on a sum.
    logic signed [10:0] above;
    logic signed [10:0] below;
    logic               step_up;
    logic               step_down;

    assign above     = 11'(accumulator) + 11'(votes) - 11'(threshold);
    assign below     = 11'(accumulator) + 11'(votes) + 11'(threshold);
    assign step_up   = !above[10];
    assign step_down = below[10] || below == '0;

    // A threshold of 0 would step on every rise, so it acts as 1
    assign threshold_code = tracking ? threshold_track : threshold_acq;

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
            end else if (step_up) begin
                accumulator <= 10'(above);
                if (fine_code != 7'd127)
                    fine_code <= fine_code + 7'd1;
            end else if (step_down) begin
                accumulator <= 10'(below);
                if (fine_code != 7'd0)
                    fine_code <= fine_code - 7'd1;
            end else begin
                accumulator <= accumulator + 10'(votes);
            end
        end
    end

    // fine_init is passed straight through until the first ck78 rise after
    // reset, so the ring holds the trained code even while ck78 is stopped.
    assign fine = loaded ? fine_code : fine_init;

endmodule
