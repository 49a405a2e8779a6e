// ==============================================================================
// model_divider.sv  ripple divider from the 0 degree clock
// ==============================================================================
module model_divider
    import model_pkg::*;
(
    input  logic            ck0,
    input  longint          cycle,
    input  longint unsigned seed,
    output logic            ck312,
    output logic            ck156,
    output logic            ck78,
    output longint          origin       // ck0 rise behind the next ck156 rise
);
    timeunit 1ns;
    timeprecision 1fs;

    real  delay_s[3];
    logic [2:0] state;

    // The divider has no reset, so it starts from a state set by the seed.
    initial begin
        longint unsigned start;
        for (int i = 0; i < 3; i++)
            delay_s[i] = params_value("div_delay_s", i);
        start  = seed_state(seed, 3);
        state  = start[2:0];
        {ck78, ck156, ck312} = state;
        origin = -1;
    end

    // ------------------------------------------------------------------------
    // Toggle chain
    // ------------------------------------------------------------------------
    // Each stage toggles on the rise of the one before, so every output edge
    // follows a ck0 rise by its own delay and a ck78 rise falls on a ck156 rise.
    // origin is set at the ck0 rise itself, so it is settled when ck156 rises.
    always @(posedge ck0) begin
        logic [2:0] next;
        next[0] = ~state[0];
        next[1] = (next[0] && !state[0]) ? ~state[1] : state[1];
        next[2] = (next[1] && !state[1]) ? ~state[2] : state[2];
        ck312 <= #(delay_s[0] / NS) next[0];
        ck156 <= #(delay_s[1] / NS) next[1];
        ck78  <= #(delay_s[2] / NS) next[2];
        if (next[1] && !state[1])
            origin = cycle;
        state = next;
    end

endmodule
