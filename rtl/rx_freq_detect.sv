// ==============================================================================
// rx_freq_detect.sv  ck312 cycles in a window of refclk cycles
// ==============================================================================
`timescale 1ns / 1ps

module rx_freq_detect (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        cancel,
    input  logic        start,
    input  logic [3:0]  log2,
    output logic        busy,
    output logic        done,
    output logic [17:0] count,
    input  logic        ck312,
    input  logic        rst312_n
);

    // ------------------------------------------------------------------------
    // Window (refclk)
    // ------------------------------------------------------------------------
    // The gate is high for exactly 2^log2 refclk cycles and is the request of
    // a four-phase handshake. The count is read once the acknowledge has been
    // seen high and then low again, when the ck312 side has stopped and
    // drained its carries. A cancelled window is flushed the same way, so the
    // next one never reads a stale acknowledge.
    typedef enum logic [1:0] {IDLE, GATE, DRAIN, FLUSH} window_state_t;

    window_state_t state;
    logic          gate;
    logic [15:0]   remaining;
    logic          acknowledge_seen;
    logic          acknowledged;
    logic [17:0]   ring_count;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            gate         <= 1'b0;
            remaining    <= '0;
            acknowledged <= 1'b0;
            done         <= 1'b0;
            count        <= '0;
        end else if (!enable) begin
            state        <= IDLE;
            gate         <= 1'b0;
            acknowledged <= 1'b0;
            done         <= 1'b0;
        end else if (cancel && state != IDLE && state != FLUSH) begin
            state     <= FLUSH;
            gate      <= 1'b0;
            remaining <= 16'd7;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    gate         <= 1'b1;
                    remaining    <= 16'((32'd1 << log2) - 32'd1);
                    acknowledged <= 1'b0;
                    state        <= GATE;
                end
                GATE: begin
                    if (acknowledge_seen) acknowledged <= 1'b1;
                    if (remaining == '0) begin
                        gate  <= 1'b0;
                        state <= DRAIN;
                    end else begin
                        remaining <= remaining - 16'd1;
                    end
                end
                DRAIN: begin
                    if (acknowledge_seen) begin
                        acknowledged <= 1'b1;
                    end else if (acknowledged) begin
                        count <= ring_count;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end
                default: begin
                    if (remaining != '0) remaining <= remaining - 16'd1;
                    else if (!acknowledge_seen) state <= IDLE;
                end
            endcase
        end
    end

    assign busy = (state != IDLE);

    // ------------------------------------------------------------------------
    // Counter (ck312)
    // ------------------------------------------------------------------------
    // Five stages of at most 4 bits with registered carries hold timing at
    // the fastest band (490 MHz) at the slow corner. The load and count
    // enables follow the synchronised gate by one rise, so they reach every
    // stage with a whole cycle, and since start and stop both move by that
    // rise the count is unchanged. The first rise that sees the count enable
    // loads 1, and each later one adds 1. A stage's carry lands one cycle
    // late, so the acknowledge waits five rises after the enable falls.
    // low_flip is always the complement of low[0] and drives nothing but the
    // two bit-0 toggles, so that the lowest bit's own loop starts from a
    // lightly loaded register: at the fastest band low[0] itself, which
    // also feeds the carry, the stage's sum and the count, was too slow.
    logic       gate_seen;
    logic       gate_last;
    logic       loading;
    logic       counting;
    logic [4:0] drain;
    logic [3:0] low;
    logic       low_flip;
    logic [3:0] middle;
    logic [3:0] high;
    logic [3:0] upper;
    logic [1:0] top;
    logic       carry_low;
    logic       carry_middle;
    logic       carry_high;
    logic       carry_upper;

    rx_sync gate_sync (
        .clk   (ck312),
        .rst_n (rst312_n),
        .d     (gate),
        .q     (gate_seen)
    );

    always_ff @(posedge ck312 or negedge rst312_n) begin
        if (!rst312_n) begin
            gate_last    <= 1'b0;
            loading      <= 1'b0;
            counting     <= 1'b0;
            drain        <= '0;
            low          <= '0;
            low_flip     <= 1'b1;
            middle       <= '0;
            high         <= '0;
            upper        <= '0;
            top          <= '0;
            carry_low    <= 1'b0;
            carry_middle <= 1'b0;
            carry_high   <= 1'b0;
            carry_upper  <= 1'b0;
        end else begin
            gate_last <= gate_seen;
            loading   <= gate_seen && !gate_last;
            counting  <= gate_seen;
            drain     <= {drain[3:0], counting};
            if (loading) begin
                low          <= 4'd1;
                low_flip     <= 1'b0;
                middle       <= '0;
                high         <= '0;
                upper        <= '0;
                top          <= '0;
                carry_low    <= 1'b0;
                carry_middle <= 1'b0;
                carry_high   <= 1'b0;
                carry_upper  <= 1'b0;
            end else begin
                if (counting) begin
                    low[3:1] <= low[3:1] + 3'(low[0]);
                    low[0]   <= low_flip;
                    low_flip <= !low_flip;
                end
                carry_low    <= counting && (low == 4'hF);
                if (carry_low) middle <= middle + 4'd1;
                carry_middle <= carry_low && (middle == 4'hF);
                if (carry_middle) high <= high + 4'd1;
                carry_high   <= carry_middle && (high == 4'hF);
                if (carry_high) upper <= upper + 4'd1;
                carry_upper  <= carry_high && (upper == 4'hF);
                if (carry_upper) top <= top + 2'd1;
            end
        end
    end

    // Read in refclk only while the handshake holds it still
    assign ring_count = {top, upper, high, middle, low};

    rx_sync acknowledge_sync (
        .clk   (refclk),
        .rst_n (rst_n),
        .d     (drain[4]),
        .q     (acknowledge_seen)
    );

endmodule
