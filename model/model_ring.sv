// ==============================================================================
// model_ring.sv  ring oscillator as a phase accumulator
// ==============================================================================
module model_ring
    import model_pkg::*;
(
    input  logic            en,
    input  logic [4:0]      band,
    input  logic [6:0]      fine,
    input  logic            pup,
    input  logic            pdn,
    input  logic [1:0]      kp,
    input  real             temp_c,
    input  real             drift_ppm,   // bench's own shift of the whole table
    input  longint unsigned seed,
    output logic            ck0,         // sampler clock pins
    output logic            ck90,
    output logic            ck180,
    output logic            ck270,
    output longint          cycle,       // ck0 rises so far
    output real             frequency_hz
);
    timeunit 1ns;
    timeprecision 1fs;

    real start_s;
    real settle_s;
    real jump[4];
    real tree_s;
    real quarter_error_s[4];
    real jitter_s;
    real tc_per_c;
    real table_temp_c;
    real prop_units[4];
    real prop_down_units[4];
    longint unsigned jitter_state;

    // ------------------------------------------------------------------------
    // Frequency from the codes
    // ------------------------------------------------------------------------
    // f = table(band, fine + pup up[kp] - pdn down[kp]) (1 + tc (T - T_table)) (1 + drift),
    // linear between fine codes and extended by the end step past 0 and 127.
    function automatic real table_hz(input int code_band, input real code_fine);
        int  low;
        real step;
        low  = (code_fine < 0.0) ? 0 : (code_fine >= 126.0) ? 126 : int'($floor(code_fine));
        step = params_ring_hz(code_band, low + 1) - params_ring_hz(code_band, low);
        return params_ring_hz(code_band, low) + (code_fine - low) * step;
    endfunction

    function automatic real target_hz();
        real code_fine;
        real hz;
        code_fine = real'(fine) + real'(pup) * prop_units[kp] - real'(pdn) * prop_down_units[kp];
        hz = table_hz(int'(band), code_fine) * (1.0 + tc_per_c * (temp_c - table_temp_c))
             * (1.0 + drift_ppm * 1e-6);
        assert (hz > 0.0) else model_fault("ring: frequency not positive");
        return hz;
    endfunction

    // ------------------------------------------------------------------------
    // Quarter period
    // ------------------------------------------------------------------------
    // A code change moves the frequency at once by jump[kp] times the change
    // of its target f_t, and from there it settles as
    // f(s) = f_t + (f_0 - f_t) exp(-s / tau). A quarter cycle ends where
    // f_t s + (f_0 - f_t) tau (1 - exp(-s / tau)) = 1/4, found by Newton.
    real now_hz;
    real goal_hz;

    function automatic void follow(input real target);
        if (settle_s > 0.0)
            now_hz = now_hz + jump[kp] * (target - goal_hz);
        goal_hz = target;
    endfunction

    function automatic real quarter_s(input real goal_hz);
        real s;
        real phase;
        if (settle_s <= 0.0) begin
            now_hz = goal_hz;
            return 0.25 / goal_hz;
        end
        s = 0.25 / now_hz;
        for (int i = 0; i < 4; i++) begin
            phase = goal_hz * s + (now_hz - goal_hz) * settle_s * (1.0 - $exp(-s / settle_s));
            s = s - (phase - 0.25) / (goal_hz + (now_hz - goal_hz) * $exp(-s / settle_s));
        end
        now_hz = goal_hz + (now_hz - goal_hz) * $exp(-s / settle_s);
        return s;
    endfunction

    // ------------------------------------------------------------------------
    // Oscillation
    // ------------------------------------------------------------------------
    // Quarter q raises clock q % 4 and drops clock (q + 2) % 4. The codes are
    // read at each clock pin edge, a tree delay after the ring node, which
    // moves a code change earlier by at most clk_tree_s against the ring.
    initial begin
        real    node_s;
        real    pin_s;
        real    step_s;
        longint quarter;

        start_s      = params_value("ring_start_s", 0);
        settle_s     = params_value("ring_settle_s", 0);
        tree_s       = params_value("clk_tree_s", 0);
        jitter_s     = params_value("ring_jitter_s", 0);
        tc_per_c     = params_value("ring_tc_per_c", 0);
        table_temp_c = params_value("temp_c", 0);
        for (int i = 0; i < 4; i++) begin
            quarter_error_s[i] = params_value("quad_error_s", i);
            prop_units[i]      = params_value("prop_units", i);
            prop_down_units[i] = params_value("prop_down_units", i);
            jump[i]            = params_value("ring_jump", i);
        end
        jitter_state = seed_state(seed, 2);

        {ck0, ck90, ck180, ck270} = '0;
        cycle        = 0;
        frequency_hz = 0.0;
        forever begin
            wait (en);
            #(start_s / NS);
            if (!en)
                continue;
            now_hz  = target_hz();
            goal_hz = now_hz;
            node_s  = now_s();
            quarter = 0;
            while (en) begin
                pin_s = node_s + tree_s + quarter_error_s[quarter[1:0]];
                assert (pin_s >= now_s()) else model_fault("ring: clock pins out of order");
                #((pin_s - now_s()) / NS);
                case (quarter[1:0])
                    0: begin cycle = cycle + 1; ck0 = 1'b1; ck180 = 1'b0; end
                    1: begin ck90  = 1'b1; ck270 = 1'b0; end
                    2: begin ck180 = 1'b1; ck0   = 1'b0; end
                    3: begin ck270 = 1'b1; ck90  = 1'b0; end
                endcase

                assert (!(pup && pdn)) else model_fault("ring: pup and pdn both high");
                follow(target_hz());
                step_s = quarter_s(goal_hz) + 0.5 * jitter_s * gaussian(jitter_state);
                assert (step_s > 0.0) else model_fault("ring: quarter period not positive");
                node_s       = node_s + step_s;
                frequency_hz = now_hz;
                quarter++;
            end
        end
    end

endmodule
