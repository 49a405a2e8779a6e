// ==============================================================================
// rx_band_search.sv  band and fine search and count checks
// ==============================================================================
`timescale 1ns / 1ps

module rx_band_search #(
    parameter int SETTLE    = 8,
    parameter int FINE_LOW  = 16,
    parameter int FINE_HIGH = 112
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        go,
    input  logic [1:0]  command,
    input  logic        manual,
    input  logic [4:0]  start_band,
    input  logic [4:0]  manual_band,
    input  logic [6:0]  manual_fine,
    input  logic [15:0] target,
    input  logic [11:0] tolerance,
    input  logic [3:0]  band_log2,
    input  logic [3:0]  fine_log2,
    input  logic [3:0]  final_log2,
    output logic        measure_start,
    output logic [3:0]  measure_log2,
    input  logic        measure_busy,
    input  logic        measure_done,
    input  logic [17:0] measure_count,
    output logic [4:0]  band,
    output logic [6:0]  fine,
    output logic [6:0]  band_step,
    output logic        step,
    output logic [1:0]  phase,
    output logic        done,
    output logic        pass,
    output logic [17:0] last_count,
    output logic [3:0]  last_log2
);

    localparam logic [1:0] COMMAND_PROBE  = 2'd0;
    localparam logic [1:0] COMMAND_SEARCH = 2'd1;
    localparam logic [1:0] COMMAND_CHECK  = 2'd2;

    localparam logic [1:0] PHASE_BAND  = 2'd1;
    localparam logic [1:0] PHASE_FINE  = 2'd2;
    localparam logic [1:0] PHASE_CHECK = 2'd3;

    localparam int         SPAN       = FINE_HIGH - FINE_LOW;
    localparam logic [3:0] PROBE_LOG2 = 4'd2;
    localparam int         WIDE       = 48;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    // Target of a 2^n window, scaled down from the final window's
    function automatic logic [17:0] scaled(input logic [15:0] value, input logic [3:0] final_n,
                                           input logic [3:0] n);
        return (final_n > n) ? 18'(value >> (final_n - n)) : 18'(value);
    endfunction

    function automatic logic [18:0] distance(input logic [17:0] a, input logic [17:0] b);
        return (a > b) ? 19'(a - b) : 19'(b - a);
    endfunction

    function automatic logic [6:0] offset(input logic [6:0] code, input logic up, input logic [8:0] steps);
        logic signed [10:0] sum;
        sum = up ? 11'(code) + 11'(steps) : 11'(code) - 11'(steps);
        if (sum < 0)          return 7'd0;
        else if (sum > 127)   return 7'd127;
        else                  return sum[6:0];
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    typedef enum logic [4:0] {
        IDLE, SETTLING, MEASURING, DIVIDING,
        PROBE, BAND_TRIAL, BAND_ZERO, BAND_PICK, FINE_LOW_COUNT, FINE_HIGH_COUNT, STEP_COUNT, STEP_DONE,
        ESTIMATE, LONG_COUNT, CORRECT, CHECK, ANCHOR, SCALE
    } state_t;

    state_t      state;
    state_t      task_now;
    logic [3:0]  window_log2;
    logic [3:0]  settle_count;
    logic [4:0]  bit_mask;
    logic [4:0]  result;
    logic [4:0]  fast_band;
    logic [4:0]  slow_band;
    logic [17:0] fast_count;
    logic [17:0] slow_count;
    logic        fast_valid;
    logic        slow_valid;
    logic [17:0] low_count;
    logic [17:0] high_count;
    logic        step_up;
    logic [17:0] slope;
    logic        anchor_high;
    logic        direction_up;

    // Restoring divider, quotient rounded and held to 9 bits. After the first
    // trial, divisor holds the divisor shifted to the quotient bit in hand.
    logic [WIDE-1:0] remainder;
    logic [WIDE-1:0] divisor;
    logic [8:0]      quotient;
    logic [3:0]      quotient_bit;

    logic [17:0] band_target;
    logic [17:0] fine_target;
    logic [17:0] final_target;
    logic [4:0]  trial;

    // The window targets and the long slope follow registers that hold still
    // during a search, so they are registered to keep their shifts out of the
    // count comparisons.
    logic [WIDE-1:0] long_slope;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_target <= '0;
            fine_target <= '0;
            long_slope  <= '0;
        end else begin
            band_target <= scaled(target, final_log2, band_log2);
            fine_target <= scaled(target, final_log2, fine_log2);
            long_slope  <= (final_log2 > fine_log2) ? WIDE'(slope) << (final_log2 - fine_log2)
                                                    : WIDE'(slope);
        end
    end

    assign final_target = 18'(target);
    assign trial        = result | bit_mask;

    // Counts across the span in the fine window, never below 1, and the
    // count nearer the target. The line is taken while last_count still holds
    // the count at FINE_HIGH.
    logic [17:0] line_slope;
    logic        near_high;
    logic [17:0] anchor_count;

    assign line_slope   = (last_count > low_count) ? last_count - low_count : 18'd1;
    assign near_high    = distance(fine_target, last_count) < distance(fine_target, low_count);
    assign anchor_count = anchor_high ? high_count : low_count;

    logic [6:0] corrected;

    assign corrected = offset(fine, direction_up, quotient);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            task_now      <= IDLE;
            window_log2   <= '0;
            settle_count  <= '0;
            bit_mask      <= '0;
            result        <= '0;
            fast_band     <= '0;
            slow_band     <= '0;
            fast_count    <= '0;
            slow_count    <= '0;
            fast_valid    <= 1'b0;
            slow_valid    <= 1'b0;
            low_count     <= '0;
            high_count    <= '0;
            step_up       <= 1'b0;
            slope         <= '0;
            anchor_high   <= 1'b0;
            direction_up  <= 1'b0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            quotient_bit  <= '0;
            band          <= 5'd16;
            fine          <= 7'd64;
            band_step     <= '0;
            measure_start <= 1'b0;
            measure_log2  <= '0;
            step          <= 1'b0;
            phase         <= '0;
            done          <= 1'b0;
            pass          <= 1'b0;
            last_count    <= '0;
            last_log2     <= '0;
        end else if (clear) begin
            state         <= IDLE;
            band          <= start_band;
            fine          <= 7'd64;
            measure_start <= 1'b0;
            step          <= 1'b0;
            phase         <= '0;
            done          <= 1'b0;
            pass          <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            step          <= 1'b0;
            done          <= 1'b0;

            case (state)

                // Commands
                IDLE: if (go) begin
                    settle_count <= 4'(SETTLE);
                    state        <= SETTLING;
                    case (command)
                        COMMAND_PROBE: begin
                            task_now    <= PROBE;
                            window_log2 <= PROBE_LOG2;
                            phase       <= '0;
                        end
                        COMMAND_SEARCH: if (manual) begin
                            band      <= manual_band;
                            fine      <= manual_fine;
                            band_step <= '0;
                            task_now  <= IDLE;
                            phase     <= '0;
                        end else begin
                            band_step   <= '0;
                            result      <= '0;
                            bit_mask    <= 5'b10000;
                            fast_valid  <= 1'b0;
                            slow_valid  <= 1'b0;
                            band        <= 5'b10000;
                            fine        <= 7'd64;
                            task_now    <= BAND_TRIAL;
                            window_log2 <= band_log2;
                            phase       <= PHASE_BAND;
                        end
                        COMMAND_CHECK: begin
                            settle_count <= '0;
                            task_now     <= CHECK;
                            window_log2  <= final_log2;
                            phase        <= PHASE_CHECK;
                        end
                        default: state <= IDLE;
                    endcase
                end

                // Code settling, then one window
                SETTLING: if (settle_count != '0) begin
                    settle_count <= settle_count - 4'd1;
                end else if (task_now == IDLE) begin
                    pass  <= 1'b1;
                    done  <= 1'b1;
                    state <= IDLE;
                end else if (!measure_busy) begin
                    measure_start <= 1'b1;
                    measure_log2  <= window_log2;
                    step          <= 1'b1;
                    state         <= MEASURING;
                end

                MEASURING: if (measure_done) begin
                    last_count <= measure_count;
                    last_log2  <= window_log2;
                    state      <= task_now;
                end

                // Ring running at all
                PROBE: begin
                    pass  <= (last_count != '0);
                    done  <= 1'b1;
                    state <= IDLE;
                end

                // Band: successive approximation at mid fine. A count above
                // the target means the ring is too fast, so the band (which
                // slows the ring as it rises) keeps the trial bit.
                BAND_TRIAL: begin
                    if (last_count > band_target) begin
                        result     <= trial;
                        fast_band  <= trial;
                        fast_count <= last_count;
                        fast_valid <= 1'b1;
                    end else begin
                        slow_band  <= trial;
                        slow_count <= last_count;
                        slow_valid <= 1'b1;
                    end
                    settle_count <= 4'(SETTLE);
                    if (bit_mask != 5'b00001) begin
                        bit_mask <= bit_mask >> 1;
                        band     <= ((last_count > band_target) ? trial : result) | (bit_mask >> 1);
                        state    <= SETTLING;
                    end else if (!(last_count > band_target) && !fast_valid) begin
                        band     <= 5'd0;
                        task_now <= BAND_ZERO;
                        state    <= SETTLING;
                    end else begin
                        state    <= BAND_PICK;
                    end
                end

                // Band 0 is only counted when every trial was slow
                BAND_ZERO: begin
                    fast_band  <= 5'd0;
                    fast_count <= last_count;
                    fast_valid <= 1'b1;
                    state      <= BAND_PICK;
                end

                // Nearer of the two bands around the target
                BAND_PICK: begin
                    if (!slow_valid
                            || distance(fast_count, band_target) <= distance(slow_count, band_target))
                        band <= fast_band;
                    else
                        band <= slow_band;
                    fine         <= 7'(FINE_LOW);
                    phase        <= PHASE_FINE;
                    window_log2  <= fine_log2;
                    task_now     <= FINE_LOW_COUNT;
                    settle_count <= 4'(SETTLE);
                    state        <= SETTLING;
                end

                FINE_LOW_COUNT: begin
                    low_count    <= last_count;
                    fine         <= 7'(FINE_HIGH);
                    task_now     <= FINE_HIGH_COUNT;
                    settle_count <= 4'(SETTLE);
                    state        <= SETTLING;
                end

                // Fine: straight line through the counts at FINE_LOW and
                // FINE_HIGH, read from the nearer of them, then one long count
                FINE_HIGH_COUNT: begin
                    slope        <= line_slope;
                    anchor_high  <= near_high;
                    high_count   <= last_count;
                    step_up      <= band != 5'd31;
                    band         <= (band != 5'd31) ? band + 5'd1 : band - 5'd1;
                    task_now     <= STEP_COUNT;
                    settle_count <= 4'(SETTLE);
                    state        <= SETTLING;
                end

                // Band step: the next band at FINE_HIGH. SCALE takes the slope
                // from divisor and a distance in counts from remainder, here
                // between the two bands, so the quotient is the band step in
                // fine codes.
                STEP_COUNT: begin
                    band      <= step_up ? band - 5'd1 : band + 5'd1;
                    remainder <= WIDE'(distance(high_count, last_count));
                    divisor   <= WIDE'(slope);
                    task_now  <= STEP_DONE;
                    state     <= SCALE;
                end

                STEP_DONE: begin
                    band_step <= (quotient > 9'd127) ? 7'd127 : quotient[6:0];
                    divisor   <= WIDE'(slope);
                    task_now  <= ESTIMATE;
                    state     <= ANCHOR;
                end

                ANCHOR: begin
                    direction_up <= fine_target > anchor_count;
                    remainder    <= WIDE'(distance(fine_target, anchor_count));
                    state        <= SCALE;
                end

                // Dividend and divisor of the rounded quotient
                SCALE: begin
                    remainder    <= WIDE'(SPAN) * WIDE'(remainder[18:0]) * 2 + divisor;
                    divisor      <= divisor << 1;
                    quotient     <= '0;
                    quotient_bit <= 4'd9;
                    state        <= DIVIDING;
                end

                DIVIDING: begin
                    if (quotient_bit == 4'd9) begin
                        if (remainder >= (divisor << 9)) begin
                            quotient <= '1;
                            state    <= task_now;
                        end
                        divisor      <= divisor << 8;
                        quotient_bit <= 4'd8;
                    end else begin
                        divisor <= divisor >> 1;
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient[quotient_bit] <= 1'b1;
                        end
                        if (quotient_bit == '0) state <= task_now;
                        else                    quotient_bit <= quotient_bit - 4'd1;
                    end
                end

                ESTIMATE: begin
                    fine         <= offset(anchor_high ? 7'(FINE_HIGH) : 7'(FINE_LOW), direction_up, quotient);
                    window_log2  <= final_log2;
                    task_now     <= LONG_COUNT;
                    settle_count <= 4'(SETTLE);
                    state        <= SETTLING;
                end

                // Correction by the measured step
                LONG_COUNT: begin
                    direction_up <= final_target > last_count;
                    remainder    <= WIDE'(SPAN) * WIDE'(distance(final_target, last_count)) * 2
                                  + long_slope;
                    divisor      <= long_slope * 2;
                    quotient     <= '0;
                    quotient_bit <= 4'd9;
                    task_now     <= CORRECT;
                    state        <= DIVIDING;
                end

                // A fine end in an end band means the target may lie past the range
                CORRECT: begin
                    fine  <= corrected;
                    pass  <= !(((corrected == 7'd0) || (corrected == 7'd127))
                               && ((band == 5'd0) || (band == 5'd31)));
                    done  <= 1'b1;
                    phase <= '0;
                    state <= IDLE;
                end

                // One final window at the present codes
                CHECK: begin
                    pass  <= distance(last_count, final_target) <= 19'(tolerance);
                    done  <= 1'b1;
                    phase <= '0;
                    state <= IDLE;
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
