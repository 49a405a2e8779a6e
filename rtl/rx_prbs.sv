// ==============================================================================
// rx_prbs.sv  PRBS7 and PRBS31 generator and checker
// ==============================================================================
`timescale 1ns / 1ps

module rx_prbs #(
    parameter int SYNC_WORDS = 2,
    parameter int LOSS_WORDS = 4,
    parameter int BAD_BITS   = 4,
    parameter int COUNT_BITS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,
    input  logic        clear,
    input  logic [15:0] data,
    output logic [15:0] pattern,
    output logic [COUNT_BITS-1:0] errors,
    output logic        in_sync
);

    // ------------------------------------------------------------------------
    // Sequence arithmetic
    // ------------------------------------------------------------------------
    // A history holds the last 31 bits, oldest in bit 0, and a word holds the
    // next 16, oldest in bit 0. b[n] = b[n-7] ^ b[n-6] for PRBS7 and
    // b[n] = b[n-31] ^ b[n-28] for PRBS31.
    function automatic logic [15:0] extend(input logic [30:0] history, input logic long);
        logic [46:0] bits;
        bits = {16'b0, history};
        for (int i = 0; i < 16; i++)
            bits[31+i] = long ? (bits[i] ^ bits[i+3]) : (bits[24+i] ^ bits[25+i]);
        return bits[46:31];
    endfunction

    function automatic logic [15:0] predict(input logic [30:0] history, input logic [15:0] word,
                                            input logic long);
        logic [46:0] bits;
        logic [15:0] result;
        bits = {word, history};
        for (int i = 0; i < 16; i++)
            result[i] = long ? (bits[i] ^ bits[i+3]) : (bits[24+i] ^ bits[25+i]);
        return result;
    endfunction

    function automatic logic live(input logic [30:0] history, input logic long);
        return long ? (history != '0) : (history[30:24] != '0);
    endfunction

    // Summed as a balanced tree of pairs, quads and octets, since a running
    // sum becomes one long chain
    function automatic logic [4:0] ones(input logic [15:0] word);
        logic [15:0] pairs;
        logic [11:0] quads;
        logic [7:0]  octets;
        for (int i = 0; i < 8; i++)
            pairs[2*i +: 2] = 2'(word[2*i]) + 2'(word[2*i+1]);
        for (int i = 0; i < 4; i++)
            quads[3*i +: 3] = 3'(pairs[4*i +: 2]) + 3'(pairs[4*i+2 +: 2]);
        for (int i = 0; i < 2; i++)
            octets[4*i +: 4] = 4'(quads[6*i +: 3]) + 4'(quads[6*i+3 +: 3]);
        return 5'(octets[3:0]) + 5'(octets[7:4]);
    endfunction

    // ------------------------------------------------------------------------
    // Generator
    // ------------------------------------------------------------------------
    // It starts as if its last 31 bits were ones, and is reseeded the same way
    // if a change of polynomial leaves it in the all-zero state.
    logic [30:0] generator;
    logic [15:0] generated;

    assign generated = extend(generator, prbs31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            generator <= '1;
            pattern   <= '0;
        end else if (!live(generator, prbs31)) begin
            generator <= '1;
        end else begin
            generator <= {generated, generator[30:16]};
            pattern   <= generated;
        end
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    // Out of sync, each received bit is predicted from the received bits
    // before it. After SYNC_WORDS clean words the checker runs on from the
    // received history, so a later error is counted once, not three times.
    // The next expected word is registered beside the newest 15 bits of the
    // history it extends, so the error count starts from registers.
    logic [30:0] received;
    logic [30:0] received_next;
    logic [30:16] expected;
    logic [15:0] expected_word;
    logic [15:0] in_sync_errors;
    logic [15:0] mismatch;
    logic [4:0]  word_errors;
    logic [2:0]  good_words;
    logic [2:0]  bad_words;
    logic [COUNT_BITS:0] errors_sum;

    assign received_next = {data, received[30:16]};
    assign in_sync_errors = data ^ expected_word;
    assign mismatch       = in_sync ? in_sync_errors : (data ^ predict(received, data, prbs31));
    assign word_errors    = ones(mismatch);
    assign errors_sum     = {1'b0, errors} + (COUNT_BITS+1)'(ones(in_sync_errors));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            received      <= '0;
            expected      <= '0;
            expected_word <= '0;
            good_words    <= '0;
            bad_words  <= '0;
            in_sync    <= 1'b0;
        end else begin
            received <= received_next;
            if (!in_sync) begin
                if (mismatch != '0 || !live(received_next, prbs31)) begin
                    good_words <= '0;
                end else if (good_words + 3'd1 >= 3'(SYNC_WORDS)) begin
                    good_words    <= '0;
                    bad_words     <= '0;
                    expected      <= received_next[30:16];
                    expected_word <= extend(received_next, prbs31);
                    in_sync       <= 1'b1;
                end else begin
                    good_words <= good_words + 3'd1;
                end
            end else begin
                expected      <= expected_word[15:1];
                expected_word <= extend({expected_word, expected}, prbs31);
                if (word_errors <= 5'(BAD_BITS)) begin
                    bad_words <= '0;
                end else if (bad_words + 3'd1 >= 3'(LOSS_WORDS)) begin
                    bad_words <= '0;
                    in_sync   <= 1'b0;
                end else begin
                    bad_words <= bad_words + 3'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Error count
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else if (clear)
            errors <= '0;
        else if (in_sync)
            errors <= errors_sum[COUNT_BITS] ? '1 : errors_sum[COUNT_BITS-1:0];
    end

endmodule
