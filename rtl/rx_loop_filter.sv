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
    input  logic [4:0]  band_init,
    input  logic [6:0]  band_step,
    input  logic [11:0] acq_length,
    input  logic [1:0]  kp_acq,
    input  logic [1:0]  kp_track,
    input  logic [7:0]  threshold_acq,
    input  logic [7:0]  threshold_track,
    output logic        pup,
    output logic        pdn,
    output logic [1:0]  kp,
    output logic [6:0]  fine,
    output logic [4:0]  band,
    output logic        tracking,
    output logic        voted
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
    // and acq_length holds still while the loop runs. track_gain rises with
    // tracking and falls while a band move settles (boost, on ck78). It is a
    // register of its own so that kp leaves a single flop, as pup and pdn do.
    logic [11:0] acq_count;
    logic        acq_done;
    logic        track_gain;
    logic        boost;

    assign acq_done = acq_count == acq_length || acq_length == '0;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            acq_count  <= 12'd1;
            tracking   <= 1'b0;
            track_gain <= 1'b0;
        end else begin
            if (!tracking) begin
                acq_count <= acq_count + 12'd1;
                if (acq_done)
                    tracking <= 1'b1;
            end
            track_gain <= (tracking || acq_done) && !boost;
        end
    end

    assign kp = track_gain ? kp_track : kp_acq;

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
    logic              vote_seen;

    always_ff @(posedge ck156 or negedge rst156_n) begin
        if (!rst156_n) begin
            vote_pair <= '0;
            vote_seen <= 1'b0;
        end else begin
            vote_pair <= 3'(pup) + 3'(pup_last) - 3'(pdn) - 3'(pdn_last);
            vote_seen <= pup | pup_last | pdn | pdn_last;
        end
    end

    logic signed [2:0] votes;
    logic signed [9:0] accumulator;
    logic signed [9:0] accumulator_next;
    logic signed [9:0] threshold;
    logic        [7:0] threshold_code;
    logic        [6:0] fine_code;
    logic              loaded;

    // A threshold of 0 would step on every rise, so it acts as 1
    assign threshold_code   = track_gain ? threshold_track : threshold_acq;
    assign accumulator_next = accumulator + 10'(votes);

    // ------------------------------------------------------------------------
    // Band moves in tracking (ck78)
    // ------------------------------------------------------------------------
    // A fine code near an end moves the band by one toward the side that
    // frees fine, and moves fine back by the search's measured band step in
    // the same ck78 cycle, so the ring's frequency changes only by the step's
    // error. That error can be a few codes, more than the tracking gain holds,
    // so the loop takes its acquisition gains for 64 ck78 cycles after a move
    // and makes no other move meanwhile. A step outside STEP_LEAST to
    // STEP_MOST is taken as not measured, and fine then runs on to its end.
    // The step and tracking are retimed to ck78 first, so that the move's
    // arithmetic starts from ck78 registers.
    localparam logic [6:0] MOVE_HIGH   = 7'd119;
    localparam logic [6:0] MOVE_LOW    = 7'd8;
    localparam logic [6:0] STEP_LEAST  = 7'd4;
    localparam logic [6:0] STEP_MOST   = 7'd96;
    localparam logic [5:0] MOVE_SETTLE = 6'd63;

    logic [4:0] band_code;
    logic [5:0] settle;
    logic [6:0] step;
    logic       step_known;
    logic       step_tracking;
    logic       move_faster;
    logic       move_slower;

    assign move_faster = step_tracking && step_known && !boost && fine_code >= MOVE_HIGH && band_code != 5'd0;
    assign move_slower = step_tracking && step_known && !boost && fine_code <= MOVE_LOW && band_code != 5'd31;

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n) begin
            votes         <= '0;
            threshold     <= 10'sd1;
            accumulator   <= '0;
            fine_code     <= '0;
            band_code     <= '0;
            settle        <= '0;
            boost         <= 1'b0;
            step          <= '0;
            step_known    <= 1'b0;
            step_tracking <= 1'b0;
            loaded        <= 1'b0;
            voted         <= 1'b0;
        end else begin
            votes         <= vote_pair;
            voted         <= vote_seen;
            step          <= band_step;
            step_known    <= band_step >= STEP_LEAST && band_step <= STEP_MOST;
            step_tracking <= tracking;
            threshold     <= (threshold_code == 8'd0) ? 10'sd1 : 10'(threshold_code);
            if (settle != '0) settle <= settle - 6'd1;
            else              boost  <= 1'b0;

            if (!loaded) begin
                fine_code <= fine_init;
                band_code <= band_init;
                loaded    <= 1'b1;
            end else if (move_faster || move_slower) begin
                accumulator <= accumulator_next;
                band_code   <= move_faster ? band_code - 5'd1 : band_code + 5'd1;
                fine_code   <= move_faster ? fine_code - step : fine_code + step;
                settle      <= MOVE_SETTLE;
                boost       <= 1'b1;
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

    // fine_init and band_init are passed straight through until the first ck78
    // rise after reset, so the ring holds the trained codes even while ck78 is
    // stopped.
    assign fine = loaded ? fine_code : fine_init;
    assign band = loaded ? band_code : band_init;

endmodule
