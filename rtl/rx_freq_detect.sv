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
    // next one never reads a stale acknowledge. The flush waits FLUSH_CYCLES
    // first, long enough for an acknowledge that is still on its way: after
    // the gate rises it takes 3 rises to the count enable and 19 more to the
    // acknowledge, 108 ns or 8.5 refclk cycles at the slowest ring of the
    // count bench (ck312 at 2.6 refclk), and refclk's synchroniser adds two
    // cycles, about 11 in all.
    localparam logic [15:0] FLUSH_CYCLES = 16'd16;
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
            remaining <= FLUSH_CYCLES - 16'd1;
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
    // A carry-save counter: each bit has its own registered carry, so that no
    // ck312 path holds more than an exclusive or and the load, which holds
    // timing at the fastest band (490 MHz) at the slow corner. sum and carry
    // together hold the count, sum + carry, and each rise moves every carry
    // one bit up. The load and count enables follow the synchronised gate by
    // one rise, so they reach every bit with a whole cycle, and since start
    // and stop both move by that rise the count is unchanged. The first rise
    // that sees the count enable clears the sum and puts 1 into the lowest
    // carry, and each later one puts in another 1. A carry reaches the top
    // bit 17 rises after it enters, so the acknowledge, the count enable
    // delayed, falls 19 rises after the enable falls: one rise after the
    // last carry has landed, when sum alone is the count.
    localparam int WIDTH = 18;

    logic             gate_seen;
    logic             gate_last;
    logic             loading;
    logic             counting;
    logic [WIDTH:0]   drain;
    logic [WIDTH-1:0] sum;
    logic [WIDTH-1:0] carry;

    rx_sync gate_sync (
        .clk   (ck312),
        .rst_n (rst312_n),
        .d     (gate),
        .q     (gate_seen)
    );

    // The lowest carry is the count enable of the rise before, as is the
    // first drain bit
    assign carry[0] = drain[0];

    always_ff @(posedge ck312 or negedge rst312_n) begin
        if (!rst312_n) begin
            gate_last        <= 1'b0;
            loading          <= 1'b0;
            counting         <= 1'b0;
            drain            <= '0;
            sum              <= '0;
            carry[WIDTH-1:1] <= '0;
        end else begin
            gate_last <= gate_seen;
            loading   <= gate_seen && !gate_last;
            counting  <= gate_seen;
            drain     <= {drain[WIDTH-1:0], counting};
            if (loading) begin
                sum              <= '0;
                carry[WIDTH-1:1] <= '0;
            end else begin
                sum              <= sum ^ carry;
                carry[WIDTH-1:1] <= sum[WIDTH-2:0] & carry[WIDTH-2:0];
            end
        end
    end

    // Read in refclk only while the handshake holds it still
    assign ring_count = sum;

    rx_sync acknowledge_sync (
        .clk   (refclk),
        .rst_n (rst_n),
        .d     (drain[WIDTH]),
        .q     (acknowledge_seen)
    );

endmodule
