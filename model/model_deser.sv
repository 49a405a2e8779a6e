// ==============================================================================
// model_deser.sv  behavioural 1:4 deserialiser to the ck156 word
// ==============================================================================
module model_deser
    import model_pkg::*;
(
    input  logic        ck0,
    input  longint      cycle,
    input  logic        ck156,
    input  longint      origin,
    output logic [15:0] q
);
    timeunit 1ns;
    timeprecision 1fs;

    localparam int DEPTH = 16;

    real    delay_s;
    logic   sample [4][DEPTH];       // d0, e0, d1, e1 of each ck0 cycle
    longint taken  [4][DEPTH];
    longint due;
    longint pending;

    initial begin
        delay_s = params_value("deser_delay_s", 0);
        q       = '0;
        due     = -1;
        pending = -1;
        for (int j = 0; j < 4; j++)
            for (int k = 0; k < DEPTH; k++)
                taken[j][k] = -1;
    end

    function automatic void store(input int sampler, input longint cycle, input logic value);
        sample[sampler][int'(cycle % DEPTH)] = value;
        taken[sampler][int'(cycle % DEPTH)]  = cycle;
    endfunction

    // ------------------------------------------------------------------------
    // Word
    // ------------------------------------------------------------------------
    // A ck156 rise raised by ck0 rise n sets the word, and q changes
    // deser_delay_s after ck0 rise n+2, to the samples of ck0 cycles n-2 to
    // n+1: q[2i] = d0, q[2i+1] = d1, q[8+2i] = e0, q[9+2i] = e1 of cycle
    // n-2+i, so the word seen at the next ck156 rise holds ck0 rises n-6 to
    // n-3 counted from that rise. The change follows ck0, not ck156, because
    // the last latch stage is clocked by the ring; a slow band leaves e1 of
    // cycle n+1 untaken at a fixed time after ck156.
    function automatic logic [15:0] word(input longint n);
        logic [15:0] value;
        for (int i = 0; i < 4; i++) begin
            longint sample_cycle;
            sample_cycle = n - 2 + i;
            for (int j = 0; j < 4; j++)
                assert (sample_cycle < 1 || taken[j][int'(sample_cycle % DEPTH)] == sample_cycle)
                    else model_fault($sformatf("deser: sample %0d of cycle %0d not taken when q changes",
                                               j, sample_cycle));
            value[2 * i]     = sample[0][int'(sample_cycle % DEPTH)];
            value[2 * i + 1] = sample[2][int'(sample_cycle % DEPTH)];
            value[8 + 2 * i] = sample[1][int'(sample_cycle % DEPTH)];
            value[9 + 2 * i] = sample[3][int'(sample_cycle % DEPTH)];
        end
        return value;
    endfunction

    always @(posedge ck156)
        due = origin + 2;

    always @(posedge ck0)
        if (due >= 2 && cycle == due)
            pending <= #(delay_s / NS) due - 2;

    always @(pending)
        if (pending >= 0)
            q = word(pending);

endmodule
