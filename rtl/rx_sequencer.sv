// ==============================================================================
// rx_sequencer.sv  bring-up, lock and tracking sequence
// ==============================================================================
`timescale 1ns / 1ps

module rx_sequencer #(
    parameter int RESTART_CYCLES = 16,
    parameter int LASTING_CHECKS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  repeats,
    input  logic [3:0]  lock_log2,
    input  logic [7:0]  ring_start_timeout,
    input  logic [11:0] step_timeout,
    input  logic [11:0] lock_timeout,
    output logic        search_clear,
    output logic        search_go,
    output logic [1:0]  search_command,
    input  logic        search_step,
    input  logic [1:0]  search_phase,
    input  logic        search_done,
    input  logic        search_pass,
    input  logic        loop_active,
    input  logic        loop_tracking,
    input  logic        fine_at_end,
    input  logic        prbs_in_sync,
    input  logic [15:0] prbs_errors,
    output logic        en,
    output logic        run,
    output logic        loop_drives_fine,
    output logic        lock,
    output logic        timeout,
    output logic [2:0]  timeout_step,
    output logic [3:0]  state_code,
    output logic [3:0]  searches
);

    localparam logic [1:0] COMMAND_PROBE  = 2'd0;
    localparam logic [1:0] COMMAND_SEARCH = 2'd1;
    localparam logic [1:0] COMMAND_CHECK  = 2'd2;
    localparam logic [1:0] PHASE_FINE     = 2'd2;

    localparam logic [2:0] STEP_RING   = 3'd1;
    localparam logic [2:0] STEP_BAND   = 3'd2;
    localparam logic [2:0] STEP_FINE   = 3'd3;
    localparam logic [2:0] STEP_FINAL  = 3'd4;
    localparam logic [2:0] STEP_LOCK   = 3'd5;
    localparam logic [2:0] STEP_REPEAT = 3'd6;

    // Values of STATUS.state
    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        RING_START = 4'd1,
        RESTART    = 4'd2,
        BAND       = 4'd3,
        FINE       = 4'd4,
        ACQUIRE    = 4'd5,
        LOCK_CHECK = 4'd6,
        TRACK      = 4'd7,
        STOPPED    = 4'd8,
        RELAUNCH   = 4'd9
    } state_t;

    state_t      state;
    logic        start_last;
    logic        restarted;
    logic        final_passed;
    logic        checked;
    logic [15:0] phase_timer;
    logic [15:0] step_timer;
    logic        step_running;
    logic [15:0] span;
    logic [15:0] span_errors;
    logic [3:0]  since_lasting;
    logic [1:0]  good_checks;

    logic [15:0] span_length;
    logic        ring_expired;
    logic        step_expired;
    logic        lock_expired;
    logic [2:0]  step_code;

    assign span_length  = 16'((32'd1 << lock_log2) - 32'd1);
    assign ring_expired = phase_timer >= {4'd0, ring_start_timeout, 4'd0};
    assign step_expired = step_running && (step_timer >= {step_timeout, 4'd0});
    assign lock_expired = phase_timer >= {lock_timeout, 4'd0};
    assign state_code   = state;

    always_comb begin
        case (state)
            BAND:     step_code = STEP_BAND;
            RELAUNCH: step_code = STEP_BAND;
            FINE:     step_code = STEP_FINE;
            TRACK:    step_code = STEP_LOCK;
            default:  step_code = STEP_FINAL;
        endcase
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            start_last       <= 1'b0;
            restarted        <= 1'b0;
            final_passed     <= 1'b0;
            checked          <= 1'b0;
            phase_timer      <= '0;
            step_timer       <= '0;
            step_running     <= 1'b0;
            span             <= '0;
            span_errors      <= '0;
            since_lasting    <= '0;
            good_checks      <= '0;
            search_clear     <= 1'b1;
            search_go        <= 1'b0;
            search_command   <= COMMAND_PROBE;
            en               <= 1'b0;
            run              <= 1'b0;
            loop_drives_fine <= 1'b0;
            lock             <= 1'b0;
            timeout          <= 1'b0;
            timeout_step     <= '0;
            searches         <= '0;
        end else begin
            start_last   <= start;
            search_go    <= 1'b0;
            search_clear <= 1'b0;
            if (phase_timer != 16'hFFFF) phase_timer <= phase_timer + 16'd1;
            if (search_step)                            step_timer <= '0;
            else if (step_running && step_timer != 16'hFFFF) step_timer <= step_timer + 16'd1;

            if (!start) begin
                state            <= IDLE;
                search_clear     <= 1'b1;
                en               <= 1'b0;
                run              <= 1'b0;
                loop_drives_fine <= 1'b0;
                lock             <= 1'b0;
                step_running     <= 1'b0;
                end else if (step_expired) begin
                state        <= STOPPED;
                timeout      <= 1'b1;
                timeout_step <= step_code;
                step_running <= 1'b0;
                run          <= 1'b0;
                lock         <= 1'b0;
                loop_drives_fine <= 1'b0;
            end else begin
                case (state)

                    // Start on a rise of CONTROL.start
                    IDLE: if (!start_last) begin
                        en             <= 1'b1;
                        timeout        <= 1'b0;
                        timeout_step   <= '0;
                        searches       <= '0;
                        since_lasting  <= '0;
                        restarted      <= 1'b0;
                        checked        <= 1'b0;
                        phase_timer    <= '0;
                        search_go      <= 1'b1;
                        search_command <= COMMAND_PROBE;
                        state          <= RING_START;
                    end

                    // Ring start, re-pulsed once before the flag
                    RING_START: begin
                        if (search_done && search_pass) begin
                            search_go      <= 1'b1;
                            search_command <= COMMAND_SEARCH;
                            searches       <= searches + 4'd1;
                            since_lasting  <= since_lasting + 4'd1;
                            step_running   <= 1'b1;
                            step_timer     <= '0;
                            state          <= BAND;
                        end else if (search_done) begin
                            search_go      <= 1'b1;
                            search_command <= COMMAND_PROBE;
                        end else if (ring_expired && !restarted) begin
                            en           <= 1'b0;
                            search_clear <= 1'b1;
                            restarted    <= 1'b1;
                            phase_timer  <= '0;
                            state        <= RESTART;
                        end else if (ring_expired) begin
                            timeout      <= 1'b1;
                            timeout_step <= STEP_RING;
                            state        <= STOPPED;
                        end
                    end

                    RESTART: if (phase_timer >= 16'(RESTART_CYCLES)) begin
                        en             <= 1'b1;
                        phase_timer    <= '0;
                        search_go      <= 1'b1;
                        search_command <= COMMAND_PROBE;
                        state          <= RING_START;
                    end

                    // Searches, ended by the final check of the codes
                    BAND, FINE: begin
                        if (search_phase == PHASE_FINE) state <= FINE;
                        if (search_done && search_pass) begin
                            run            <= 1'b1;
                            final_passed   <= 1'b0;
                            search_go      <= 1'b1;
                            search_command <= COMMAND_CHECK;
                            step_timer     <= '0;
                            phase_timer    <= '0;
                            state          <= ACQUIRE;
                        end else if (search_done) begin
                            timeout      <= 1'b1;
                            timeout_step <= STEP_FINAL;
                            step_running <= 1'b0;
                            state        <= STOPPED;
                        end
                    end

                    // Acquisition and lock check, with the final count running.
                    // Only the first lock after start waits for the checker, so
                    // a search started from tracking locks on any data.
                    ACQUIRE, LOCK_CHECK: begin
                        if (loop_active) loop_drives_fine <= 1'b1;
                        if (loop_tracking && loop_drives_fine) state <= LOCK_CHECK;

                        if (search_done) begin
                            final_passed  <= search_pass;
                            step_running  <= 1'b0;
                        end

                        if (state == LOCK_CHECK && prbs_in_sync && prbs_errors == span_errors) begin
                            if (span != span_length) span <= span + 16'd1;
                        end else begin
                            span        <= '0;
                            span_errors <= prbs_errors;
                        end

                        if (search_done && !search_pass) begin
                            run              <= 1'b0;
                            loop_drives_fine <= 1'b0;
                            timeout          <= 1'b1;
                            timeout_step     <= STEP_FINAL;
                            state            <= STOPPED;
                        end else if (state == LOCK_CHECK && final_passed && (checked || span == span_length)) begin
                            lock           <= 1'b1;
                            checked        <= 1'b1;
                            good_checks    <= '0;
                            search_go      <= 1'b1;
                            search_command <= COMMAND_CHECK;
                            step_running   <= 1'b1;
                            step_timer     <= '0;
                            state          <= TRACK;
                        end else if (lock_expired) begin
                            run              <= 1'b0;
                            loop_drives_fine <= 1'b0;
                            timeout          <= 1'b1;
                            timeout_step     <= STEP_LOCK;
                            step_running     <= 1'b0;
                            state            <= STOPPED;
                        end
                    end

                    // Tracking counts, back to back. The data and the checker
                    // play no part here.
                    TRACK: begin
                        if (search_done && search_pass) begin
                            search_go      <= 1'b1;
                            search_command <= COMMAND_CHECK;
                            if (good_checks != 2'(LASTING_CHECKS)) good_checks <= good_checks + 2'd1;
                            if (good_checks + 2'd1 == 2'(LASTING_CHECKS)) since_lasting <= '0;
                        end

                        if ((search_done && !search_pass) || fine_at_end) begin
                            lock             <= 1'b0;
                            run              <= 1'b0;
                            loop_drives_fine <= 1'b0;
                            search_clear     <= 1'b1;
                            step_timer       <= '0;
                            if (since_lasting >= repeats) begin
                                timeout      <= 1'b1;
                                timeout_step <= STEP_REPEAT;
                                step_running <= 1'b0;
                                state        <= STOPPED;
                            end else begin
                                state <= RELAUNCH;
                            end
                        end
                    end

                    // The loop must be seen stopped, so that its status is
                    // fresh when the next acquisition starts
                    RELAUNCH: if (!loop_active) begin
                        search_go      <= 1'b1;
                        search_command <= COMMAND_SEARCH;
                        searches       <= (searches == 4'hF) ? searches : searches + 4'd1;
                        since_lasting  <= (since_lasting == 4'hF) ? since_lasting : since_lasting + 4'd1;
                        step_timer     <= '0;
                        state          <= BAND;
                    end

                    default: ;

                endcase
            end
        end
    end

endmodule
