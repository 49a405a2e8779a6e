// ==============================================================================
// model_far_end.sv  far-end victim and aggressor bit streams
// ==============================================================================
module model_far_end
    import model_pkg::*;
(
    input  logic prbs31,             // victim PRBS31, else PRBS7
    input  real  ppm,                // bit rate against 1 / ui_s
    input  real  sj_uipp,            // sinusoidal jitter, peak to peak
    input  real  sj_hz,
    input  real  aggressor1_ui,      // each aggressor's own delay from the victim
    input  real  aggressor2_ui,
    input  real  start_s             // first victim bit
);
    timeunit 1ns;
    timeprecision 1fs;

    localparam int SOURCES      = 3;
    localparam int HISTORY      = 128;
    localparam int PATTERN_BITS = 4096;

    // Victim data modes, set by the harness while the lane runs
    import "DPI-C" function int far_end_mode();
    import "DPI-C" function longint unsigned lane_seed();

    localparam int MODE_PRBS   = 0;      // PRBS7 or PRBS31 as prbs31 selects
    localparam int MODE_RANDOM = 1;      // seeded random bits
    localparam int MODE_IDLE   = 2;      // IDLE_WORD repeated, oldest bit first
    localparam int MODE_STILL  = 3;      // last level held

    localparam logic [15:0] IDLE_WORD = 16'h00FF;

    real ui_s;

    // bit n of source s sits at [n % HISTORY]
    real         start_time [SOURCES][HISTORY];
    real         level      [SOURCES][HISTORY];      // b = +1 or -1
    longint      generated;
    real         next_grid_s;

    // Fibonacci registers, b[n] = b[n - order] ^ b[n - tap]
    logic [30:0] victim_state;
    logic [8:0]  aggressor1_state;
    logic [14:0] aggressor2_state;
    longint unsigned random_state;
    logic        held_bit;

    // fixed patterns of the transistor lane, for the eye scan and the lane replica
    logic        pattern [SOURCES][PATTERN_BITS];
    logic        lane_patterns;

    import "DPI-C" function int far_end_patterns();

    initial begin
        lane_patterns    = far_end_patterns() != 0;
        ui_s             = params_value("ui_s", 0);
        generated        = 0;
        next_grid_s      = 0.0;
        victim_state     = '1;
        aggressor1_state = 9'h1FF;
        aggressor2_state = 15'h2A5B;
        random_state     = seed_state(lane_seed(), 40);
        held_bit         = 1'b0;
        fill_pattern(0, 7, 6, 'h7F);
        fill_pattern(1, 9, 5, 'h1FF);
        fill_pattern(2, 15, 14, 'h2A5B);
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    function automatic logic prbs_step(inout logic [30:0] state, input int order, input int tap);
        logic out;
        out   = state[order - 1] ^ state[tap - 1];
        state = {state[29:0], out};
        return out;
    endfunction

    // The PRBS register runs in every mode, so PRBS data resumes from its own
    // sequence after a change of mode.
    function automatic logic next_victim();
        logic sequence_bit;
        sequence_bit = prbs31 ? prbs_step(victim_state, 31, 28) : prbs_step(victim_state, 7, 6);
        case (far_end_mode())
            MODE_PRBS:   held_bit = sequence_bit;
            MODE_RANDOM: held_bit = uniform(random_state) < 0.5;
            MODE_IDLE:   held_bit = IDLE_WORD[int'(generated % 16)];
            MODE_STILL:  ;
            default:     model_fault("far end: unknown data mode");
        endcase
        return held_bit;
    endfunction

    function automatic logic next_aggressor(input int which);
        logic [30:0] state;
        logic        out;
        if (which == 1) begin
            state = {22'b0, aggressor1_state};
            out = prbs_step(state, 9, 5);
            aggressor1_state = state[8:0];
        end else begin
            state = {16'b0, aggressor2_state};
            out = prbs_step(state, 15, 14);
            aggressor2_state = state[14:0];
        end
        return out;
    endfunction

    // The first order bits are the seed, MSB first, as in the lane's drivers.
    function automatic void fill_pattern(input int source, input int order, input int tap, input int seed);
        for (int n = 0; n < PATTERN_BITS; n++)
            pattern[source][n] = (n < order) ? logic'((seed >> (order - 1 - n)) & 1)
                                             : pattern[source][n - order] ^ pattern[source][n - tap];
    endfunction

    function automatic real pattern_level(input int source, input int n);
        return pattern[source][n] ? 1.0 : -1.0;
    endfunction

    // ------------------------------------------------------------------------
    // Bit timing
    // ------------------------------------------------------------------------
    // t_n = start + grid_n + (sj_uipp / 2) UI sin(2 pi f_sj grid_n), with the
    // grid advancing by ui_s / (1 + ppm) so that ppm can change mid-run.
    function automatic real sinusoidal_s(input real grid_s);
        return 0.5 * sj_uipp * ui_s * $sin(6.283185307179586 * sj_hz * grid_s);
    endfunction

    function automatic void advance(input real until_s);
        real victim_s;
        int  slot;
        forever begin
            victim_s = start_s + next_grid_s + sinusoidal_s(next_grid_s);
            if (victim_s > until_s)
                break;
            slot = int'(generated % HISTORY);
            start_time[0][slot] = victim_s;
            start_time[1][slot] = victim_s + aggressor1_ui * ui_s;
            start_time[2][slot] = victim_s + aggressor2_ui * ui_s;
            if (lane_patterns) begin
                assert (generated < PATTERN_BITS) else model_fault("far end: past the lane's patterns");
                for (int s = 0; s < SOURCES; s++)
                    level[s][slot] = pattern_level(s, int'(generated % PATTERN_BITS));
            end else begin
                level[0][slot] = next_victim() ? 1.0 : -1.0;
                level[1][slot] = next_aggressor(1) ? 1.0 : -1.0;
                level[2][slot] = next_aggressor(2) ? 1.0 : -1.0;
            end
            assert (generated == 0 || victim_s > start_time[0][int'((generated - 1) % HISTORY)])
                else model_fault("far end: bit starts out of order");
            generated   = generated + 1;
            next_grid_s = next_grid_s + ui_s / (1.0 + ppm * 1e-6);
        end
    endfunction

    // ------------------------------------------------------------------------
    // History
    // ------------------------------------------------------------------------
    function automatic longint count();
        return generated;
    endfunction

    function automatic int oldest_kept();
        return (generated > HISTORY) ? int'(generated - HISTORY) : 0;
    endfunction

    function automatic real start_of(input int source, input longint n);
        return start_time[source][int'(n % HISTORY)];
    endfunction

    function automatic real level_of(input int source, input longint n);
        return level[source][int'(n % HISTORY)];
    endfunction

    function automatic real unit_interval_s();
        return ui_s / (1.0 + ppm * 1e-6);
    endfunction

endmodule
